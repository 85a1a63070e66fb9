# Storage nodes of the kit's flip-flop and latch for the upset bench
#
# Read from the netlists that signoff extracts from the kit's layouts (build/extracted). Device names
# are those of the extracted netlist. Each latch holds while its clock pin is at the level given, and
# its output is the node that the bench judges just before the edge that ends that phase.

[[cell]]
name = "sg13g2_dfrbp_1"
prefix = "dfrbp_"
clock = "CLK"
ties = { RESET_B = "high" }

[[cell.latch]]
name = "master"
holds = "high"
output = "net4"
nodes = ["net6", "net4"]

[[cell.latch]]
name = "slave"
holds = "low"
output = "Q"
nodes = ["net5", "net2"]

[cell.reasons]
net6 = "Master input node. The transmission gate X4 and X27 writes db into it while CLK is low, and the clocked keeper X30, X2, X28 and X31 holds it while CLK is high."
net4 = "Master output, the inverter X12 and X32 of net6. It gates the master's keeper and feeds the slave through the transmission gate X21 and X25."
net5 = "Slave input node. X21 and X25 write net4 into it while CLK is high, and the clocked keeper X23, X18, X10 and X22 holds it while CLK is low. Q_N and Q follow it."
net2 = "Slave keeper node, the NAND X19, X24, X3 and X16 of net5 and RESET_B. It gates the slave's keeper."

[cell.left_out]
db = "NAND of D and RESET_B, driven from D in every phase"
net7 = "series node of the master's clocked pull-up, no loop of its own"
net9 = "series node of the master's clocked pull-down, no loop of its own"
net8 = "series node between net9 and the RESET_B device X1"
net3 = "series node of the slave's clocked pull-up, no loop of its own"
net12 = "series node of the slave's clocked pull-down, no loop of its own"
net10 = "series node of the input NAND"
net11 = "series node of the slave's NAND"
net1 = "output buffer node between net5 and Q, outside the loop"
clkpos = "clock buffer"
clkneg = "clock buffer"

[[cell]]
name = "sg13g2_dlhq_1"
prefix = "dlhq_"
clock = "GATE"
ties = {}

[[cell.latch]]
name = "latch"
holds = "low"
output = "Q"
nodes = ["qint", "qint_b"]

[cell.reasons]
qint = "Latch node. The clocked inverter X3, X1, X4 and X2 writes it from db while GATE is high, and the clocked keeper X8, X13, X14 and X0 holds it while GATE is low."
qint_b = "Keeper node, the inverter X5 and X11 of qint. It gates the keeper and drives Q through X15 and X16."

[cell.left_out]
db = "inverter of D, driven from D in every phase"
net4 = "series node of the input's clocked pull-up"
net7 = "series node of the input's clocked pull-down"
net8 = "series node of the keeper's clocked pull-up"
net9 = "series node of the keeper's clocked pull-down"
gate_b = "clock buffer"
gate_bb = "clock buffer"
