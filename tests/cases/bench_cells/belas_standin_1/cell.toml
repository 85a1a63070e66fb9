# Stand-in slice of the bench tests: the ports, storage nodes and latches of belas_tgff_1, whose
# extracted netlist the tests rename to this cell at run time
name = "belas_standin_1"
function = "stand-in of belas_tgff_1 for the bench tests"
width_sites = 20
height_pitches = 1

# benches that run the cell, beside the kit cell it is compared with
[bench]
kind = "flip-flop"
beside = "sg13g2_dfrbp_1"
benches = ["dq", "upset"]

# ports in schematic order
[[port]]
name = "D"
direction = "input"
layer = "Metal3"

[[port]]
name = "CLK"
direction = "input"
layer = "Metal2"

[[port]]
name = "CLKB"
direction = "input"
layer = "Metal2"

[[port]]
name = "Q"
direction = "output"
layer = "Metal3"

[[port]]
name = "VDD"
direction = "inout"
use = "power"
layer = "Metal1"

[[port]]
name = "VSS"
direction = "inout"
use = "ground"
layer = "Metal1"

# nodes that hold state, labelled on Metal1 text (8/25)
[storage]
nodes = ["m1", "m2", "mf", "s1", "Q", "sf"]

# latches of the upset bench, with the clock level at which each holds and the node judged
[[latch]]
name = "master"
holds = "high"
output = "m2"
nodes = ["m1", "m2", "mf"]

[[latch]]
name = "slave"
holds = "low"
output = "Q"
nodes = ["s1", "Q", "sf"]
