v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -30 70 -30 {}
L 4 -70 30 70 30 {}
L 4 -70 -30 -70 30 {}
L 4 70 -30 70 30 {}
L 4 0 30 0 50 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -42 0 0 0.2 0.2 {}
T {VSS} 0 14 0 0 0.2 0.2 {hcenter=true}
