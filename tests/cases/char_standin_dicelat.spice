* DICE latch on split spines, the schematic of belas_dicelat_1 under another name
* The characteriser tests run it so that they need no layout of the cell.
.subckt standin_dicelat D CLK0 CLKB0 CLK1 CLKB1 Q VDD VSS
* input inverter D -> dn, second inverter dn -> dp (two fingers, one dp strip on each side)
XMN1 dn D VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
XMP1 dn D VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
XMN2 dp dn VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
XMP2 dp dn VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
* DICE cell: pull-down of xi gated by x(i+1), pull-up of xi gated by x(i-1)
XMN3 x1 x2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN4 x2 x3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN5 x3 x4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN6 x4 x1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP3 x1 x4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMP4 x2 x1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMP5 x3 x2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMP6 x4 x3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* access: CLK0 device at the node, CLK1 device at the data (R27, two series devices per path)
XMN7 x1 CLK0 a1 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN8 x2 CLK0 a2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN9 x3 CLK0 a3 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN10 x4 CLK0 a4 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN11 a1 CLK1 dp VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN12 a2 CLK1 dn VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN13 a3 CLK1 dp VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN14 a4 CLK1 dn VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* guard gate (C-element) from the same-polarity nodes x1 and x3 to h (R18)
XMP15 h1 x1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMP16 h x3 h1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMN16 h x3 h2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN15 h2 x1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* output inverter h -> Q, two fingers
XMN17 Q h VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
XMP17 Q h VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
.ends standin_dicelat
