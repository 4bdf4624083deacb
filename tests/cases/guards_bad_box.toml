[ring_substrate]
rings = [{ kind = "substrate", net = "vss", encloses = [0.0, 0.0, 70.0] }]
