* column_standin_col8, a stand-in for the extracted belas_col8_tgff
* eight extracted belas_tgff_1 on one CLK and one CLKB node, a driver of sg13_lv devices
.subckt column_standin_col8 D0 D1 D2 D3 D4 D5 D6 D7 CK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
X0 Q0 xbit0_s1 VDD VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X1 VDD xbit0_s1 Q0 VDD sg13_lv_pmos ad=0.572p pd=3.03u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X2 xbit0_m2 xbit0_m1 VSS VSS sg13_lv_nmos ad=0.315p pd=1.76u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X3 xbit0_m1 CLKB D0 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.2925p ps=2.17u w=0.5u l=0.13u pre_layout=0
X4 xbit0_mf CLK xbit0_m1 VSS sg13_lv_nmos ad=0.2675p pd=1.57u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X5 VSS xbit0_m2 xbit0_mf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2675p ps=1.57u w=0.5u l=0.13u pre_layout=0
X6 VDD xbit0_m2 xbit0_mf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X7 xbit0_m2 xbit0_m1 VDD VDD sg13_lv_pmos ad=0.504p pd=2.06u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X8 Q0 xbit0_s1 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X9 xbit0_sf CLK xbit0_s1 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X10 VSS xbit0_s1 Q0 VSS sg13_lv_nmos ad=0.3575p pd=2.43u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X11 D0 CLK xbit0_m1 VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X12 xbit0_s1 CLKB xbit0_m2 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.504p ps=2.06u w=0.8u l=0.13u pre_layout=0
X13 VSS Q0 xbit0_sf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X14 xbit0_m1 CLKB xbit0_mf VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.468p ps=2.77u w=0.8u l=0.13u pre_layout=0
X15 VDD Q0 xbit0_sf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X16 xbit0_s1 CLK xbit0_m2 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.315p ps=1.76u w=0.5u l=0.13u pre_layout=0
X17 xbit0_sf CLKB xbit0_s1 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X18 Q1 xbit1_s1 VDD VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X19 VDD xbit1_s1 Q1 VDD sg13_lv_pmos ad=0.572p pd=3.03u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X20 xbit1_m2 xbit1_m1 VSS VSS sg13_lv_nmos ad=0.315p pd=1.76u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X21 xbit1_m1 CLKB D1 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.2925p ps=2.17u w=0.5u l=0.13u pre_layout=0
X22 xbit1_mf CLK xbit1_m1 VSS sg13_lv_nmos ad=0.2675p pd=1.57u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X23 VSS xbit1_m2 xbit1_mf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2675p ps=1.57u w=0.5u l=0.13u pre_layout=0
X24 VDD xbit1_m2 xbit1_mf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X25 xbit1_m2 xbit1_m1 VDD VDD sg13_lv_pmos ad=0.504p pd=2.06u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X26 Q1 xbit1_s1 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X27 xbit1_sf CLK xbit1_s1 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X28 VSS xbit1_s1 Q1 VSS sg13_lv_nmos ad=0.3575p pd=2.43u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X29 D1 CLK xbit1_m1 VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X30 xbit1_s1 CLKB xbit1_m2 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.504p ps=2.06u w=0.8u l=0.13u pre_layout=0
X31 VSS Q1 xbit1_sf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X32 xbit1_m1 CLKB xbit1_mf VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.468p ps=2.77u w=0.8u l=0.13u pre_layout=0
X33 VDD Q1 xbit1_sf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X34 xbit1_s1 CLK xbit1_m2 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.315p ps=1.76u w=0.5u l=0.13u pre_layout=0
X35 xbit1_sf CLKB xbit1_s1 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X36 Q2 xbit2_s1 VDD VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X37 VDD xbit2_s1 Q2 VDD sg13_lv_pmos ad=0.572p pd=3.03u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X38 xbit2_m2 xbit2_m1 VSS VSS sg13_lv_nmos ad=0.315p pd=1.76u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X39 xbit2_m1 CLKB D2 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.2925p ps=2.17u w=0.5u l=0.13u pre_layout=0
X40 xbit2_mf CLK xbit2_m1 VSS sg13_lv_nmos ad=0.2675p pd=1.57u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X41 VSS xbit2_m2 xbit2_mf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2675p ps=1.57u w=0.5u l=0.13u pre_layout=0
X42 VDD xbit2_m2 xbit2_mf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X43 xbit2_m2 xbit2_m1 VDD VDD sg13_lv_pmos ad=0.504p pd=2.06u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X44 Q2 xbit2_s1 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X45 xbit2_sf CLK xbit2_s1 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X46 VSS xbit2_s1 Q2 VSS sg13_lv_nmos ad=0.3575p pd=2.43u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X47 D2 CLK xbit2_m1 VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X48 xbit2_s1 CLKB xbit2_m2 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.504p ps=2.06u w=0.8u l=0.13u pre_layout=0
X49 VSS Q2 xbit2_sf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X50 xbit2_m1 CLKB xbit2_mf VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.468p ps=2.77u w=0.8u l=0.13u pre_layout=0
X51 VDD Q2 xbit2_sf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X52 xbit2_s1 CLK xbit2_m2 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.315p ps=1.76u w=0.5u l=0.13u pre_layout=0
X53 xbit2_sf CLKB xbit2_s1 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X54 Q3 xbit3_s1 VDD VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X55 VDD xbit3_s1 Q3 VDD sg13_lv_pmos ad=0.572p pd=3.03u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X56 xbit3_m2 xbit3_m1 VSS VSS sg13_lv_nmos ad=0.315p pd=1.76u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X57 xbit3_m1 CLKB D3 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.2925p ps=2.17u w=0.5u l=0.13u pre_layout=0
X58 xbit3_mf CLK xbit3_m1 VSS sg13_lv_nmos ad=0.2675p pd=1.57u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X59 VSS xbit3_m2 xbit3_mf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2675p ps=1.57u w=0.5u l=0.13u pre_layout=0
X60 VDD xbit3_m2 xbit3_mf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X61 xbit3_m2 xbit3_m1 VDD VDD sg13_lv_pmos ad=0.504p pd=2.06u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X62 Q3 xbit3_s1 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X63 xbit3_sf CLK xbit3_s1 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X64 VSS xbit3_s1 Q3 VSS sg13_lv_nmos ad=0.3575p pd=2.43u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X65 D3 CLK xbit3_m1 VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X66 xbit3_s1 CLKB xbit3_m2 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.504p ps=2.06u w=0.8u l=0.13u pre_layout=0
X67 VSS Q3 xbit3_sf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X68 xbit3_m1 CLKB xbit3_mf VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.468p ps=2.77u w=0.8u l=0.13u pre_layout=0
X69 VDD Q3 xbit3_sf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X70 xbit3_s1 CLK xbit3_m2 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.315p ps=1.76u w=0.5u l=0.13u pre_layout=0
X71 xbit3_sf CLKB xbit3_s1 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X72 Q4 xbit4_s1 VDD VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X73 VDD xbit4_s1 Q4 VDD sg13_lv_pmos ad=0.572p pd=3.03u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X74 xbit4_m2 xbit4_m1 VSS VSS sg13_lv_nmos ad=0.315p pd=1.76u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X75 xbit4_m1 CLKB D4 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.2925p ps=2.17u w=0.5u l=0.13u pre_layout=0
X76 xbit4_mf CLK xbit4_m1 VSS sg13_lv_nmos ad=0.2675p pd=1.57u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X77 VSS xbit4_m2 xbit4_mf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2675p ps=1.57u w=0.5u l=0.13u pre_layout=0
X78 VDD xbit4_m2 xbit4_mf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X79 xbit4_m2 xbit4_m1 VDD VDD sg13_lv_pmos ad=0.504p pd=2.06u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X80 Q4 xbit4_s1 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X81 xbit4_sf CLK xbit4_s1 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X82 VSS xbit4_s1 Q4 VSS sg13_lv_nmos ad=0.3575p pd=2.43u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X83 D4 CLK xbit4_m1 VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X84 xbit4_s1 CLKB xbit4_m2 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.504p ps=2.06u w=0.8u l=0.13u pre_layout=0
X85 VSS Q4 xbit4_sf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X86 xbit4_m1 CLKB xbit4_mf VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.468p ps=2.77u w=0.8u l=0.13u pre_layout=0
X87 VDD Q4 xbit4_sf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X88 xbit4_s1 CLK xbit4_m2 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.315p ps=1.76u w=0.5u l=0.13u pre_layout=0
X89 xbit4_sf CLKB xbit4_s1 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X90 Q5 xbit5_s1 VDD VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X91 VDD xbit5_s1 Q5 VDD sg13_lv_pmos ad=0.572p pd=3.03u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X92 xbit5_m2 xbit5_m1 VSS VSS sg13_lv_nmos ad=0.315p pd=1.76u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X93 xbit5_m1 CLKB D5 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.2925p ps=2.17u w=0.5u l=0.13u pre_layout=0
X94 xbit5_mf CLK xbit5_m1 VSS sg13_lv_nmos ad=0.2675p pd=1.57u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X95 VSS xbit5_m2 xbit5_mf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2675p ps=1.57u w=0.5u l=0.13u pre_layout=0
X96 VDD xbit5_m2 xbit5_mf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X97 xbit5_m2 xbit5_m1 VDD VDD sg13_lv_pmos ad=0.504p pd=2.06u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X98 Q5 xbit5_s1 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X99 xbit5_sf CLK xbit5_s1 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X100 VSS xbit5_s1 Q5 VSS sg13_lv_nmos ad=0.3575p pd=2.43u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X101 D5 CLK xbit5_m1 VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X102 xbit5_s1 CLKB xbit5_m2 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.504p ps=2.06u w=0.8u l=0.13u pre_layout=0
X103 VSS Q5 xbit5_sf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X104 xbit5_m1 CLKB xbit5_mf VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.468p ps=2.77u w=0.8u l=0.13u pre_layout=0
X105 VDD Q5 xbit5_sf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X106 xbit5_s1 CLK xbit5_m2 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.315p ps=1.76u w=0.5u l=0.13u pre_layout=0
X107 xbit5_sf CLKB xbit5_s1 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X108 Q6 xbit6_s1 VDD VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X109 VDD xbit6_s1 Q6 VDD sg13_lv_pmos ad=0.572p pd=3.03u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X110 xbit6_m2 xbit6_m1 VSS VSS sg13_lv_nmos ad=0.315p pd=1.76u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X111 xbit6_m1 CLKB D6 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.2925p ps=2.17u w=0.5u l=0.13u pre_layout=0
X112 xbit6_mf CLK xbit6_m1 VSS sg13_lv_nmos ad=0.2675p pd=1.57u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X113 VSS xbit6_m2 xbit6_mf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2675p ps=1.57u w=0.5u l=0.13u pre_layout=0
X114 VDD xbit6_m2 xbit6_mf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X115 xbit6_m2 xbit6_m1 VDD VDD sg13_lv_pmos ad=0.504p pd=2.06u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X116 Q6 xbit6_s1 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X117 xbit6_sf CLK xbit6_s1 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X118 VSS xbit6_s1 Q6 VSS sg13_lv_nmos ad=0.3575p pd=2.43u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X119 D6 CLK xbit6_m1 VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X120 xbit6_s1 CLKB xbit6_m2 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.504p ps=2.06u w=0.8u l=0.13u pre_layout=0
X121 VSS Q6 xbit6_sf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X122 xbit6_m1 CLKB xbit6_mf VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.468p ps=2.77u w=0.8u l=0.13u pre_layout=0
X123 VDD Q6 xbit6_sf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X124 xbit6_s1 CLK xbit6_m2 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.315p ps=1.76u w=0.5u l=0.13u pre_layout=0
X125 xbit6_sf CLKB xbit6_s1 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X126 Q7 xbit7_s1 VDD VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X127 VDD xbit7_s1 Q7 VDD sg13_lv_pmos ad=0.572p pd=3.03u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X128 xbit7_m2 xbit7_m1 VSS VSS sg13_lv_nmos ad=0.315p pd=1.76u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X129 xbit7_m1 CLKB D7 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.2925p ps=2.17u w=0.5u l=0.13u pre_layout=0
X130 xbit7_mf CLK xbit7_m1 VSS sg13_lv_nmos ad=0.2675p pd=1.57u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X131 VSS xbit7_m2 xbit7_mf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.2675p ps=1.57u w=0.5u l=0.13u pre_layout=0
X132 VDD xbit7_m2 xbit7_mf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X133 xbit7_m2 xbit7_m1 VDD VDD sg13_lv_pmos ad=0.504p pd=2.06u as=0.152p ps=1.18u w=0.8u l=0.13u pre_layout=0
X134 Q7 xbit7_s1 VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X135 xbit7_sf CLK xbit7_s1 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X136 VSS xbit7_s1 Q7 VSS sg13_lv_nmos ad=0.3575p pd=2.43u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0
X137 D7 CLK xbit7_m1 VDD sg13_lv_pmos ad=0.272p pd=2.28u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X138 xbit7_s1 CLKB xbit7_m2 VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.504p ps=2.06u w=0.8u l=0.13u pre_layout=0
X139 VSS Q7 xbit7_sf VSS sg13_lv_nmos ad=95f pd=0.88u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X140 xbit7_m1 CLKB xbit7_mf VDD sg13_lv_pmos ad=0.288p pd=1.52u as=0.468p ps=2.77u w=0.8u l=0.13u pre_layout=0
X141 VDD Q7 xbit7_sf VDD sg13_lv_pmos ad=0.152p pd=1.18u as=0.288p ps=1.52u w=0.8u l=0.13u pre_layout=0
X142 xbit7_s1 CLK xbit7_m2 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.315p ps=1.76u w=0.5u l=0.13u pre_layout=0
X143 xbit7_sf CLKB xbit7_s1 VSS sg13_lv_nmos ad=0.18p pd=1.22u as=0.18p ps=1.22u w=0.5u l=0.13u pre_layout=0
X144 xdriver_nck CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X145 xdriver_nck CK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X146 xdriver_nck CK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X147 xdriver_nck CK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X148 xdriver_ckd xdriver_nck VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X149 xdriver_ckd xdriver_nck VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X150 xdriver_ckd xdriver_nck VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X151 xdriver_ckd xdriver_nck VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X152 xdriver_ckb xdriver_ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X153 xdriver_ckb xdriver_ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X154 xdriver_ckb xdriver_ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X155 xdriver_ckb xdriver_ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X156 CLK xdriver_ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X157 CLK xdriver_ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X158 CLK xdriver_ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X159 CLK xdriver_ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X160 CLK xdriver_ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X161 CLK xdriver_ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X162 CLK xdriver_ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X163 CLK xdriver_ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X164 CLK xdriver_ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X165 CLK xdriver_ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X166 CLK xdriver_ckb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X167 CLK xdriver_ckb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X168 CLKB xdriver_ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X169 CLKB xdriver_ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X170 CLKB xdriver_ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X171 CLKB xdriver_ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X172 CLKB xdriver_ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X173 CLKB xdriver_ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X174 CLKB xdriver_ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X175 CLKB xdriver_ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X176 CLKB xdriver_ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X177 CLKB xdriver_ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X178 CLKB xdriver_ckd VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X179 CLKB xdriver_ckd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Cw0 CLK CLKB 2.6382e-16
Cw1 CLK D0 4.7191e-16
Cw2 CLK Q0 1.056e-17
Cw3 CLK VDD 2.3218e-16
Cw4 CLK VSS 6.9803e-16
Cw5 CLK xbit0_m1 3.8565e-16
Cw6 CLK xbit0_m2 4.4382e-16
Cw7 CLK xbit0_mf 1.9175e-16
Cw8 CLK xbit0_s1 7.547e-17
Cw9 CLK xbit0_sf 1.025e-17
Cw10 CLKB D0 7.988e-17
Cw11 CLKB Q0 6.788e-17
Cw12 CLKB VDD 5.4777e-16
Cw13 CLKB VSS 6.6019e-16
Cw14 CLKB xbit0_m1 6.0685e-16
Cw15 CLKB xbit0_m2 7.833e-17
Cw16 CLKB xbit0_mf 1.7285e-16
Cw17 CLKB xbit0_s1 5.1793e-16
Cw18 CLKB xbit0_sf 7.314e-17
Cw19 D0 Q0 1.64e-18
Cw20 D0 VDD 7.162e-17
Cw21 D0 VSS 2.3511e-16
Cw22 D0 xbit0_m1 3.2678e-16
Cw23 D0 xbit0_m2 3.23e-17
Cw24 D0 xbit0_mf 2.6668e-16
Cw25 Q0 VDD 3.2247e-16
Cw26 Q0 VSS 4.2031e-16
Cw27 Q0 xbit0_s1 2.5255e-16
Cw28 Q0 xbit0_sf 7.003e-17
Cw29 VDD VSS 3.8473e-16
Cw30 VDD xbit0_m1 1.6988e-16
Cw31 VDD xbit0_m2 2.5066e-16
Cw32 VDD xbit0_mf 1.9184e-16
Cw33 VDD xbit0_s1 2.7974e-16
Cw34 VDD xbit0_sf 1.4596e-16
Cw35 VSS xbit0_m1 1.6919e-16
Cw36 VSS xbit0_m2 3.2575e-16
Cw37 VSS xbit0_mf 2.9207e-16
Cw38 VSS xbit0_s1 4.6392e-16
Cw39 VSS xbit0_sf 1.426e-16
Cw40 xbit0_m1 xbit0_m2 3.7281e-16
Cw41 xbit0_m1 xbit0_mf 3.2342e-16
Cw42 xbit0_m1 xbit0_s1 1.56e-18
Cw43 xbit0_m2 xbit0_mf 1.0783e-16
Cw44 xbit0_m2 xbit0_s1 1.3716e-16
Cw45 xbit0_m2 xbit0_sf 4.96e-18
Cw46 xbit0_s1 xbit0_sf 1.7474e-16
Cw47 CLK CLKB 2.6382e-16
Cw48 CLK D1 4.7191e-16
Cw49 CLK Q1 1.056e-17
Cw50 CLK VDD 2.3218e-16
Cw51 CLK VSS 6.9803e-16
Cw52 CLK xbit1_m1 3.8565e-16
Cw53 CLK xbit1_m2 4.4382e-16
Cw54 CLK xbit1_mf 1.9175e-16
Cw55 CLK xbit1_s1 7.547e-17
Cw56 CLK xbit1_sf 1.025e-17
Cw57 CLKB D1 7.988e-17
Cw58 CLKB Q1 6.788e-17
Cw59 CLKB VDD 5.4777e-16
Cw60 CLKB VSS 6.6019e-16
Cw61 CLKB xbit1_m1 6.0685e-16
Cw62 CLKB xbit1_m2 7.833e-17
Cw63 CLKB xbit1_mf 1.7285e-16
Cw64 CLKB xbit1_s1 5.1793e-16
Cw65 CLKB xbit1_sf 7.314e-17
Cw66 D1 Q1 1.64e-18
Cw67 D1 VDD 7.162e-17
Cw68 D1 VSS 2.3511e-16
Cw69 D1 xbit1_m1 3.2678e-16
Cw70 D1 xbit1_m2 3.23e-17
Cw71 D1 xbit1_mf 2.6668e-16
Cw72 Q1 VDD 3.2247e-16
Cw73 Q1 VSS 4.2031e-16
Cw74 Q1 xbit1_s1 2.5255e-16
Cw75 Q1 xbit1_sf 7.003e-17
Cw76 VDD VSS 3.8473e-16
Cw77 VDD xbit1_m1 1.6988e-16
Cw78 VDD xbit1_m2 2.5066e-16
Cw79 VDD xbit1_mf 1.9184e-16
Cw80 VDD xbit1_s1 2.7974e-16
Cw81 VDD xbit1_sf 1.4596e-16
Cw82 VSS xbit1_m1 1.6919e-16
Cw83 VSS xbit1_m2 3.2575e-16
Cw84 VSS xbit1_mf 2.9207e-16
Cw85 VSS xbit1_s1 4.6392e-16
Cw86 VSS xbit1_sf 1.426e-16
Cw87 xbit1_m1 xbit1_m2 3.7281e-16
Cw88 xbit1_m1 xbit1_mf 3.2342e-16
Cw89 xbit1_m1 xbit1_s1 1.56e-18
Cw90 xbit1_m2 xbit1_mf 1.0783e-16
Cw91 xbit1_m2 xbit1_s1 1.3716e-16
Cw92 xbit1_m2 xbit1_sf 4.96e-18
Cw93 xbit1_s1 xbit1_sf 1.7474e-16
Cw94 CLK CLKB 2.6382e-16
Cw95 CLK D2 4.7191e-16
Cw96 CLK Q2 1.056e-17
Cw97 CLK VDD 2.3218e-16
Cw98 CLK VSS 6.9803e-16
Cw99 CLK xbit2_m1 3.8565e-16
Cw100 CLK xbit2_m2 4.4382e-16
Cw101 CLK xbit2_mf 1.9175e-16
Cw102 CLK xbit2_s1 7.547e-17
Cw103 CLK xbit2_sf 1.025e-17
Cw104 CLKB D2 7.988e-17
Cw105 CLKB Q2 6.788e-17
Cw106 CLKB VDD 5.4777e-16
Cw107 CLKB VSS 6.6019e-16
Cw108 CLKB xbit2_m1 6.0685e-16
Cw109 CLKB xbit2_m2 7.833e-17
Cw110 CLKB xbit2_mf 1.7285e-16
Cw111 CLKB xbit2_s1 5.1793e-16
Cw112 CLKB xbit2_sf 7.314e-17
Cw113 D2 Q2 1.64e-18
Cw114 D2 VDD 7.162e-17
Cw115 D2 VSS 2.3511e-16
Cw116 D2 xbit2_m1 3.2678e-16
Cw117 D2 xbit2_m2 3.23e-17
Cw118 D2 xbit2_mf 2.6668e-16
Cw119 Q2 VDD 3.2247e-16
Cw120 Q2 VSS 4.2031e-16
Cw121 Q2 xbit2_s1 2.5255e-16
Cw122 Q2 xbit2_sf 7.003e-17
Cw123 VDD VSS 3.8473e-16
Cw124 VDD xbit2_m1 1.6988e-16
Cw125 VDD xbit2_m2 2.5066e-16
Cw126 VDD xbit2_mf 1.9184e-16
Cw127 VDD xbit2_s1 2.7974e-16
Cw128 VDD xbit2_sf 1.4596e-16
Cw129 VSS xbit2_m1 1.6919e-16
Cw130 VSS xbit2_m2 3.2575e-16
Cw131 VSS xbit2_mf 2.9207e-16
Cw132 VSS xbit2_s1 4.6392e-16
Cw133 VSS xbit2_sf 1.426e-16
Cw134 xbit2_m1 xbit2_m2 3.7281e-16
Cw135 xbit2_m1 xbit2_mf 3.2342e-16
Cw136 xbit2_m1 xbit2_s1 1.56e-18
Cw137 xbit2_m2 xbit2_mf 1.0783e-16
Cw138 xbit2_m2 xbit2_s1 1.3716e-16
Cw139 xbit2_m2 xbit2_sf 4.96e-18
Cw140 xbit2_s1 xbit2_sf 1.7474e-16
Cw141 CLK CLKB 2.6382e-16
Cw142 CLK D3 4.7191e-16
Cw143 CLK Q3 1.056e-17
Cw144 CLK VDD 2.3218e-16
Cw145 CLK VSS 6.9803e-16
Cw146 CLK xbit3_m1 3.8565e-16
Cw147 CLK xbit3_m2 4.4382e-16
Cw148 CLK xbit3_mf 1.9175e-16
Cw149 CLK xbit3_s1 7.547e-17
Cw150 CLK xbit3_sf 1.025e-17
Cw151 CLKB D3 7.988e-17
Cw152 CLKB Q3 6.788e-17
Cw153 CLKB VDD 5.4777e-16
Cw154 CLKB VSS 6.6019e-16
Cw155 CLKB xbit3_m1 6.0685e-16
Cw156 CLKB xbit3_m2 7.833e-17
Cw157 CLKB xbit3_mf 1.7285e-16
Cw158 CLKB xbit3_s1 5.1793e-16
Cw159 CLKB xbit3_sf 7.314e-17
Cw160 D3 Q3 1.64e-18
Cw161 D3 VDD 7.162e-17
Cw162 D3 VSS 2.3511e-16
Cw163 D3 xbit3_m1 3.2678e-16
Cw164 D3 xbit3_m2 3.23e-17
Cw165 D3 xbit3_mf 2.6668e-16
Cw166 Q3 VDD 3.2247e-16
Cw167 Q3 VSS 4.2031e-16
Cw168 Q3 xbit3_s1 2.5255e-16
Cw169 Q3 xbit3_sf 7.003e-17
Cw170 VDD VSS 3.8473e-16
Cw171 VDD xbit3_m1 1.6988e-16
Cw172 VDD xbit3_m2 2.5066e-16
Cw173 VDD xbit3_mf 1.9184e-16
Cw174 VDD xbit3_s1 2.7974e-16
Cw175 VDD xbit3_sf 1.4596e-16
Cw176 VSS xbit3_m1 1.6919e-16
Cw177 VSS xbit3_m2 3.2575e-16
Cw178 VSS xbit3_mf 2.9207e-16
Cw179 VSS xbit3_s1 4.6392e-16
Cw180 VSS xbit3_sf 1.426e-16
Cw181 xbit3_m1 xbit3_m2 3.7281e-16
Cw182 xbit3_m1 xbit3_mf 3.2342e-16
Cw183 xbit3_m1 xbit3_s1 1.56e-18
Cw184 xbit3_m2 xbit3_mf 1.0783e-16
Cw185 xbit3_m2 xbit3_s1 1.3716e-16
Cw186 xbit3_m2 xbit3_sf 4.96e-18
Cw187 xbit3_s1 xbit3_sf 1.7474e-16
Cw188 CLK CLKB 2.6382e-16
Cw189 CLK D4 4.7191e-16
Cw190 CLK Q4 1.056e-17
Cw191 CLK VDD 2.3218e-16
Cw192 CLK VSS 6.9803e-16
Cw193 CLK xbit4_m1 3.8565e-16
Cw194 CLK xbit4_m2 4.4382e-16
Cw195 CLK xbit4_mf 1.9175e-16
Cw196 CLK xbit4_s1 7.547e-17
Cw197 CLK xbit4_sf 1.025e-17
Cw198 CLKB D4 7.988e-17
Cw199 CLKB Q4 6.788e-17
Cw200 CLKB VDD 5.4777e-16
Cw201 CLKB VSS 6.6019e-16
Cw202 CLKB xbit4_m1 6.0685e-16
Cw203 CLKB xbit4_m2 7.833e-17
Cw204 CLKB xbit4_mf 1.7285e-16
Cw205 CLKB xbit4_s1 5.1793e-16
Cw206 CLKB xbit4_sf 7.314e-17
Cw207 D4 Q4 1.64e-18
Cw208 D4 VDD 7.162e-17
Cw209 D4 VSS 2.3511e-16
Cw210 D4 xbit4_m1 3.2678e-16
Cw211 D4 xbit4_m2 3.23e-17
Cw212 D4 xbit4_mf 2.6668e-16
Cw213 Q4 VDD 3.2247e-16
Cw214 Q4 VSS 4.2031e-16
Cw215 Q4 xbit4_s1 2.5255e-16
Cw216 Q4 xbit4_sf 7.003e-17
Cw217 VDD VSS 3.8473e-16
Cw218 VDD xbit4_m1 1.6988e-16
Cw219 VDD xbit4_m2 2.5066e-16
Cw220 VDD xbit4_mf 1.9184e-16
Cw221 VDD xbit4_s1 2.7974e-16
Cw222 VDD xbit4_sf 1.4596e-16
Cw223 VSS xbit4_m1 1.6919e-16
Cw224 VSS xbit4_m2 3.2575e-16
Cw225 VSS xbit4_mf 2.9207e-16
Cw226 VSS xbit4_s1 4.6392e-16
Cw227 VSS xbit4_sf 1.426e-16
Cw228 xbit4_m1 xbit4_m2 3.7281e-16
Cw229 xbit4_m1 xbit4_mf 3.2342e-16
Cw230 xbit4_m1 xbit4_s1 1.56e-18
Cw231 xbit4_m2 xbit4_mf 1.0783e-16
Cw232 xbit4_m2 xbit4_s1 1.3716e-16
Cw233 xbit4_m2 xbit4_sf 4.96e-18
Cw234 xbit4_s1 xbit4_sf 1.7474e-16
Cw235 CLK CLKB 2.6382e-16
Cw236 CLK D5 4.7191e-16
Cw237 CLK Q5 1.056e-17
Cw238 CLK VDD 2.3218e-16
Cw239 CLK VSS 6.9803e-16
Cw240 CLK xbit5_m1 3.8565e-16
Cw241 CLK xbit5_m2 4.4382e-16
Cw242 CLK xbit5_mf 1.9175e-16
Cw243 CLK xbit5_s1 7.547e-17
Cw244 CLK xbit5_sf 1.025e-17
Cw245 CLKB D5 7.988e-17
Cw246 CLKB Q5 6.788e-17
Cw247 CLKB VDD 5.4777e-16
Cw248 CLKB VSS 6.6019e-16
Cw249 CLKB xbit5_m1 6.0685e-16
Cw250 CLKB xbit5_m2 7.833e-17
Cw251 CLKB xbit5_mf 1.7285e-16
Cw252 CLKB xbit5_s1 5.1793e-16
Cw253 CLKB xbit5_sf 7.314e-17
Cw254 D5 Q5 1.64e-18
Cw255 D5 VDD 7.162e-17
Cw256 D5 VSS 2.3511e-16
Cw257 D5 xbit5_m1 3.2678e-16
Cw258 D5 xbit5_m2 3.23e-17
Cw259 D5 xbit5_mf 2.6668e-16
Cw260 Q5 VDD 3.2247e-16
Cw261 Q5 VSS 4.2031e-16
Cw262 Q5 xbit5_s1 2.5255e-16
Cw263 Q5 xbit5_sf 7.003e-17
Cw264 VDD VSS 3.8473e-16
Cw265 VDD xbit5_m1 1.6988e-16
Cw266 VDD xbit5_m2 2.5066e-16
Cw267 VDD xbit5_mf 1.9184e-16
Cw268 VDD xbit5_s1 2.7974e-16
Cw269 VDD xbit5_sf 1.4596e-16
Cw270 VSS xbit5_m1 1.6919e-16
Cw271 VSS xbit5_m2 3.2575e-16
Cw272 VSS xbit5_mf 2.9207e-16
Cw273 VSS xbit5_s1 4.6392e-16
Cw274 VSS xbit5_sf 1.426e-16
Cw275 xbit5_m1 xbit5_m2 3.7281e-16
Cw276 xbit5_m1 xbit5_mf 3.2342e-16
Cw277 xbit5_m1 xbit5_s1 1.56e-18
Cw278 xbit5_m2 xbit5_mf 1.0783e-16
Cw279 xbit5_m2 xbit5_s1 1.3716e-16
Cw280 xbit5_m2 xbit5_sf 4.96e-18
Cw281 xbit5_s1 xbit5_sf 1.7474e-16
Cw282 CLK CLKB 2.6382e-16
Cw283 CLK D6 4.7191e-16
Cw284 CLK Q6 1.056e-17
Cw285 CLK VDD 2.3218e-16
Cw286 CLK VSS 6.9803e-16
Cw287 CLK xbit6_m1 3.8565e-16
Cw288 CLK xbit6_m2 4.4382e-16
Cw289 CLK xbit6_mf 1.9175e-16
Cw290 CLK xbit6_s1 7.547e-17
Cw291 CLK xbit6_sf 1.025e-17
Cw292 CLKB D6 7.988e-17
Cw293 CLKB Q6 6.788e-17
Cw294 CLKB VDD 5.4777e-16
Cw295 CLKB VSS 6.6019e-16
Cw296 CLKB xbit6_m1 6.0685e-16
Cw297 CLKB xbit6_m2 7.833e-17
Cw298 CLKB xbit6_mf 1.7285e-16
Cw299 CLKB xbit6_s1 5.1793e-16
Cw300 CLKB xbit6_sf 7.314e-17
Cw301 D6 Q6 1.64e-18
Cw302 D6 VDD 7.162e-17
Cw303 D6 VSS 2.3511e-16
Cw304 D6 xbit6_m1 3.2678e-16
Cw305 D6 xbit6_m2 3.23e-17
Cw306 D6 xbit6_mf 2.6668e-16
Cw307 Q6 VDD 3.2247e-16
Cw308 Q6 VSS 4.2031e-16
Cw309 Q6 xbit6_s1 2.5255e-16
Cw310 Q6 xbit6_sf 7.003e-17
Cw311 VDD VSS 3.8473e-16
Cw312 VDD xbit6_m1 1.6988e-16
Cw313 VDD xbit6_m2 2.5066e-16
Cw314 VDD xbit6_mf 1.9184e-16
Cw315 VDD xbit6_s1 2.7974e-16
Cw316 VDD xbit6_sf 1.4596e-16
Cw317 VSS xbit6_m1 1.6919e-16
Cw318 VSS xbit6_m2 3.2575e-16
Cw319 VSS xbit6_mf 2.9207e-16
Cw320 VSS xbit6_s1 4.6392e-16
Cw321 VSS xbit6_sf 1.426e-16
Cw322 xbit6_m1 xbit6_m2 3.7281e-16
Cw323 xbit6_m1 xbit6_mf 3.2342e-16
Cw324 xbit6_m1 xbit6_s1 1.56e-18
Cw325 xbit6_m2 xbit6_mf 1.0783e-16
Cw326 xbit6_m2 xbit6_s1 1.3716e-16
Cw327 xbit6_m2 xbit6_sf 4.96e-18
Cw328 xbit6_s1 xbit6_sf 1.7474e-16
Cw329 CLK CLKB 2.6382e-16
Cw330 CLK D7 4.7191e-16
Cw331 CLK Q7 1.056e-17
Cw332 CLK VDD 2.3218e-16
Cw333 CLK VSS 6.9803e-16
Cw334 CLK xbit7_m1 3.8565e-16
Cw335 CLK xbit7_m2 4.4382e-16
Cw336 CLK xbit7_mf 1.9175e-16
Cw337 CLK xbit7_s1 7.547e-17
Cw338 CLK xbit7_sf 1.025e-17
Cw339 CLKB D7 7.988e-17
Cw340 CLKB Q7 6.788e-17
Cw341 CLKB VDD 5.4777e-16
Cw342 CLKB VSS 6.6019e-16
Cw343 CLKB xbit7_m1 6.0685e-16
Cw344 CLKB xbit7_m2 7.833e-17
Cw345 CLKB xbit7_mf 1.7285e-16
Cw346 CLKB xbit7_s1 5.1793e-16
Cw347 CLKB xbit7_sf 7.314e-17
Cw348 D7 Q7 1.64e-18
Cw349 D7 VDD 7.162e-17
Cw350 D7 VSS 2.3511e-16
Cw351 D7 xbit7_m1 3.2678e-16
Cw352 D7 xbit7_m2 3.23e-17
Cw353 D7 xbit7_mf 2.6668e-16
Cw354 Q7 VDD 3.2247e-16
Cw355 Q7 VSS 4.2031e-16
Cw356 Q7 xbit7_s1 2.5255e-16
Cw357 Q7 xbit7_sf 7.003e-17
Cw358 VDD VSS 3.8473e-16
Cw359 VDD xbit7_m1 1.6988e-16
Cw360 VDD xbit7_m2 2.5066e-16
Cw361 VDD xbit7_mf 1.9184e-16
Cw362 VDD xbit7_s1 2.7974e-16
Cw363 VDD xbit7_sf 1.4596e-16
Cw364 VSS xbit7_m1 1.6919e-16
Cw365 VSS xbit7_m2 3.2575e-16
Cw366 VSS xbit7_mf 2.9207e-16
Cw367 VSS xbit7_s1 4.6392e-16
Cw368 VSS xbit7_sf 1.426e-16
Cw369 xbit7_m1 xbit7_m2 3.7281e-16
Cw370 xbit7_m1 xbit7_mf 3.2342e-16
Cw371 xbit7_m1 xbit7_s1 1.56e-18
Cw372 xbit7_m2 xbit7_mf 1.0783e-16
Cw373 xbit7_m2 xbit7_s1 1.3716e-16
Cw374 xbit7_m2 xbit7_sf 4.96e-18
Cw375 xbit7_s1 xbit7_sf 1.7474e-16
Cw376 CLK VSS 1.8e-14
Cw377 CLKB VSS 1.8e-14
Cw378 CLK CLKB 2e-15
.ends column_standin_col8
