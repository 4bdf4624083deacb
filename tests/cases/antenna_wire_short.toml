# the gate of antenna_wire_long on a wire 2 um shorter; rectangles are [x0, y0, x1, y1] in um
cell = "antenna_wire_short"

[shapes]
activ = [[0.0, 0.0, 1.5, 1.0]]
gatpoly = [[0.5, -0.3, 1.0, 1.8]]
thickgateox = [[-0.3, -0.6, 1.8, 2.1]]
cont = [[0.67, 1.47, 0.83, 1.63]]
metal1 = [[0.5, 1.3, 199.5, 1.8]]
