about = "poly contact exactly 0.110 um below psdm"

[rectangles]
poly = [[0.0, 0.0, 0.33, 0.27]]
licon = [[0.08, 0.05, 0.25, 0.22]]
npc = [[-0.02, -0.05, 0.35, 0.32]]
psdm = [[-0.2, 0.33, 0.6, 0.8]]
