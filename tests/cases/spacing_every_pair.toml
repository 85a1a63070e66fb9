# sensitive pairs of spacing_pairs, every pair of x1 to x4

[[pair]]
nodes = ["x1", "x2"]

[[pair]]
nodes = ["x1", "x3"]

[[pair]]
nodes = ["x1", "x4"]

[[pair]]
nodes = ["x2", "x3"]

[[pair]]
nodes = ["x2", "x4"]

[[pair]]
nodes = ["x3", "x4"]
