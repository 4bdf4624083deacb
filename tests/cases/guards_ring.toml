# guard list of the ring cases

[nmos_ring]
rings = [{ kind = "substrate", net = "vss", encloses = "nmos" }]

[pmos_ring]
rings = [{ kind = "nwell", net = "vdd", encloses = "pmos" }]

[box_ring]
rings = [{ kind = "substrate", net = "vss", encloses = [0.0, 0.0, 11.0, 13.32] }]
