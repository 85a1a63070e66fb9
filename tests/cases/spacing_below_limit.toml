# sensitive pairs of spacing_pairs, 1.99 um apart

[[pair]]
nodes = ["x2", "x3"]
