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
bit. Power is per bit with the random pattern of each bit, and the last table gives the column's
supply power per bit with every D held low, which is drawn almost entirely by the clock driver and
the spines.

<!-- column table: written by belas.report -->
<!-- end of the column table -->

The spine figures are taken on the extracted column, whose parasitics are capacitances only. Each
spine runs on Metal2, 0.20 um wide, about 18.5 um from the driver to a far bit, which is about 8 ohm
at the 88 mohm per square of the kit's typical extraction. That is under 3 % of the driver's output
resistance of about 300 ohm, so the far bits see the same edge as the near ones.
