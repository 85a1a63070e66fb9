# belas_tap_20

belas_tap_20 is a well tap that you can place in a 20-site column wherever the column needs more
ties. It is two bit pitches high (9.60 um x 6.72 um), with VSS rails at both edges and VDD in the
middle, so it fits an even slot like the two-pitch clock driver. The cell contains no devices.

Each VSS rail carries a p+ substrate tie band of four contact rows, and the VDD rail carries an n+
NWell tie band of nine rows, every band 0.24 um from the NWell edge. The two VSS rails are joined by
a Metal2 line on track 17 beside the VSS strap, so the cell has one VSS net in metal and does not
rely on the substrate. The CLK and CLKB spines pass through on tracks 0 and 19.

| port | direction | layer | notes |
|---|---|---|---|
| CLK | input | Metal2 | column spine, track 0, feed-through |
| CLKB | input | Metal2 | column spine, track 19, feed-through |
| VDD | inout, power | Metal1 | rail at 3.36 um |
| VSS | inout, ground | Metal1 | rails at 0 and 6.72 um |

The generator also draws a one-pitch tap (`draw(pitches=1)`), the other height that the template
allows, with VSS at the bottom and VDD at the top.

The cell has a LEF and a Verilog module that declares CLK and CLKB as inputs and holds no logic. It
has no Liberty, because there is nothing to time, and signoff's logic check takes the tap bench in
place of a simulation of logic. That bench ramps CLK and CLKB together and measures the load that
the tap adds to each spine, which the specification bounds at 2 fF. The extracted tap gives 0.68 fF
on CLK and 0.85 fF on CLKB (`signoff sim signoff/belas.toml tap --corner tt_1p20V_27C`).
