# belas_col8_tgff

belas_col8_tgff is an 8-bit register column of belas_tgff_1 bits with its own clock driver. Each bit
Qi takes Di at the rising edge of CK. The column is 9.60 um wide and 36.96 um high and is built by
`python -m belas.tiler belas_col8_tgff` from the slice list of its cell.toml, bottom to top:

| slot | slice | orientation |
|---|---|---|
| end-cap | belas_endcap_20 | MX |
| 0 to 3 | belas_tgff_1, bits 0 to 3 | R0, MX, R0, MX |
| 4 and 5 | belas_clkdrv_20 | R0 |
| 6 to 9 | belas_tgff_1, bits 4 to 7 | R0, MX, R0, MX |
| end-cap | belas_endcap_20 | R0 |

The driver sits in the middle, so each spine runs four bits above and four below it. The VDD and
VSS straps run on Metal4 over the whole column, with a via stack on every rail of their net.
The extracted column holds 194 device instances: 20 in each bit and 34 in the clock driver.

| port | direction | layer | notes |
|---|---|---|---|
| D0 to D7 | input | Metal3 | left edge, bit i |
| CK | input | Metal3 | left edge of the clock driver |
| Q0 to Q7 | output | Metal3 | right edge, bit i |
| VDD | inout, power | Metal4 | strap over the whole column |
| VSS | inout, ground | Metal4 | strap over the whole column |

The column has no reset, as belas_tgff_1 has none. The Liberty and Verilog models time every bit
from CK, with the clock driver inside, so setup and hold include the driver's delay. The hold is
positive, because CLK reaches the bits about 0.2 ns after CK.

## Comparison with the kit

The table compares the column with eight sg13g2_dfrbp_1 clocked through one sg13g2_buf_4. Both
columns drive the bench conditions' load on every Q, and both see the same data patterns. D-Q is the
least D to Q delay over the data offset, at the worse data edge, for the two far bits and one inner
bit. Power is per bit. The first table gives it with the random pattern of each bit, and the second
with every D held low, which is what a register pays in every cycle in which its data does not
change.

The column as now drawn, with belas_tgff_1's input inverter and belas_clkdrv_20 at 5 output and 2
stage fingers, gives these figures in the column bench of `signoff run signoff/belas_corners.toml`
on commit 13aee88, 2026-12-23 (verdict FAIL on belas_tgff_1's spec rows, which signoff/pending
lists). Power is per bit, and the margin is the kit column's P_TOT per bit less the column's.

| corner | D-Q bit 0 / 3 / 7 | kit D-Q | P_TOT random | kit P_TOT random | margin | P_TOT, D low | kit P_TOT, D low | margin | spine slew / skew |
|---|---|---|---|---|---|---|---|---|---|
| tt_1p20V_27C | 371.7 / 371.6 / 371.7 ps | 449.5 ps | 30.72 uW | 31.78 uW | 1.07 uW | 15.77 uW | 15.68 uW | -0.09 uW | 59.1 / 2.0 ps |
| ss_1p08V_125C | 590.4 / 590.3 / 590.4 ps | 712.6 ps | 24.50 uW | 25.31 uW | 0.82 uW | 12.59 uW | 12.54 uW | -0.04 uW | 88.5 / 7.7 ps |
| ff_1p32V_m40C | 247.0 / 246.9 / 247.0 ps | 300.0 ps | 37.97 uW | 39.43 uW | 1.46 uW | 19.46 uW | 19.34 uW | -0.12 uW | 39.4 / 2.3 ps |
| ss_1p08V_m40C | 600.2 / 600.2 / 600.2 ps | 722.5 ps | 24.55 uW | 25.38 uW | 0.83 uW | 12.65 uW | 12.65 uW | 0.00 uW | 81.2 / 11.7 ps |
| ss_1p08V_150C (extrapolated) | 587.3 / 587.2 / 587.3 ps | 709.4 ps | 24.53 uW | 25.37 uW | 0.84 uW | 12.60 uW | 12.55 uW | -0.04 uW | 90.7 / 8.8 ps |

The table below holds the figures of the column before the redraw, from commit b636911. `make
report` has not rebuilt it, because it refuses a run whose spec check failed.

<!-- column table: written by belas.report -->

| column | corner | area per bit | D-Q bit 0 | D-Q bit 3 | D-Q bit 7 | P_CLK | P_D | P_INT | P_TOT |
|---|---|---|---|---|---|---|---|---|---|
| belas_col8_tgff | tt_1p20V_27C | 44.35 um2 | 282.9 ps | 282.2 ps | 282.9 ps | 0.28 uW | 1.46 uW | 32.92 uW | 34.67 uW |
| belas_col8_tgff | ss_1p08V_125C | 44.35 um2 | 444.4 ps | 443.3 ps | 444.4 ps | 0.22 uW | 1.17 uW | 26.18 uW | 27.57 uW |
| belas_col8_tgff | ff_1p32V_m40C | 44.35 um2 | 191.4 ps | 191.0 ps | 191.4 ps | 0.35 uW | 1.79 uW | 40.96 uW | 43.11 uW |
| belas_col8_tgff | ss_1p08V_m40C | 44.35 um2 | 450.2 ps | 449.1 ps | 450.2 ps | 0.22 uW | 1.11 uW | 26.30 uW | 27.64 uW |
| belas_col8_tgff | ss_1p08V_150C (extrapolated) | 44.35 um2 | 443.0 ps | 441.9 ps | 443.0 ps | 0.22 uW | 1.18 uW | 26.24 uW | 27.64 uW |
| 8 sg13g2_dfrbp_1, 1 sg13g2_buf_4 | tt_1p20V_27C | 54.43 um2 | 449.3 ps | 449.3 ps | 449.3 ps | 0.37 uW | 0.37 uW | 31.04 uW | 31.78 uW |
| 8 sg13g2_dfrbp_1, 1 sg13g2_buf_4 | ss_1p08V_125C | 54.43 um2 | 712.6 ps | 712.6 ps | 712.6 ps | 0.29 uW | 0.29 uW | 24.73 uW | 25.31 uW |
| 8 sg13g2_dfrbp_1, 1 sg13g2_buf_4 | ff_1p32V_m40C | 54.43 um2 | 299.7 ps | 299.7 ps | 299.7 ps | 0.47 uW | 0.46 uW | 38.51 uW | 39.43 uW |
| 8 sg13g2_dfrbp_1, 1 sg13g2_buf_4 | ss_1p08V_m40C | 54.43 um2 | 722.4 ps | 722.4 ps | 722.4 ps | 0.29 uW | 0.29 uW | 24.80 uW | 25.38 uW |
| 8 sg13g2_dfrbp_1, 1 sg13g2_buf_4 | ss_1p08V_150C (extrapolated) | 54.43 um2 | 709.4 ps | 709.4 ps | 709.4 ps | 0.29 uW | 0.29 uW | 24.79 uW | 25.37 uW |

| corner | CLK to CLKB skew | spine slew | P_INT per bit with D held low |
|---|---|---|---|
| tt_1p20V_27C | 7.5 ps | 36.5 ps | 20.15 uW |
| ss_1p08V_125C | 7.4 ps | 55.3 ps | 16.03 uW |
| ff_1p32V_m40C | 4.7 ps | 25.5 ps | 25.04 uW |
| ss_1p08V_m40C | 3.6 ps | 51.0 ps | 16.12 uW |
| ss_1p08V_150C (extrapolated) | 11.2 ps | 56.2 ps | 16.07 uW |

Written by `python -m belas.report` from the column bench of `signoff run signoff/belas_corners.toml` on commit b636911, 2026-12-23 (verdict OPEN). The area per bit is the LEF size of belas_col8_tgff, end-caps and clock driver included, and the kit's Liberty areas of eight sg13g2_dfrbp_1 and one sg13g2_buf_4, each divided by 8. Power is that of the random patterns, one for each bit, per bit. Figures at ss_1p08V_150C are extrapolated, because the kit's models are not qualified there (spec/belas.md, "Model validity at the hot corner").

<!-- end of the column table -->

## Power with D held low

With every D held low the bits do not switch, so the column's power goes into its clock. The table
splits P_TOT per bit into three parts, as the BELAS specification defines them under "Column
power". The bits' clock pins are belas_tgff_1's own P_CLK in the slice power bench, the spine wiring
is the extracted capacitance of CLK and CLKB switched at 500 MHz, and the clock driver is the rest.

<!-- breakdown table: written by belas.report -->

| corner | P_TOT with D held low | bits' clock pins | spine wiring | clock driver |
|---|---|---|---|---|
| tt_1p20V_27C | 15.77 uW | 8.64 uW (55 %) | 4.95 uW (31 %) | 2.19 uW (14 %) |

Written by `python -m belas.report belas_col8_tgff --breakdown` from the output of `python3 -m belas.bench.column --cell belas_col8_tgff --corner tt_1p20V_27C`, saved as build/column/tt_1p20V_27C.out, on commit d32994c, 2026-12-23.

<!-- end of the breakdown table -->

Note that the first two parts overlap. Each slice's own stretch of CLK and CLKB, 6.39 fF of
capacitors in the slice's extracted netlist, is part of the spines in the column's extraction and is
also charged by the ideal clocks of the slice power bench. The driver's part is therefore understated
by 6.39 fF times VDD squared times 500 MHz, which is 4.6 uW a bit at tt_1p20V_27C, more than the
2.19 uW that the table gives it.

The spine figures are taken on the extracted column, whose parasitics are capacitances only. Each
spine runs on Metal2, 0.20 um wide, about 18.5 um from the driver to a far bit, which is about 8 ohm
at the 88 mohm per square of the kit's typical extraction. That is under 3 % of the driver's output
resistance of about 300 ohm, so the far bits see the same edge as the near ones.
