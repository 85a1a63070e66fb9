# sensitive pairs of spacing_pairs, none found
