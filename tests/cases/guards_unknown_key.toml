[input_pair]
rings = [{ kind = "substrate", net = "vss", encloses = "nmos", width = 0.6 }]
