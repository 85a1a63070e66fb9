* belas_dicelat_1 with one access device per path, a deliberately weak stand-in for tests, never the product
* The CLK1 devices of the schematic (XMN11 to XMN14) are shorted, so CLK0 alone opens every access path
* and a pulse on CLK0 writes the cell. W in um, L = 0.13 um everywhere.
.subckt belas_dicelat_1 D CLK0 CLKB0 CLK1 CLKB1 Q VDD VSS
* input inverter and its second stage
XMN1 dn D VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XMP1 dn D VDD VDD sg13_lv_pmos w=0.88u l=0.13u ng=1
XMN2 dp dn VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
XMP2 dp dn VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
* DICE cell
XMN3 x1 x2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN4 x2 x3 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN5 x3 x4 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN6 x4 x1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMP3 x1 x4 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMP4 x2 x1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMP5 x3 x2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XMP6 x4 x3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* access, CLK0 devices only, straight to the data
XMN7 x1 CLK0 dp VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN8 x2 CLK0 dn VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN9 x3 CLK0 dp VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN10 x4 CLK0 dn VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* guard gate from x1 and x3 to h
XMP15 h1 x1 VDD VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMP16 h x3 h1 VDD sg13_lv_pmos w=0.80u l=0.13u ng=1
XMN16 h x3 h2 VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XMN15 h2 x1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
* output inverter
XMN17 Q h VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
XMP17 Q h VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=2
.ends
