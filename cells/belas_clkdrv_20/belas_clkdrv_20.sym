v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
L 4 -90 0 -70 0 {}
L 4 70 -30 90 -30 {}
L 4 70 30 90 30 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=CK dir=in}
B 5 87.5 -32.5 92.5 -27.5 {name=CLK dir=out}
B 5 87.5 27.5 92.5 32.5 {name=CLKB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 10 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -72 0 0 0.2 0.2 {}
T {CK} -65 -4 0 0 0.2 0.2 {}
T {CLK} 65 -34 0 1 0.2 0.2 {}
T {CLKB} 65 26 0 1 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
