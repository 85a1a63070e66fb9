* belas_tgff_1 stand-in whose output is held at two voltages at once, so no operating point exists
.subckt belas_tgff_1 D CLK CLKB Q VDD VSS
vlow Q VSS 0
vhigh Q VSS 1
.ends belas_tgff_1
