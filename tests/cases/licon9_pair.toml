about = "two poly contacts on one strip, 0.100 and 0.105 um below psdm"

[rectangles]
poly = [[0.0, 0.1, 1.0, 0.45]]
licon = [[0.08, 0.23, 0.25, 0.40], [0.60, 0.225, 0.77, 0.395]]
npc = [[-0.02, 0.125, 0.87, 0.50]]
psdm = [[-0.2, 0.5, 1.2, 1.0]]

[[finding]]
at = [0.165, 0.315]
distance = 0.100
[[finding]]
at = [0.685, 0.31]
distance = 0.105
