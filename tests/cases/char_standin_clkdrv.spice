* Stand-in for belas_clkdrv_20 in the characteriser tests: CLK = CK in two inverter stages,
* CLKB = !CK in three, each output stage about four times sg13g2_inv_1. Node names differ from the
* ports in more than case, since ngspice folds case.
.subckt standin_clkdrv CK CLK CLKB VDD VSS
xfirstn inverted CK VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
xfirstp inverted CK VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
xclkn CLK inverted VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
xclkp CLK inverted VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
xmiddlen restored inverted VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
xmiddlep restored inverted VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
xclkbn CLKB restored VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4
xclkbp CLKB restored VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4
.ends standin_clkdrv
