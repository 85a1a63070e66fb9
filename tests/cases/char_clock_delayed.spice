* belas_tgff_1 whose one clock input passes through two inverters
* Each inverter drives a 50 fF stand-in for a spine, so the flip-flop sees its clock late, as a
* column bit sees CK through the column's clock driver. The characteriser tests join this with the
* extracted belas_tgff_1 and sg13g2_inv_1.
.subckt char_clock_delayed D CK Q VDD VSS
xfirst clkb CK VDD VSS sg13g2_inv_1
xsecond clk clkb VDD VSS sg13g2_inv_1
cclkb clkb VSS 50f
cclk clk VSS 50f
xflop D clk clkb Q VDD VSS belas_tgff_1
.ends
