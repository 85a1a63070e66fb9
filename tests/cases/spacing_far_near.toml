# sensitive pairs of spacing_pairs, 3.00 um then 2.00 um

[[pair]]
nodes = ["x1", "x4"]

[[pair]]
nodes = ["x1", "x2"]
