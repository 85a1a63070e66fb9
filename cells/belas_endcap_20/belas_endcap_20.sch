v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {belas_endcap_20  column end-cap} 160 100 0 0 0.6 0.6 {}
T {Substrate tie on the outer VSS rail of a column. The cell holds no devices.} 160 160 0 0 0.3 0.3 {}
N -120 0 -80 0 {}
C {devices/iopin.sym} -80 0 0 0 {name=p1 lab=VSS}
C {devices/lab_pin.sym} -120 0 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/title.sym} -120 260 0 0 {name=l0 author="BELAS"}
