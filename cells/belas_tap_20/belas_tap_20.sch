v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {belas_tap_20  well tap} 160 100 0 0 0.6 0.6 {}
T {Substrate ties on the VSS rails and NWell ties on the VDD rail. CLK and CLKB only pass through. The cell holds no devices.} 160 160 0 0 0.3 0.3 {}
N -80 0 -40 0 {}
N -80 40 -40 40 {}
N -120 80 -80 80 {}
N -120 120 -80 120 {}
C {devices/ipin.sym} -80 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -80 40 0 0 {name=p2 lab=CLKB}
C {devices/iopin.sym} -80 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -80 120 0 0 {name=p4 lab=VSS}
C {devices/lab_pin.sym} -40 0 0 1 {name=l1 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -40 40 0 1 {name=l2 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -120 80 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -120 120 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/title.sym} -120 260 0 0 {name=l0 author="BELAS"}
