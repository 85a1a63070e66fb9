# sensitive pairs of spacing_pairs, 2.00 um apart

[[pair]]
nodes = ["x1", "x2"]
