"""belas_clkdrv_20 layout."""

import sys
from dataclasses import dataclass
from pathlib import Path

# Put the repository first on the path, so the generator runs under any Python with klayout.
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from belas.cell import load as load_cell  # noqa: E402
from belas.layout import (PCELL_FINGER_UM, PCELL_GATE_UM, PCELL_STRIP_UM, SPINE_LAYER,  # noqa: E402
                          STRIP_UM, LayoutError, Slice, output_path)

CELL = "belas_clkdrv_20"

# device bands of the lower pitch; the upper pitch is their mirror image
# The nMOS band starts 0.30 um clear of the p+ tie's pSD (pSD.j), the pMOS band stops where
# the PCell's pSD reaches 0.18 um short of the n+ tie, and the 0.62 um between them is the
# NWell spacing and enclosure.
N_WIDTH, P_WIDTH = 0.58, 1.05
N_TOP = 1.06
P_BOTTOM = N_TOP + 0.62

# The kit's pMOS PCell draws NWell 0.31 um and pSD 0.30 um past its Activ. Both are carried
# across the whole slice at that level, so their edges stay straight when columns abut.
WELL_BOTTOM = P_BOTTOM - 0.31
PSD_BOTTOM = P_BOTTOM - 0.30
WELL_OVERHANG, PSD_OVERHANG = 0.24, 0.07

# gate level between the bands, drain vias in the bands, CLK row over the lower VSS rail
GATE_Y = round((N_TOP + P_BOTTOM) / 2, 6)
BAR = (GATE_Y - 0.13, GATE_Y + 0.13)
POLY_BAR = (GATE_Y - 0.15, GATE_Y + 0.15)
N_VIA_Y, P_VIA_Y = 0.78, 2.40
CLK_ROW_Y = 0.205

# device sizes, per finger for the two stages of each spine
INPUT = (N_WIDTH, P_WIDTH)
BUFFER = (N_WIDTH, P_WIDTH)
PASS = (0.40, 0.80)
STAGE_FINGERS, OUT_FINGERS = 2, 5

EDGE = 0.11                 # Activ to the slice edge, half the Activ space and a grid step
STRIP_EDGE = 0.15           # Activ past the outer S/D strip centre of a PCell
HALF_STRIP = STRIP_UM / 2
HALF_GATE = 0.065
M2_HALF = 0.10
VIA_HALF = 0.095
VIA_PAD = 0.105             # half of the 0.21 um Metal1 landing under a Via1
VIA_REACH = VIA_HALF + 0.05
CONT_HALF = 0.08
POLY_PAD = 0.15
METAL_SPACE = 0.21          # Metal2 and Metal3
BAR_LENGTH = 0.35           # shortest gate bar of 0.09 um2 Metal1 (M1.d)


def width_sites():
    return load_cell(HERE / "cell.toml", CELL).width_sites


class Rows:
    """Boxes in lower-pitch coordinates, mirrored about the VDD rail for the upper pitch."""

    def __init__(self, cell):
        self.cell = cell
        self.height = cell.height

    def y(self, row, value):
        return value if row == 0 else round(self.height - value, 6)

    def box(self, row, layer, x1, y1, x2, y2):
        return self.cell.box(layer, x1, self.y(row, y1), x2, self.y(row, y2))

    def via1(self, row, x, y):
        """Via1 with its Metal1 landing and Metal2 pad."""
        self.box(row, "Metal1", x - VIA_PAD, y - VIA_REACH, x + VIA_PAD, y + VIA_REACH)
        self.cell.via1(x, self.y(row, y))
        self.box(row, "Metal2", x - M2_HALF, y - VIA_REACH, x + M2_HALF, y + VIA_REACH)

    def gate_via(self, row, x):
        """Via1 on a gate bar, whose Metal1 the caller draws."""
        self.cell.via1(x, self.y(row, GATE_Y))
        self.box(row, "Metal2", x - M2_HALF, GATE_Y - VIA_REACH, x + M2_HALF, GATE_Y + VIA_REACH)

    def gate_contact(self, row, x):
        self.box(row, "GatPoly", x - POLY_PAD, POLY_BAR[0], x + POLY_PAD, POLY_BAR[1])
        self.cell.contact(x, self.y(row, GATE_Y))

    def nmos(self, row, finger_width, gate_x, fingers=1):
        bottom = N_TOP - finger_width if row == 0 else self.height - N_TOP
        self.cell.device("nmos", round(finger_width * fingers, 6), gate_x, bottom, fingers)

    def pmos(self, row, finger_width, gate_x, fingers=1):
        bottom = P_BOTTOM if row == 0 else self.height - P_BOTTOM - finger_width
        self.cell.device("pmos", round(finger_width * fingers, 6), gate_x, bottom, fingers)

    def sources(self, row, x, n_width=N_WIDTH, p_width=P_WIDTH):
        """Source strips of both bands run out to their rails."""
        pitch = self.cell.template.pitch_um
        self.box(row, "Metal1", x - HALF_STRIP, 0, x + HALF_STRIP, N_TOP - n_width)
        self.box(row, "Metal1", x - HALF_STRIP, P_BOTTOM + p_width, x + HALF_STRIP, pitch)

    def drains(self, row, x):
        self.via1(row, x, N_VIA_Y)
        self.via1(row, x, P_VIA_Y)


@dataclass(frozen=True)
class Chain:
    """Strips and gates of a stage inverter and the output inverter that it drives."""

    strips: tuple
    sources: tuple
    stage_gates: tuple
    out_gates: tuple
    stage_drains: tuple
    out_drains: tuple
    contacts: tuple
    join: float
    out_first: float


def chain_plan(first_strip, stage_fingers=STAGE_FINGERS, out_fingers=OUT_FINGERS):
    """Strips of a stage and output inverter from the stage's first strip, a source.

    An even stage of four or more fingers ends on a source that the output shares. Any other
    stage ends on a drain, or is too short to keep its input contact clear of the output bar, so
    the output starts on its own diffusion one pitch past the join.
    """
    def at(index):
        return round(first_strip + index * PCELL_FINGER_UM, 6)

    stage = [at(index) for index in range(stage_fingers + 1)]
    stage_drains = stage[1::2]
    if stage_fingers >= 3:
        join = stage_drains[-1]
    else:
        join = round(stage_drains[-1] + PCELL_FINGER_UM, 6)
    shared = stage_fingers >= 3 and stage_fingers % 2 == 0
    out_first = stage[-1] if shared else round(join + PCELL_FINGER_UM, 6)
    out = [round(out_first + index * PCELL_FINGER_UM, 6) for index in range(out_fingers + 1)]

    strips = tuple(dict.fromkeys(stage + out))
    stage_gates = tuple(round(x + PCELL_STRIP_UM, 6) for x in stage[:-1])
    out_gates = tuple(round(x + PCELL_STRIP_UM, 6) for x in out[:-1])
    return Chain(strips, tuple(dict.fromkeys(stage[::2] + out[::2])), stage_gates, out_gates,
                 tuple(stage_drains), tuple(out[1::2]), stage_gates[:2 if stage_fingers >= 3 else 1],
                 join, out_first)


def chain_pitches(stage_fingers, out_fingers):
    """Pitches from the stage's first strip to the output's last strip."""
    plan = chain_plan(0.0, stage_fingers, out_fingers)
    return round(plan.strips[-1] / PCELL_FINGER_UM)


def chain(rows, row, plan, right_end, stage_fingers=STAGE_FINGERS, out_fingers=OUT_FINGERS):
    """Stage inverter and output inverter side by side, the stage's drains on the output gate bar.

    Only the first one or two stage gates are contacted, so that the output gate bar can run back
    over the others to the join.
    """
    stage_gates, out_gates = plan.stage_gates, plan.out_gates

    # place the transistors
    for gate_x, count in ((stage_gates[0], stage_fingers), (out_gates[0], out_fingers)):
        rows.nmos(row, N_WIDTH, gate_x, count)
        rows.pmos(row, P_WIDTH, gate_x, count)
    for x in plan.sources:
        rows.sources(row, x)

    # gates, joined in GatPoly across the gap and contacted
    for group in (stage_gates, out_gates):
        rows.box(row, "GatPoly", group[0] - POLY_PAD, POLY_BAR[0], group[-1] + POLY_PAD,
                 POLY_BAR[1])
    for x in plan.contacts + out_gates:
        rows.gate_contact(row, x)
    stage_bar_end = max(plan.contacts[-1] + CONT_HALF, stage_gates[0] - VIA_REACH + BAR_LENGTH)
    rows.box(row, "Metal1", stage_gates[0] - VIA_REACH, BAR[0], stage_bar_end, BAR[1])
    join = plan.join
    rows.box(row, "Metal1", join - VIA_REACH, BAR[0], out_gates[-1] + CONT_HALF, BAR[1])

    # join the stage drains and drop onto the output gate bar
    for x in plan.stage_drains + plan.out_drains:
        rows.drains(row, x)
    for y in (N_VIA_Y, P_VIA_Y):
        rows.box(row, "Metal2", plan.stage_drains[0] - VIA_REACH, y - M2_HALF,
                 max(plan.stage_drains[-1], join) + VIA_REACH, y + M2_HALF)
        rows.box(row, "Metal2", plan.out_drains[0] - VIA_REACH, y - M2_HALF, right_end, y + M2_HALF)
    rows.box(row, "Metal2", join - M2_HALF, N_VIA_Y - VIA_REACH, join + M2_HALF, P_VIA_Y + VIA_REACH)
    rows.gate_via(row, join)


def draw(sites=None, out_fingers=OUT_FINGERS, stage_fingers=STAGE_FINGERS, pass_size=PASS, name=CELL):
    """The driver at the committed size, or at another for the sizing study under its own name."""
    sites = width_sites() if sites is None else sites
    if min(out_fingers, stage_fingers) < 1:
        raise LayoutError(f"{name}: {stage_fingers} stage and {out_fingers} output fingers")
    cell = Slice(name, sites, pitches=2)
    template = cell.template
    spines = template.spines(sites)
    straps = template.straps(sites)
    rows = Rows(cell)
    width, height, pitch = cell.width, cell.height, template.pitch_um
    cell.frame()

    # straighten the NWell and pSD edges that the pMOS PCells move
    for row in (0, 1):
        rows.box(row, "NWell", -WELL_OVERHANG, WELL_BOTTOM, width + WELL_OVERHANG,
                 template.nwell_from_vss_um)
        rows.box(row, "pSD", -PSD_OVERHANG, PSD_BOTTOM, width + PSD_OVERHANG, template.psd_from_vss_um)

    # draw both spines the full height of the slice
    for net, x in spines.items():
        cell.pin(SPINE_LAYER, net, x - M2_HALF, 0, x + M2_HALF, height, (x, height / 2))
    clk, clkb = spines["CLK"], spines["CLKB"]

    # line up the stage and output inverters of both pitches against the right edge
    # An odd output ends on a drain, which is kept one pitch clear of the CLKB spine, because the
    # lower pitch's drain is CLK.
    last_strip = round(width - EDGE - STRIP_EDGE, 6)
    if out_fingers % 2:
        last_strip = round(last_strip - PCELL_FINGER_UM, 6)
    first_strip = round(last_strip - chain_pitches(stage_fingers, out_fingers) * PCELL_FINGER_UM, 6)
    plan = chain_plan(first_strip, stage_fingers, out_fingers)
    sizes = (stage_fingers, out_fingers)
    chain(rows, 0, plan, round(plan.out_drains[-1] + VIA_REACH, 6), *sizes)
    chain(rows, 1, plan, clkb + M2_HALF, *sizes)

    # input and buffer inverters of the lower pitch
    buffer_drain = round(first_strip - PCELL_FINGER_UM, 6)
    buffer_gate = round(buffer_drain + PCELL_STRIP_UM, 6)
    input_drain = round(buffer_drain - PCELL_FINGER_UM, 6)
    input_gate = round(input_drain - PCELL_STRIP_UM, 6)
    input_source = round(input_drain - PCELL_FINGER_UM, 6)
    ck_x = round(input_source + 0.03, 6)
    if input_source - STRIP_EDGE < EDGE or ck_x - VIA_PAD < clk + M2_HALF + METAL_SPACE:
        raise LayoutError(f"{name}: {sites} sites leave no room for the input inverter")
    for finger_width, place in ((INPUT, input_gate), (BUFFER, buffer_gate)):
        rows.nmos(0, finger_width[0], place)
        rows.pmos(0, finger_width[1], place)
    rows.sources(0, input_source, *INPUT)
    for x in (input_drain, buffer_drain):
        rows.drains(0, x)

    # contact the input gate beside it, over its source, and bring CK down from the pin track
    pin_bottom, pin_top = cell.data_pins("CK", None)
    pin_y = template.pin_y_um
    rows.box(0, "GatPoly", ck_x - POLY_PAD, POLY_BAR[0], input_gate + HALF_GATE, POLY_BAR[1])
    cell.contact(ck_x, GATE_Y)
    rows.box(0, "Metal1", ck_x - 0.20, BAR[0], ck_x + 0.155, BAR[1])
    rows.gate_via(0, ck_x)
    cell.box("Metal2", ck_x - M2_HALF, pin_y + VIA_REACH - 0.72, ck_x + M2_HALF, pin_y + VIA_REACH)
    cell.via2(ck_x, pin_y)
    cell.box("Metal3", 0, pin_bottom, ck_x + VIA_REACH, pin_top)

    # contact the buffer gate; its bar runs back over the buffer drain to the ckn column
    rows.gate_contact(0, buffer_gate)
    rows.box(0, "Metal1", input_drain - VIA_REACH, BAR[0], buffer_gate + CONT_HALF, BAR[1])
    rows.gate_via(0, input_drain)

    # feed ck_buf to the stage inverter
    stage_gate = round(first_strip + PCELL_STRIP_UM, 6)
    rows.box(0, "Metal2", buffer_drain - M2_HALF, N_VIA_Y - VIA_REACH, buffer_drain + M2_HALF,
             P_VIA_Y + VIA_REACH)
    rows.box(0, "Metal2", buffer_drain - M2_HALF, GATE_Y - M2_HALF, stage_gate + M2_HALF,
             GATE_Y + M2_HALF)
    rows.gate_via(0, stage_gate)

    # return CLK from the first output drain to its spine over the lower VSS rail
    clk_drop = plan.out_drains[0]
    cell.box("Metal2", clk_drop - M2_HALF, CLK_ROW_Y - M2_HALF, clk_drop + M2_HALF, P_VIA_Y + VIA_REACH)
    cell.box("Metal2", clk - M2_HALF, CLK_ROW_Y - M2_HALF, clk_drop + M2_HALF, CLK_ROW_Y + M2_HALF)

    # transmission gate of the upper pitch, its gates tied off through GatPoly columns
    pass_right = round(first_strip - STRIP_EDGE - 0.44, 6)
    pass_gate = round(pass_right - PCELL_GATE_UM, 6)
    pass_left_strip = round(pass_gate - PCELL_STRIP_UM, 6)
    pass_right_strip = round(pass_gate + PCELL_STRIP_UM, 6)
    rows.nmos(1, pass_size[0], pass_gate)
    rows.pmos(1, pass_size[1], pass_gate)
    pass_joins(rows, pass_left_strip, pass_right_strip, pass_size)
    tie_gates(rows, pass_gate, pass_right)

    # carry ckn up from the input drain, across the VDD rail, to the left pass strip
    p_via_upper = rows.y(1, P_VIA_Y)
    cell.box("Metal2", input_drain - M2_HALF, N_VIA_Y - VIA_REACH, input_drain + M2_HALF,
             p_via_upper + VIA_REACH)
    cell.box("Metal2", pass_left_strip - M2_HALF, p_via_upper - VIA_REACH, input_drain + M2_HALF,
             p_via_upper + VIA_REACH)
    rows.box(1, "Metal1", pass_left_strip - HALF_STRIP, P_VIA_Y - VIA_REACH, pass_left_strip + HALF_STRIP,
             P_BOTTOM)
    rows.via1(1, pass_left_strip, P_VIA_Y)

    # pass ckn_pass to the stage gate bar of the upper pitch in Metal1
    rows.box(1, "Metal1", pass_right_strip - HALF_STRIP, BAR[0], stage_gate, BAR[1])

    # join the two VSS rails through the output's first source strip in both pitches
    vss_x = plan.out_first
    for row in (0, 1):
        rows.via1(row, vss_x, N_VIA_Y)
    cell.box("Metal2", vss_x - M2_HALF, N_VIA_Y - VIA_REACH, vss_x + M2_HALF,
             rows.y(1, N_VIA_Y) + VIA_REACH)

    check_straps(cell, straps, vss_x, input_drain)
    return cell


def pass_joins(rows, left, right, pass_size=PASS):
    """Join the nMOS and pMOS strips of each pass node across the gap."""
    for x in (left, right):
        rows.box(1, "Metal1", x - HALF_STRIP, N_TOP - pass_size[0], x + HALF_STRIP, P_BOTTOM)


def tie_gates(rows, gate, right):
    """Tie the pass nMOS gate to VDD on the left and the pass pMOS gate to VSS on the right.

    The gates cannot cross each other in the gap, so each leaves on its own side and runs past
    the other band in GatPoly to a contact beside the far rail.
    """
    cell, pitch, height = rows.cell, rows.cell.template.pitch_um, rows.height
    tie = cell.template.tie_height_um / 2

    # nMOS gate: stub left in the upper part of the gap, down past the pMOS band to VDD
    n_column = round(gate - 0.705, 6)
    n_stub = (N_TOP + 0.11, N_TOP + 0.24)
    rows.box(1, "GatPoly", n_column - HALF_GATE, n_stub[0], gate + HALF_GATE, n_stub[1])
    contact_y = round(pitch - tie - 0.14 - CONT_HALF, 6)
    rows.box(1, "GatPoly", n_column - HALF_GATE, contact_y, n_column + HALF_GATE, n_stub[1])
    rows.box(1, "GatPoly", n_column - POLY_PAD, contact_y - POLY_PAD, n_column + POLY_PAD,
             contact_y + POLY_PAD)
    cell.contact(n_column, rows.y(1, contact_y))
    rows.box(1, "Metal1", n_column - CONT_HALF, contact_y - CONT_HALF - 0.05, n_column + CONT_HALF,
             pitch - 0.10)

    # pMOS gate: stub right in the lower part of the gap, up past the nMOS band to VSS
    p_column = round(right + 0.22, 6)
    p_stub = (P_BOTTOM - 0.20, P_BOTTOM - 0.07)
    rows.box(1, "GatPoly", gate - HALF_GATE, p_stub[0], p_column + HALF_GATE, p_stub[1])
    contact_y = round(tie + 0.14 + CONT_HALF, 6)
    rows.box(1, "GatPoly", p_column - HALF_GATE, contact_y, p_column + HALF_GATE, p_stub[1])
    rows.box(1, "GatPoly", p_column - POLY_PAD, contact_y - POLY_PAD, p_column + POLY_PAD,
             contact_y + POLY_PAD)
    cell.contact(p_column, rows.y(1, contact_y))
    rows.box(1, "Metal1", p_column - CONT_HALF, 0.10, p_column + CONT_HALF,
             contact_y + CONT_HALF + 0.05)


def check_straps(cell, straps, vss_x, ckn_x):
    """Refuse a width whose strap pads would fall on this slice's Metal2."""
    t = cell.template
    keep = t.strap_pad_width_um / 2 + METAL_SPACE + M2_HALF
    if ckn_x - straps["VDD"] < keep or abs(vss_x - straps["VSS"]) < keep:
        raise LayoutError(f"{cell.name}: Metal2 of a {cell.sites}-site slice lands within the spacing "
                          "of a strap pad")


def main(argv=None):
    path = output_path(CELL, argv, description=f"Draw {CELL} into a GDS file.")
    cell = draw()
    cell.write(path)
    print(f"{CELL}: wrote {path} ({cell.sites} sites, {cell.width:.2f} x {cell.height:.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
