v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {belas_tgff_1  transmission-gate master-slave flip-flop, rising edge} 160 800 0 0 0.6 0.6 {}
T {Two-phase clock, CLKB is the complement of CLK. The master is transparent while CLK is low and the slave while CLK is high.} 160 860 0 0 0.3 0.3 {}
T {D drives only the input inverter MN9/MP9, and Q is the slave node that feeds back through MN8/MP8.} 160 935 0 0 0.3 0.3 {}
T {Drawn after the Transmission Gate MS Latch slide (PowerPC 603 style) of the survey} 160 885 0 0 0.3 0.3 {}
T {Digital System Clocking: Storage Elements in High-Performance and Low-Power Systems} 160 910 0 0 0.3 0.3 {}
N 70 -90 70 0 {}
N 70 0 70 90 {}
N 130 -90 130 0 {}
N 130 0 130 90 {}
N 130 0 320 0 {}
N 100 -180 100 -90 {}
N 100 90 100 180 {}
N -10 0 70 0 {}
N 360 -20 360 0 {}
N 360 0 360 20 {}
N 320 -50 320 0 {}
N 320 0 320 50 {}
N 360 0 550 0 {}
N 360 -100 360 -80 {}
N 360 80 360 100 {}
N 360 -50 440 -50 {}
N 360 50 440 50 {}
N 550 -90 550 0 {}
N 550 0 550 90 {}
N 610 -90 610 0 {}
N 610 0 610 90 {}
N 610 0 800 0 {}
N 580 -180 580 -90 {}
N 580 90 580 180 {}
N 840 -20 840 0 {}
N 840 0 840 20 {}
N 800 -50 800 0 {}
N 800 0 800 50 {}
N 840 0 940 0 {}
N 840 -100 840 -80 {}
N 840 80 840 100 {}
N 840 -50 920 -50 {}
N 840 50 920 50 {}
N 220 500 220 520 {}
N 220 520 220 540 {}
N 180 470 180 520 {}
N 180 520 180 570 {}
N 220 520 410 520 {}
N 220 420 220 440 {}
N 220 600 220 620 {}
N 220 470 300 470 {}
N 220 570 300 570 {}
N 100 520 180 520 {}
N 410 430 410 520 {}
N 410 520 410 610 {}
N 470 430 470 520 {}
N 470 520 470 610 {}
N 470 520 550 520 {}
N 440 340 440 430 {}
N 440 610 440 700 {}
N 840 500 840 520 {}
N 840 520 840 540 {}
N 800 470 800 520 {}
N 800 520 800 570 {}
N 840 520 1030 520 {}
N 840 420 840 440 {}
N 840 600 840 620 {}
N 840 470 920 470 {}
N 840 570 920 570 {}
N 720 520 800 520 {}
N 1030 430 1030 520 {}
N 1030 520 1030 610 {}
N 1090 430 1090 520 {}
N 1090 520 1090 610 {}
N 1090 520 1170 520 {}
N 1060 340 1060 430 {}
N 1060 610 1060 700 {}
N -80 800 -40 800 {}
N -80 840 -40 840 {}
N -120 880 -80 880 {}
N -120 920 -80 920 {}
C {devices/lab_pin.sym} -10 0 0 0 {name=l61 sig_type=std_logic lab=dn}
C {devices/ipin.sym} -80 760 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -80 800 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -80 840 0 0 {name=p3 lab=CLKB}
C {devices/lab_pin.sym} 940 0 0 1 {name=l62 sig_type=std_logic lab=x}
C {devices/opin.sym} -80 960 0 1 {name=p4 lab=Q}
C {devices/iopin.sym} -80 880 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -80 920 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 70 1 0 {name=MN1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -70 3 0 {name=MP1
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 50 0 0 {name=MN2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -50 0 0 {name=MP2
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 570 0 0 {name=MN3
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 470 0 0 {name=MP3
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 590 1 0 {name=MN4
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 450 3 0 {name=MP4
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 70 1 0 {name=MN5
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -70 3 0 {name=MP5
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 50 0 0 {name=MN6
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -50 0 0 {name=MP6
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 570 0 0 {name=MN7
l=0.13u
w=1.00u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 470 0 0 {name=MP7
l=0.13u
w=1.60u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 590 1 0 {name=MN8
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 450 3 0 {name=MP8
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -50 3 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 100 50 1 0 {name=l3 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 100 -180 1 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 180 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -100 1 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 100 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 50 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 220 0 0 0 {name=l13 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 580 -50 3 0 {name=l16 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 580 50 1 0 {name=l17 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 580 -180 1 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 180 3 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 450 0 0 0 {name=l20 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 840 -100 1 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 100 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 50 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 0 0 0 {name=l27 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 220 420 1 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 620 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 470 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 570 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 520 0 0 {name=l35 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 440 470 3 0 {name=l38 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 440 570 1 0 {name=l39 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 440 340 1 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 700 3 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 310 520 0 0 {name=l42 sig_type=std_logic lab=mf}
C {devices/lab_pin.sym} 550 520 0 1 {name=l43 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 840 420 1 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 620 3 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 470 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 570 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 520 0 0 {name=l50 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1060 470 3 0 {name=l53 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 1060 570 1 0 {name=l54 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 1060 340 1 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1060 700 3 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 930 520 0 0 {name=l57 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1170 520 0 1 {name=l58 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} -40 800 0 1 {name=l63 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -40 840 0 1 {name=l64 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -120 880 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 920 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN9
l=0.13u
w=0.55u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MP9
l=0.13u
w=0.88u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 100 0 0 {name=l65 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l66 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -180 70 0 1 {name=l67 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l68 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -180 130 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 100 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/title.sym} -120 1060 0 0 {name=l0 author="BELAS"}
