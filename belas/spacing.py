"""Sensitive-pair spacing check."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from belas import ROOT, kit
from belas.kit import KitError
from belas.lvs import MATCHED

GDS_DIR = ROOT / "build" / "gds"
LVS_DIR = ROOT / "build" / "lvs"
CELLS_DIR = ROOT / "cells"
SPEC = ROOT / "spec" / "belas.md"
SECTION = "### Sensitive-pair spacing"
RULE = re.compile(r"must lie at least ([0-9]+(?:\.[0-9]+)?) um apart, edge to edge")
DIFFUSION_TERMINALS = ("S", "D")


class SpacingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    first: str
    second: str
    distance_um: float
    passed: bool

    @property
    def name(self):
        return f"{self.first}/{self.second}"


def limit_um(spec=SPEC):
    """Least S/D spacing of a sensitive pair, from the specification's own section."""
    spec = Path(spec)
    try:
        text = spec.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SpacingError(f"specification {spec} not found") from None
    lines = text.splitlines()
    if SECTION not in lines:
        raise SpacingError(f"{spec.name} has no section {SECTION[4:]!r}")
    body = []
    for line in lines[lines.index(SECTION) + 1:]:
        if line.startswith("#"):
            break
        body.append(line)
    found = RULE.findall(" ".join(" ".join(body).split()))
    if len(found) != 1:
        raise SpacingError(f"{spec.name}, section {SECTION[4:]!r}, states the least spacing "
                           f"{len(found)} times, expected once")
    return float(found[0])


def read_pairs(path, cell=None):
    """[(node, node)] of a pairs.toml, refusing anything else."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SpacingError(f"pair list {path} not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpacingError(f"{path.name}: cannot read it: {error}") from None

    named = table.get("cell")
    if cell is not None and named is not None and named != cell:
        raise SpacingError(f"{path.name} holds the pairs of {named}, not of {cell}")

    entries = table.get("pair")
    if entries is None:
        raise SpacingError(f"{path.name} lists no [[pair]]")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpacingError(f"{path.name}: pair must be an array of tables ([[pair]])")
    if not entries:
        raise SpacingError(f"{path.name} lists no [[pair]]")

    pairs, seen = [], set()
    for number, entry in enumerate(entries, 1):
        nodes = entry.get("nodes")
        if (not isinstance(nodes, list) or len(nodes) != 2
                or not all(isinstance(node, str) and node.strip() for node in nodes)):
            raise SpacingError(f"{path.name}: pair {number} needs nodes = [\"a\", \"b\"], "
                               f"found {nodes!r}")
        first, second = nodes
        key = frozenset(node.lower() for node in nodes)
        if len(key) == 1:
            raise SpacingError(f"{path.name}: pair {number} names {first} twice")
        if key in seen:
            raise SpacingError(f"{path.name}: pair {first}/{second} is listed twice")
        seen.add(key)
        pairs.append((first, second))
    return pairs


def latest_database(cell, base=LVS_DIR):
    """Cross-reference of the newest run that `make lvs-klayout` left for the cell."""
    databases = sorted(Path(base).glob(f"{cell}/run-*/{cell}.lvsdb"),
                       key=lambda path: (path.stat().st_mtime, path.parent.name))
    if not databases:
        raise SpacingError(f"no cross-reference {base}/{cell}/run-*/{cell}.lvsdb "
                           f"(run make lvs-klayout-{cell})")
    return databases[-1]


def read_layout(gds, cell):
    gds = Path(gds)
    if not gds.is_file():
        raise SpacingError(f"GDS {gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SpacingError(f"cannot read GDS {gds}: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(cell):
        raise SpacingError(f"GDS {gds} has no cell {cell}")
    return layout


def read_database(database, cell):
    """The kit's LVS database and its layout circuit of the cell, paired and matched."""
    database = Path(database)
    if not database.is_file():
        raise SpacingError(f"cross-reference {database} not found")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(database))
    except RuntimeError as error:
        first = str(error).splitlines()[0] if str(error) else "read error"
        raise SpacingError(f"cannot read {database.name}: {first}") from None
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        raise SpacingError(f"{database.name} holds no layout-to-schematic comparison")

    pair = next((pair for pair in xref.each_circuit_pair()
                 if pair.first() is not None and pair.first().name == cell), None)
    if pair is None:
        raise SpacingError(f"{database.name} has no layout circuit {cell}")
    if pair.second() is None or pair.second().name.lower() != cell.lower():
        raise SpacingError(f"{database.name}: layout circuit {cell} is paired with no "
                           f"schematic circuit of that name")
    if str(pair.status()) not in MATCHED:
        raise SpacingError(f"{database.name}: {cell} compares as {pair.status()}, so its net "
                           f"names cannot be trusted")

    # Nets that cross a cell boundary have no shapes of their own in the layout circuit.
    if any(True for _ in pair.first().each_subcircuit()):
        raise SpacingError(f"{database.name}: layout circuit {cell} holds subcircuits, and "
                           f"only flat cells are measured")
    return lvs, xref, pair


def layout_nets(xref, pair, nodes, source):
    """{node: layout net} for schematic node names, through the cross-reference."""
    by_name = {}
    for net_pair in xref.each_net_pair(pair):
        schematic = net_pair.second()
        if schematic is not None and schematic.name:
            by_name.setdefault(schematic.name.lower(), []).append(net_pair.first())
    nets = {}
    for node in nodes:
        found = by_name.get(node.lower(), [])
        if not found:
            raise SpacingError(f"{source}: the cross-reference holds no schematic net {node}")
        if len(found) > 1 or found[0] is None:
            raise SpacingError(f"{source}: schematic net {node} has "
                               f"{'no' if found[0] is None else len(found)} layout nets")
        nets[node] = found[0]
    return nets


def diffusion(lvs, net):
    """Merged S/D regions of every MOS terminal on a layout net."""
    region = db.Region()
    for ref in net.each_terminal():
        if not isinstance(ref.device().device_class(), db.DeviceClassMOS3Transistor):
            continue
        if ref.terminal_def().name not in DIFFUSION_TERMINALS:
            continue
        for shapes in lvs.shapes_of_terminal(ref).values():
            region += shapes
    return region.merged()


def check_on_activ(layout, cell, regions, gds, dbu):
    """Every measured shape on the GDS's Activ, or the database is of another layout."""
    if not math.isclose(layout.dbu, dbu):
        raise SpacingError(f"GDS {gds.name} has a database unit of {layout.dbu} um, "
                           f"the cross-reference {dbu} um")
    index = layout.find_layer(db.LayerInfo(*kit.layer("Activ")))
    activ = db.Region() if index is None else db.Region(layout.cell(cell).begin_shapes_rec(index))
    for node, region in regions.items():
        outside = region - activ
        if not outside.is_empty():
            box = outside.bbox()
            raise SpacingError(f"S/D of {node} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
                               f"lies off the Activ of {gds.name}, so the cross-reference is of "
                               f"another layout (run make lvs-klayout-{cell})")


# exact edge-to-edge distance on integer coordinates

def _cross(o, a, b):
    return (a.x - o.x) * (b.y - o.y) - (a.y - o.y) * (b.x - o.x)


def _on_segment(p, a, b):
    return min(a.x, b.x) <= p.x <= max(a.x, b.x) and min(a.y, b.y) <= p.y <= max(a.y, b.y)


def segments_meet(a, b, c, d):
    d1, d2, d3, d4 = _cross(c, d, a), _cross(c, d, b), _cross(a, b, c), _cross(a, b, d)
    if ((d1 > 0 > d2) or (d1 < 0 < d2)) and ((d3 > 0 > d4) or (d3 < 0 < d4)):
        return True
    return ((d1 == 0 and _on_segment(a, c, d)) or (d2 == 0 and _on_segment(b, c, d))
            or (d3 == 0 and _on_segment(c, a, b)) or (d4 == 0 and _on_segment(d, a, b)))


def point_segment_squared(p, a, b):
    """Squared distance from point p to segment ab, as an exact fraction."""
    abx, aby = b.x - a.x, b.y - a.y
    apx, apy = p.x - a.x, p.y - a.y
    length = abx * abx + aby * aby
    along = apx * abx + apy * aby
    if length == 0 or along <= 0:
        return Fraction(apx * apx + apy * apy)
    if along >= length:
        return Fraction((p.x - b.x) ** 2 + (p.y - b.y) ** 2)
    cross = apx * aby - apy * abx
    return Fraction(cross * cross, length)


def polygon_distance_squared(first, second):
    edges_first = [(edge.p1, edge.p2) for edge in first.each_edge()]
    edges_second = [(edge.p1, edge.p2) for edge in second.each_edge()]

    # overlap or containment counts as no distance at all
    if first.inside(edges_second[0][0]) or second.inside(edges_first[0][0]):
        return Fraction(0)
    best = None
    for a, b in edges_first:
        for c, d in edges_second:
            if segments_meet(a, b, c, d):
                return Fraction(0)
            near = min(point_segment_squared(a, c, d), point_segment_squared(b, c, d),
                       point_segment_squared(c, a, b), point_segment_squared(d, a, b))
            best = near if best is None else min(best, near)
    return best


def distance_squared(first, second):
    """Least squared edge-to-edge distance in database units between two regions."""
    best = None
    for polygon_first in first.each():
        for polygon_second in second.each():
            near = polygon_distance_squared(polygon_first, polygon_second)
            best = near if best is None else min(best, near)
    return best


def measure(cell, gds, database, pairs, limit, source="pairs"):
    """Result of every pair, in the order given."""
    layout = read_layout(gds, cell)
    lvs, xref, pair = read_database(database, cell)
    dbu = lvs.internal_layout().dbu
    if Path(gds).stat().st_mtime > Path(database).stat().st_mtime:
        raise SpacingError(f"GDS {Path(gds).name} is newer than {Path(database).name} "
                           f"(run make lvs-klayout-{cell})")

    nodes = list(dict.fromkeys(node for pair_nodes in pairs for node in pair_nodes))
    nets = layout_nets(xref, pair, nodes, source)
    regions = {node: diffusion(lvs, net) for node, net in nets.items()}
    for node, region in regions.items():
        if region.is_empty():
            raise SpacingError(f"node {node} has no source or drain diffusion in "
                               f"{Path(database).name}")
    check_on_activ(layout, cell, regions, Path(gds), dbu)

    # Compare squared whole database units, so that a pair exactly at the limit passes.
    steps = limit / dbu
    if not math.isclose(steps, round(steps), abs_tol=1e-6):
        raise SpacingError(f"limit {limit} um is off the {dbu} um database grid")
    bound = Fraction(round(steps)) ** 2

    results = []
    for first, second in pairs:
        squared = distance_squared(regions[first], regions[second])
        results.append(Result(first, second, math.sqrt(squared) * dbu, squared >= bound))
    return results


def check(cell, gds=None, database=None, pairs=None, spec=SPEC):
    """Print every pair of one cell and return whether all keep the limit."""
    gds = Path(gds) if gds else GDS_DIR / f"{cell}.gds"
    pairs_path = Path(pairs) if pairs else CELLS_DIR / cell / "pairs.toml"
    limit = limit_um(spec)
    listed = read_pairs(pairs_path, cell)
    if not gds.is_file():
        raise SpacingError(f"GDS {gds} not found")
    database = Path(database) if database else latest_database(cell)

    print(f"spacing: {cell} layout {gds}")
    print(f"spacing: {cell} cross-reference {database}")
    print(f"spacing: {cell} {len(listed)} sensitive pair{'' if len(listed) == 1 else 's'} "
          f"from {pairs_path}, least spacing {limit:.2f} um")
    results = measure(cell, gds, database, listed, limit, pairs_path.name)

    # report every pair, then the closest
    for result in results:
        verdict = "ok" if result.passed else "TOO CLOSE"
        print(f"spacing: {cell} pair {result.name} {result.distance_um:.3f} um {verdict}")
    closest = min(results, key=lambda result: result.distance_um)
    print(f"spacing: {cell} closest pair {closest.name} at {closest.distance_um:.3f} um")
    failed = [result for result in results if not result.passed]
    for result in failed:
        print(f"FAIL {cell}: pair {result.name} lies {result.distance_um:.3f} um apart, "
              f"closer than {limit:.2f} um", file=sys.stderr)
    return not failed


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m belas.spacing",
        description="Check that the S/D Activ of every sensitive pair keeps the least spacing.")
    parser.add_argument("cells", metavar="CELL", nargs="+")
    parser.add_argument("--gds", type=Path, help="layout, build/gds/CELL.gds by default")
    parser.add_argument("--lvsdb", type=Path,
                        help="cross-reference, the newest build/lvs/CELL/run-*/CELL.lvsdb "
                             "by default")
    parser.add_argument("--pairs", type=Path, help="pair list, cells/CELL/pairs.toml by default")
    parser.add_argument("--spec", type=Path, default=SPEC, help="default: spec/belas.md")
    args = parser.parse_args(argv)
    if len(args.cells) > 1 and (args.gds or args.lvsdb or args.pairs):
        parser.error("--gds, --lvsdb and --pairs name the files of one cell")

    status = 0
    for cell in args.cells:
        try:
            passed = check(cell, args.gds, args.lvsdb, args.pairs, args.spec)
        except (SpacingError, KitError) as error:
            print(f"FAIL {cell}: {error}", file=sys.stderr)
            passed = False
        if passed:
            print(f"spacing: {cell} clean")
        status |= not passed
    return status


if __name__ == "__main__":
    sys.exit(main())
