* Two-bit stand-in for belas_col8_tgff: two belas_tgff_1 on spines driven by standin_clkdrv
* Each spine carries 60 fF for its wire and the six bits left out, so the driver sees about the load
* of an eight-bit column. The characteriser tests join this with the extracted belas_tgff_1 and
* char_standin_clkdrv.spice.
.subckt standin_col2 D0 D1 CK Q0 Q1 VDD VSS
xdriver CK clk clkb VDD VSS standin_clkdrv
cclk clk VSS 60f
cclkb clkb VSS 60f
xbit0 D0 clk clkb Q0 VDD VSS belas_tgff_1
xbit1 D1 clk clkb Q1 VDD VSS belas_tgff_1
.ends standin_col2
