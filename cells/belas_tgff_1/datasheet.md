# belas_tgff_1

belas_tgff_1 is the transmission-gate master-slave flip-flop of the survey's "Transmission Gate MS
Latch" slide (PowerPC 603 style). Q takes the value of D at the rising edge of CLK. The cell takes
the two clock phases from the column's CLK and CLKB spines and has no clock inverter of its own.

| port | direction | layer | notes |
|---|---|---|---|
| D | input | Metal3 | left slice edge, bit track 4 |
| CLK | input | Metal2 | column spine |
| CLKB | input | Metal2 | column spine, the complement of CLK |
| Q | output | Metal3 | right slice edge, bit track 4 |
| VDD, VSS | supply | Metal1 | rails on the bit boundaries |

The master latch is open while CLK is low and the slave latch while CLK is high. Each latch holds
its state through an inverter and a transmission gate that closes while the latch's input gate is
open, so the keeper never fights a write. The storage nodes are m1 and m2 in the master and s1 and Q
in the slave.

## Device sizes

Every device has l = 0.13 um. The widths are chosen for the survey's load of 14 sg13g2_inv_1 on Q
and for the slice's bands.

| devices | nMOS w | pMOS w | reason |
|---|---|---|---|
| MN6, MP6 (output inverter) | 1.00 um (2 fingers) | 1.60 um (2 fingers) | Q drives 14 sg13g2_inv_1, about 26 um of gate width, so the output stage takes the most width. Two fingers of the widest device that fits each band keep the fanout of this stage near 10 |
| MN1, MP1, MN5, MP5 (input gates) | 0.50 um | 0.80 um | the widest single finger that fits each band. The pMOS is wider to match the nMOS conductance for a rising data edge |
| MN2, MP2 (master inverter) | 0.50 um | 0.80 um | drives the slave input gate and the 2.6 um of gate of the output inverter |
| MN3, MP3, MN4, MP4, MN7, MP7, MN8, MP8 (keepers) | 0.50 um | 0.80 um | the keeper gates are open only while the input gates are closed, so the keeper width does not limit writing. They take the same widths as the forward path in this drawing, which costs clock load that the power bench will show |

The bands set the widest finger. The nMOS band lies between the p+ tie under VSS and the gate
contacts in the middle of the slice, and the pMOS band between those contacts and the pSD edge
0.18 um short of the n+ tie under VDD.

## Area

| cell | boundary | area |
|---|---|---|
| belas_tgff_1 | 9.60 um x 3.36 um (20 sites, one bit pitch) | 32.26 um2 |
| sg13g2_dfrbp_1 | 13.92 um x 3.78 um | 52.62 um2 |

The kit's flip-flop also carries an asynchronous reset, a Q_N output and its own clock inverters,
while belas_tgff_1 takes CLKB from the column's clock driver. The boundary area comes from the
prBoundary shape written by cells/belas_tgff_1/layout.py. signoff's area figure is the bounding box
of every drawn shape, which includes the rail and NWell overhang around the boundary.

## Timing

The table compares belas_tgff_1 with sg13g2_dfrbp_1 (RESET_B held high) in the D-Q bench at every
corner, under the survey's conditions (spec/belas.md, "Bench conditions"). Both flip-flops drive 14 sg13g2_inv_1, and
each delay is also given in units of the FO4 delay of sg13g2_inv_1 measured in the same run. Every
figure is that of the worse data edge, and Clk-Q is the unstressed value with D set long before
the edge.

<!-- comparison table: written by belas.report -->

| cell | corner | FO4 | min D-Q | Clk-Q | setup | hold | area |
|---|---|---|---|---|---|---|---|
| belas_tgff_1 | tt_1p20V_27C | 66.4 ps | 288.7 ps (4.35 FO4) | 182.3 ps (2.75 FO4) | 99.5 ps (1.50 FO4) | -48.4 ps (-0.73 FO4) | 32.26 um2 |
| sg13g2_dfrbp_1 | tt_1p20V_27C | 66.4 ps | 447.2 ps (6.74 FO4) | 269.4 ps (4.06 FO4) | 147.6 ps (2.22 FO4) | -37.5 ps (-0.56 FO4) | 52.62 um2 |
| belas_tgff_1 | ss_1p08V_125C | 104.3 ps | 440.8 ps (4.22 FO4) | 276.3 ps (2.65 FO4) | 151.6 ps (1.45 FO4) | -50.8 ps (-0.49 FO4) | 32.26 um2 |
| sg13g2_dfrbp_1 | ss_1p08V_125C | 104.3 ps | 707.4 ps (6.78 FO4) | 406.2 ps (3.89 FO4) | 246.7 ps (2.37 FO4) | -41.4 ps (-0.40 FO4) | 52.62 um2 |

Written by `python -m belas.report` from the dq bench of `signoff run signoff/belas.toml` on commit 6fee274, 2026-12-22 (verdict PASS). The area of belas_tgff_1 is its LEF size, and that of sg13g2_dfrbp_1 is the kit's Liberty area.

<!-- end of the comparison table -->

The Liberty files in lib/ hold the delay tables on the CI grid, and setup and hold at 10 % Clk-Q
growth at the lightest load. At the bench's slews, the Liberty setup of a rising D lies about 3 ps
before the bench's optimal setup (tests/test_hand_check.py).

## Power

The power bench runs belas_tgff_1 and sg13g2_dfrbp_1 (RESET_B held high) at 500 MHz with 14
sg13g2_inv_1 on Q, under the survey's conditions and with the four data patterns of spec/belas.md
("Power bench"). P_CLK and P_D are VDD times the charge that the clock and data sources deliver
while they rise or stay high, and P_INT is drawn from the cell's own supply, which also charges the
load. The kit's flip-flop buffers its clock inside the cell, so its clock buffers count in P_INT,
while the clock of belas_tgff_1 comes from the column's driver and counts in P_CLK. EDP is P_TOT
with random data times the minimum D-Q.

<!-- power table: written by belas.report -->
<!-- end of the power table -->

At tt_1p20V_27C, P_CLK of belas_tgff_1 lies about 20 % below the CLK and CLKB capacitance of its
Liberty times VDD² x f (tests/test_hand_check.py). Note that the Liberty capacitance is the
greatest that each pin shows over the states of the characteriser's walk. With D held high, P_D comes out slightly negative, because the clocked
transmission gates pump a little charge from the cell's supply into the data source, and P_INT
holds the same charge.
