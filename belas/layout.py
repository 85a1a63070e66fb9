"""Slice drawing helpers."""

import argparse
import math
from pathlib import Path

import klayout.db as db

from belas import ROOT, kit
from belas import template as slice_template

DBU_UM = 0.001
GDS_DIR = ROOT / "build" / "gds"

RAIL_LAYER = "Metal1"
SPINE_LAYER = "Metal2"
PIN_LAYER = "Metal3"

CONT_UM = 0.16
VIA_UM = 0.19
GATE_PAD_UM = 0.30          # Cont plus the 0.07 um GatPoly enclosure on every side
PCELL_GATE_UM = 0.405       # first gate centre from the PCell origin, the Activ lower-left
PCELL_FINGER_UM = 0.51      # gate pitch inside one PCell
PCELL_STRIP_UM = 0.255      # S/D Metal1 strip centre from its gate centre
STRIP_UM = 0.16
PSD_OVERHANG_UM = 0.07
TIE_PSD_HALF_UM = 0.18
NWELL_OVERHANG_UM = 0.24
NWELL_ABOVE_VDD_UM = 0.39


class LayoutError(ValueError):
    pass


def to_dbu(value, grid_um):
    """Micrometres to database units, refusing anything off the manufacturing grid."""
    steps = value / grid_um
    if not math.isclose(steps, round(steps), abs_tol=1e-6):
        raise LayoutError(f"{value:.6f} um is off the {grid_um} um grid")
    return int(round(steps)) * int(round(grid_um / DBU_UM))


def rail_net(boundary):
    """Rail on the boundary that lies boundary pitches above a slice's VSS edge."""
    return "VDD" if boundary % 2 else "VSS"



def write_gds(layout, path):
    """GDS without timestamps, so that equal layouts give equal files.

    The context info stays in, because the LEF writer tells the kit's PCells from drawn cells by it.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    return path

class Slice:
    """One slice cell, drawn in micrometres with VSS at y = 0.

    A slice of several pitches alternates its rails, VSS at even pitch boundaries and VDD at odd
    ones, and mirrors every other pitch. An end-cap (pitches = 0) is as high as the template's
    end-cap and holds the VSS rail at its bottom only.
    """

    def __init__(self, name, sites, template=None, pitches=1):
        self.template = template or slice_template.load()
        self.name = name
        self.sites = sites
        self.pitches = pitches
        self.width = round(sites * self.template.site_um, 6)
        if pitches:
            self.height = round(pitches * self.template.pitch_um, 6)
        else:
            self.height = self.template.endcap_um
        self.layout = db.Layout()
        self.layout.dbu = DBU_UM
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self._layers = {}
        self._devices = {}

    def layer(self, name):
        if name not in self._layers:
            self._layers[name] = self.layout.layer(*kit.layer(name))
        return self._layers[name]

    def dbu(self, value):
        return to_dbu(value, self.template.grid_um)

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        if right <= left or top <= bottom:
            raise LayoutError(f"empty {layer} box ({x1}, {y1}) to ({x2}, {y2})")
        shape = db.Box(self.dbu(left), self.dbu(bottom), self.dbu(right), self.dbu(top))
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def centred(self, layer, x, y, width, height):
        return self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        """Net name on the layer's .text purpose, which the kit's LVS reads."""
        trans = db.Trans(self.dbu(x), self.dbu(y))
        self.cell.shapes(self.layer(f"{layer}.text")).insert(db.Text(text, trans))

    def pin(self, layer, text, x1, y1, x2, y2, label_at=None):
        """Drawing, .pin shape and label of one port."""
        self.box(layer, x1, y1, x2, y2)
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        x, y = label_at if label_at else ((x1 + x2) / 2, (y1 + y2) / 2)
        self.label(layer, text, x, y)

    def contact(self, x, y):
        return self.centred("Cont", x, y, CONT_UM, CONT_UM)

    def via1(self, x, y):
        return self.centred("Via1", x, y, VIA_UM, VIA_UM)

    def via2(self, x, y):
        return self.centred("Via2", x, y, VIA_UM, VIA_UM)

    def gate_contact(self, x, y):
        """GatPoly pad with one Cont centred on (x, y), Metal1 left to the caller."""
        self.centred("GatPoly", x, y, GATE_PAD_UM, GATE_PAD_UM)
        self.contact(x, y)

    def device(self, kind, width_um, gate_x, bottom, fingers=1, length_um=0.13):
        """Place a kit PCell with its first gate on gate_x and its Activ from bottom up.

        width_um is the total width of all fingers, as in the schematic.
        """
        key = (kind, width_um, fingers, length_um)
        if key not in self._devices:
            kit.load_pcells()
            params = {"w": f"{width_um:g}u", "l": f"{length_um:g}u", "ng": fingers}
            pcell = self.layout.create_cell(kind, "SG13_dev", params)
            if pcell is None:
                raise LayoutError(f"kit PCell {kind} not found in SG13_dev")
            self._devices[key] = pcell
        origin = db.Trans(self.dbu(gate_x - PCELL_GATE_UM), self.dbu(bottom))
        self.cell.insert(db.CellInstArray(self._devices[key].cell_index(), origin))
        return [gate_x + finger * PCELL_FINGER_UM for finger in range(fingers)]

    def rails(self):
        """(y, net) of every rail, bottom to top."""
        return [(round(boundary * self.template.pitch_um, 6), rail_net(boundary))
                for boundary in range(self.pitches + 1)] or [(0.0, "VSS")]

    def frame(self):
        """Boundary, rails, well ties, NWell and pSD."""
        t, width, height = self.template, self.width, self.height
        self.box("prBoundary.boundary", 0, 0, width, height)

        # draw every rail as a pin, with the tie of its well under it, one Cont on every site
        half, tie = t.rail_width_um / 2, t.tie_height_um / 2
        for y, net in self.rails():
            self.pin(RAIL_LAYER, net, 0, y - half, width, y + half, (width / 2, y))
            self.box("Activ", 0, y - tie, width, y + tie)
            for site in range(self.sites):
                self.contact(t.track_x(site), y)
            if net == "VSS":
                self.box("pSD", -PSD_OVERHANG_UM, y - TIE_PSD_HALF_UM, width + PSD_OVERHANG_UM,
                         y + TIE_PSD_HALF_UM)

        # cover each pMOS band, mirrored in odd pitches, and the n+ tie under each VDD rail
        pitch = t.pitch_um
        for index in range(self.pitches):
            bottom = index * pitch
            if index % 2 == 0:
                band = (bottom + t.psd_from_vss_um, bottom + pitch - tie - t.psd_short_of_ntie_um)
                well = (bottom + t.nwell_from_vss_um, bottom + pitch)
            else:
                band = (bottom + tie + t.psd_short_of_ntie_um, bottom + pitch - t.psd_from_vss_um)
                well = (bottom, bottom + pitch - t.nwell_from_vss_um)
            if index == self.pitches - 1 and index % 2 == 0:
                well = (well[0], well[1] + NWELL_ABOVE_VDD_UM)
            self.box("NWell", -NWELL_OVERHANG_UM, well[0], width + NWELL_OVERHANG_UM, well[1])
            self.box("pSD", -PSD_OVERHANG_UM, band[0], width + PSD_OVERHANG_UM, band[1])

    def spines(self):
        """CLK and CLKB full height on their template tracks, as pins; returns their x."""
        half = self.template.spine_width_um / 2
        tracks = self.template.spines(self.sites)
        for net, x in tracks.items():
            self.pin(SPINE_LAYER, net, x - half, 0, x + half, self.height, (x, self.height / 2))
        return tracks

    def data_pins(self, left="D", right="Q"):
        """Data pins at the slice edges on the template's pin track; returns their y span."""
        t = self.template
        bottom, top = t.pin_y_um - t.pin_width_um / 2, t.pin_y_um + t.pin_width_um / 2
        if left:
            self.pin(PIN_LAYER, left, 0, bottom, t.pin_length_um, top)
        if right:
            self.pin(PIN_LAYER, right, self.width - t.pin_length_um, bottom, self.width, top)
        return bottom, top

    def write(self, path):
        return write_gds(self.layout, path)


def output_path(cell, argv=None, description=None):
    """GDS path from a generator's command line, build/gds/CELL.gds unless --out is given."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", type=Path, default=GDS_DIR,
                        help="output folder, build/gds by default")
    args = parser.parse_args(argv)
    return args.out / f"{cell}.gds"
