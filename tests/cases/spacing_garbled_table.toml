# sensitive pairs of spacing_pairs, pair as a plain table

[pair]
nodes = ["x1", "x2"]
