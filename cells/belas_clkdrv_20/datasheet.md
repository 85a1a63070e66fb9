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
| match | ckn to ck_buf, inverter | ckn to ckn_pass, transmission gate held on | 0.58 um, 0.45 um | 1.05 um, 0.90 um |
| stage | ck_buf to clk_n, 4 fingers | ckn_pass to clkb_n, 4 fingers | 4 x 0.58 um | 4 x 1.05 um |
| output | clk_n to CLK, 10 fingers | clkb_n to CLKB, 10 fingers | 10 x 0.58 um | 10 x 1.05 um |

The CLK path has four inversions and the CLKB path three, with a transmission gate in place of the
fourth. The transmission gate has the delay of an inverter without inverting, which keeps the two
paths equal in length. Its width sets the skew between the spines. At 0.50 and 1.00 um, CLK lagged
CLKB by up to 21.4 ps at ss_1p08V_150C, over the 20 ps limit, and at 0.45 and 0.90 um the skew lies
between -3.6 and 11.2 ps at the five bench corners (`python3 -m belas.column --spine --corner C` on the
extracted column). All devices are sg13_lv_nmos and sg13_lv_pmos at the 0.13 um minimum length.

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

The stage and output widths are to be set by a sweep on the extracted column, which you run with
`make study-driver` (`make study` runs it too). Each size of the sweep is drawn by layout.py under a
name of its own, such as belas_clkdrv_20_o5s2p40 for 5 output and 2 stage fingers a path and a
0.40 um pass nMOS, and tiled into its own copy of belas_col8_tgff. signoff extracts and matches both
from a configuration in build/study/driver/, where every run of the sweep is kept. The transmission
gate of each size is tuned again for skew, because a smaller stage changes the delay of both paths.
The committed size above is not changed by the sweep.

An output of an odd number of fingers ends on a drain, so it stops one pitch short of the CLKB spine.
A stage of fewer than four fingers, or of an odd number, gets a diffusion apart from the output, because
its drain would otherwise land on the shared strip or its input contact would crowd the output gate
bar. The two VSS rails are then joined through the output's first source strip.

<!-- sizing sweep: written by belas.study.driver -->

No sweep has been written yet.

<!-- end of the sizing sweep -->
