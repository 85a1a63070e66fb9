# sensitive pairs of spacing_pairs, one node that only gates devices

[[pair]]
nodes = ["x1", "G"]
