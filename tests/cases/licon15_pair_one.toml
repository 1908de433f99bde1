about = "two poly contacts on one strip, npc 0.095 um beyond the left one and 0.100 um beyond the right one"

[rectangles]
poly = [[0.0, 0.1, 1.0, 0.45]]
licon = [[0.08, 0.23, 0.25, 0.40], [0.60, 0.23, 0.77, 0.40]]
npc = [[-0.015, 0.13, 0.35, 0.50], [0.50, 0.13, 0.87, 0.50]]
psdm = [[-0.2, 0.6, 1.2, 1.0]]

[[finding]]
at = [0.165, 0.315]
enclosure = 0.095
