* Eight-bit stand-in for belas_col8_tgff: eight belas_tgff_1 on spines driven by standin_clkdrv
* Each spine carries 15 fF for its wire. The characteriser tests join this with the extracted
* belas_tgff_1 and char_standin_clkdrv.spice.
.subckt standin_col8 D0 D1 D2 D3 D4 D5 D6 D7 CK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
xdriver CK clk clkb VDD VSS standin_clkdrv
cclk clk VSS 15f
cclkb clkb VSS 15f
xbit0 D0 clk clkb Q0 VDD VSS belas_tgff_1
xbit1 D1 clk clkb Q1 VDD VSS belas_tgff_1
xbit2 D2 clk clkb Q2 VDD VSS belas_tgff_1
xbit3 D3 clk clkb Q3 VDD VSS belas_tgff_1
xbit4 D4 clk clkb Q4 VDD VSS belas_tgff_1
xbit5 D5 clk clkb Q5 VDD VSS belas_tgff_1
xbit6 D6 clk clkb Q6 VDD VSS belas_tgff_1
xbit7 D7 clk clkb Q7 VDD VSS belas_tgff_1
.ends standin_col8
