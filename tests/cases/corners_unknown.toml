# Bench corner list with a corner that the specification does not give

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
name = "ss_1p08V_150C"
lib = ["lib/belas_ss_1p08V_150C.lib"]

[[corner]]
name = "ff_9V_0C"
lib = ["lib/belas_ff_9V_0C.lib"]
