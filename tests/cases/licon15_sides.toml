about = "poly contact under two npc boxes, 0.095 um on the left from one and 0.090 um on top from the other"

[rectangles]
poly = [[0.0, 0.0, 0.33, 0.27]]
licon = [[0.08, 0.05, 0.25, 0.22]]
npc = [[-0.015, -0.05, 0.20, 0.32], [0.15, -0.05, 0.35, 0.31]]
psdm = [[-0.2, 0.6, 1.0, 1.0]]

[[finding]]
at = [0.165, 0.135]
enclosure = 0.090
