about = "psdm with a step down, the contact clear of the high part and near the corner of the low part"

[rectangles]
poly = [[0.22, 0.04, 0.49, 0.31]]
licon = [[0.27, 0.09, 0.44, 0.26]]
npc = [[0.17, -0.01, 0.54, 0.36]]

[polygons]
psdm = [[[0.0, 0.6], [0.5, 0.6], [0.5, 0.34], [1.2, 0.34], [1.2, 1.0], [0.0, 1.0]]]

[[finding]]
at = [0.355, 0.175]
distance = 0.100
