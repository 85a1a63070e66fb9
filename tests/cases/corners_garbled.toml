# Bench corner list whose last entry lost its closing quote

[[corner]]
name = "tt_1p20V_27C"
lib = ["lib/belas_tt_1p20V_27C.lib"]

[[corner]]
name = "ss_1p08V_125C
lib = ["lib/belas_ss_1p08V_125C.lib"]
