"""belas_tgff_1 layout."""

import sys
from pathlib import Path

# Put the repository first on the path, so the generator runs under any Python with klayout.
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from belas.cell import load as load_cell  # noqa: E402
from belas.layout import PCELL_STRIP_UM, STRIP_UM, Slice, output_path  # noqa: E402

CELL = "belas_tgff_1"

# device bands
N_WIDTH, P_WIDTH = 0.50, 0.80
N_BOTTOM = 0.48
N_TOP = N_BOTTOM + N_WIDTH
P_TOP = 2.70
P_BOTTOM = P_TOP - P_WIDTH

# input inverter, grown into the gap from the band edges
INPUT = (0.55, 0.88)

# Metal1 levels between the bands, Cont and Via1 heights on them
LOW = (1.16, 1.32)
HIGH = (1.51, 1.72)
LOW_CONT_Y, LOW_VIA_Y = 1.24, 1.265
HIGH_CONT_Y, HIGH_VIA_Y = 1.62, 1.615
N_VIA_Y, P_VIA_Y = 0.73, 2.075
UPPER_ROW_Y = 2.55

# Metal2 rows over the rails
CLK_ROW = (0.105, 0.305)
CLKB_ROW = (3.055, 3.255)

# gate columns
#   GIN     input inverter, D to dn
#   X1, Y1  master transmission gates, dn to m1 and mf to m1
#   G3, G4  master inverters, m2 to mf and m1 to m2
#   G5, G6  slave transmission gates, m2 to s1 and Q to s1
#   GQ      output inverter of two fingers, x to Q
#   GX      slave inverter, s1 to x
# Both latches split their transmission-gate gates by band and cross the clocks in GatPoly and
# Metal1, so that each node keeps one diffusion in both bands. Q ends the diffusion, and the
# slave inverter stands apart on its own Activ, because its x node cannot share a strip with Q.
GIN = 0.65
X1 = GIN + 1.39
Y1 = X1 + 0.85
G3 = Y1 + 0.85
G4 = G3 + 0.51
G5 = G4 + 1.39
G6 = G5 + 0.85
GQ = G6 + 0.85
GX = GQ + 1.53

HALF_STRIP = STRIP_UM / 2
HALF_GATE = 0.065
M2_HALF = 0.10
VIA_HALF = 0.095
VIA_PAD = 0.105             # half of the 0.21 um Metal1 landing under a Via1
PAD_HALF = 0.215            # half width of a 0.09 um2 Metal1 pad on one level
POLY_PAD = 0.15
END = 0.05                  # endcap enclosure of Cont and Via1
REACH = VIA_HALF + END


def strip(gate, side):
    """x span of a PCell S/D strip left (-1) or right (+1) of a gate."""
    centre = gate + side * PCELL_STRIP_UM
    return centre - HALF_STRIP, centre + HALF_STRIP


def centre(gate, side):
    return round(gate + side * PCELL_STRIP_UM, 6)


def width_sites():
    return load_cell(HERE / "cell.toml", CELL).width_sites


def metal2_line(cell, x, y1, y2):
    """Vertical Metal2 reaching the endcap enclosure past Via1 centres at y1 and y2."""
    cell.box("Metal2", x - M2_HALF, min(y1, y2) - REACH, x + M2_HALF, max(y1, y2) + REACH)


def metal2_row(cell, x1, x2, y, start=REACH):
    """Horizontal Metal2 reaching the endcap enclosure past Via1 centres at x1 and x2.

    start is its reach left of x1, shorter where the row leaves the side of a vertical line.
    """
    cell.box("Metal2", x1 - start, y - M2_HALF, x2 + REACH, y + M2_HALF)


def bridge(cell, left_gate, right_gate, x=None):
    """Metal1 joining the S/D strips of one node between two gates in both bands, and across the gap at x."""
    for bottom, top in ((N_BOTTOM, N_TOP), (P_BOTTOM, P_TOP)):
        cell.box("Metal1", strip(left_gate, +1)[0], bottom, strip(right_gate, -1)[1], top)
    if x is not None:
        cell.box("Metal1", x - 0.08, N_TOP, x + 0.08, P_BOTTOM)


def tie(cell, x):
    """Run a source strip out to both rails."""
    cell.box("Metal1", x - HALF_STRIP, 0, x + HALF_STRIP, N_BOTTOM)
    cell.box("Metal1", x - HALF_STRIP, P_TOP, x + HALF_STRIP, cell.height)


def transmission_pair(cell, first, second, poly_net, metal_net, spines):
    """Two transmission-gate columns whose gates swap clock phase between the bands.

    poly_net gates the first column's nMOS and the second column's pMOS through a GatPoly run from
    a pad left of the first column. metal_net gates the other two through Metal1 on both levels.
    Each net comes in Metal2 from the row over the rail on its side.
    """
    pad = round(first - 0.545, 6)
    rise = round(first + 0.33, 6)
    middle = round((first + second) / 2, 6)
    rows = {"CLK": CLK_ROW, "CLKB": CLKB_ROW}

    # run poly_net in GatPoly from its pad over the first nMOS gate, up to the second pMOS gate
    cell.gate_contact(pad, LOW_CONT_Y)
    cell.box("Metal1", pad - PAD_HALF, LOW[0], pad + PAD_HALF, LOW[1] + 0.05)
    cell.via1(pad, LOW_VIA_Y)
    cell.box("GatPoly", pad, N_TOP + 0.07, rise + 0.13, N_TOP + 0.20)
    cell.box("GatPoly", rise, N_TOP + 0.07, rise + 0.13, P_BOTTOM - 0.07)
    cell.box("GatPoly", rise, P_BOTTOM - 0.20, second + HALF_GATE, P_BOTTOM - 0.07)

    # run metal_net in Metal1 from the first pMOS gate contact down to the second nMOS gate
    cell.gate_contact(first, HIGH_CONT_Y)
    cell.gate_contact(second, LOW_CONT_Y)
    cell.box("Metal1", first - PAD_HALF, HIGH[0], middle + 0.08, HIGH[1])
    cell.box("Metal1", middle - 0.08, LOW[0], middle + 0.08, HIGH[1])
    cell.box("Metal1", middle - 0.08, LOW[0], second + 0.08 + END, LOW[1])
    cell.via1(first, HIGH_VIA_Y)

    # bring each net from its clock row
    for net, x, y in ((poly_net, pad, LOW_VIA_Y), (metal_net, first, HIGH_VIA_Y)):
        row = rows[net]
        if row is CLK_ROW:
            cell.box("Metal2", x - M2_HALF, row[0], x + M2_HALF, y + REACH)
        else:
            cell.box("Metal2", x - M2_HALF, y - REACH, x + M2_HALF, row[1])
    return middle


def draw():
    cell = Slice(CELL, width_sites())
    cell.frame()
    spines = cell.spines()
    pin_bottom, pin_top = cell.data_pins("D", "Q")
    pin_y = cell.template.pin_y_um
    width = cell.width

    # place the transistors
    cell.device("nmos", INPUT[0], GIN, N_BOTTOM)
    cell.device("pmos", INPUT[1], GIN, P_TOP - INPUT[1])
    for gate in (X1, Y1, G3, G4, G5, G6, GX):
        cell.device("nmos", N_WIDTH, gate, N_BOTTOM)
        cell.device("pmos", P_WIDTH, gate, P_BOTTOM)
    cell.device("nmos", 2 * N_WIDTH, GQ, N_BOTTOM, fingers=2)
    cell.device("pmos", 2 * P_WIDTH, GQ, P_BOTTOM, fingers=2)

    # fill the diffusion of each band from the input inverter to Q
    # The end nodes run longer than the devices need, so the cell alone meets the kit's 35 %
    # global Activ density (AFil.g).
    diffusion = (strip(GIN, -1)[0] - 0.07, strip(GQ + 0.51, +1)[1] + 0.07)
    cell.box("Activ", diffusion[0], N_BOTTOM, diffusion[1], N_TOP)
    cell.box("Activ", diffusion[0], P_BOTTOM, diffusion[1], P_TOP)

    # join the nMOS and pMOS gates of every column that carries one net
    for gate in (GIN, G3, G4, GQ, GQ + 0.51, GX):
        cell.box("GatPoly", gate - HALF_GATE, N_TOP, gate + HALF_GATE, P_BOTTOM)

    # tie the source strips to the rails
    for x in (centre(GIN, -1), centre(G3, +1), centre(GQ, +1), centre(GX, -1)):
        tie(cell, x)

    # bring D down from the pin track to the input gate
    # The input nMOS grows into the gap, so its contact and Metal1 sit higher than the other gates'
    cell.gate_contact(GIN, 1.34)
    cell.box("Metal1", GIN - VIA_PAD, 1.21, GIN + VIA_PAD, 1.64)
    cell.via1(GIN, 1.385)
    metal2_line(cell, GIN, 1.385, pin_y)
    cell.box("Metal2", GIN - M2_HALF, 1.10, GIN + M2_HALF, 1.335)
    cell.via2(GIN, pin_y)
    cell.box("Metal3", 0, pin_bottom, GIN + REACH, pin_top)

    # strap dn beside the input inverter and carry it to the master gates
    dn_x = round(GIN + 0.37, 6)
    bridge(cell, GIN, X1, dn_x)

    # master gates: CLKB on the X1 nMOS and Y1 pMOS, CLK on the other two
    m1_x = transmission_pair(cell, X1, Y1, "CLKB", "CLK", spines)

    # lift m1 from both bands into Metal2 and carry it under the nMOS band to G4
    bridge(cell, X1, Y1)
    cell.via1(m1_x, N_VIA_Y)
    cell.via1(m1_x, P_VIA_Y)
    metal2_line(cell, m1_x, N_VIA_Y, P_VIA_Y)
    metal2_row(cell, m1_x, G4, N_VIA_Y, start=M2_HALF)
    cell.gate_contact(G4, 1.29)
    cell.box("Metal1", G4 - VIA_PAD, LOW[0], G4 + VIA_PAD, 1.59)
    metal2_line(cell, G4, N_VIA_Y, 1.335)
    cell.via1(G4, 1.335)

    # join the mf strips across the gap between the bands
    mf_x = round((Y1 + G3) / 2, 6)
    bridge(cell, Y1, G3, mf_x)

    # strap m2 beside G4 and carry it over the pMOS band to G3
    m2_x = round(G4 + 0.37, 6)
    bridge(cell, G4, G5, m2_x)
    g3_via = round(G3 + 0.045, 6)
    cell.via1(m2_x, UPPER_ROW_Y)
    metal2_row(cell, g3_via, m2_x, UPPER_ROW_Y)
    cell.gate_contact(G3, 1.59)
    cell.box("Metal1", G3 - VIA_PAD, 1.44, G3 + 0.225, HIGH[1])
    metal2_line(cell, g3_via, HIGH_VIA_Y, UPPER_ROW_Y)
    cell.via1(g3_via, HIGH_VIA_Y)

    # slave gates: CLK on the G5 nMOS and G6 pMOS, CLKB on the other two
    s1_x = transmission_pair(cell, G5, G6, "CLK", "CLKB", spines)

    # lift s1 from both bands into Metal2 and carry it over the pMOS band to the slave inverter
    bridge(cell, G5, G6)
    gx_pad = round(GX - 0.27, 6)
    cell.via1(s1_x, N_VIA_Y)
    cell.via1(s1_x, P_VIA_Y)
    metal2_line(cell, s1_x, N_VIA_Y, UPPER_ROW_Y)
    metal2_row(cell, s1_x, gx_pad, UPPER_ROW_Y, start=M2_HALF)
    cell.box("GatPoly", gx_pad - POLY_PAD, HIGH_CONT_Y - POLY_PAD, GX, HIGH_CONT_Y + POLY_PAD)
    cell.contact(gx_pad, HIGH_CONT_Y)
    cell.box("Metal1", gx_pad - PAD_HALF, HIGH[0], gx_pad + PAD_HALF, HIGH[1])
    metal2_line(cell, gx_pad, HIGH_VIA_Y, UPPER_ROW_Y)
    cell.via1(gx_pad, HIGH_VIA_Y)

    # join x across the bands and run it on the low level to the output gate bar
    x_x = centre(GX, +1)
    cell.box("Metal1", x_x - HALF_STRIP, N_TOP, x_x + HALF_STRIP, P_BOTTOM)
    bar = centre(GQ, +1)
    cell.box("GatPoly", GQ - HALF_GATE, LOW_CONT_Y - POLY_PAD, GQ + 0.51 + HALF_GATE, LOW_CONT_Y + POLY_PAD)
    cell.contact(bar, LOW_CONT_Y)
    cell.box("Metal1", bar - PAD_HALF, LOW[0], x_x + HALF_STRIP, LOW[1])

    # join the Q strips: the feedback node across the gap, the far strip through Metal2
    q_x = round((G6 + GQ) / 2, 6)
    far = centre(GQ + 0.51, +1)
    bridge(cell, G6, GQ, q_x)
    cell.via1(q_x, N_VIA_Y)
    for y in (N_VIA_Y, P_VIA_Y):
        cell.box("Metal1", far - VIA_PAD, y - REACH, far + VIA_PAD, y + REACH)
        cell.via1(far, y)
    metal2_row(cell, q_x, far, N_VIA_Y)
    metal2_line(cell, far, N_VIA_Y, P_VIA_Y)

    # take Q up to the pin track in Metal3
    cell.via2(far, pin_y)
    cell.box("Metal3", far - REACH, pin_bottom, width, pin_top)

    # run the clock rows over the rails from the spines
    clk, clkb = spines["CLK"], spines["CLKB"]
    cell.box("Metal2", clk - M2_HALF, CLK_ROW[0], G5 - 0.545 + M2_HALF, CLK_ROW[1])
    cell.box("Metal2", X1 - 0.545 - M2_HALF, CLKB_ROW[0], clkb + M2_HALF, CLKB_ROW[1])

    # label the storage nodes
    cell.label("Metal1", "m1", m1_x, N_VIA_Y)
    cell.label("Metal1", "m2", m2_x, 1.40)
    cell.label("Metal1", "mf", mf_x, 1.61)
    cell.label("Metal1", "s1", s1_x, N_VIA_Y)
    cell.label("Metal1", "x", x_x, 1.61)
    cell.label("Metal1", "Q", q_x, 1.61)
    return cell


def main(argv=None):
    path = output_path(CELL, argv, description=f"Draw {CELL} into a GDS file.")
    cell = draw()
    cell.write(path)
    print(f"{CELL}: wrote {path} ({cell.sites} sites, {cell.width:.2f} x {cell.height:.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
