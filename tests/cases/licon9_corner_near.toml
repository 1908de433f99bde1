about = "poly contact diagonal to a psdm corner, 0.075 um in x and y"

[rectangles]
poly = [[0.0, 0.0, 0.33, 0.27]]
licon = [[0.08, 0.05, 0.25, 0.22]]
npc = [[-0.02, -0.05, 0.35, 0.32]]
psdm = [[0.325, 0.295, 0.8, 0.8]]

[[finding]]
at = [0.165, 0.135]
distance = 0.106
