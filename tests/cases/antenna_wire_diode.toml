# antenna_wire_long with an n+ diffusion of 0.6 x 0.6 um contacted under the wire, which the
# deck counts as a protection diode; rectangles are [x0, y0, x1, y1] in um
cell = "antenna_wire_diode"

[shapes]
activ = [[0.0, 0.0, 1.5, 1.0], [100.0, 1.25, 100.6, 1.85]]
gatpoly = [[0.5, -0.3, 1.0, 1.8]]
thickgateox = [[-0.3, -0.6, 1.8, 2.1]]
cont = [[0.67, 1.47, 0.83, 1.63], [100.22, 1.47, 100.38, 1.63]]
metal1 = [[0.5, 1.3, 201.5, 1.8]]
