# sensitive pairs of spacing_pairs, the field misnamed

[[pair]]
node = ["x1", "x2"]
