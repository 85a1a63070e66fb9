* Stand-in for belas_tap_20: no devices, and the wire capacitance of its two feed-through spines
.subckt standin_tap CLK CLKB VDD VSS
cclkvdd CLK VDD 0.23f
cclkvss CLK VSS 0.45f
cclkbvdd CLKB VDD 0.15f
cclkbvss CLKB VSS 0.70f
crails VDD VSS 1.7f
.ends standin_tap
