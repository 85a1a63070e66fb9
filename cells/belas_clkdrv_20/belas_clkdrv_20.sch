v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {belas_clkdrv_20  column clock driver} 0 560 0 0 0.6 0.6 {}
T {CLK follows CK through four inverters. CLKB follows CK through the same first inverter, an always-on transmission gate and two inverters sized as on the CLK side.} 0 620 0 0 0.3 0.3 {}
T {The transmission gate stands in for the second inverter of the CLK side, so both spines switch together.} 0 645 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -50 0 0 {name=MP1
l=0.13u
w=1.05u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 50 0 0 {name=MN1
l=0.13u
w=0.58u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 -20 120 0 {}
N 120 0 120 20 {}
N 80 -50 80 0 {}
N 80 0 80 50 {}
N 80 0 40 0 {}
C {devices/lab_pin.sym} 40 0 0 0 {name=l1 sig_type=std_logic lab=CK}
N 120 0 200 0 {}
C {devices/lab_pin.sym} 200 0 0 1 {name=l2 sig_type=std_logic lab=ckn}
N 120 -80 120 -100 {}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 120 80 120 100 {}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 120 -50 160 -50 {}
C {devices/lab_pin.sym} 160 -50 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 120 50 160 50 {}
C {devices/lab_pin.sym} 160 50 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 0 0 {name=MP2
l=0.13u
w=1.05u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=MN2
l=0.13u
w=0.58u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -20 420 0 {}
N 420 0 420 20 {}
N 380 -50 380 0 {}
N 380 0 380 50 {}
N 380 0 340 0 {}
C {devices/lab_pin.sym} 340 0 0 0 {name=l7 sig_type=std_logic lab=ckn}
N 420 0 500 0 {}
C {devices/lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=ck_buf}
N 420 -80 420 -100 {}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 420 80 420 100 {}
C {devices/lab_pin.sym} 420 100 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 420 -50 460 -50 {}
C {devices/lab_pin.sym} 460 -50 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 420 50 460 50 {}
C {devices/lab_pin.sym} 460 50 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -50 0 0 {name=MP3
l=0.13u
w=2.10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=MN3
l=0.13u
w=1.16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 -20 720 0 {}
N 720 0 720 20 {}
N 680 -50 680 0 {}
N 680 0 680 50 {}
N 680 0 640 0 {}
C {devices/lab_pin.sym} 640 0 0 0 {name=l13 sig_type=std_logic lab=ck_buf}
N 720 0 800 0 {}
C {devices/lab_pin.sym} 800 0 0 1 {name=l14 sig_type=std_logic lab=clk_n}
N 720 -80 720 -100 {}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l15 sig_type=std_logic lab=VDD}
N 720 80 720 100 {}
C {devices/lab_pin.sym} 720 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 720 -50 760 -50 {}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 720 50 760 50 {}
C {devices/lab_pin.sym} 760 50 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -50 0 0 {name=MP4
l=0.13u
w=5.25u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 50 0 0 {name=MN4
l=0.13u
w=2.90u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -20 1020 0 {}
N 1020 0 1020 20 {}
N 980 -50 980 0 {}
N 980 0 980 50 {}
N 980 0 940 0 {}
C {devices/lab_pin.sym} 940 0 0 0 {name=l19 sig_type=std_logic lab=clk_n}
N 1020 0 1100 0 {}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l20 sig_type=std_logic lab=CLK}
N 1020 -80 1020 -100 {}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l21 sig_type=std_logic lab=VDD}
N 1020 80 1020 100 {}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
N 1020 -50 1060 -50 {}
C {devices/lab_pin.sym} 1060 -50 0 1 {name=l23 sig_type=std_logic lab=VDD}
N 1020 50 1060 50 {}
C {devices/lab_pin.sym} 1060 50 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MP5
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 350 0 0 {name=MN5
l=0.13u
w=0.40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 280 420 300 {}
N 420 300 420 320 {}
N 420 300 500 300 {}
C {devices/lab_pin.sym} 500 300 0 1 {name=l25 sig_type=std_logic lab=ckn_pass}
N 420 220 420 200 {}
C {devices/lab_pin.sym} 420 200 0 0 {name=l26 sig_type=std_logic lab=ckn}
N 420 380 420 400 {}
C {devices/lab_pin.sym} 420 400 0 0 {name=l27 sig_type=std_logic lab=ckn}
N 380 250 340 250 {}
C {devices/lab_pin.sym} 340 250 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 380 350 340 350 {}
C {devices/lab_pin.sym} 340 350 0 0 {name=l29 sig_type=std_logic lab=VDD}
N 420 250 460 250 {}
C {devices/lab_pin.sym} 460 250 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 420 350 460 350 {}
C {devices/lab_pin.sym} 460 350 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 250 0 0 {name=MP6
l=0.13u
w=2.10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 350 0 0 {name=MN6
l=0.13u
w=1.16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 720 280 720 300 {}
N 720 300 720 320 {}
N 680 250 680 300 {}
N 680 300 680 350 {}
N 680 300 640 300 {}
C {devices/lab_pin.sym} 640 300 0 0 {name=l32 sig_type=std_logic lab=ckn_pass}
N 720 300 800 300 {}
C {devices/lab_pin.sym} 800 300 0 1 {name=l33 sig_type=std_logic lab=clkb_n}
N 720 220 720 200 {}
C {devices/lab_pin.sym} 720 200 0 0 {name=l34 sig_type=std_logic lab=VDD}
N 720 380 720 400 {}
C {devices/lab_pin.sym} 720 400 0 0 {name=l35 sig_type=std_logic lab=VSS}
N 720 250 760 250 {}
C {devices/lab_pin.sym} 760 250 0 1 {name=l36 sig_type=std_logic lab=VDD}
N 720 350 760 350 {}
C {devices/lab_pin.sym} 760 350 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 250 0 0 {name=MP7
l=0.13u
w=5.25u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 350 0 0 {name=MN7
l=0.13u
w=2.90u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 280 1020 300 {}
N 1020 300 1020 320 {}
N 980 250 980 300 {}
N 980 300 980 350 {}
N 980 300 940 300 {}
C {devices/lab_pin.sym} 940 300 0 0 {name=l38 sig_type=std_logic lab=clkb_n}
N 1020 300 1100 300 {}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l39 sig_type=std_logic lab=CLKB}
N 1020 220 1020 200 {}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
N 1020 380 1020 400 {}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 1020 250 1060 250 {}
C {devices/lab_pin.sym} 1060 250 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 1020 350 1060 350 {}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -80 720 0 0 {name=p1 lab=CK}
N -80 720 -40 720 {}
C {devices/lab_pin.sym} -40 720 0 1 {name=l44 sig_type=std_logic lab=CK}
C {devices/opin.sym} -80 760 0 0 {name=p2 lab=CLK}
N -80 760 -40 760 {}
C {devices/lab_pin.sym} -40 760 0 1 {name=l45 sig_type=std_logic lab=CLK}
C {devices/opin.sym} -80 800 0 0 {name=p3 lab=CLKB}
N -80 800 -40 800 {}
C {devices/lab_pin.sym} -40 800 0 1 {name=l46 sig_type=std_logic lab=CLKB}
C {devices/iopin.sym} -80 840 0 0 {name=p4 lab=VDD}
N -80 840 -40 840 {}
C {devices/lab_pin.sym} -40 840 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -80 880 0 0 {name=p5 lab=VSS}
N -80 880 -40 880 {}
C {devices/lab_pin.sym} -40 880 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/title.sym} -120 1000 0 0 {name=l0 author="BELAS"}
