# belas_clkdrv_20

belas_clkdrv_20 is the clock driver of a 20-site column. It takes CK at the column's left edge and
drives the two clock spines that run through every bit, CLK in phase with CK and CLKB inverted. It is
two bit pitches high (9.60 um x 6.72 um), with VSS rails at both edges and VDD in the middle, so the
tiler places it in an even slot. In belas_col8_tgff it sits between bits 3 and 4, and each spine runs
four bits from it in either direction.

## Circuit

Both outputs come from a chain of the same length, so that CLK and CLKB switch together.

| stage | CLK path | CLKB path | nMOS | pMOS |
|---|---|---|---|---|
| input | CK to ckn, inverter | shared | 0.58 um | 1.05 um |
| match | ckn to ck_buf, inverter | ckn to ckn_pass, transmission gate held on | 0.58 um, 0.40 um | 1.05 um, 0.80 um |
| stage | ck_buf to clk_n, 2 fingers | ckn_pass to clkb_n, 2 fingers | 2 x 0.58 um | 2 x 1.05 um |
| output | clk_n to CLK, 5 fingers | clkb_n to CLKB, 5 fingers | 5 x 0.58 um | 5 x 1.05 um |

The CLK path has four inversions and the CLKB path three, with a transmission gate in place of the
fourth. The transmission gate has the delay of an inverter without inverting, which keeps the two
paths equal in length. Its width sets the skew between the spines. The output and stage widths are
those of least energy per bit whose spines keep 5 % inside the slew and skew limits at every bench
corner, and the pass gate is the one of least skew at tt_1p20V_27C for that size (see "Sizing
sweep"). The earlier drawing, with 10 output and 4 stage fingers a path, gave a 36 ps spine slew
where the limit is 100 ps and cost the column about 5 uW a bit with its data held. All devices are
sg13_lv_nmos and sg13_lv_pmos at the 0.13 um minimum length, and the extracted netlist holds 34
device instances, within the budget of 40.

## Layout

The lower pitch holds the input and match inverters and the CLK stage and output inverters, and the
upper pitch, mirrored about the VDD rail, holds the transmission gate and the CLKB stages. The stage
and output fingers of both pitches line up against the right edge. CK enters on Metal3 at the pin
track on the left edge and drops to the input gate. The spines run the full height on Metal2, CLK on
track 0 and CLKB on track 19, as in every slice, and the two VSS rails are joined through the shared
source strip of both pitches. The Metal4 straps of the column pass over the cell on the template's
strap tracks.

| port | direction | layer | notes |
|---|---|---|---|
| CK | input | Metal3 | left edge, pin track of the lower pitch |
| CLK | output | Metal2 | spine, track 0, full height |
| CLKB | output | Metal2 | spine, track 19, full height |
| VDD | inout, power | Metal1 | rail at 3.36 um |
| VSS | inout, ground | Metal1 | rails at 0 and 6.72 um |

## Timing

The Liberty of the library gives CK's capacitance and the delays from CK to CLK and CLKB over loads
of 0.035, 0.07 and 0.14 pF, which bracket the 70 fF that one spine of eight belas_tgff_1 presents.
The skew between the spines and their slew at the far bits are specification limits of the column
and are listed in the datasheet of belas_col8_tgff, measured on the extracted column.

## Sizing sweep

The stage and output widths are set by a sweep on the extracted column, which you run with
`make study-driver` (`make study` runs it too). Each size of the sweep is drawn by layout.py under a
name of its own, such as belas_clkdrv_20_o5s2p40 for 5 output and 2 stage fingers a path and a
0.40 um pass nMOS, and tiled into its own copy of belas_col8_tgff. signoff extracts and matches both
from a configuration in build/study/driver/, where every run of the sweep is kept. The transmission
gate of each size is tuned again for skew, because a smaller stage changes the delay of both paths.
The sweep does not change the committed size. The size in layout.py and the schematic is the one that the sweep keeps.

An output of an odd number of fingers ends on a drain, so it stops one pitch short of the CLKB spine.
A stage of fewer than four fingers, or of an odd number, gets a diffusion apart from the output, because
its drain would otherwise land on the shared strip or its input contact would crowd the output gate
bar. The two VSS rails are then joined through the output's first source strip.

<!-- sizing sweep: written by belas.study.driver -->

| fingers (output, stage) | pass gate (nMOS / pMOS) | devices | slew / skew at tt_1p20V_27C | slew / skew at ss_1p08V_125C | slew / skew at ff_1p32V_m40C | slew / skew at ss_1p08V_m40C | slew / skew at ss_1p08V_150C | EDP per bit at tt_1p20V_27C | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 4, 1 | 0.25 / 0.5 um (edge) | 26 | 74.8 / 6.9 ps | 108.0 / 11.8 ps | 45.1 / 2.5 ps | 100.1 / 16.2 ps | 110.2 / 12.7 ps | 8.31 fJ | refused, slew over 95 ps at ss_1p08V_125C, ss_1p08V_m40C, ss_1p08V_150C |
| 5, 2 | 0.35 / 0.7 um | 34 | 55.8 / 3.6 ps | 84.1 / 8.3 ps | 35.0 / 0.4 ps | 77.7 / 12.3 ps | 85.8 / 11.5 ps | 8.54 fJ | kept |
| 6, 2 | 0.35 / 0.7 um | 38 | 49.8 / 2.1 ps | 75.5 / 8.2 ps | 31.7 / 1.1 ps | 70.4 / 13.6 ps | 76.9 / 8.7 ps | 8.68 fJ | meets the limits at a higher EDP |
| 8, 2 | 0.35 / 0.7 um | 46 | 44.8 / 3.3 ps | 68.3 / 9.5 ps | 28.7 / 2.0 ps | 64.0 / 15.0 ps | 69.4 / 9.5 ps | 9.04 fJ | refused, 46 devices, over 40 |
| 10, 3 | 0.4 / 0.8 um | 58 | 38.3 / 0.1 ps | 58.6 / 5.9 ps | 25.9 / 0.1 ps | 54.7 / 12.5 ps | 59.6 / 6.1 ps | 9.65 fJ | refused, 58 devices, over 40 |

| fingers (output, stage) | corner | D-Q bit 0 | D-Q bit 3 | D-Q bit 7 | P_TOT per bit, random | P_INT per bit, D low | EDP per bit |
|---|---|---|---|---|---|---|---|
| 4, 1 | tt_1p20V_27C | 298.3 ps | 297.9 ps | 298.3 ps | 27.85 uW | 13.32 uW | 8.31 fJ |
| 4, 1 | ss_1p08V_125C | 468.8 ps | 468.3 ps | 468.8 ps | 22.19 uW | 10.64 uW | 10.40 fJ |
| 5, 2 | tt_1p20V_27C | 290.7 ps | 290.1 ps | 290.7 ps | 29.40 uW | 14.87 uW | 8.54 fJ |
| 5, 2 | ss_1p08V_125C | 456.9 ps | 456.1 ps | 456.9 ps | 23.41 uW | 11.86 uW | 10.70 fJ |
| 6, 2 | tt_1p20V_27C | 288.3 ps | 287.7 ps | 288.3 ps | 30.11 uW | 15.58 uW | 8.68 fJ |
| 6, 2 | ss_1p08V_125C | 452.9 ps | 452.1 ps | 452.9 ps | 23.97 uW | 12.42 uW | 10.86 fJ |
| 8, 2 | tt_1p20V_27C | 286.0 ps | 285.4 ps | 286.0 ps | 31.61 uW | 17.08 uW | 9.04 fJ |
| 8, 2 | ss_1p08V_125C | 449.4 ps | 448.5 ps | 449.4 ps | 25.16 uW | 13.61 uW | 11.31 fJ |
| 10, 3 | tt_1p20V_27C | 283.6 ps | 283.0 ps | 283.6 ps | 34.01 uW | 19.49 uW | 9.65 fJ |
| 10, 3 | ss_1p08V_125C | 445.8 ps | 444.7 ps | 445.8 ps | 27.06 uW | 15.52 uW | 12.06 fJ |

Written by `python -m belas.study.driver` from the runs of `make study-driver` on commit 787a467, 2026-12-23, in 21 minutes on 4 cores. A size is kept when its spines stay within 95 ps of slew and 19 ps of skew at every bench corner, 5% inside the specification's limits, and its extracted driver holds at most 40 devices. Among those, the one of least EDP per bit at tt_1p20V_27C is kept, the EDP being P_TOT per bit with random data times the worst least D-Q of bits 0, 3 and 7. The size kept is belas_clkdrv_20_o5s2p35, whose layout passed signoff's DRC. The pass gate of each size is the one of least skew at tt_1p20V_27C among nMOS widths of 0.25, 0.3, 0.35, 0.4, 0.45, 0.5 um with the pMOS twice as wide, and (edge) marks a search that ended on the first or last width. P_INT with D held low is the column bench's col_p_int_driver_uw.

<!-- end of the sizing sweep -->

The sweep above ran on bits without belas_tgff_1's input inverter. It was started again on the
redrawn bits (commit b445201) and stopped, for lack of time, after its pass-gate search and these
full bench runs, whose figures are the column bench's at the size's searched pass gate:

| fingers (output, stage) | pass gate | corner | least D-Q, bits 0 / 3 / 7 | P_TOT per bit, random | P_TOT per bit, D low | EDP per bit |
|---|---|---|---|---|---|---|
| 4, 1 | 0.35 / 0.70 um | tt_1p20V_27C | 379.6 / 379.6 / 379.6 ps | 29.19 uW | 14.25 uW | 11.08 fJ |
| 4, 1 | 0.35 / 0.70 um | ss_1p08V_125C | 603.3 / 603.3 / 603.3 ps | 23.29 uW | 11.38 uW | 14.05 fJ |
| 5, 2 | 0.40 / 0.80 um | tt_1p20V_27C | 371.7 / 371.6 / 371.7 ps | 30.72 uW | 15.77 uW | 11.42 fJ |
| 5, 2 | 0.40 / 0.80 um | ss_1p08V_125C | 590.5 / 590.4 / 590.5 ps | 24.50 uW | 12.59 uW | 14.47 fJ |
| 6, 2 | 0.40 / 0.80 um | tt_1p20V_27C | 368.8 / 368.8 / 368.8 ps | 31.43 uW | 16.49 uW | 11.59 fJ |

The order of the sizes is the same as on the earlier bits, and the pass gate of least skew for 5
output fingers moved from 0.35/0.70 um to 0.40/0.80 um (2.0 ps of skew at tt_1p20V_27C against
6.0 ps), so the driver is committed at 5 output and 2 stage fingers with the 0.40/0.80 um pass gate.
The 4-finger size was not run again at the other corners; on the earlier bits its slew was over
95 ps at all three ss corners. In signoff's run on commit cfddf35, the committed driver gives a
spine slew of 88.5 ps and a skew of 7.7 ps at ss_1p08V_125C.
