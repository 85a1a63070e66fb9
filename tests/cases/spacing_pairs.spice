* spacing_pairs, nMOS row for the spacing check tests
.subckt spacing_pairs x1 x2 x3 x4 G VSS
MN1 x1 G x1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN2 x2 G x2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN3 x3 G x3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN4 x4 G x4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
MN5 x1 G VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
