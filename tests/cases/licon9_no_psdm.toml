about = "poly contact and no psdm anywhere"

[rectangles]
poly = [[0.0, 0.0, 0.33, 0.27]]
licon = [[0.08, 0.05, 0.25, 0.22]]
npc = [[-0.02, -0.05, 0.35, 0.32]]
