[input_pair]
rings = []
