v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -90 70 -90 {}
L 4 -70 90 70 90 {}
L 4 -70 -90 -70 90 {}
L 4 70 -90 70 90 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 0 -70 0 {}
L 4 -90 30 -70 30 {}
L 4 -90 60 -70 60 {}
L 4 70 -60 90 -60 {}
L 4 0 -110 0 -90 {}
L 4 0 90 0 110 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=D dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=CLK0 dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=CLKB0 dir=in}
B 5 -92.5 27.5 -87.5 32.5 {name=CLK1 dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=CLKB1 dir=in}
B 5 87.5 -62.5 92.5 -57.5 {name=Q dir=out}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {@symname} 0 10 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -102 0 0 0.2 0.2 {}
T {D} -65 -64 0 0 0.2 0.2 {}
T {CLK0} -65 -34 0 0 0.2 0.2 {}
T {CLKB0} -65 -4 0 0 0.2 0.2 {}
T {CLK1} -65 26 0 0 0.2 0.2 {}
T {CLKB1} -65 56 0 0 0.2 0.2 {}
T {Q} 65 -64 0 1 0.2 0.2 {}
T {VDD} 0 -86 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 74 0 0 0.2 0.2 {hcenter=true}
