# guard list of the route cases: the shields lie exactly at distance from the wires

[route]
shields = [{ nets = ["sa", "sb"], metal = "metal4", net = "vss", distance = 0.6 }]
