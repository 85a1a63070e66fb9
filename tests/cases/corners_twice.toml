# Bench corner list with ss_1p08V_m40C twice

[[corner]]
name = "tt_1p20V_27C"
lib = ["lib/belas_tt_1p20V_27C.lib"]

[[corner]]
name = "ss_1p08V_125C"
lib = ["lib/belas_ss_1p08V_125C.lib"]

[[corner]]
name = "ff_1p32V_m40C"
lib = ["lib/belas_ff_1p32V_m40C.lib"]

[[corner]]
name = "ss_1p08V_m40C"
lib = ["lib/belas_ss_1p08V_m40C.lib"]

[[corner]]
name = "ss_1p08V_m40C"
lib = ["lib/belas_ss_1p08V_m40C.lib"]

[[corner]]
name = "ss_1p08V_150C"
lib = ["lib/belas_ss_1p08V_150C.lib"]
