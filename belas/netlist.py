"""Schematic netlisting with xschem."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT
from belas.cell import CellError, load as load_cell
from belas.kit import KitError, pdk_root

OUT_DIR = ROOT / "build" / "netlist"
CELLS_DIR = ROOT / "cells"
KIT_DEVICE_LIBRARY = "sg13g2_pr/"
TIMEOUT_S = 120


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class Flavour:
    name: str
    suffix: str
    tcl: str
    device_prefix: str


# Only the last --tcl option reaches xschem, so each flavour passes one combined string.
SIMULATION = Flavour("simulation", ".spice", "set undo_type memory; set top_is_subckt 1", "")
LVS = Flavour("lvs", ".lvs.spice",
              "set undo_type memory; set top_is_subckt 1; set lvs_netlist 1", "M")
FLAVOURS = (SIMULATION, LVS)


def xschemrc():
    path = pdk_root() / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise KitError(f"kit: xschemrc {path} not found")
    return path


def schematic_devices(schematic):
    """Instances of the kit's primitive library (sg13g2_pr) in the schematic."""
    pattern = re.compile(r"^C \{" + re.escape(KIT_DEVICE_LIBRARY))
    try:
        text = schematic.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"netlist: {schematic}: {error}") from None
    return sum(1 for line in text.splitlines() if pattern.match(line))


def subcircuit(text, cell):
    """Ports and element lines of `.subckt cell`, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())

    ports, elements, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
        elif inside and keyword == ".ends":
            return ports, elements
        elif inside and not line.startswith(("*", ".")):
            elements.append(line)
    if ports is not None:
        raise NetlistError(f"netlist: .subckt {cell} has no .ends")
    return None, []


def describe(cell_toml):
    try:
        return load_cell(cell_toml)
    except CellError as error:
        raise NetlistError(f"netlist: {error}") from None


def check(path, cell, flavour, devices, ports):
    if not path.is_file() or path.stat().st_size == 0:
        raise NetlistError(f"netlist: xschem wrote no {flavour.name} netlist {path.name}")
    found_ports, elements = subcircuit(path.read_text(encoding="utf-8"), cell)
    if found_ports is None:
        raise NetlistError(f"netlist: {path.name} holds no .subckt {cell}")
    if found_ports != ports:
        raise NetlistError(f"netlist: {path.name} has ports {' '.join(found_ports)}, "
                           f"cell.toml has {' '.join(map(str, ports))}")
    counted = [line for line in elements if line.upper().startswith(flavour.device_prefix)]
    if len(counted) < devices:
        kind = f"{flavour.device_prefix} lines" if flavour.device_prefix else "element lines"
        raise NetlistError(f"netlist: {path.name} has {len(counted)} {kind}, "
                           f"the schematic has {devices} kit devices")
    return len(counted)


def run_xschem(schematic, out_dir, name, flavour, rcfile):
    log = out_dir / "xschem.log"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", flavour.tcl, "-o", str(out_dir), "-N", name, "-l", str(log),
               str(schematic)]

    # The kit's xschemrc sources files under $PDK_ROOT/$PDK, and a shell set up for another
    # kit stops it half way without an exit code, so PDK is pinned to this kit.
    environment = dict(os.environ, PDK=pdk_root().name)
    # let a schematic place other cells' symbols as CELL/CELL.sym
    environment["XSCHEM_USER_LIBRARY_PATH"] = str(schematic.parent.parent)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S,
                                env=environment, cwd=out_dir)
    except FileNotFoundError:
        raise NetlistError("netlist: xschem not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise NetlistError(f"netlist: xschem timed out after {TIMEOUT_S} s "
                           f"on {schematic.name}") from None

    # read xschem's own log, which holds what the exit code leaves out
    text = log.read_text(encoding="utf-8", errors="replace") if log.is_file() else ""
    lines = [line.strip() for line in text.splitlines() + result.stderr.splitlines()]
    context = f"on {schematic.name} ({flavour.name})"
    for marker, problem in (("Tcl_AppInit() error", "could not load the kit's xschemrc"),
                            ("Symbol not found", "is missing a symbol")):
        found = [index for index, line in enumerate(lines) if marker in line]
        if found:
            detail = " ".join(lines[found[0]:found[0] + 2])
            raise NetlistError(f"netlist: xschem {problem} {context}: {detail}")
    if result.returncode != 0:
        errors = [line for line in lines if line.startswith("Error")] or lines[-1:]
        reason = errors[0] if errors else "no message"
        raise NetlistError(f"netlist: xschem exited {result.returncode} {context}: {reason}")


def write_netlists(cell, out_dir=OUT_DIR, cells_dir=CELLS_DIR):
    """Write CELL.spice and CELL.lvs.spice into out_dir and return their paths."""
    schematic = Path(cells_dir) / cell / f"{cell}.sch"
    if not schematic.is_file():
        raise NetlistError(f"netlist: schematic {schematic} not found")
    devices = schematic_devices(schematic)
    described = describe(schematic.parent / "cell.toml")
    if devices == 0 and described.logic:
        raise NetlistError(f"netlist: {schematic.name} places no {KIT_DEVICE_LIBRARY} devices")
    if devices and not described.logic:
        raise NetlistError(f"netlist: {schematic.name} places {devices} {KIT_DEVICE_LIBRARY} devices, "
                           f"but a {described.kind} slice holds none")
    ports = [port.name for port in described.ports]
    rcfile = xschemrc()

    # give xschem a settings folder, as it expects one in a fresh HOME
    home = os.environ.get("HOME")
    if not home:
        raise NetlistError("netlist: HOME is not set")
    Path(home, ".xschem").mkdir(parents=True, exist_ok=True)

    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for flavour in FLAVOURS:
        name = f"{cell}{flavour.suffix}"
        # Netlist into a private folder, so a failed run never leaves an older file in place.
        scratch = Path(tempfile.mkdtemp(prefix=f".{name}.", dir=out_dir))
        try:
            run_xschem(schematic, scratch, name, flavour, rcfile)
            count = check(scratch / name, cell, flavour, devices, ports)
            os.replace(scratch / name, out_dir / name)
        finally:
            shutil.rmtree(scratch, ignore_errors=True)
        print(f"netlist: {cell} {flavour.name} netlist {out_dir / name} ({count} devices)")
        written.append(out_dir / name)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belas.netlist",
                                     description="Netlist cell schematics with xschem.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out-dir", type=Path, default=OUT_DIR)
    parser.add_argument("--cells-dir", type=Path, default=CELLS_DIR)
    args = parser.parse_args(argv)

    failed = 0
    for cell in args.cells:
        try:
            write_netlists(cell, args.out_dir, args.cells_dir)
        except (NetlistError, KitError) as error:
            print(f"FAIL {cell}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
