* lvs_inv, inverter for LVS development
.subckt lvs_inv A Y VDD VSS
MMN1 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MMP1 Y A VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
.ends
