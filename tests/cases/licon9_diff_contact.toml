about = "diffusion contact inside psdm, with a gate poly beside it"

[rectangles]
diff = [[0.0, 0.0, 0.6, 0.5]]
licon = [[0.2, 0.15, 0.37, 0.32]]
poly = [[0.7, -0.1, 0.85, 0.6]]
psdm = [[-0.2, -0.2, 1.0, 1.0]]
