"""Block LEF writer."""

import argparse
import sys
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from belas import ROOT, kit, template
from belas.cell import METALS, CellError, load as load_cell

UPPER_METALS = ("Metal5", "TopMetal1", "TopMetal2")
LEF_DIRECTION = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
LEF_USE = {"signal": "SIGNAL", "power": "POWER", "ground": "GROUND"}


class LefError(RuntimeError):
    pass


def read_ports(path, cell_name):
    try:
        return list(load_cell(path, cell_name).ports)
    except CellError as error:
        raise LefError(str(error)) from None


def read_layout(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path} not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).strip().splitlines()[0]
        raise LefError(f"{path}: {reason}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{path} has no cell {cell_name}")
    return layout, cell


def shapes(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*kit.layer(name)))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, name):
    """Labels of the top cell only, because a column's slices carry their own port names."""
    index = layout.find_layer(db.LayerInfo(*kit.layer(name)))
    if index is None:
        return []
    return list(db.Texts(cell.shapes(index)).each())


def own_shapes(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*kit.layer(name)))
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


class Writer:
    def __init__(self, layout, cell, ports, grid_um):
        self.layout = layout
        self.cell = cell
        self.ports = ports
        self.dbu = Decimal(str(layout.dbu))
        steps = Decimal(str(grid_um)) / self.dbu
        if steps != steps.to_integral_value():
            raise LefError(f"database unit {layout.dbu} um does not divide the {grid_um} um grid")
        self.grid = int(steps)
        self.grid_um = grid_um

    def um(self, value):
        return format((value * self.dbu).normalize(), "f")

    def where(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)})"

    def boundary(self):
        region = shapes(self.layout, self.cell, "prBoundary.boundary").merged()
        if region.is_empty():
            raise LefError(f"cell {self.cell.name} has no prBoundary shape (189/4)")
        if region.count() != 1 or not region[0].is_box():
            raise LefError(f"the prBoundary of {self.cell.name} is not one rectangle")
        box = region.bbox()
        if box.left != 0 or box.bottom != 0:
            raise LefError(f"the prBoundary of {self.cell.name} starts at {self.where(box)}, "
                           f"not at the origin")
        self.check_grid("prBoundary", db.Polygon(box))
        return box

    def check_grid(self, layer, polygon):
        for point in polygon.each_point_hull():
            if point.x % self.grid or point.y % self.grid:
                raise LefError(f"{layer} shape at {self.where(polygon.bbox())} is off the "
                               f"{self.grid_um} um grid")

    def pieces(self, layer, region):
        result = []
        for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            self.check_grid(layer, polygon)
            if polygon.is_box():
                box = polygon.bbox()
                result.append(("RECT", (box.left, box.bottom, box.right, box.top)))
            else:
                corners = tuple(value for point in polygon.each_point_hull()
                                for value in (point.x, point.y))
                result.append(("POLYGON", corners))
        return sorted(result)

    def check_upper_metals(self):
        for metal in UPPER_METALS:
            for purpose in ("drawing", "pin"):
                if not shapes(self.layout, self.cell, f"{metal}.{purpose}").is_empty():
                    raise LefError(f"{metal}.{purpose} shapes found, but a slice LEF covers "
                                   f"{METALS[0]} to {METALS[-1]} only")

    def pins(self):
        names = {port.name for port in self.ports}
        found = {port.name: {} for port in self.ports}
        obstructions = {}

        for metal in METALS:
            drawing = shapes(self.layout, self.cell, metal).merged()
            # Take pin shapes from the top cell only. The kit's nmos draws Metal1.pin over its
            # source and drain strips, and a column's slices draw their own pins, and the metal
            # of both stays in OBS.
            pin_shapes = own_shapes(self.layout, self.cell, f"{metal}.pin").merged()
            texts = (labels(self.layout, self.cell, f"{metal}.pin")
                     + labels(self.layout, self.cell, f"{metal}.text"))

            # name every pin shape by the labels lying on it
            for polygon in pin_shapes.each():
                box = polygon.bbox()
                on_shape = sorted({text.string for text in texts
                                   if polygon.inside(db.Point(text.x, text.y))})
                if not on_shape:
                    raise LefError(f"{metal}.pin shape at {self.where(box)} carries no label")
                if len(on_shape) > 1:
                    raise LefError(f"{metal}.pin shape at {self.where(box)} carries the labels "
                                   f"{' and '.join(on_shape)}")
                name = on_shape[0]
                if name not in names:
                    raise LefError(f"{metal}.pin shape at {self.where(box)} is labelled {name}, "
                                   f"which is no port of cell.toml")
                if not (db.Region(polygon) - drawing).is_empty():
                    raise LefError(f"{metal}.pin shape of {name} at {self.where(box)} is not "
                                   f"covered by {metal} drawing")
                found[name].setdefault(metal, db.Region()).insert(polygon)

            obstructions[metal] = self.pieces(metal, drawing - pin_shapes)

        # check that every port has a pin shape on its own layer
        for port in self.ports:
            if port.layer not in found[port.name]:
                raise LefError(f"port {port.name} has no {port.layer}.pin shape labelled "
                               f"{port.name}")

        pins = {name: {metal: self.pieces(metal, region.merged())
                       for metal, region in by_layer.items()}
                for name, by_layer in found.items()}
        return pins, obstructions

    def geometry(self, lines, by_layer, indent):
        for metal in METALS:
            if not by_layer.get(metal):
                continue
            lines.append(f"{indent}LAYER {metal} ;")
            for kind, values in by_layer[metal]:
                lines.append(f"{indent}  {kind} {' '.join(self.um(v) for v in values)} ;")

    def text(self):
        self.check_upper_metals()
        box = self.boundary()
        pins, obstructions = self.pins()
        name = self.cell.name

        lines = [
            "VERSION 5.8 ;",
            'BUSBITCHARS "[]" ;',
            'DIVIDERCHAR "/" ;',
            "",
            f"MACRO {name}",
            "  CLASS BLOCK ;",
            f"  FOREIGN {name} 0 0 ;",
            "  ORIGIN 0 0 ;",
            f"  SIZE {self.um(box.width())} BY {self.um(box.height())} ;",
            "  SYMMETRY X Y ;",
        ]
        for port in self.ports:
            lines += [
                f"  PIN {port.name}",
                f"    DIRECTION {LEF_DIRECTION[port.direction]} ;",
                f"    USE {LEF_USE[port.use]} ;",
                "    PORT",
            ]
            self.geometry(lines, pins[port.name], "      ")
            lines += ["    END", f"  END {port.name}"]
        if any(obstructions.values()):
            lines.append("  OBS")
            self.geometry(lines, obstructions, "    ")
            lines.append("  END")
        lines += [f"END {name}", "", "END LIBRARY", ""]

        counts = (len(pins), sum(len(pieces) for pieces in obstructions.values()))
        return "\n".join(lines), counts


def write(cell_name, gds, cell_toml, out):
    ports = read_ports(cell_toml, cell_name)
    grid_um = template.load().grid_um
    layout, cell = read_layout(gds, cell_name)
    text, counts = Writer(layout, cell, ports, grid_um).text()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belas.lef",
                                     description="Write the block LEF of a cell from its GDS.")
    parser.add_argument("cell", help="cell name, also the top cell of the GDS")
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--cell-toml", type=Path, help="default cells/CELL/cell.toml")
    parser.add_argument("--out", type=Path, help="default build/lef/CELL.lef")
    args = parser.parse_args(argv)

    gds = args.gds or ROOT / "build" / "gds" / f"{args.cell}.gds"
    cell_toml = args.cell_toml or ROOT / "cells" / args.cell / "cell.toml"
    out = args.out or ROOT / "build" / "lef" / f"{args.cell}.lef"
    try:
        pins, obstructions = write(args.cell, gds, cell_toml, out)
    except (LefError, kit.KitError, template.TemplateError) as error:
        print(f"lef: {args.cell}: {error}", file=sys.stderr)
        return 1
    print(f"lef: {args.cell}: {pins} pins, {obstructions} OBS shapes, wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
