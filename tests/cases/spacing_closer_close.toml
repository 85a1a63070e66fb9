# sensitive pairs of spacing_pairs, 1.99 um then 1.50 um

[[pair]]
nodes = ["x2", "x3"]

[[pair]]
nodes = ["x3", "x4"]
