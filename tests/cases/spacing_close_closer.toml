# sensitive pairs of spacing_pairs, 1.50 um then 1.99 um

[[pair]]
nodes = ["x3", "x4"]

[[pair]]
nodes = ["x2", "x3"]
