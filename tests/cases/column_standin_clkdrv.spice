* column_standin_clkdrv, the driver of column_standin_col8 alone
.subckt column_standin_clkdrv CK CLK CLKB VDD VSS
X0 nck CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X1 nck CK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X2 nck CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X3 nck CK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X4 ckd nck VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X5 ckd nck VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X6 ckd nck VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X7 ckd nck VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X8 ckb ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X9 ckb ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X10 ckb ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X11 ckb ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X12 CLK ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X13 CLK ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X14 CLK ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X15 CLK ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X16 CLK ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X17 CLK ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X18 CLK ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X19 CLK ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X20 CLK ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X21 CLK ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X22 CLK ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X23 CLK ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X24 CLKB ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X25 CLKB ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X26 CLKB ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X27 CLKB ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X28 CLKB ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X29 CLKB ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X30 CLKB ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X31 CLKB ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X32 CLKB ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X33 CLKB ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X34 CLKB ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X35 CLKB ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends column_standin_clkdrv
