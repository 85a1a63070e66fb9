# sensitive pairs of another cell

cell = "belas_diceff_1"

[[pair]]
nodes = ["x1", "x2"]
