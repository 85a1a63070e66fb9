"""Cell description reader (cells/CELL/cell.toml)."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT

METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground")
LEVELS = ("high", "low")
KINDS = ("storage", "driver", "tap", "endcap", "column")


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str
    layer: str


@dataclass(frozen=True)
class Latch:
    name: str
    holds: str
    output: str
    nodes: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    width_sites: int
    ports: tuple
    storage: tuple
    latches: tuple = ()
    kind: str = "storage"
    height_pitches: int = 1
    slices: tuple = ()

    @property
    def logic(self):
        """Whether the cell holds devices, which end-cap and tap slices do not."""
        return self.kind not in ("tap", "endcap")


def path_of(name):
    return ROOT / "cells" / name / "cell.toml"


def _ports(path, entries):
    if not isinstance(entries, list) or not entries:
        raise CellError(f"{path}: no [[port]] entries")
    ports = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise CellError(f"{path}: port {number} is not a table")
        name = entry.get("name")
        if (not isinstance(name, str) or not name
                or any(character.isspace() or character in ';#"' for character in name)):
            raise CellError(f"{path}: port {number} has no usable name ({name!r})")
        direction = entry.get("direction")
        if not isinstance(direction, str) or direction not in DIRECTIONS:
            raise CellError(f"{path}: port {name} has direction {direction!r}, "
                            f"not one of {', '.join(DIRECTIONS)}")
        use = entry.get("use", "signal")
        if not isinstance(use, str) or use not in USES:
            raise CellError(f"{path}: port {name} has use {use!r}, not one of {', '.join(USES)}")
        layer = entry.get("layer")
        if not isinstance(layer, str) or layer not in METALS:
            raise CellError(f"{path}: port {name} has layer {layer!r}, not one of "
                            f"{', '.join(METALS)}")
        if any(port.name == name for port in ports):
            raise CellError(f"{path}: port {name} is listed twice")
        ports.append(Port(name, direction, use, layer))
    return tuple(ports)


def load(path, cell_name=None):
    """Read and check a cell.toml; cell_name, when given, must be the one it names."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise CellError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from None

    name = table.get("name")
    if cell_name is not None and name != cell_name:
        raise CellError(f"{path} names cell {name!r}, not {cell_name}")
    width = table.get("width_sites")
    if isinstance(width, bool) or not isinstance(width, int) or width <= 0:
        raise CellError(f"{path}: width_sites = {width!r} is not a whole number of sites")
    storage = table.get("storage", {}).get("nodes", [])
    if not isinstance(storage, list) or not all(isinstance(node, str) for node in storage):
        raise CellError(f"{path}: [storage] nodes must be a list of net names")
    kind = table.get("kind", "storage")
    if kind not in KINDS:
        raise CellError(f"{path}: kind = {kind!r} is not one of {', '.join(KINDS)}")

    # An end-cap takes its height from the template and a column from its slices; every other
    # slice is a whole number of pitches.
    free = kind in ("endcap", "column")
    height = table.get("height_pitches", 0 if free else 1)
    if free:
        if height != 0:
            raise CellError(f"{path}: a {kind} takes no height_pitches")
    elif isinstance(height, bool) or not isinstance(height, int) or height <= 0:
        raise CellError(f"{path}: height_pitches = {height!r} is not a whole number of pitches")
    slices = table.get("slices", [])
    if kind == "column" and (not isinstance(slices, list) or not slices
                             or not all(isinstance(name, str) and name for name in slices)):
        raise CellError(f"{path}: a column lists its slices, bottom to top, in slices")
    if kind != "column" and slices:
        raise CellError(f"{path}: only a column lists slices")
    ports = _ports(path, table.get("port"))
    return Cell(name, width, ports, tuple(storage), latches(path, table.get("latch", []), storage, ports),
                kind, height, tuple(slices))


def height_um(described, template):
    """Height of a cell's boundary: its pitches, the template's end-cap, or a column's slices."""
    if described.kind == "endcap":
        return template.endcap_um
    if described.kind == "column":
        return round(sum(height_um(load(path_of(name), name), template) for name in described.slices), 6)
    return round(described.height_pitches * template.pitch_um, 6)


def latches(path, entries, storage, ports):
    """Latches of [[latch]]: each holds while its clock is high or low, and every storage node is in one."""
    if not isinstance(entries, list):
        raise CellError(f"{path}: [[latch]] must be a list of tables")
    found, owner = [], {}
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            raise CellError(f"{path}: latch {number} is not a table")
        name, holds, output, nodes = (entry.get(key) for key in ("name", "holds", "output", "nodes"))
        if not isinstance(name, str) or not name:
            raise CellError(f"{path}: latch {number} has no name")
        if holds not in LEVELS:
            raise CellError(f"{path}: latch {name} holds while the clock is {holds!r}, not high or low")
        if not isinstance(nodes, list) or not nodes or not all(isinstance(node, str) for node in nodes):
            raise CellError(f"{path}: latch {name} lists no nodes")
        for node in nodes:
            if node not in storage:
                raise CellError(f"{path}: node {node} of latch {name} is not a storage node")
            if node in owner:
                raise CellError(f"{path}: node {node} is in latches {owner[node]} and {name}")
            owner[node] = name
        if not isinstance(output, str) or (output not in storage and all(port.name != output for port in ports)):
            raise CellError(f"{path}: latch {name} has output {output!r}, neither a storage node nor a port")
        found.append(Latch(name, holds, output, tuple(nodes)))
    if found and set(owner) != set(storage):
        missing = [node for node in storage if node not in owner]
        raise CellError(f"{path}: storage nodes {', '.join(missing)} are in no latch")
    return tuple(found)
