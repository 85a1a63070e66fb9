# sensitive pairs of spacing_pairs, one node not in the layout

[[pair]]
nodes = ["x1", "x2"]

[[pair]]
nodes = ["x1", "x9"]
