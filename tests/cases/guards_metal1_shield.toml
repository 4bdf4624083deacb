[shielded_route]
shields = [{ nets = ["sa", "sb"], metal = "metal1", net = "vss", distance = 1.0 }]
