about = "poly contact and no npc anywhere"

[rectangles]
poly = [[0.0, 0.0, 0.33, 0.27]]
licon = [[0.08, 0.05, 0.25, 0.22]]
psdm = [[-0.2, 0.6, 1.0, 1.0]]
