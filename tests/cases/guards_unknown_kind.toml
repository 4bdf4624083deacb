[input_pair]
rings = [{ kind = "pwell", net = "vss", encloses = "nmos" }]
