# sensitive pairs of spacing_pairs, 2.00 um then 3.00 um

[[pair]]
nodes = ["x1", "x2"]

[[pair]]
nodes = ["x1", "x4"]
