[shielded_route]
shields = [{ nets = ["sa", "sb"], metal = "metal4", distance = 1.0 }]
