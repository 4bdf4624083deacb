# an hv NMOS gate, 1.0 um wide and 0.5 um long, with its poly contact on a Metal1 wire
# 0.5 um wide; rectangles are [x0, y0, x1, y1] in um
cell = "antenna_wire_long"

[shapes]
activ = [[0.0, 0.0, 1.5, 1.0]]
gatpoly = [[0.5, -0.3, 1.0, 1.8]]
thickgateox = [[-0.3, -0.6, 1.8, 2.1]]
cont = [[0.67, 1.47, 0.83, 1.63]]
metal1 = [[0.5, 1.3, 201.5, 1.8]]
