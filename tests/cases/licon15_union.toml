about = "poly contact enclosed by 0.100 um only by the union of two npc boxes that meet above it"

[rectangles]
poly = [[0.0, 0.0, 0.33, 0.27]]
licon = [[0.08, 0.05, 0.25, 0.22]]
npc = [[-0.02, -0.05, 0.17, 0.32], [0.16, -0.05, 0.35, 0.32]]
psdm = [[-0.2, 0.6, 1.0, 1.0]]
