# belas_dicelat_1

belas_dicelat_1 is a DICE latch that is transparent while the clock is high and holds while it is
low. Its four storage nodes x1 to x4 form the dual interlocked cell, so that a strike on any one node
is restored by the other three. The cell takes each clock phase on two copies of its spine, and
every path that writes a node passes two access devices in series, one gated by each copy, so a
pulse on one spine opens no path. Q comes from the two nodes x1 and x3 through a guard gate, so no
single struck node drives Q.

| port | direction | layer | notes |
|---|---|---|---|
| D | input | Metal3 | left slice edge, bit track 4 |
| CLK0, CLK1 | input | Metal2 | column spines, two copies of the clock |
| CLKB0, CLKB1 | input | Metal2 | column spines of the complement, which pass through and gate nothing here |
| Q | output | Metal3 | right slice edge, bit track 4 |
| VDD, VSS | supply | Metal1 | rails on the bit boundaries |

D drives only the gates of the input inverter MN1/MP1, so its load does not depend on the clock.
The inverter writes dn, and a second inverter MN2/MP2 writes dp. While CLK is high, x1 and x3 take
dp and x2 and x4 take dn, each through a CLK0 device at the node and a CLK1 device at the data.
The pull-down of each node is gated by the next node and its pull-up by the previous one
(x1, x2, x3, x4 in a ring). The guard gate MP15, MP16, MN16, MN15 drives h only where x1 and x3
agree, and the output inverter MN17/MP17 turns h into Q.

## Device sizes

Every device has l = 0.13 um.

| devices | nMOS w | pMOS w | reason |
|---|---|---|---|
| MN1, MP1 (D to dn) and MN2, MP2 (dn to dp) | 1.00 um (2 fingers) | 1.60 um (2 fingers) | each inverter shares its two output strips with the access devices of both nodes of its group, which takes two fingers |
| MN3 to MN6, MP3 to MP6 (DICE) | 0.30 um | 0.30 um | narrow, so that the series access path overpowers them when the latch is written |
| MN7 to MN14 (access) | 0.50 um | | the widest single finger of the nMOS band, two in series on every path |
| MN15, MN16, MP15, MP16 (guard gate) | 0.50 um | 0.80 um | the widest single fingers of the bands |
| MN17, MP17 (output inverter) | 1.00 um (2 fingers) | 1.60 um (2 fingers) | Q drives 14 sg13g2_inv_1, as belas_tgff_1 does |

The schematic holds 26 devices and signoff's extracted netlist 32, which is the cell's budget,
because the three two-finger inverters are extracted as one device a finger. The DICE devices were
also tried at other widths in a copy of the extracted netlist at ss_1p08V_125C: wider devices
(0.4 to 0.6 um) slowed the transparent D-Q by 5 to 27 %, because the access path fights them longer,
and narrower ones (0.15 to 0.25 um) changed it by less than 3 %.

## Layout

The slice is 32 sites wide (15.36 um) and one bit pitch high. Every pair of storage nodes is a
sensitive pair, because the pair bench flips the cell with each of the six pairs at one stored
value or the other (cells/belas_dicelat_1/pairs.toml). The source and drain Activ of every node
must therefore lie at least 2.0 um from those of the other three.

The nodes are drawn in two groups of two. Each group places, from left to right, a node column
(pull-down below, pull-up above, both with their node strip inward), the CLK0 and CLK1 access
devices, an inverter of two fingers whose outer strips are the data of both nodes, the second node's
access devices and its node column. The left group holds x2 and x4 around the D inverter, the right
group x3 and x1 around the dn inverter, and the guard gate and output inverter follow at the right
edge. Each node's source and drain lie within 0.72 um of its pull-down gate, so the two nodes of a
group are 2.68 um apart, and the groups are placed so that x4 and x3 are 2.04 um apart.

| pair | distance (um) |
|---|---|
| x3, x4 | 2.040 |
| x1, x3 | 2.680 |
| x2, x4 | 2.680 |
| x1, x4 | 5.440 |
| x2, x3 | 5.440 |
| x1, x2 | 8.840 |

The distances are those that `make spacing` printed, from the GDS and the cross-reference of the
kit's KLayout LVS, in `.ci/run` on a clean clone of commit d2bcc92.

The nodes cross the slice on seven horizontal Metal3 tracks at the bit's 0.42 um track pitch: x3,
CLK0, x2, the pin track (D, then dn, then Q), x1, CLK1 and x4, from the VSS rail up. The clocks,
which hold still while the latch is written, lie between nodes of opposite value. x2, below the
pin track, has the value of dn, and x1, above it, the opposite one, which is the one pairing of
opposite values left beside each other. Moving the clocks between the nodes cut the transparent
D-Q at ss_1p08V_125C from 888 to 766 ps with 25 fF on Q, in ngspice runs of the extracted cell
before and after. Metal2 makes the
short vertical connections between the gate pads and the tracks. The spines of the 32-site DICE
slice are at the edges or close to them (template/slice.toml), so that Metal2 is free from x = 1.99
to 13.37 um. The LEF gives all Metal3 but the pins as OBS.

## Area

| cell | boundary | area |
|---|---|---|
| belas_dicelat_1 | 15.36 um x 3.36 um (32 sites, one bit pitch) | 51.61 um2 |
| sg13g2_dlhq_1 | 8.16 um x 3.78 um | 30.84 um2 |

The boundary comes from the prBoundary shape that cells/belas_dicelat_1/layout.py writes, and the
kit cell's area from its Liberty. signoff's area figure, 62.88 um2, is the bounding box of every
drawn shape, rails and NWell overhang included.

## Comparison with sg13g2_dlhq_1

Both latches drive 14 sg13g2_inv_1 under the survey's conditions (spec/belas.md, "Bench
conditions") and are timed against the closing edge of their clock. Figures are those of the worse
data edge, and Qcrit is that of the weakest storage node at either stored value.

| figure | belas_dicelat_1, tt | sg13g2_dlhq_1, tt | belas_dicelat_1, ss | sg13g2_dlhq_1, ss |
|---|---|---|---|---|
| area | 51.61 um2 | 30.84 um2 | 51.61 um2 | 30.84 um2 |
| devices (extracted) | 32 | 18 | 32 | 18 |
| minimum D-Q | 482.2 ps | 279.8 ps | 818.5 ps | 423.7 ps |
| Clk-Q | 455.9 ps | 269.2 ps | 734.3 ps | 413.6 ps |
| optimal setup | 441.4 ps | 153.0 ps | 519.7 ps | 262.8 ps |
| hold | -230.5 ps | -27.3 ps | -349.2 ps | -44.5 ps |
| P_TOT, random data | 38.24 uW | 24.61 uW | 30.45 uW | 19.65 uW |
| EDP | 18.44 fJ | 6.89 fJ | 24.92 fJ | 8.33 fJ |
| weakest Qcrit | above 1000 fC | 13.7 fC | above 1000 fC | 10.2 fC |
| D capacitance (Liberty) | 6.09 fF | 2.28 fF | 5.92 fF | |

tt is tt_1p20V_27C and ss is ss_1p08V_125C. The timing, power and Qcrit figures come from the
benches dicelat_dq, dicelat_power and upset_dicelat of `signoff run signoff/belas.toml` in
`.ci/run` on a clean clone of commit d2bcc92, 2026-12-23. The kit cell's device count is that of its extracted netlist
(build/extracted/sg13g2_dlhq_1.spice), its D capacitance that of the kit's
sg13g2_stdcell_typ_1p20V_25C Liberty, and the latch's D capacitance that of lib/.

The DICE latch pays for its hardening with speed. A write passes two series nMOS devices, against
a node that the DICE holds, and the value reaches Q only after the guard gate sees both x1 and x3,
so the transparent D-Q is about 1.7 times that of the kit latch at tt and 1.9 times at ss, and the
latch must be open about 0.5 ns longer before its closing edge. The specification bounds the D-Q,
setup, power and EDP of belas_tgff_1 only; the latch's figures are printed in the sign-off run and
bound nothing there. Its least D-Q at ss is above the 500 ps that the specification allows
belas_tgff_1.

## Hardening

Every node was struck with the specification's strike pulse (10 ps, 150 ps) while the latch held,
at both stored values. Every node holds the 1000 fC cap at both CI corners, and Q moved by at most
11.5 mV.

| figure | tt_1p20V_27C | ss_1p08V_125C |
|---|---|---|
| Qcrit of x1, x2, x3 and x4, both stored values | above 1000 fC (capped) | above 1000 fC (capped) |
| weakest node of belas_tgff_1 (m1, D = 0) | 22.7 fC | 16.4 fC |
| weakest node of sg13g2_dlhq_1 | 13.7 fC | 10.2 fC |
| qcrit_margin_fc, over belas_tgff_1 | 977.3 fC | 983.6 fC |
| margin over sg13g2_dlhq_1 | 986.3 fC | 989.8 fC |
| writes by a pulse on one clock copy, of 32 | 0 | 0 |

The pulse case drives one copy at a time (CLK0, CLK1, CLKB0 or CLKB1) to its other rail for 30,
100, 300 and 1000 ps while the latch holds the other value of D, at both stored values. The figures
come from the bench upset_dicelat of the same sign-off run. A struck pair of nodes can flip the
cell, which is why the pairs are placed apart.

## Corners

`make corners` runs the same benches at the three other corners of signoff/corners.toml.

| corner | minimum D-Q | setup | hold | P_TOT, random | EDP | qcrit_margin_fc | writes by one copy |
|---|---|---|---|---|---|---|---|
| ff_1p32V_m40C | 327.1 ps | 315.4 ps | -177.3 ps | 47.93 uW | 15.68 fJ | 967.2 fC | 0 of 32 |
| ss_1p08V_m40C | 795.6 ps | 523.3 ps | -349.2 ps | 29.90 uW | 23.79 fJ | no value | no value |
| ss_1p08V_150C (extrapolated) | 825.5 ps | 522.7 ps | -354.7 ps | 30.63 uW | 25.28 fJ | 983.6 fC | 0 of 32 |

The figures come from `signoff run signoff/belas_corners.toml` on the code of commit 1895308,
2026-12-23. At ss_1p08V_m40C the upset bench stops before the latch's own figures, because the
strike on Q of its reference belas_tgff_1 with D = 0 at 117.969 fC leaves Q undecided at the
judging edge, as signoff/pending lists for belas_tgff_1. Every node of belas_dicelat_1 held the cap
at the four other corners.

## Liberty

The Liberty group is a latch on CLK0 (enable) and D, with CLK0 to Q, D to Q while open, and setup
and hold of D against the falling CLK0. CLK1 takes CLK0's waveform and CLKB0 and CLKB1 its
complement in every run of the characteriser. Leakage is read from the operating point of each
state, because the node between the guard gate's pMOS devices and the nodes between the access
devices settle over microseconds after an edge. signoff walks the latch on a fixed sequence of
vectors, because every legal change moves all four clock copies at once, and on that sequence its
arcs check does not simulate setup, hold or the clock pins' energy. tests/test_hand_check.py
simulates the latch at its Liberty setup, where it captures within 10 % of its unstressed D-Q, and
at 70 % of it, where it does not capture.
