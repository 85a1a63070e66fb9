# sensitive pairs of spacing_pairs, broken TOML

[[pair]]
nodes = ["x1", "x2"
