# belas_endcap_20

belas_endcap_20 closes each end of a 20-site column. It is 9.60 um wide and 1.68 um high and holds
a p+ substrate tie of four contact rows on the column's outer VSS rail, so the column's outer edge
carries no NWell. The cell contains no devices.

The tiler places the end-cap mirrored below bit 0 and as drawn above bit 7, so its rail edge meets
the column's last VSS rail and its other edge is the column's outer edge. The tie Activ stops
0.24 um short of that edge, and pSD reaches it. Metal2 and Metal3 are left free for the VSS strap
pad on the rail.

| port | direction | layer | notes |
|---|---|---|---|
| VSS | inout, ground | Metal1 | rail on the edge that meets the column |

The cell has a LEF and an empty Verilog module. It has no Liberty and no input, so signoff's logic
and arcs checks have nothing to simulate.
