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

# Metal1 levels between the bands, Cont and Via1 heights on them
LOW = (1.16, 1.32)
HIGH = (1.51, 1.72)
LOW_CONT_Y, LOW_VIA_Y = 1.24, 1.265
HIGH_CONT_Y, HIGH_VIA_Y = 1.62, 1.615
N_VIA_Y = 0.73

# Metal2 rows over the rails
CLK_ROW = (0.105, 0.305)
CLKB_ROW = (3.055, 3.255)

# gate columns and their transistors
#   X1  MN1, MP4 (CLKB)        G3  MN3, MP3    G5  MN5 (CLK), MP5 (CLKB)    G7      MN7, MP7
#   Y1  MN4, MP1 (CLK)         G4  MN2, MP2    G6  MN8 (CLKB), MP8 (CLK)    G8, G9  MN6, MP6
# The master pairs its transmission-gate devices by clock, so D crosses in Metal3 and mf on
# the low level. The slave splits its gates instead and crosses the clocks in GatPoly and
# Metal1, because crossing m2 and sf would take a long Metal1 row above the pMOS band, and
# M1.e (0.22 um from the rail) leaves no room for it with 0.80 um pMOS.
X1, Y1 = 1.15, 2.00
G3, G4 = 3.20, 3.71
G5, G6 = 5.10, 5.95
G7, G8 = 6.80, 7.31
G9 = G8 + 0.51
S1_PAD = G9 + 0.48
DIFF_LEFT, DIFF_RIGHT = 0.50, 8.60

HALF_STRIP = STRIP_UM / 2
HALF_GATE = 0.065
M2_HALF = 0.10
VIA_HALF = 0.095
VIA_PAD = 0.105             # half of the 0.21 um Metal1 landing under a Via1
PAD_HALF = 0.215            # half width of a 0.09 um2 Metal1 pad on one level
END = 0.05                  # endcap enclosure of Cont and Via1


def strip(gate, side):
    """x span of a PCell S/D strip left (-1) or right (+1) of a gate."""
    centre = gate + side * PCELL_STRIP_UM
    return centre - HALF_STRIP, centre + HALF_STRIP


def width_sites():
    return load_cell(HERE / "cell.toml", CELL).width_sites


def metal2_line(cell, x, y1, y2):
    """Vertical Metal2 reaching the endcap enclosure past Via1 centres at y1 and y2."""
    reach = VIA_HALF + END
    cell.box("Metal2", x - M2_HALF, min(y1, y2) - reach, x + M2_HALF, max(y1, y2) + reach)


def bridge(cell, left_gate, right_gate, bands=((N_BOTTOM, N_TOP), (P_BOTTOM, P_TOP))):
    """Metal1 joining the two S/D strips of one node between two gates."""
    for bottom, top in bands:
        cell.box("Metal1", strip(left_gate, +1)[0], bottom, strip(right_gate, -1)[1], top)


def draw():
    cell = Slice(CELL, width_sites())
    cell.frame()
    spines = cell.spines()
    pin_bottom, pin_top = cell.data_pins("D", "Q")
    pin_y = cell.template.pin_y_um
    width, height = cell.width, cell.height

    # place the transistors
    for gate in (X1, Y1, G3, G4, G5, G6, G7):
        cell.device("nmos", N_WIDTH, gate, N_BOTTOM)
        cell.device("pmos", P_WIDTH, gate, P_BOTTOM)
    cell.device("nmos", 2 * N_WIDTH, G8, N_BOTTOM, fingers=2)
    cell.device("pmos", 2 * P_WIDTH, G8, P_BOTTOM, fingers=2)

    # fill the diffusion between spaced gates
    # The end nodes run longer than the devices need, so the cell alone meets the kit's 35 %
    # global Activ density (AFil.g).
    cell.box("Activ", DIFF_LEFT, N_BOTTOM, DIFF_RIGHT, N_TOP)
    cell.box("Activ", DIFF_LEFT, P_BOTTOM, Y1, P_TOP)
    cell.box("Activ", G3, P_BOTTOM, DIFF_RIGHT, P_TOP)

    # join the nMOS and pMOS gates of every column that carries one net
    for gate in (X1, Y1, G3, G4, G7, G8, G9):
        cell.box("GatPoly", gate - HALF_GATE, N_TOP + 0.18, gate + HALF_GATE, P_BOTTOM - 0.18)

    # contact the gates, each with 0.09 um2 of Metal1 or more
    for gate in (X1, Y1, S1_PAD):
        cell.gate_contact(gate, HIGH_CONT_Y)
        cell.box("Metal1", gate - PAD_HALF, HIGH[0], gate + PAD_HALF, HIGH[1])
    cell.gate_contact(G3, 1.59)
    cell.box("Metal1", G3 - VIA_PAD, 1.44, G3 + 0.225, HIGH[1])
    cell.gate_contact(G4, 1.29)
    cell.box("Metal1", G4 - VIA_PAD, LOW[0], G4 + VIA_PAD, 1.59)
    cell.gate_contact(G7, LOW_CONT_Y)
    cell.box("GatPoly", G8 - HALF_GATE, 1.53, S1_PAD, 1.66)

    # tie the VSS and VDD strips to the rails
    for gate in (G3, G7, G9):
        left, right = strip(gate, +1)
        cell.box("Metal1", left, 0, right, N_BOTTOM)
        cell.box("Metal1", left, P_TOP, right, height)

    # route D along the pin track in Metal3, down to the left n strip and the right p strip
    d_left, d_right, d_p_via = 0.65, 2.445, 2.075
    cell.box("Metal1", 0.50, N_BOTTOM, strip(X1, -1)[1], N_TOP)
    cell.via1(d_left, N_VIA_Y)
    metal2_line(cell, d_left, N_VIA_Y, pin_y)
    cell.via2(d_left, pin_y)
    cell.box("Metal1", strip(Y1, +1)[0], P_BOTTOM, d_right + VIA_PAD, 2.28)
    cell.via1(d_right, d_p_via)
    metal2_line(cell, d_right, 1.50, d_p_via)
    cell.via2(d_right, pin_y)
    cell.box("Metal3", 0, pin_bottom, d_right + VIA_HALF + END, pin_top)

    # take mf from the left p strip of X1 along the low level to its strap beside G3
    mf_drop, mf_x = 0.63, 2.83
    cell.box("Metal1", mf_drop - 0.08, P_BOTTOM, strip(X1, -1)[1], 2.18)
    cell.box("Metal1", mf_drop - 0.08, LOW[0], mf_drop + 0.08, 2.18)
    cell.box("Metal1", mf_drop - 0.08, LOW[0], mf_x + 0.08, LOW[1])
    cell.box("Metal1", mf_x - 0.08, N_BOTTOM, mf_x + 0.08, P_TOP)
    cell.box("Metal1", strip(Y1, +1)[0], N_BOTTOM, mf_x + 0.08, N_TOP)

    # lift m1 from both bands into Metal2 and carry it over the pMOS band to G4
    m1_x, m1_p_via, g4_via = (X1 + Y1) / 2, 2.55, 1.335
    bridge(cell, X1, Y1)
    cell.via1(m1_x, N_VIA_Y)
    cell.via1(m1_x, m1_p_via)
    metal2_line(cell, m1_x, N_VIA_Y, m1_p_via)
    cell.box("Metal2", m1_x - M2_HALF, m1_p_via - M2_HALF, G4 + M2_HALF, m1_p_via + M2_HALF)
    metal2_line(cell, G4, g4_via, m1_p_via)
    cell.via1(G4, g4_via)

    # strap m2 beside G4 and carry it under the nMOS band in Metal2 to G3
    m2_x, m2_via, g3_via = 4.08, 4.025, 3.245
    cell.box("Metal1", m2_x - 0.08, N_BOTTOM, m2_x + 0.08, P_TOP)
    cell.box("Metal1", m2_x - 0.08, N_BOTTOM, strip(G5, -1)[1], N_TOP)
    cell.via1(m2_via, N_VIA_Y)
    cell.box("Metal2", g3_via - M2_HALF, N_VIA_Y - M2_HALF, m2_via + VIA_HALF + END,
             N_VIA_Y + M2_HALF)
    metal2_line(cell, g3_via, N_VIA_Y, HIGH_VIA_Y)
    cell.via1(g3_via, HIGH_VIA_Y)

    # run the slave CLK in GatPoly from a contact left of G5, under the G5 pMOS gate contact,
    # up to the G6 pMOS gate
    clk_pad = G5 - 0.545
    rise = G5 + 0.33
    cell.gate_contact(clk_pad, LOW_CONT_Y)
    cell.box("Metal1", clk_pad - PAD_HALF, LOW[0], clk_pad + PAD_HALF, LOW[1] + 0.05)
    cell.via1(clk_pad, LOW_VIA_Y)
    cell.box("GatPoly", clk_pad, N_TOP + 0.07, rise + 0.13, N_TOP + 0.20)
    cell.box("GatPoly", rise, N_TOP + 0.07, rise + 0.13, P_BOTTOM - 0.07)
    cell.box("GatPoly", rise, P_BOTTOM - 0.20, G6 + HALF_GATE, P_BOTTOM - 0.07)

    # run the slave CLKB in Metal1 from the G5 pMOS gate contact down to the G6 nMOS gate
    cell.gate_contact(G5, HIGH_CONT_Y)
    cell.gate_contact(G6, LOW_CONT_Y)
    s1_x = (G5 + G6) / 2
    cell.box("Metal1", G5 - PAD_HALF, HIGH[0], s1_x + 0.08, HIGH[1])
    cell.box("Metal1", s1_x - 0.08, LOW[0], s1_x + 0.08, HIGH[1])
    cell.box("Metal1", s1_x - 0.08, LOW[0], G6 + 0.08 + END, LOW[1])

    # lift s1 from both bands into Metal2 and carry it under the nMOS band to G8 and G9
    s1_p_via = 2.075
    bridge(cell, G5, G6)
    cell.via1(s1_x, N_VIA_Y)
    cell.via1(s1_x, s1_p_via)
    metal2_line(cell, s1_x, N_VIA_Y, s1_p_via)
    cell.box("Metal2", s1_x - M2_HALF, N_VIA_Y - M2_HALF, S1_PAD + M2_HALF, N_VIA_Y + M2_HALF)
    metal2_line(cell, S1_PAD, N_VIA_Y, HIGH_VIA_Y)
    cell.via1(S1_PAD, HIGH_VIA_Y)

    # join the sf strips across the gap between the bands
    sf_x = (G6 + G7) / 2
    bridge(cell, G6, G7)
    cell.box("Metal1", sf_x - 0.08, N_TOP, sf_x + 0.08, P_BOTTOM)

    # join Q across the bands, along the low level to G7 and up to the pin track in Metal3
    q_x = G8 + PCELL_STRIP_UM
    cell.box("Metal1", q_x - HALF_STRIP, N_TOP, q_x + HALF_STRIP, P_BOTTOM)
    cell.box("Metal1", G7 - 0.08 - END, LOW[0], q_x + HALF_STRIP, LOW[1])
    cell.box("Metal1", q_x - VIA_PAD, pin_y - VIA_HALF - END, q_x + VIA_PAD,
             pin_y + VIA_HALF + END)
    cell.via1(q_x, pin_y)
    cell.box("Metal2", q_x - M2_HALF, pin_y - 0.40, q_x + M2_HALF, pin_y + 0.34)
    cell.via2(q_x, pin_y)
    cell.box("Metal3", q_x - VIA_HALF - END, pin_bottom, width, pin_top)

    # drop CLK and raise CLKB in Metal2 to the rows over the rails, which end on the spines
    clk, clkb = spines["CLK"], spines["CLKB"]
    cell.box("Metal2", clk - M2_HALF, CLK_ROW[0], clk_pad + M2_HALF, CLK_ROW[1])
    cell.box("Metal2", X1 - M2_HALF, CLKB_ROW[0], clkb + M2_HALF, CLKB_ROW[1])
    cell.via1(Y1, HIGH_VIA_Y)
    cell.box("Metal2", Y1 - M2_HALF, CLK_ROW[0], Y1 + M2_HALF, HIGH_VIA_Y + VIA_HALF + END)
    cell.box("Metal2", clk_pad - M2_HALF, CLK_ROW[0], clk_pad + M2_HALF,
             LOW_VIA_Y + VIA_HALF + END)
    for gate in (X1, G5):
        cell.via1(gate, HIGH_VIA_Y)
        cell.box("Metal2", gate - M2_HALF, HIGH_VIA_Y - VIA_HALF - END, gate + M2_HALF,
                 CLKB_ROW[1])

    # label the storage nodes
    cell.label("Metal1", "m1", m1_x, N_VIA_Y)
    cell.label("Metal1", "m2", m2_x, 1.40)
    cell.label("Metal1", "mf", mf_x, 1.61)
    cell.label("Metal1", "s1", s1_x, N_VIA_Y)
    cell.label("Metal1", "Q", q_x, 1.24)
    cell.label("Metal1", "sf", sf_x, 1.61)
    return cell


def main(argv=None):
    path = output_path(CELL, argv, description=f"Draw {CELL} into a GDS file.")
    cell = draw()
    cell.write(path)
    print(f"{CELL}: wrote {path} ({cell.sites} sites, {cell.width:.2f} x {cell.height:.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
