# Shapes of the guard check's cases, in um, with boxes as [x0, y0, x1, y1]. The tests draw each
# case from these and change one thing.

# a ring around the box, its Activ starting at the box edge; the sides of its centre line are
# 10 and 12 contact pitches long, so a cut sits on every corner
[ring]
box = [0.0, 0.0, 11.0, 13.32]
width = 0.6
contact = 0.16
pitch = 1.16
implant = 0.1
nwell = 0.62

# one finger in the ring's box, and a second one for the cases that need it outside
[device]
activ = [3.0, 4.0, 8.0, 9.0]
gatpoly = [5.0, 3.5, 6.0, 9.5]
outside = [14.0, 4.0, 19.0, 9.0]
outside_gatpoly = [16.0, 3.5, 17.0, 9.5]

# two Metal4 wires, sa on the left of the path and sb on its right, a vss shield outside each
# and a Metal3 plane under the whole width, tied to the shields by Via3 strips
[route]
path = [[0.0, 0.0], [20.0, 0.0], [20.0, 15.0], [35.0, 15.0]]
wire = 0.3
space = 0.6
gap = 0.6
shield = 0.4
via_inset = 0.1
