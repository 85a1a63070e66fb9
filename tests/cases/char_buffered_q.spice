* belas_tgff_1 with Q buffered from its slave node by two inverters
* The characteriser tests join this with the extracted belas_tgff_1 and sg13g2_inv_1.
.subckt char_buffered_q D CLK CLKB Q VDD VSS
xflop D CLK CLKB slave VDD VSS belas_tgff_1
xfirst middle slave VDD VSS sg13g2_inv_1
xsecond Q middle VDD VSS sg13g2_inv_1
.ends
