# sensitive pairs of spacing_pairs, one node in a pair

[[pair]]
nodes = ["x1"]
