about = "poly contact with npc 0.095 um beyond its left edge and 0.100 um beyond the others"

[rectangles]
poly = [[0.0, 0.0, 0.33, 0.27]]
licon = [[0.08, 0.05, 0.25, 0.22]]
npc = [[-0.015, -0.05, 0.35, 0.32]]
psdm = [[-0.2, 0.6, 1.0, 1.0]]

[[finding]]
at = [0.165, 0.135]
enclosure = 0.095
