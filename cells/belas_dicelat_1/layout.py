"""belas_dicelat_1 layout."""

import sys
from pathlib import Path

# Put the repository first on the path, so the generator runs under any Python with klayout.
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from belas.cell import load as load_cell  # noqa: E402
from belas.layout import PCELL_STRIP_UM, Slice, output_path  # noqa: E402

CELL = "belas_dicelat_1"

# device bands
N_BOTTOM, P_TOP = 0.48, 2.70
N_WIDTH, P_WIDTH = 0.50, 0.80
DICE_WIDTH = 0.30

# Metal3 tracks, one net each, except the pin track, which carries D, dn and Q in turn
# The clocks, which hold still while the latch is written, lie between the nodes of opposite
# value, because a node beside its opposite switches against twice the coupling (an extracted
# copy with those couplings grounded wrote 24 % faster at ss_1p08V_125C).
TRACK = {"x3": 0.42, "CLK0": 0.84, "x2": 1.26, "pin": 1.68, "x1": 2.10, "CLK1": 2.52, "x4": 2.94}

# Via1 of each node's own stack, on its node Metal1 clear of the access strips' ends
OWN_VIA_Y = {"x1": 2.10, "x2": 1.32, "x3": 0.63, "x4": 2.55}

# gate pad heights in the gap between the bands
PULL_DOWN_PAD_Y, PULL_UP_PAD_Y = 1.26, 2.07
ACCESS0_PAD_Y, ACCESS1_PAD_Y = 1.32, 1.85
ACCESS1_REACH = 1.84        # 0.07 um from the inverter's pMOS Activ corner
BAR_Y = 1.44
DATA_JOIN_Y = 0.90

# Each group holds two storage nodes, one at each end, and the inverter that drives their data in
# its middle. The group is drawn from the gate of its left pull-down (G) as, in both bands:
#   rail | PD/PU G | node | A0 G+0.85 | a | A1 G+1.36 | data | inverter G+1.87, G+2.38 | data |
#   A1 G+2.89 | a | A0 G+3.40 | node | PD/PU G+4.25 | rail
# The access devices and the inverter sit in the nMOS band only; the inverter's pMOS fingers and
# the pull-ups take the pMOS band. Each node's source and drain lie within 0.72 um of its
# pull-down gate, so the two nodes of a group are 2.68 um apart.
ACCESS0, ACCESS1 = 0.85, 1.36
INVERTER = (1.87, 2.38)
FAR = 4.25
MIDDLE = 2.125

# group origins and the guard gate and output inverter
LEFT_GROUP = 0.905          # x2 and x4, with the D inverter; Metal2 clears the CLKB1 spine
RIGHT_GROUP = 7.065         # x3 and x1, with the dn inverter
GUARD = (12.335, 13.185)    # gates on x1 and x3
OUTPUT = 14.25              # first of two fingers
Q_VIA_X = 14.40

HALF_STRIP = 0.08
M2_HALF = 0.10
VIA_HALF = 0.095
ENCLOSE = 0.01
END = 0.05
PAD = 0.15                  # half of a 0.30 um GatPoly or Metal1 pad
M2_AREA_LENGTH = 0.72       # 0.144 um2 at 0.20 um width
M2_SQUARE = 0.38
GATE_HALF = 0.065
FILL = 0.04                 # Activ between a 0.30 um and a 0.50 um device, so they share a node


def width_sites():
    return load_cell(HERE / "cell.toml", CELL).width_sites


def strip(gate, side):
    return round(gate + side * PCELL_STRIP_UM, 6)


class Latch(Slice):
    """Slice with the pad, via and track helpers of the DICE latch."""

    def __init__(self):
        super().__init__(CELL, width_sites())
        self.source_drain_boxes = {}

    def metal1_via(self, x, y):
        """Via1 with its Metal1 landing, long in x."""
        self.box("Metal1", x - VIA_HALF - END, y - VIA_HALF - ENCLOSE, x + VIA_HALF + END,
                 y + VIA_HALF + ENCLOSE)
        self.via1(x, y)

    def metal2(self, x, y1, y2, square=False, grow=0):
        """Vertical Metal2 over vias centred at y1 and y2, grown to the minimum area.

        A square landing under a stacked pair of vias keeps the neighbouring columns free.
        """
        if square:
            self.centred("Metal2", x, y1, M2_SQUARE, M2_SQUARE)
            return
        bottom, top = min(y1, y2) - VIA_HALF - END, max(y1, y2) + VIA_HALF + END
        short = M2_AREA_LENGTH - (top - bottom)
        if short > 0:
            bottom = round(bottom - short * (1 - grow) / 2, 3)
            top = round(bottom + M2_AREA_LENGTH, 3)
        self.box("Metal2", x - M2_HALF, bottom, x + M2_HALF, top)

    def stack(self, x, y_via1, y_track, square=False, grow=0):
        """Via1 at (x, y_via1), Metal2 up or down to Via2 on the track at y_track."""
        self.via1(x, y_via1)
        self.metal2(x, y_via1, y_track, square, grow)
        self.via2(x, y_track)

    def gate_pad(self, gate, pad_x, pad_y, band_edge, reach=None):
        """GatPoly from a gate's end at band_edge to a 0.30 um pad with a Cont and Metal1.

        The pad is widened over the gate's run, up to reach where Activ lies close beyond it.
        """
        low, high = sorted((band_edge, pad_y if reach is None else reach))
        self.box("GatPoly", gate - GATE_HALF, low, gate + GATE_HALF, high)
        span = (pad_y - PAD, pad_y + PAD) if reach is None else (pad_y - PAD, reach)
        self.box("GatPoly", min(pad_x - PAD, gate - GATE_HALF), span[0],
                 max(pad_x + PAD, gate + GATE_HALF), span[1])
        self.centred("GatPoly", pad_x, pad_y, 2 * PAD, 2 * PAD)
        self.contact(pad_x, pad_y)
        self.centred("Metal1", pad_x, pad_y, 2 * PAD, 2 * PAD)

    def tie(self, x, band):
        if band == "n":
            self.box("Metal1", x - HALF_STRIP, 0, x + HALF_STRIP, N_BOTTOM)
        else:
            self.box("Metal1", x - HALF_STRIP, P_TOP, x + HALF_STRIP, self.height)

    def track(self, net, x1, x2):
        y = TRACK[net]
        self.box("Metal3", x1 - VIA_HALF - END, y - M2_HALF, x2 + VIA_HALF + END, y + M2_HALF)

    def record(self, node, x1, y1, x2, y2):
        self.source_drain_boxes.setdefault(node, []).append((round(x1, 6), round(y1, 6),
                                                             round(x2, 6), round(y2, 6)))


def node_column(cell, gate, side, node, pull_down, pull_up, crossed):
    """Pull-down, pull-up and their node strip on one end of a group.

    side is -1 where the rail strip lies left of the gate, +1 where it lies right. The gate pads
    sit on the rail side. A straight column takes the pull-down's net from the lower track and the
    pull-up's from the upper one; a crossed column swaps them, so its pull-up pad jogs out to a
    second Metal2 line. Returns the x of the node's vertical Metal1.
    """
    n_top = N_BOTTOM + DICE_WIDTH
    p_bottom = P_TOP - DICE_WIDTH
    cell.device("nmos", DICE_WIDTH, gate, N_BOTTOM)
    cell.device("pmos", DICE_WIDTH, gate, p_bottom)
    rail = strip(gate, side)
    inner = strip(gate, -side)
    cell.tie(rail, "n")
    cell.tie(rail, "p")

    # join the node strip across the gap
    cell.box("Metal1", inner - HALF_STRIP, n_top, inner + HALF_STRIP, p_bottom)

    # pads on the rail side, clear of the node's vertical
    pad_x = round(gate + side * 0.16, 6)
    cell.gate_pad(gate, pad_x, PULL_DOWN_PAD_Y, n_top + 0.18)
    cell.gate_pad(gate, pad_x, PULL_UP_PAD_Y, p_bottom - 0.18)
    if not crossed:
        for pad_y, net in ((PULL_DOWN_PAD_Y, pull_down), (PULL_UP_PAD_Y, pull_up)):
            cell.stack(pad_x, pad_y, TRACK[net], square=abs(pad_y - TRACK[net]) < 0.1)
    else:
        jog = round(pad_x + side * 0.42, 6)
        cell.stack(pad_x, PULL_DOWN_PAD_Y, TRACK[pull_down])
        cell.box("Metal1", min(pad_x, jog) - VIA_HALF - END, PULL_UP_PAD_Y - VIA_HALF - ENCLOSE,
                 max(pad_x, jog) + VIA_HALF + END, PULL_UP_PAD_Y + VIA_HALF + ENCLOSE)
        cell.stack(jog, PULL_UP_PAD_Y, TRACK[pull_up])

    # node source and drain, from the pull-down gate to the first access gate
    edge = gate - side * GATE_HALF
    access = gate - side * ACCESS0
    left, right = sorted((edge, access + side * GATE_HALF))
    cell.record(node, left, N_BOTTOM, right, N_BOTTOM + N_WIDTH)
    left, right = sorted((edge, strip(gate, -side) - side * 0.15))
    cell.record(node, left, p_bottom, right, P_TOP)
    cell.label("Metal1", node, inner, 1.60)
    return inner


def group(cell, origin, left, right, data, left_crossed, right_crossed, access0_x=None):
    """One group: two node columns, their access devices and the inverter that drives data."""
    g = origin
    a0_left, a1_left = g + ACCESS0, g + ACCESS1
    a1_right, a0_right = g + 2 * MIDDLE - ACCESS1, g + 2 * MIDDLE - ACCESS0
    far = g + FAR

    # place the access devices and the inverter in one nMOS diffusion
    for gate in (a0_left, a1_left, a1_right, a0_right):
        cell.device("nmos", N_WIDTH, gate, N_BOTTOM)
    cell.device("nmos", 2 * N_WIDTH, g + INVERTER[0], N_BOTTOM, fingers=2)
    cell.device("pmos", 2 * P_WIDTH, g + INVERTER[0], P_TOP - P_WIDTH, fingers=2)
    cell.box("Activ", g + 0.405, N_BOTTOM, g + 0.405 + FILL, N_BOTTOM + DICE_WIDTH)
    cell.box("Activ", far - 0.405 - FILL, N_BOTTOM, far - 0.405, N_BOTTOM + DICE_WIDTH)

    # node columns at both ends, joined to their access strips in the nMOS band
    inner_left = node_column(cell, g, -1, left["node"], left["pull_down"], left["pull_up"],
                             left_crossed)
    inner_right = node_column(cell, far, +1, right["node"], right["pull_down"],
                              right["pull_up"], right_crossed)
    n_top = N_BOTTOM + DICE_WIDTH
    access_top = N_BOTTOM + N_WIDTH
    cell.box("Metal1", inner_left - HALF_STRIP, N_BOTTOM, strip(a0_left, -1) + HALF_STRIP,
             access_top)
    cell.box("Metal1", strip(a0_right, +1) - HALF_STRIP, N_BOTTOM, inner_right + HALF_STRIP,
             access_top)

    # widen the strips between the access devices to the Metal1 minimum area
    for x in (strip(a0_left, +1), strip(a0_right, -1)):
        cell.box("Metal1", x - 0.095, N_BOTTOM, x + 0.095, access_top)

    # lift each node to its own track
    for inner, side, spec in ((inner_left, +1, left), (inner_right, -1, right)):
        x = round(inner + side * 0.105, 6)
        y = TRACK[spec["own"]]
        via_y = OWN_VIA_Y[spec["own"]]
        cell.metal1_via(x, via_y)
        cell.metal2(x, via_y, y)
        cell.via2(x, y)

    # join the data strips and the inverter outputs across the gap
    n_top = N_BOTTOM + N_WIDTH
    p_bottom = P_TOP - P_WIDTH
    for x in (strip(a1_left, +1), strip(a1_right, -1)):
        cell.box("Metal1", x - HALF_STRIP, n_top, x + HALF_STRIP, p_bottom)
    cell.tie(g + MIDDLE, "n")
    cell.tie(g + MIDDLE, "p")

    # join both inverter fingers and take their gate to the pin track
    for finger in INVERTER:
        cell.box("GatPoly", g + finger - GATE_HALF, n_top, g + finger + GATE_HALF, p_bottom)
    cell.box("GatPoly", g + INVERTER[0] - GATE_HALF, BAR_Y - PAD, g + INVERTER[1] + GATE_HALF,
             BAR_Y + PAD)
    cell.contact(g + MIDDLE, BAR_Y)
    cell.centred("Metal1", g + MIDDLE, BAR_Y, 2 * PAD, 0.32)
    cell.stack(g + MIDDLE, BAR_Y, TRACK["pin"], grow=+1)

    # access gates: CLK0 from below, CLK1 from above
    for gate, pad_x, via_x in ((a0_left, g + 0.90, access0_x or g + 0.90),
                               (a0_right, g + 2 * MIDDLE - 0.90, g + 2 * MIDDLE - 0.90)):
        cell.gate_pad(gate, pad_x, ACCESS0_PAD_Y, n_top + 0.18)
        if via_x != pad_x:
            cell.box("Metal1", pad_x, ACCESS0_PAD_Y - VIA_HALF - ENCLOSE, via_x + VIA_HALF + END,
                     ACCESS0_PAD_Y + VIA_HALF + ENCLOSE)
        cell.stack(via_x, ACCESS0_PAD_Y, TRACK["CLK0"])
    for gate, pad_x in ((a1_left, g + 1.205), (a1_right, g + 2 * MIDDLE - 1.205)):
        cell.gate_pad(gate, pad_x, ACCESS1_PAD_Y, n_top + 0.18, reach=ACCESS1_REACH)
        cell.stack(pad_x, ACCESS1_PAD_Y, TRACK["CLK1"])

    # join the inverter's two output strips under the gate bar
    data_left, data_right = strip(a1_left, +1), strip(a1_right, -1)
    for x in (data_left, data_right):
        cell.metal1_via(x, DATA_JOIN_Y)
        cell.box("Metal2", x - M2_HALF, DATA_JOIN_Y - VIA_HALF - END, x + M2_HALF,
                 DATA_JOIN_Y + VIA_HALF + END)
    cell.box("Metal2", data_left, DATA_JOIN_Y - M2_HALF, data_right, DATA_JOIN_Y + M2_HALF)

    # take dn from the right data strip to the pin track for the other group
    if data == "dn":
        cell.metal2(data_right, DATA_JOIN_Y, TRACK["pin"])
        cell.via2(data_right, TRACK["pin"])

    cell.label("Metal1", data, strip(a1_left, +1), 1.60)
    return {"clk0": [access0_x or g + 0.90, g + 2 * MIDDLE - 0.90],
            "clk1": [g + 1.205, g + 2 * MIDDLE - 1.205]}


def draw():
    cell = Latch()
    cell.frame()
    spines = cell.template.dice_spines(cell.sites)
    half = cell.template.spine_width_um / 2
    for net, x in spines.items():
        cell.pin("Metal2", net, x - half, 0, x + half, cell.height, (x, cell.height / 2))
    pin_bottom, pin_top = cell.data_pins("D", "Q")
    pin_y = cell.template.pin_y_um
    assert abs(pin_y - TRACK["pin"]) < 1e-9

    # left group: x2 and x4 around the D inverter, which writes dn
    left = group(cell, LEFT_GROUP,
                 {"node": "x2", "pull_down": "x3", "pull_up": "x1", "own": "x2"},
                 {"node": "x4", "pull_down": "x1", "pull_up": "x3", "own": "x4"},
                 "dn", left_crossed=False, right_crossed=True,
                 access0_x=LEFT_GROUP + 1.19)

    # right group: x3 and x1 around the dn inverter, which writes dp
    right = group(cell, RIGHT_GROUP,
                  {"node": "x3", "pull_down": "x4", "pull_up": "x2", "own": "x3"},
                  {"node": "x1", "pull_down": "x2", "pull_up": "x4", "own": "x1"},
                  "dp", left_crossed=True, right_crossed=False)

    # guard gate: x1 and x3 in series in both bands, from VDD and VSS to h
    first, second = GUARD
    n_top, p_bottom = N_BOTTOM + N_WIDTH, P_TOP - P_WIDTH
    for gate in GUARD:
        cell.device("nmos", N_WIDTH, gate, N_BOTTOM)
        cell.device("pmos", P_WIDTH, gate, p_bottom)
        cell.box("GatPoly", gate - GATE_HALF, n_top, gate + GATE_HALF, p_bottom)
    cell.box("Activ", first + 0.405, N_BOTTOM, second - 0.405, n_top)
    cell.box("Activ", first + 0.405, p_bottom, second - 0.405, P_TOP)
    for bottom, top in ((N_BOTTOM, n_top), (p_bottom, P_TOP)):
        cell.box("Metal1", strip(first, +1) - HALF_STRIP, bottom, strip(second, -1) + HALF_STRIP, top)
    cell.tie(strip(first, -1), "n")
    cell.tie(strip(first, -1), "p")
    h_x = strip(second, +1)
    cell.box("Metal1", h_x - HALF_STRIP, n_top, h_x + HALF_STRIP, p_bottom)
    x1_pad, x3_pad = round(first + 0.16, 6), round(second - 0.17, 6)
    cell.gate_pad(first, x1_pad, 1.55, n_top + 0.18)
    cell.stack(x1_pad, 1.55, TRACK["x1"])
    cell.gate_pad(second, x3_pad, ACCESS0_PAD_Y, n_top + 0.18)
    cell.stack(x3_pad, ACCESS0_PAD_Y, TRACK["x3"])
    cell.label("Metal1", "h", h_x, 1.10)

    # output inverter of two fingers, its gate bar run from a contact on h
    out = OUTPUT
    cell.device("nmos", 2 * N_WIDTH, out, N_BOTTOM, fingers=2)
    cell.device("pmos", 2 * P_WIDTH, out, p_bottom, fingers=2)
    for gate in (out, out + 0.51):
        cell.box("GatPoly", gate - GATE_HALF, n_top, gate + GATE_HALF, p_bottom)
    bar_x = round(second + 0.40, 6)
    cell.box("GatPoly", bar_x - PAD, 1.40, out + 0.51 + GATE_HALF, 1.70)
    cell.contact(bar_x, 1.55)
    cell.box("Metal1", h_x - HALF_STRIP, 1.39, bar_x + PAD, 1.71)
    cell.tie(strip(out, +1), "n")
    cell.tie(strip(out, +1), "p")
    q_left, q_right = strip(out, -1), strip(out + 0.51, +1)
    for x in (q_left, q_right):
        cell.box("Metal1", x - HALF_STRIP, n_top, x + HALF_STRIP, p_bottom)
    cell.box("Metal1", q_left - HALF_STRIP, 1.20, q_right + HALF_STRIP, 1.36)
    cell.metal1_via(Q_VIA_X, 1.28)
    cell.metal2(Q_VIA_X, 1.28, pin_y)
    cell.via2(Q_VIA_X, pin_y)
    cell.box("Metal3", Q_VIA_X - VIA_HALF - END, pin_bottom, cell.width, pin_top)
    cell.label("Metal1", "Q", q_right, 1.60)

    # clocks from their spines along the outer tracks
    cell.via2(spines["CLK0"], TRACK["CLK0"])
    cell.track("CLK0", spines["CLK0"], max(left["clk0"] + right["clk0"]))
    cell.via2(spines["CLK1"], TRACK["CLK1"])
    cell.track("CLK1", min(left["clk1"] + right["clk1"]), spines["CLK1"])

    # storage nodes across the cell
    lg, rg = LEFT_GROUP, RIGHT_GROUP
    cell.track("x1", lg - 0.16, x1_pad)
    cell.track("x2", lg + 0.36, rg + FAR + 0.16)
    cell.track("x3", lg - 0.16, x3_pad)
    cell.track("x4", lg + FAR - 0.36, rg + FAR + 0.16)

    # D in, dn across to the right group
    cell.box("Metal3", 0, pin_bottom, lg + MIDDLE + VIA_HALF + END, pin_top)
    cell.track("pin", strip(lg + 2 * MIDDLE - ACCESS1, -1), rg + MIDDLE)
    return cell


def source_drain(node):
    """Source and drain Activ boxes of a storage node, (x1, y1, x2, y2) in um."""
    boxes = draw().source_drain_boxes
    if node not in boxes:
        raise KeyError(f"{CELL} has no storage node {node}")
    return boxes[node]


def main(argv=None):
    path = output_path(CELL, argv, description=f"Draw {CELL} into a GDS file.")
    cell = draw()
    cell.write(path)
    print(f"{CELL}: wrote {path} ({cell.sites} sites, {cell.width:.2f} x {cell.height:.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
