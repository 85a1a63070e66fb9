"""Cells that the benches run"""

import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from belas import ROOT, cell, spice
from belas.kit import KitError, pdk_root

CELLS = ROOT / "cells"
KINDS = ("flip-flop", "latch", "column")
BENCHES = ("dq", "power", "upset", "column")

# kind of cell.toml that each bench kind needs
LAYOUTS = {"flip-flop": "storage", "latch": "storage", "column": "column"}

SimError = spice.SimError


class BenchCellError(SimError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str


@dataclass(frozen=True)
class Benched:
    """A cell as the benches see it: its kind, its kit cell and, where hardened, its reference."""
    name: str
    kind: str
    beside: str
    ports: tuple
    benches: tuple = ()
    hardened: bool = False
    reference: str | None = None
    described: cell.Cell | None = None
    folder: Path = CELLS

    @property
    def own(self):
        return self.described is not None

    @property
    def latches(self):
        return self.described.latches if self.described else ()


# the kit's cells

def kit_cdl():
    try:
        return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
    except KitError as error:
        raise BenchCellError(str(error)) from None


@lru_cache(maxsize=None)
def kit_cells(path):
    """{cell: (Port, ...)} of the kit's CDL, in port order, with directions from *.PININFO."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BenchCellError(f"cannot read the kit's CDL: {error}") from None
    cells, current, directions = {}, None, {}

    def close():
        if current:
            name, ports = current
            cells[name] = tuple(Port(port, directions.get(port, "")) for port in ports)

    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) >= 2:
            close()
            current, directions = (words[1].lower(), [word.lower() for word in words[2:]]), {}
        elif words and words[0].startswith("+") and current and not directions:
            current[1].extend(word.lower() for word in line.strip()[1:].split())
        elif words and words[0].lower() == "*.pininfo" and current:
            for word in words[1:]:
                port, _, kind = word.rpartition(":")
                directions[port.lower()] = {"I": "input", "O": "output", "B": "inout"}.get(kind.upper(), "")
    close()
    if not cells:
        raise BenchCellError(f"the kit's CDL {path} defines no cell")
    return cells


def kit_ports(name):
    """Port names of a kit cell in the kit's order, or None for a name the kit lacks."""
    found = kit_cells(kit_cdl()).get(name.lower())
    return None if found is None else tuple(port.name for port in found)


# own cells

def is_own(name, folder=CELLS):
    return (Path(folder) / name / "cell.toml").is_file()


def load(name, folder=CELLS):
    """The bench view of cells/NAME/cell.toml, or of FOLDER/NAME/cell.toml."""
    path = Path(folder) / name / "cell.toml"
    try:
        described = cell.load(path, name)
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except cell.CellError as error:
        raise BenchCellError(f"{name}: {error}") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchCellError(f"{name}: {path}: {error}") from None

    entry = table.get("bench")
    if not isinstance(entry, dict):
        raise BenchCellError(f"{name}: {path} has no [bench] table, so no bench can run it")
    unknown = sorted(set(entry) - {"kind", "beside", "benches", "hardened", "reference"})
    if unknown:
        raise BenchCellError(f"{name}: [bench] has unknown keys {', '.join(unknown)}")

    kind = entry.get("kind")
    if kind not in KINDS:
        raise BenchCellError(f"{name}: [bench] kind = {kind!r} is a kind that no bench knows, not one of "
                             f"{', '.join(KINDS)}")
    if described.kind != LAYOUTS[kind]:
        raise BenchCellError(f"{name}: a {kind} bench cell must be of kind {LAYOUTS[kind]}, not {described.kind}")

    beside = entry.get("beside")
    if not isinstance(beside, str) or not beside:
        raise BenchCellError(f"{name}: [bench] names no kit cell beside it (beside = \"sg13g2_...\")")
    if kit_ports(beside) is None:
        raise BenchCellError(f"{name}: [bench] beside = {beside!r} names no cell of the kit's CDL")

    benches = entry.get("benches", [])
    if not isinstance(benches, list) or not all(isinstance(item, str) for item in benches):
        raise BenchCellError(f"{name}: [bench] benches must be a list of bench names")
    for item in benches:
        if item not in BENCHES:
            raise BenchCellError(f"{name}: [bench] benches names {item!r}, not one of {', '.join(BENCHES)}")

    hardened = entry.get("hardened", False)
    if not isinstance(hardened, bool):
        raise BenchCellError(f"{name}: [bench] hardened = {hardened!r} is not true or false")
    reference = entry.get("reference")
    if hardened:
        reference_of(name, reference, folder)
    elif reference is not None:
        raise BenchCellError(f"{name}: only a hardened cell names an unhardened reference, and "
                             f"{name} is not marked hardened")

    ports = tuple(port.name for port in described.ports)
    return Benched(name, kind, beside, ports, tuple(benches), hardened, reference, described, Path(folder))


def reference_of(name, reference, folder):
    """Refuse a hardened cell's reference unless it is another own cell that is not hardened."""
    if not isinstance(reference, str) or not reference:
        raise BenchCellError(f"{name}: a hardened cell names its unhardened reference in [bench] "
                             f"(reference = \"belas_tgff_1\")")
    if reference == name:
        raise BenchCellError(f"{name}: names itself as its unhardened reference")
    if not (is_own(reference, folder) or is_own(reference)):
        if kit_ports(reference) is not None:
            raise BenchCellError(f"{name}: reference = {reference!r} is a kit cell; the reference is an own "
                                 f"unhardened cell, and the kit cell goes in beside")
        raise BenchCellError(f"{name}: reference = {reference!r} has no cell.toml")
    found = load(reference, folder if is_own(reference, folder) else CELLS)
    if found.hardened:
        raise BenchCellError(f"{name}: reference {reference} is itself hardened")
    return found


def kit(name, kind):
    """A kit cell run alone, with the bench kind that the caller gives."""
    ports = kit_ports(name)
    if ports is None:
        raise BenchCellError(f"{name} is no cell of the kit's CDL")
    if kind not in ("flip-flop", "latch"):
        raise BenchCellError(f"{name}: a kit cell runs alone as a flip-flop or a latch, not as {kind!r}")
    return Benched(name, kind, name, ports)


def marked(bench, folder=CELLS):
    """Every cell whose [bench] benches names the bench, in name order."""
    found = []
    for path in sorted(Path(folder).glob("*/cell.toml")):
        try:
            table = tomllib.loads(path.read_text(encoding="utf-8"))
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise BenchCellError(f"{path}: {error}") from None
        if bench in table.get("bench", {}).get("benches", []):
            found.append(load(path.parent.name, folder))
    return found


def select(bench, name=None, kind=None, folder=CELLS):
    """The cells of a bench run: the one named, a kit cell of the kind given, or every marked cell."""
    if name is None:
        if kind:
            raise BenchCellError("--kind goes with a kit cell named by --cell")
        found = marked(bench, folder)
        if not found:
            raise BenchCellError(f"no cell.toml under {folder} marks a cell for the {bench} bench")
        return found
    if is_own(name, folder):
        if kind:
            raise BenchCellError(f"{name}: an own cell takes its kind from its cell.toml, not from --kind")
        return [load(name, folder)]
    if kit_ports(name) is not None:
        if not kind:
            raise BenchCellError(f"{name}: a kit cell runs alone with --kind flip-flop or --kind latch")
        return [kit(name, kind)]
    raise BenchCellError(f"{name} is neither an own cell under {folder} nor a cell of the kit's CDL")
