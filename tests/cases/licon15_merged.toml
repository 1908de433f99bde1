about = "three staggered poly contacts under one merged npc box, 0.100 um beyond the outer edges"

[rectangles]
poly = [[0.0, 0.0, 0.33, 0.27], [0.48, 0.10, 0.81, 0.37], [0.96, 0.0, 1.29, 0.27]]
licon = [[0.08, 0.05, 0.25, 0.22], [0.56, 0.15, 0.73, 0.32], [1.04, 0.05, 1.21, 0.22]]
npc = [[-0.02, -0.05, 1.31, 0.42]]
psdm = [[-0.2, 0.6, 1.5, 1.0]]
