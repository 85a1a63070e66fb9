"""Column tiler."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from belas import ROOT, cell as cells, kit
from belas import template as slice_template
from belas.layout import DBU_UM, GDS_DIR, VIA_UM, rail_net, to_dbu, write_gds

NETLIST_DIR = ROOT / "build" / "netlist"
STRAP_LAYER = "Metal4"
VIAS = ("Via1", "Via2", "Via3")

# column nets of the slice ports that a column joins by name
SHARED = ("CLK", "CLKB", "CK", "VDD", "VSS")


class TilerError(ValueError):
    pass


@dataclass(frozen=True)
class Piece:
    """A slice as the tiler sees it: its kind, width and height, and the rails at its drawn edges."""

    name: str
    kind: str
    sites: int
    pitches: int
    ports: tuple = ()

    @property
    def edges(self):
        """(bottom, top) rail nets as drawn; an end-cap's outer edge carries none."""
        if self.kind == "endcap":
            return ("VSS", None)
        return ("VSS", rail_net(self.pitches))


@dataclass(frozen=True)
class Placed:
    piece: Piece
    slot: int            # pitches below the slice, counted from the top of the bottom end-cap
    mirrored: bool

    @property
    def bottom(self):
        low, high = self.piece.edges
        return high if self.mirrored else low

    @property
    def top(self):
        low, high = self.piece.edges
        return low if self.mirrored else high

    @property
    def orientation(self):
        return "MX" if self.mirrored else "R0"


def found(name, file, folders, default):
    """A cell's file from the first of folders that holds FOLDER/CELL/file, else from its usual place.

    The folders hold cells built outside cells/ and build/, such as the variants of a study.
    """
    for folder in folders:
        path = Path(folder) / name / file
        if path.is_file():
            return path
    return Path(default)


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def piece(name, folders=()):
    """The Piece of a slice from its cell.toml."""
    path = found(name, "cell.toml", folders, cells.path_of(name))
    if not path.is_file():
        raise TilerError(f"tiler: unknown slice {name}: {shown(path)} not found")
    try:
        described = cells.load(path, name)
    except cells.CellError as error:
        raise TilerError(f"tiler: slice {name}: {error}") from None
    if described.kind == "column":
        raise TilerError(f"tiler: {name} is a column, not a slice")
    return Piece(name, described.kind, described.width_sites, described.height_pitches,
                 tuple(port.name for port in described.ports))


def orient(pieces, sites):
    """Place the slices bottom to top, each slot even R0 and odd MX, and check every junction."""
    if not pieces:
        raise TilerError("tiler: the slice list is empty")
    names = ", ".join(item.name for item in pieces)
    if pieces[0].kind != "endcap" or pieces[-1].kind != "endcap" or len(pieces) < 3:
        raise TilerError(f"tiler: a column starts and ends with an end-cap and holds slices between "
                         f"them; the list is {names}")
    for at, item in enumerate(pieces):
        if item.sites != sites:
            raise TilerError(f"tiler: slice {at} ({item.name}) is {item.sites} sites wide, the column "
                             f"{sites}")
        if item.kind == "endcap" and 0 < at < len(pieces) - 1:
            raise TilerError(f"tiler: slice {at} ({item.name}) is an end-cap inside the column")

    # The bottom end-cap is mirrored so that its rail meets slot 0, and the top one stands as drawn.
    placed, slot = [Placed(pieces[0], 0, True)], 0
    for item in pieces[1:-1]:
        placed.append(Placed(item, slot, slot % 2 == 1))
        slot += item.pitches
    placed.append(Placed(pieces[-1], slot, False))
    check(placed)
    return placed


def check(placed):
    """Fail where the rails of two neighbours differ, or an end-cap meets anything but VSS."""
    for end, inner in ((placed[0], placed[1]), (placed[-1], placed[-2])):
        meets = inner.bottom if end is placed[0] else inner.top
        if meets != "VSS":
            raise TilerError(f"tiler: the end-cap {end.piece.name} at slot {end.slot} meets {meets}, not VSS, "
                             f"at the {('top', 'bottom')[end is placed[0]]} of {inner.piece.name}")
    for lower, upper in zip(placed, placed[1:]):
        if lower.top != upper.bottom:
            even = [item.piece.name for item in (lower, upper)
                    if item.piece.pitches and item.piece.pitches % 2 == 0]
            hint = (f"; {even[0]} has VSS at both ends, so it fits only an even slot" if even else "")
            raise TilerError(f"tiler: {lower.piece.name} ({lower.orientation}) ends on {lower.top} at slot "
                             f"{upper.slot}, where {upper.piece.name} ({upper.orientation}) starts on "
                             f"{upper.bottom}{hint}")


def connections(placed):
    """(instance, {slice port: column net}, slice) of every slice, with the bits numbered from 0."""
    found, bit = [], 0
    for at, item in enumerate(placed):
        nets = {}
        for port in item.piece.ports:
            if port in SHARED:
                nets[port] = port
            elif item.piece.kind == "storage" and port in ("D", "Q"):
                nets[port] = f"{port}{bit}"
            else:
                raise TilerError(f"tiler: port {port} of {item.piece.name} has no net in a column")
        if item.piece.kind == "storage":
            name, bit = f"xbit{bit}", bit + 1
        else:
            name = f"x{item.piece.kind}{at}"
        found.append((name, nets, item.piece))
    return found


def column_ports(described):
    return [port.name for port in described.ports]


def schematic(described, placed, flavour=".spice", netlist_dir=NETLIST_DIR, folders=()):
    """Text of the column's netlist: each slice's own subcircuit once, then the column."""
    lines = [f"* {described.name}, written by belas.tiler from its slice list", ""]
    for name in dict.fromkeys(item.piece.name for item in placed):
        path = found(name, f"{name}{flavour}", folders, Path(netlist_dir) / f"{name}{flavour}")
        if not path.is_file():
            raise TilerError(f"tiler: netlist {path} of slice {name} not found; run make netlist")
        body = [line for line in path.read_text(encoding="utf-8").splitlines()
                if line.strip() and not line.startswith("**")]
        lines += body + [""]
    ports = column_ports(described)
    lines.append(f".subckt {described.name} {' '.join(ports)}")
    used = set()
    for name, nets, item in connections(placed):
        lines.append(f"{name} {' '.join(nets[port] for port in item.ports)} {item.name}")
        used.update(nets.values())
    missing = [port for port in ports if port not in used]
    if missing:
        raise TilerError(f"tiler: ports {' '.join(missing)} of {described.name} reach no slice")
    lines += [".ends", ""]
    return "\n".join(lines)


class Column:
    """The column's layout: slice instances, their rails' straps and the column's pins."""

    def __init__(self, described, placed, template, gds_dir=GDS_DIR, folders=()):
        self.described, self.placed, self.template = described, placed, template
        self.layout = db.Layout()
        self.layout.dbu = DBU_UM
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(described.name)
        self.width = round(described.width_sites * template.site_um, 6)
        self.heights = {item.piece.name: self.height(item.piece) for item in placed}
        self.cells = {name: self.read(found(name, f"{name}.gds", folders, Path(gds_dir) / f"{name}.gds"), name)
                      for name in self.heights}
        self.ports = set(column_ports(described))

    def height(self, item):
        return self.template.endcap_um if item.kind == "endcap" else round(item.pitches * self.template.pitch_um, 6)

    def dbu(self, value):
        return to_dbu(value, self.template.grid_um)

    def layer(self, name):
        return self.layout.layer(*kit.layer(name))

    def read(self, path, name):
        """Read a slice's GDS into the column, renaming any cell that clashes with one read before."""
        if not path.is_file():
            raise TilerError(f"tiler: layout {path} of slice {name} not found; run make gds")
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
        before = {index for index in range(self.layout.cells())}
        self.layout.read(str(path), options)
        found = [self.layout.cell(index) for index in range(self.layout.cells()) if index not in before]
        tops = [item for item in found if item.name.split("$")[0] == name and item.parent_cells() == 0]
        if len(tops) != 1:
            raise TilerError(f"tiler: {path} holds no top cell {name}")
        return tops[0]

    def bottom_of(self, item):
        """y of a slice's boundary bottom in the column."""
        end = self.template.endcap_um
        if item is self.placed[0]:
            return 0.0
        return round(end + item.slot * self.template.pitch_um, 6)

    @property
    def total(self):
        last = self.placed[-1]
        return round(self.bottom_of(last) + self.height(last.piece), 6)

    def transform(self, item):
        bottom = self.bottom_of(item)
        if item.mirrored:
            return db.Trans(db.Trans.M0, 0, self.dbu(bottom + self.height(item.piece)))
        return db.Trans(0, self.dbu(bottom))

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(self.dbu(x1), self.dbu(y1), self.dbu(x2), self.dbu(y2))
        self.top.shapes(self.layer(layer)).insert(shape)
        return shape

    def rails(self):
        """(y, net) of every rail of the column, bottom to top."""
        found = {}
        for item in self.placed:
            bottom, height = self.bottom_of(item), self.height(item.piece)
            for at, net in enumerate(item.piece.edges):
                if net is not None:
                    y = bottom + (height if at != item.mirrored else 0.0)
                    found[round(y, 6)] = net
            for boundary in range(1, item.piece.pitches):
                found[round(bottom + boundary * self.template.pitch_um, 6)] = (
                    rail_net(item.piece.pitches - boundary if item.mirrored else boundary))
        return sorted(found.items())

    def straps(self):
        """Metal4 strap of each rail net, tied to every rail of its net by a via stack."""
        t = self.template
        x_of = t.straps(self.described.width_sites)
        half, pad = t.strap_width_um / 2, (t.strap_pad_width_um / 2, t.strap_pad_height_um / 2)
        for net, x in x_of.items():
            self.box(STRAP_LAYER, x - half, 0, x + half, self.total)
            self.box(f"{STRAP_LAYER}.pin", x - half, 0, x + half, self.total)
            self.label(STRAP_LAYER, net, x, self.total / 2)
        for y, net in self.rails():
            x = x_of[net]
            for via in VIAS:
                self.box(via, x - VIA_UM / 2, y - VIA_UM / 2, x + VIA_UM / 2, y + VIA_UM / 2)
            for layer in t.strap_pad_layers:
                self.box(layer, x - pad[0], y - pad[1], x + pad[0], y + pad[1])

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(f"{layer}.text")).insert(db.Text(text, db.Trans(self.dbu(x), self.dbu(y))))

    def pins(self, joined):
        """Pin shape and label of every column port that a slice port reaches, over the slice's own pin."""
        for item, (_, nets, _) in zip(self.placed, joined):
            slice_cell, trans = self.cells[item.piece.name], self.transform(item)
            for port, net in nets.items():
                if net not in self.ports or net in ("VDD", "VSS"):
                    continue
                for metal in ("Metal1", "Metal2", "Metal3"):
                    texts = [text for text in slice_cell.shapes(self.layer(f"{metal}.text")).each()
                             if text.is_text() and text.text.string == port]
                    for shape in slice_cell.shapes(self.layer(f"{metal}.pin")).each():
                        if not any(shape.polygon.inside(text.text.trans.disp.to_p()) for text in texts):
                            continue
                        box = shape.bbox().transformed(trans)
                        self.top.shapes(self.layer(metal)).insert(box)
                        self.top.shapes(self.layer(f"{metal}.pin")).insert(box)
                        self.top.shapes(self.layer(f"{metal}.text")).insert(db.Text(net, db.Trans(box.center())))

    def draw(self):
        for item in self.placed:
            self.top.insert(db.CellInstArray(self.cells[item.piece.name].cell_index(), self.transform(item)))
        self.box("prBoundary.boundary", 0, 0, self.width, self.total)
        self.pins(connections(self.placed))
        self.straps()
        return self

    def write(self, path):
        return write_gds(self.layout, path)


def describe(name, folders=()):
    path = found(name, "cell.toml", folders, cells.path_of(name))
    try:
        described = cells.load(path, name)
    except cells.CellError as error:
        raise TilerError(f"tiler: {error}") from None
    if described.kind != "column":
        raise TilerError(f"tiler: {name} is a {described.kind} slice, not a column")
    return described


def plan(name, folders=()):
    described = describe(name, folders)
    return described, orient([piece(item, folders) for item in described.slices], described.width_sites)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belas.tiler",
                                     description="Build a column's layout or netlists from its slice list.")
    parser.add_argument("column")
    parser.add_argument("--netlist", action="store_true", help="write build/netlist/COLUMN.spice and .lvs.spice")
    parser.add_argument("--gds-dir", type=Path, default=GDS_DIR)
    parser.add_argument("--out", type=Path, help="output folder, build/gds or build/netlist by default")
    parser.add_argument("--cells", type=Path, action="append", default=[], metavar="FOLDER",
                        help="a folder of cells built elsewhere, each in FOLDER/CELL/ with its cell.toml, GDS "
                             "and netlists, searched before cells/ and build/")
    args = parser.parse_args(argv)
    folders = tuple(args.cells)
    try:
        described, placed = plan(args.column, folders)
        for item in placed:
            print(f"tiler: slot {item.slot:2d} {item.orientation} {item.piece.name}, "
                  f"{item.bottom or '-'} to {item.top or '-'}")
        if args.netlist:
            out = args.out or NETLIST_DIR
            for flavour in (".spice", ".lvs.spice"):
                path = Path(out) / f"{described.name}{flavour}"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(schematic(described, placed, flavour, folders=folders))
                print(f"tiler: wrote {path}")
        else:
            template = slice_template.load()
            column = Column(described, placed, template, args.gds_dir, folders).draw()
            path = column.write((args.out or GDS_DIR) / f"{described.name}.gds")
            print(f"tiler: wrote {path} ({column.width:.2f} x {column.total:.2f} um, "
                  f"{len(column.rails())} rails)")
    except (TilerError, kit.KitError, slice_template.TemplateError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
