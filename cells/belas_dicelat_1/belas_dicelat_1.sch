v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {belas_dicelat_1  DICE latch on split clock spines, transparent while CLK is high} -360 760 0 0 0.6 0.6 {}
T {Each clock phase comes on two copies. Every access path of a node passes one device on CLK0 (MN7 to MN10) and one on CLK1 (MN11 to MN14) in series.} -360 820 0 0 0.3 0.3 {}
T {CLKB0 and CLKB1 only pass through on their spines and gate no device.} -360 845 0 0 0.3 0.3 {}
T {D drives only the input inverter MN1/MP1. x1 = x3 = D and x2 = x4 = !D while CLK is high.} -360 870 0 0 0.3 0.3 {}
T {Q is driven from x1 and x3 through the guard gate MP15/MP16/MN15/MN16, so no single struck node reaches Q.} -360 895 0 0 0.3 0.3 {}
T {Latch behaviour as on the Difference between Latch and Flip-Flop slide of the survey} -360 930 0 0 0.3 0.3 {}
T {Digital System Clocking: Storage Elements in High-Performance and Low-Power Systems} -360 955 0 0 0.3 0.3 {}
N 20 0 60 0 {}
N 20 120 60 120 {}
N 20 -30 20 -60 {}
N 20 150 20 180 {}
N 20 30 20 60 {}
N 20 60 20 90 {}
N 20 60 120 60 {}
N -20 0 -20 60 {}
N -20 60 -20 120 {}
N -20 60 -80 60 {}
N 300 0 340 0 {}
N 300 120 340 120 {}
N 300 -30 300 -60 {}
N 300 150 300 180 {}
N 300 30 300 60 {}
N 300 60 300 90 {}
N 300 60 400 60 {}
N 260 0 260 60 {}
N 260 60 260 120 {}
N 260 60 200 60 {}
N 660 0 700 0 {}
N 660 120 700 120 {}
N 620 0 580 0 {}
N 620 120 580 120 {}
N 660 -30 660 -60 {}
N 660 150 660 180 {}
N 660 30 660 60 {}
N 660 60 660 90 {}
N 660 60 760 60 {}
N 920 0 960 0 {}
N 920 120 960 120 {}
N 880 0 840 0 {}
N 880 120 840 120 {}
N 920 -30 920 -60 {}
N 920 150 920 180 {}
N 920 30 920 60 {}
N 920 60 920 90 {}
N 920 60 1020 60 {}
N 1180 0 1220 0 {}
N 1180 120 1220 120 {}
N 1140 0 1100 0 {}
N 1140 120 1100 120 {}
N 1180 -30 1180 -60 {}
N 1180 150 1180 180 {}
N 1180 30 1180 60 {}
N 1180 60 1180 90 {}
N 1180 60 1280 60 {}
N 1440 0 1480 0 {}
N 1440 120 1480 120 {}
N 1400 0 1360 0 {}
N 1400 120 1360 120 {}
N 1440 -30 1440 -60 {}
N 1440 150 1440 180 {}
N 1440 30 1440 60 {}
N 1440 60 1440 90 {}
N 1440 60 1540 60 {}
N 660 400 700 400 {}
N 660 520 700 520 {}
N 620 400 580 400 {}
N 620 520 580 520 {}
N 660 370 660 340 {}
N 660 550 660 580 {}
N 660 430 660 460 {}
N 660 460 660 490 {}
N 920 400 960 400 {}
N 920 520 960 520 {}
N 880 400 840 400 {}
N 880 520 840 520 {}
N 920 370 920 340 {}
N 920 550 920 580 {}
N 920 430 920 460 {}
N 920 460 920 490 {}
N 1180 400 1220 400 {}
N 1180 520 1220 520 {}
N 1140 400 1100 400 {}
N 1140 520 1100 520 {}
N 1180 370 1180 340 {}
N 1180 550 1180 580 {}
N 1180 430 1180 460 {}
N 1180 460 1180 490 {}
N 1440 400 1480 400 {}
N 1440 520 1480 520 {}
N 1400 400 1360 400 {}
N 1400 520 1360 520 {}
N 1440 370 1440 340 {}
N 1440 550 1440 580 {}
N 1440 430 1440 460 {}
N 1440 460 1440 490 {}
N 1780 -120 1820 -120 {}
N 1780 0 1820 0 {}
N 1780 120 1820 120 {}
N 1780 240 1820 240 {}
N 1740 -120 1700 -120 {}
N 1740 0 1700 0 {}
N 1740 120 1700 120 {}
N 1740 240 1700 240 {}
N 1780 -150 1780 -180 {}
N 1780 270 1780 300 {}
N 1780 -90 1780 -60 {}
N 1780 -60 1780 -30 {}
N 1780 30 1780 60 {}
N 1780 60 1780 90 {}
N 1780 60 1880 60 {}
N 1780 150 1780 180 {}
N 1780 180 1780 210 {}
N 2080 0 2120 0 {}
N 2080 120 2120 120 {}
N 2080 -30 2080 -60 {}
N 2080 150 2080 180 {}
N 2080 30 2080 60 {}
N 2080 60 2080 90 {}
N 2080 60 2180 60 {}
N 2040 0 2040 60 {}
N 2040 60 2040 120 {}
N 2040 60 1980 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1
l=0.13u
w=1.60u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1
l=0.13u
w=1.00u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MP2
l=0.13u
w=1.60u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 120 0 0 {name=MN2
l=0.13u
w=1.00u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=MN3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 120 0 0 {name=MN4
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MP5
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 120 0 0 {name=MN5
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 0 0 0 {name=MP6
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 120 0 0 {name=MN6
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=MN7
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MN11
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MN8
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=MN12
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 0 0 {name=MN9
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 520 0 0 {name=MN13
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 400 0 0 {name=MN10
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 520 0 0 {name=MN14
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -120 0 0 {name=MP15
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MP16
l=0.13u
w=0.80u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 120 0 0 {name=MN16
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 240 0 0 {name=MN15
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 0 0 0 {name=MP17
l=0.13u
w=1.60u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 120 0 0 {name=MN17
l=0.13u
w=1.00u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/ipin.sym} -360 400 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -360 440 0 0 {name=p2 lab=CLK0}
C {devices/ipin.sym} -360 480 0 0 {name=p3 lab=CLKB0}
C {devices/ipin.sym} -360 520 0 0 {name=p4 lab=CLK1}
C {devices/ipin.sym} -360 560 0 0 {name=p5 lab=CLKB1}
C {devices/opin.sym} -360 600 0 1 {name=p6 lab=Q}
C {devices/iopin.sym} -360 640 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -360 680 0 0 {name=p8 lab=VSS}
C {devices/lab_pin.sym} 60 0 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 120 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -60 1 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 180 3 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 60 0 1 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -80 60 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 340 0 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -60 1 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 180 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 60 0 1 {name=l11 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 200 60 0 0 {name=l12 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 700 0 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 120 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 580 120 0 0 {name=l16 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 660 -60 1 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 180 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 60 0 1 {name=l19 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 960 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 960 120 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 0 0 0 {name=l22 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 840 120 0 0 {name=l23 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 920 -60 1 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 180 3 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l26 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l29 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l30 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1180 -60 1 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 180 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 60 0 1 {name=l33 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 120 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l36 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1360 120 0 0 {name=l37 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1440 -60 1 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 180 3 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 60 0 1 {name=l40 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 700 400 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 520 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 400 0 0 {name=l43 sig_type=std_logic lab=CLK0}
C {devices/lab_pin.sym} 580 520 0 0 {name=l44 sig_type=std_logic lab=CLK1}
C {devices/lab_pin.sym} 660 340 1 0 {name=l45 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 660 580 3 0 {name=l46 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 660 460 0 0 {name=l47 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 960 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 520 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 400 0 0 {name=l50 sig_type=std_logic lab=CLK0}
C {devices/lab_pin.sym} 840 520 0 0 {name=l51 sig_type=std_logic lab=CLK1}
C {devices/lab_pin.sym} 920 340 1 0 {name=l52 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 920 580 3 0 {name=l53 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} 920 460 0 0 {name=l54 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l57 sig_type=std_logic lab=CLK0}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l58 sig_type=std_logic lab=CLK1}
C {devices/lab_pin.sym} 1180 340 1 0 {name=l59 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1180 580 3 0 {name=l60 sig_type=std_logic lab=dp}
C {devices/lab_wire.sym} 1180 460 0 0 {name=l61 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l64 sig_type=std_logic lab=CLK0}
C {devices/lab_pin.sym} 1360 520 0 0 {name=l65 sig_type=std_logic lab=CLK1}
C {devices/lab_pin.sym} 1440 340 1 0 {name=l66 sig_type=std_logic lab=x4}
C {devices/lab_pin.sym} 1440 580 3 0 {name=l67 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} 1440 460 0 0 {name=l68 sig_type=std_logic lab=a4}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -120 0 0 {name=l73 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l74 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l75 sig_type=std_logic lab=x3}
C {devices/lab_pin.sym} 1700 240 0 0 {name=l76 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 1780 -180 1 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 300 3 0 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1780 -60 0 0 {name=l79 sig_type=std_logic lab=h1}
C {devices/lab_pin.sym} 1880 60 0 1 {name=l80 sig_type=std_logic lab=h}
C {devices/lab_wire.sym} 1780 180 0 0 {name=l81 sig_type=std_logic lab=h2}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -60 1 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 180 3 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 60 0 1 {name=l86 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1980 60 0 0 {name=l87 sig_type=std_logic lab=h}
C {devices/title.sym} -280 1060 0 0 {name=l0 author="BELAS"}
