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

D drives only the input inverter MN9/MP9, whose output dn feeds the master's transmission gate.
Its load is therefore the same whatever the clock's state, and one Liberty value describes it. The
master latch is open while CLK is low and the slave latch while CLK is high. Each latch holds its
state through two inverters and a transmission gate that closes while the latch's input gate is
open, so the keeper never fights a write. The storage nodes are m1, m2 and mf in the master and s1,
x and Q in the slave. Q is the slave node that feeds back through MN8/MP8, which has the polarity of
D behind the input inverter, so the cell needs no stage after the slave.

## Device sizes

Every device has l = 0.13 um. The widths are chosen for the survey's load of 14 sg13g2_inv_1 on Q
and for the slice's bands.

| devices | nMOS w | pMOS w | reason |
|---|---|---|---|
| MN7, MP7 (output inverter, x to Q) | 1.00 um (2 fingers) | 1.60 um (2 fingers) | Q drives 14 sg13g2_inv_1, about 26 um of gate width, so the output stage takes the most width. Two fingers of the widest device that fits each band keep the fanout of this stage near 10 |
| MN9, MP9 (input inverter) | 0.55 um | 0.88 um | the size of least D-Q with D driven by one sg13g2_inv_1 that keeps D at or under 3 fF (see "Input inverter") |
| MN1, MP1, MN5, MP5 (input gates) | 0.50 um | 0.80 um | the widest single finger that fits each band. The pMOS is wider to match the nMOS conductance for a rising data edge |
| MN2, MP2 (master inverter) | 0.50 um | 0.80 um | drives the slave input gate and the keeper MN3/MP3 |
| MN6, MP6 (slave inverter, s1 to x) | 0.50 um | 0.80 um | drives the 2.6 um of gate of the output inverter |
| MN3, MP3, MN4, MP4, MN8, MP8 (keepers) | 0.50 um | 0.80 um | the keeper gates are open only while the input gates are closed, so the keeper width does not limit writing |

The bands set the widest finger. The nMOS band lies between the p+ tie under VSS and the gate
contacts in the middle of the slice, and the pMOS band between those contacts and the pSD edge
0.18 um short of the n+ tie under VDD. The input inverter alone grows 0.05 um into the gap from the
nMOS band and 0.08 um from the pMOS band, with its gate contact raised to clear its drain strips.

The extracted netlist holds 20 device instances (18 in the schematic, with the output inverter's
two fingers drawn apart).

## Layout

Both latches place their transmission gates as two columns whose gates change phase between the
bands: the first column's nMOS and the second column's pMOS share one clock phase through a GatPoly
run, and the other two share the other phase through Metal1. Every node of a latch then keeps one
diffusion in both bands, and the input inverter shares dn's diffusion with the master's gates. The
output inverter ends the diffusion at Q. The slave inverter stands on its own Activ at the right
edge, because x cannot share a strip with Q, and its input s1 reaches it over the pMOS band in
Metal2.

## Input inverter

The input inverter makes D's load the same in both clock states, so that one Liberty value holds
for the pin (design review R42). The old cell, drawn without it up to commit a8609ff, took Q from
the output of a two-finger inverter on s1. The table compares the two. D capacitance is charge over
swing (`python3 -m belas.bench.pins`). D-Q is the least D-Q at the worse data edge, from the D-Q
bench's ideal source and with D driven by one sg13g2_inv_1 (`python3 -m belas.bench.dq --driver
sg13g2_inv_1`), where the delay counts from the inverter's input. The kit cell sees the same driver.

| figure | corner | old cell | belas_tgff_1 | sg13g2_dfrbp_1 |
|---|---|---|---|---|
| D capacitance, CLK low / high | tt_1p20V_27C | 8.07 / 2.23 fF | 2.81 / 2.81 fF | |
| D capacitance, CLK low / high | ss_1p08V_125C | 8.12 / 2.30 fF | 2.72 / 2.72 fF | |
| least D-Q, ideal source | tt_1p20V_27C | 288.7 ps | 367.7 ps | 447.2 ps |
| least D-Q, ideal source | ss_1p08V_125C | 440.8 ps | 571.7 ps | 707.4 ps |
| least D-Q, one sg13g2_inv_1 | tt_1p20V_27C | 331.7 ps | 393.2 ps | 469.5 ps |
| least D-Q, one sg13g2_inv_1 | ss_1p08V_125C | 512.6 ps | 613.2 ps | 743.4 ps |
| Clk-Q | tt_1p20V_27C | 182.3 ps | 210.7 ps | 269.4 ps |
| P_D, random data | tt_1p20V_27C | 1.41 uW | 0.51 uW | 0.37 uW |
| P_TOT, random data | tt_1p20V_27C | 22.25 uW | 23.56 uW | 29.28 uW |
| weakest Qcrit | tt_1p20V_27C | 23.8 fC | 22.7 fC | 15.2 fC |
| weakest Qcrit | ss_1p08V_125C | 17.2 fC | 16.4 fC | 10.9 fC |

The old cell's figures come from the extracted netlist of commit a8609ff: its ideal-source D-Q,
P_TOT and Qcrit from the make-corners run on commit b636911 that the old datasheet gave, and the
rest from runs of the two commands above on that netlist. The new cell's ideal-source figures,
power and Qcrit come from `signoff run signoff/belas.toml` on commit cfddf35, and the driven D-Q
and capacitance from the two commands on the same extracted netlist.

The inverter and the slave inverter that restores Q's polarity put two inverters more in the D-Q
path, so D-Q grows by 79 ps at tt and 131 ps at ss from the ideal source, and by 62 ps and 101 ps
behind sg13g2_inv_1, where the old cell's 8 fF D also slowed the driver. Clk-Q grows by 28 ps at tt,
because Q is one inverter further from s1. In return, P_D falls from 1.41 to 0.51 uW with random
data, and the driver of D sees 2.8 fF in both states. At the three ss corners the cell misses
the specification's 500 ps least D-Q and 200 ps setup (581.8 ps and 236.1 ps at ss_1p08V_m40C, the
worst), which signoff/pending lists.

The inverter is sized for the least D-Q behind one sg13g2_inv_1 that keeps D at or under 3 fF. The
sizes were first tried by changing the widths in the extracted netlist of the 0.50/0.80 um drawing,
at tt_1p20V_27C:

| input inverter (nMOS / pMOS) | D capacitance | least D-Q behind sg13g2_inv_1 |
|---|---|---|
| 0.50 / 0.80 um (drawn) | 2.63 fF | 396.8 ps |
| 0.55 / 0.88 um | 2.82 fF | 393.0 ps |
| 0.60 / 0.95 um | 2.99 fF | 389.9 ps |

The 0.60/0.95 um inverter lies 0.01 fF under the bound in this estimate, which the drawn device's
larger diffusion could exceed, so the cell takes 0.55/0.88 um. Drawn, it gives 2.81 fF and 393.2 ps.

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
corner, under the survey's conditions (spec/belas.md, "Bench conditions"). Both flip-flops drive 14
sg13g2_inv_1, and each delay is also given in units of the FO4 delay of sg13g2_inv_1 measured in the
same run. Every figure is that of the worse data edge, and Clk-Q is the unstressed value with D set
long before the edge.

These figures are those of the cell before its redraw with the input inverter, from commit b636911. `make report` has not rebuilt them, because it refuses a run whose spec check failed, and the redrawn cell misses the least D-Q and setup limits at the ss corners (signoff/pending). The figures of the redrawn cell at both CI corners are in the "Input inverter" table of this datasheet.

<!-- comparison table: written by belas.report -->

| cell | corner | FO4 | min D-Q | Clk-Q | setup | hold | area |
|---|---|---|---|---|---|---|---|
| belas_tgff_1 | tt_1p20V_27C | 66.4 ps | 288.7 ps (4.35 FO4) | 182.3 ps (2.75 FO4) | 99.5 ps (1.50 FO4) | -48.4 ps (-0.73 FO4) | 32.26 um2 |
| sg13g2_dfrbp_1 | tt_1p20V_27C | 66.4 ps | 447.2 ps (6.74 FO4) | 269.4 ps (4.06 FO4) | 147.6 ps (2.22 FO4) | -37.5 ps (-0.56 FO4) | 52.62 um2 |
| belas_tgff_1 | ss_1p08V_125C | 104.3 ps | 440.8 ps (4.22 FO4) | 276.3 ps (2.65 FO4) | 151.6 ps (1.45 FO4) | -50.8 ps (-0.49 FO4) | 32.26 um2 |
| sg13g2_dfrbp_1 | ss_1p08V_125C | 104.3 ps | 707.4 ps (6.78 FO4) | 406.2 ps (3.89 FO4) | 246.7 ps (2.37 FO4) | -41.4 ps (-0.40 FO4) | 52.62 um2 |
| belas_tgff_1 | ff_1p32V_m40C | 43.9 ps | 206.9 ps (4.71 FO4) | 126.9 ps (2.89 FO4) | 74.0 ps (1.68 FO4) | -46.1 ps (-1.05 FO4) | 32.26 um2 |
| sg13g2_dfrbp_1 | ff_1p32V_m40C | 43.9 ps | 300.6 ps (6.84 FO4) | 183.5 ps (4.18 FO4) | 94.3 ps (2.15 FO4) | -30.5 ps (-0.69 FO4) | 52.62 um2 |
| belas_tgff_1 | ss_1p08V_m40C | 105.3 ps | 447.5 ps (4.25 FO4) | 280.9 ps (2.67 FO4) | 159.7 ps (1.52 FO4) | -46.1 ps (-0.44 FO4) | 32.26 um2 |
| sg13g2_dfrbp_1 | ss_1p08V_m40C | 105.3 ps | 715.7 ps (6.80 FO4) | 409.1 ps (3.89 FO4) | 271.7 ps (2.58 FO4) | -7.8 ps (-0.07 FO4) | 52.62 um2 |
| belas_tgff_1 | ss_1p08V_150C (extrapolated) | 103.8 ps | 438.9 ps (4.23 FO4) | 275.4 ps (2.65 FO4) | 149.6 ps (1.44 FO4) | -50.8 ps (-0.49 FO4) | 32.26 um2 |
| sg13g2_dfrbp_1 | ss_1p08V_150C (extrapolated) | 103.8 ps | 704.5 ps (6.78 FO4) | 403.0 ps (3.88 FO4) | 246.5 ps (2.37 FO4) | -49.2 ps (-0.47 FO4) | 52.62 um2 |

Written by `python -m belas.report` from the dq bench of `signoff run signoff/belas_corners.toml` on commit b636911, 2026-12-23 (verdict OPEN). The area of belas_tgff_1 is its LEF size, and that of sg13g2_dfrbp_1 is the kit's Liberty area. Figures at ss_1p08V_150C are extrapolated, because the kit's models are not qualified there (spec/belas.md, "Model validity at the hot corner").

<!-- end of the comparison table -->

Both flip-flops are slowest at ss_1p08V_m40C, not at 125 C or 150 C. This is the temperature
inversion at the low supply for which spec/belas.md ("Corners") runs that corner. The redrawn
cell's least D-Q there is 581.8 ps, which misses the specification's 500 ps (signoff/pending).

The Liberty files in lib/, one for each of the five corners, hold the delay tables on the CI grid,
and setup and hold at 10 % Clk-Q growth at the lightest load. At the bench's slews, the Liberty
setup of a rising D lies about 3 ps before the bench's optimal setup (tests/test_hand_check.py).

## Power

The power bench runs belas_tgff_1 and sg13g2_dfrbp_1 (RESET_B held high) at 500 MHz with 14
sg13g2_inv_1 on Q, under the survey's conditions and with the four data patterns of spec/belas.md
("Power bench"). P_CLK and P_D are VDD times the charge that the clock and data sources deliver
while they rise or stay high, and P_INT is drawn from the cell's own supply, which also charges the
load. The kit's flip-flop buffers its clock inside the cell, so its clock buffers count in P_INT,
while the clock of belas_tgff_1 comes from the column's driver and counts in P_CLK. EDP is P_TOT
with random data times the minimum D-Q.

These figures are those of the cell before its redraw with the input inverter, from commit b636911. `make report` has not rebuilt them, because it refuses a run whose spec check failed, and the redrawn cell misses the least D-Q and setup limits at the ss corners (signoff/pending). The figures of the redrawn cell at both CI corners are in the "Input inverter" table of this datasheet.

<!-- power table: written by belas.report -->

| cell | corner | pattern | P_CLK | P_D | P_INT | P_TOT |
|---|---|---|---|---|---|---|
| belas_tgff_1 | tt_1p20V_27C | 0000 | 8.04 uW | 0.00 uW | 0.00 uW | 8.04 uW |
| belas_tgff_1 | tt_1p20V_27C | 1111 | 8.04 uW | -0.09 uW | 0.09 uW | 8.04 uW |
| belas_tgff_1 | tt_1p20V_27C | 0101 | 8.04 uW | 2.86 uW | 25.56 uW | 36.46 uW |
| belas_tgff_1 | tt_1p20V_27C | random | 8.04 uW | 1.41 uW | 12.80 uW | 22.25 uW |
| belas_tgff_1 | ss_1p08V_125C | 0000 | 6.41 uW | 0.00 uW | 0.00 uW | 6.41 uW |
| belas_tgff_1 | ss_1p08V_125C | 1111 | 6.41 uW | -0.09 uW | 0.09 uW | 6.41 uW |
| belas_tgff_1 | ss_1p08V_125C | 0101 | 6.41 uW | 2.32 uW | 20.29 uW | 29.02 uW |
| belas_tgff_1 | ss_1p08V_125C | random | 6.41 uW | 1.14 uW | 10.16 uW | 17.71 uW |
| belas_tgff_1 | ff_1p32V_m40C | 0000 | 9.90 uW | 0.00 uW | 0.00 uW | 9.90 uW |
| belas_tgff_1 | ff_1p32V_m40C | 1111 | 9.90 uW | -0.08 uW | 0.08 uW | 9.90 uW |
| belas_tgff_1 | ff_1p32V_m40C | 0101 | 9.90 uW | 3.48 uW | 31.89 uW | 45.27 uW |
| belas_tgff_1 | ff_1p32V_m40C | random | 9.90 uW | 1.72 uW | 15.96 uW | 27.58 uW |
| belas_tgff_1 | ss_1p08V_m40C | 0000 | 6.42 uW | 0.00 uW | 0.00 uW | 6.42 uW |
| belas_tgff_1 | ss_1p08V_m40C | 1111 | 6.42 uW | -0.10 uW | 0.10 uW | 6.42 uW |
| belas_tgff_1 | ss_1p08V_m40C | 0101 | 6.42 uW | 2.29 uW | 20.26 uW | 28.97 uW |
| belas_tgff_1 | ss_1p08V_m40C | random | 6.42 uW | 1.12 uW | 10.15 uW | 17.69 uW |
| belas_tgff_1 | ss_1p08V_150C (extrapolated) | 0000 | 6.41 uW | 0.00 uW | 0.01 uW | 6.41 uW |
| belas_tgff_1 | ss_1p08V_150C (extrapolated) | 1111 | 6.41 uW | -0.09 uW | 0.09 uW | 6.41 uW |
| belas_tgff_1 | ss_1p08V_150C (extrapolated) | 0101 | 6.41 uW | 2.33 uW | 20.35 uW | 29.09 uW |
| belas_tgff_1 | ss_1p08V_150C (extrapolated) | random | 6.41 uW | 1.15 uW | 10.20 uW | 17.75 uW |
| sg13g2_dfrbp_1 | tt_1p20V_27C | 0000 | 2.39 uW | 0.00 uW | 10.79 uW | 13.18 uW |
| sg13g2_dfrbp_1 | tt_1p20V_27C | 1111 | 2.39 uW | 0.00 uW | 10.82 uW | 13.21 uW |
| sg13g2_dfrbp_1 | tt_1p20V_27C | 0101 | 2.39 uW | 0.74 uW | 42.24 uW | 45.37 uW |
| sg13g2_dfrbp_1 | tt_1p20V_27C | random | 2.39 uW | 0.37 uW | 26.52 uW | 29.28 uW |
| sg13g2_dfrbp_1 | ss_1p08V_125C | 0000 | 1.87 uW | 0.00 uW | 8.74 uW | 10.61 uW |
| sg13g2_dfrbp_1 | ss_1p08V_125C | 1111 | 1.87 uW | 0.00 uW | 8.77 uW | 10.64 uW |
| sg13g2_dfrbp_1 | ss_1p08V_125C | 0101 | 1.87 uW | 0.58 uW | 33.67 uW | 36.12 uW |
| sg13g2_dfrbp_1 | ss_1p08V_125C | random | 1.87 uW | 0.29 uW | 21.22 uW | 23.38 uW |
| sg13g2_dfrbp_1 | ff_1p32V_m40C | 0000 | 3.00 uW | 0.00 uW | 13.26 uW | 16.26 uW |
| sg13g2_dfrbp_1 | ff_1p32V_m40C | 1111 | 3.00 uW | 0.00 uW | 13.31 uW | 16.31 uW |
| sg13g2_dfrbp_1 | ff_1p32V_m40C | 0101 | 3.00 uW | 0.92 uW | 52.48 uW | 56.41 uW |
| sg13g2_dfrbp_1 | ff_1p32V_m40C | random | 3.00 uW | 0.46 uW | 32.89 uW | 36.35 uW |
| sg13g2_dfrbp_1 | ss_1p08V_m40C | 0000 | 1.87 uW | 0.00 uW | 8.82 uW | 10.69 uW |
| sg13g2_dfrbp_1 | ss_1p08V_m40C | 1111 | 1.87 uW | 0.00 uW | 8.84 uW | 10.72 uW |
| sg13g2_dfrbp_1 | ss_1p08V_m40C | 0101 | 1.87 uW | 0.58 uW | 33.66 uW | 36.12 uW |
| sg13g2_dfrbp_1 | ss_1p08V_m40C | random | 1.87 uW | 0.29 uW | 21.25 uW | 23.42 uW |
| sg13g2_dfrbp_1 | ss_1p08V_150C (extrapolated) | 0000 | 1.87 uW | 0.00 uW | 8.76 uW | 10.63 uW |
| sg13g2_dfrbp_1 | ss_1p08V_150C (extrapolated) | 1111 | 1.87 uW | 0.00 uW | 8.78 uW | 10.65 uW |
| sg13g2_dfrbp_1 | ss_1p08V_150C (extrapolated) | 0101 | 1.87 uW | 0.58 uW | 33.77 uW | 36.22 uW |
| sg13g2_dfrbp_1 | ss_1p08V_150C (extrapolated) | random | 1.87 uW | 0.29 uW | 21.27 uW | 23.43 uW |

| cell | corner | P_TOT, random | min D-Q | EDP |
|---|---|---|---|---|
| belas_tgff_1 | tt_1p20V_27C | 22.25 uW | 288.7 ps | 6.42 fJ |
| belas_tgff_1 | ss_1p08V_125C | 17.71 uW | 440.8 ps | 7.81 fJ |
| belas_tgff_1 | ff_1p32V_m40C | 27.58 uW | 206.9 ps | 5.71 fJ |
| belas_tgff_1 | ss_1p08V_m40C | 17.69 uW | 447.5 ps | 7.92 fJ |
| belas_tgff_1 | ss_1p08V_150C (extrapolated) | 17.75 uW | 438.9 ps | 7.79 fJ |
| sg13g2_dfrbp_1 | tt_1p20V_27C | 29.28 uW | 447.2 ps | 13.09 fJ |
| sg13g2_dfrbp_1 | ss_1p08V_125C | 23.38 uW | 707.4 ps | 16.54 fJ |
| sg13g2_dfrbp_1 | ff_1p32V_m40C | 36.35 uW | 300.6 ps | 10.93 fJ |
| sg13g2_dfrbp_1 | ss_1p08V_m40C | 23.42 uW | 715.7 ps | 16.76 fJ |
| sg13g2_dfrbp_1 | ss_1p08V_150C (extrapolated) | 23.43 uW | 704.5 ps | 16.51 fJ |

Written by `python -m belas.report` from the power bench of `signoff run signoff/belas_corners.toml` on commit b636911, 2026-12-23 (verdict OPEN). Figures at ss_1p08V_150C are extrapolated, because the kit's models are not qualified there (spec/belas.md, "Model validity at the hot corner").

<!-- end of the power table -->

At tt_1p20V_27C, P_CLK of belas_tgff_1 lies about 20 % below the CLK and CLKB capacitance of its
Liberty times VDD² x f (tests/test_hand_check.py). Note that the Liberty capacitance is the greatest
that each pin shows over the states of the characteriser's walk. With D held high, P_D comes out
slightly negative, because the clocked transmission gates pump a little charge from the cell's
supply into the data source, and P_INT holds the same charge.

## Critical charge

The upset bench strikes each storage node with the double-exponential current pulse of the
specification's "Strike pulse" section, with tr = 10 ps and tf = 150 ps, 1 ns into the phase in
which the node's latch holds. It judges the latch's output just before the edge that ends that
phase, and Qcrit is the least charge that flips it.

The table gives Qcrit in fC for each stored value of D at every corner of the run, for belas_tgff_1
and for the kit's sg13g2_dfrbp_1 (RESET_B held high) and sg13g2_dlhq_1. A node that held the cap of
1000 fC is shown as "1000 (held)". The row "weakest" gives the least Qcrit of the cell over all its
nodes and both values of D.

These figures are those of the cell before its redraw with the input inverter, from commit b636911. `make report` has not rebuilt them, because it refuses a run whose spec check failed, and the redrawn cell misses the least D-Q and setup limits at the ss corners (signoff/pending). The figures of the redrawn cell at both CI corners are in the "Input inverter" table of this datasheet.

<!-- Qcrit table: written by belas.report -->

| cell | latch | node | D | tt_1p20V_27C | ss_1p08V_125C | ff_1p32V_m40C | ss_1p08V_m40C | ss_1p08V_150C (extrapolated) |
|---|---|---|---|---|---|---|---|---|
| belas_tgff_1 | master | m1 | 1 | 23.8 | 17.2 | 34.4 | 17.6 | 17.6 |
| belas_tgff_1 | master | m1 | 0 | 28.1 | 19.1 | 39.5 | 19.9 | 19.1 |
| belas_tgff_1 | master | m2 | 1 | 50.4 | 34.0 | 70.7 | 37.9 | 33.2 |
| belas_tgff_1 | master | m2 | 0 | 43.0 | 31.2 | 61.7 | 33.6 | 30.9 |
| belas_tgff_1 | master | mf | 1 | 44.1 | 32.0 | 62.5 | 34.8 | 31.6 |
| belas_tgff_1 | master | mf | 0 | 50.8 | 34.0 | 70.3 | 37.9 | 33.6 |
| belas_tgff_1 | slave | s1 | 1 | 30.5 | 21.1 | 42.6 | 21.5 | 21.1 |
| belas_tgff_1 | slave | s1 | 0 | 26.2 | 19.1 | 37.5 | 19.1 | 19.5 |
| belas_tgff_1 | slave | Q | 1 | 113.3 | 86.7 | 152.3 | 96.9 | 85.9 |
| belas_tgff_1 | slave | Q | 0 | 132.0 | 94.5 | 173.4 | 107.4 | 92.6 |
| belas_tgff_1 | slave | sf | 1 | 51.2 | 34.4 | 72.3 | 37.1 | 33.6 |
| belas_tgff_1 | slave | sf | 0 | 45.7 | 32.4 | 65.2 | 34.4 | 32.4 |
| belas_tgff_1 | weakest | all | both | 23.8 | 17.2 | 34.4 | 17.6 | 17.6 |
| sg13g2_dfrbp_1 | master | net6 | 1 | 18.4 | 12.5 | 25.0 | 13.3 | 12.5 |
| sg13g2_dfrbp_1 | master | net6 | 0 | 15.2 | 10.9 | 21.5 | 11.3 | 10.9 |
| sg13g2_dfrbp_1 | master | net4 | 1 | 66.4 | 51.6 | 89.8 | 58.2 | 50.8 |
| sg13g2_dfrbp_1 | master | net4 | 0 | 88.3 | 62.1 | 117.6 | 71.9 | 60.5 |
| sg13g2_dfrbp_1 | slave | net5 | 1 | 18.0 | 13.7 | 25.0 | 14.1 | 13.7 |
| sg13g2_dfrbp_1 | slave | net5 | 0 | 26.2 | 18.0 | 35.5 | 19.5 | 17.6 |
| sg13g2_dfrbp_1 | slave | net2 | 1 | 21.1 | 13.7 | 30.1 | 14.8 | 13.7 |
| sg13g2_dfrbp_1 | slave | net2 | 0 | 21.9 | 15.2 | 32.0 | 16.4 | 15.2 |
| sg13g2_dfrbp_1 | weakest | all | both | 15.2 | 10.9 | 21.5 | 11.3 | 10.9 |
| sg13g2_dlhq_1 | latch | qint | 1 | 13.7 | 10.2 | 19.9 | 10.5 | 10.2 |
| sg13g2_dlhq_1 | latch | qint | 0 | 22.3 | 14.8 | 31.2 | 16.0 | 14.5 |
| sg13g2_dlhq_1 | latch | qint_b | 1 | 69.1 | 45.7 | 97.3 | 53.1 | 44.1 |
| sg13g2_dlhq_1 | latch | qint_b | 0 | 58.2 | 43.4 | 82.4 | 48.4 | 43.0 |
| sg13g2_dlhq_1 | weakest | all | both | 13.7 | 10.2 | 19.9 | 10.5 | 10.2 |

Written by `python -m belas.report` from the upset bench of `signoff run signoff/belas_corners.toml` on commit b636911, 2026-12-23 (verdict OPEN). Figures at ss_1p08V_150C are extrapolated, because the kit's models are not qualified there (spec/belas.md, "Model validity at the hot corner").

<!-- end of the Qcrit table -->

### Sensitivity to the pulse

The weakest node of each cell is searched again at tt_1p20V_27C with the two other pulses of the
specification's sensitivity study. The table gives its Qcrit in fC with the node and the stored D.
The slow pulse (50 ps, 300 ps) spreads the same charge over a longer time, so the cell's own
restoring current removes more of it before the latch flips, and the fast pulse (5 ps, 50 ps)
leaves it less time.

These figures are those of the cell before its redraw with the input inverter, from commit b636911. `make report` has not rebuilt them, because it refuses a run whose spec check failed, and the redrawn cell misses the least D-Q and setup limits at the ss corners (signoff/pending). The figures of the redrawn cell at both CI corners are in the "Input inverter" table of this datasheet.

<!-- pulse table: written by belas.report --study -->

| cell | tr = 10 ps, tf = 150 ps | tr = 5 ps, tf = 50 ps | tr = 50 ps, tf = 300 ps |
|---|---|---|---|
| belas_tgff_1 | 23.8 (m1, D = 1) | 15.2 (m1, D = 1) | 38.3 (m1, D = 1) |
| sg13g2_dfrbp_1 | 15.2 (net6, D = 0) | 10.2 (net6, D = 0) | 23.0 (net6, D = 0) |
| sg13g2_dlhq_1 | 13.7 (qint, D = 1) | 9.0 (qint, D = 1) | 21.5 (qint, D = 1) |

Written by `python -m belas.report --study` from the runs of belas.bench.upset at tt_1p20V_27C by `make study` on commit b636911, 2026-12-23.

<!-- end of the pulse table -->
