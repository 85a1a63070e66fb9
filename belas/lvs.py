"""KLayout LVS with the kit's deck."""

import argparse
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from belas import ROOT, cell as cells
from belas import kit
from belas.kit import KitError, klayout_tech

GDS_DIR = ROOT / "build" / "gds"
NETLIST_DIR = ROOT / "build" / "netlist"
RUN_BASE = ROOT / "build" / "lvs"
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
MATCHED = {str(db.NetlistCrossReference.Match), str(db.NetlistCrossReference.MatchWithWarning)}
TIMEOUT_S = 900


class LvsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Report:
    cell: str
    verdict: bool
    status: str
    layout_devices: int
    schematic_devices: int


def run_script():
    path = klayout_tech() / "tech" / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise KitError(f"kit: LVS runner {path} not found")
    return path


def logic(cell):
    """Whether cell.toml gives the cell devices; a cell that it does not describe is taken to have them."""
    path = cells.path_of(cell)
    if not path.is_file():
        return True
    try:
        return cells.load(path, cell).logic
    except cells.CellError as error:
        raise LvsError(str(error)) from None


def netlist_devices(path, cell):
    """Devices under .subckt cell in a SPICE file, through the subcircuits it defines."""
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LvsError(f"netlist {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LvsError(f"netlist {path}: {error}") from None

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    circuits, current = {}, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = circuits.setdefault(words[1].lower(), {"devices": 0, "calls": []})
        elif keyword == ".ends":
            current = None
        elif keyword.startswith(".") or current is None:
            continue
        elif keyword[0] == "m":
            current["devices"] += 1
        elif keyword[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise LvsError(f"{path.name} line {number}: cannot read {line.strip()!r}")
            current["calls"].append(positional[-1].lower())
        else:
            raise LvsError(f"{path.name} line {number}: element {words[0]} is no MOS device "
                           "or subcircuit call")

    def count(name, trail):
        if name not in circuits:
            caller = trail[-1] if trail else path.name
            raise LvsError(f"{path.name}: {caller} calls {name}, which the file does not define "
                           "(kit devices must be M lines, so use the LVS netlist)")
        if name in trail:
            raise LvsError(f"{path.name}: subcircuit {name} calls itself")
        entry = circuits[name]
        return entry["devices"] + sum(count(call, trail + [name]) for call in entry["calls"])

    if cell.lower() not in circuits:
        raise LvsError(f"{path.name} holds no .subckt {cell}")
    return count(cell.lower(), [])


def circuit_devices(circuit):
    return (sum(1 for _ in circuit.each_device())
            + sum(circuit_devices(call.circuit_ref()) for call in circuit.each_subcircuit()))


def read_report(run_dir, cell):
    """Kit verdict and device counts of a finished run folder."""
    run_dir = Path(run_dir)
    databases = sorted(run_dir.glob("*.lvsdb"))
    if len(databases) != 1:
        raise LvsError(f"{run_dir} holds {len(databases)} .lvsdb files, expected one")
    database = databases[0]
    log = database.with_suffix(".log")

    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(database))
    except RuntimeError as error:
        first = str(error).splitlines()[0] if str(error) else "read error"
        raise LvsError(f"cannot read {database.name}: {first}") from None
    xref = lvs.xref()
    if xref is None or lvs.reference is None:
        raise LvsError(f"{database.name} holds no layout-to-schematic comparison")

    pair = next((pair for pair in xref.each_circuit_pair()
                 if pair.first() is not None and pair.first().name == cell), None)
    if pair is None:
        raise LvsError(f"{database.name} has no layout circuit {cell}")
    if pair.second() is None or pair.second().name.lower() != cell.lower():
        raise LvsError(f"{database.name}: layout circuit {cell} is paired with no schematic "
                       f"circuit of that name")
    status = str(pair.status())

    try:
        lines = log.read_text(encoding="utf-8", errors="replace").splitlines()
    except FileNotFoundError:
        raise LvsError(f"run log {log} not found") from None
    matched = any(line.rstrip().endswith(MATCH) for line in lines)
    mismatched = any(line.rstrip().endswith(MISMATCH) for line in lines)
    if matched == mismatched:
        raise LvsError(f"{log.name} lacks the kit's match verdict")

    return Report(cell=cell, verdict=matched, status=status,
                  layout_devices=circuit_devices(pair.first()),
                  schematic_devices=circuit_devices(pair.second()))


def judge(report, netlist_count):
    """Reason for failure, or None when the run is clean."""
    if not report.verdict and report.status in MATCHED:
        return ("the kit's LVS reports that the netlists do not match, and as the circuits "
                "compare, a top-level port label is missing or misplaced")
    if not report.verdict:
        return "the kit's LVS reports that the netlists do not match"
    if report.status not in MATCHED:
        return f"circuit {report.cell} compares as {report.status}"
    if report.schematic_devices != netlist_count:
        return (f"the kit read {report.schematic_devices} devices from the netlist, "
                f"which holds {netlist_count}")
    if report.layout_devices != netlist_count:
        return (f"the layout has {report.layout_devices} devices, "
                f"the schematic {netlist_count}")
    return None


def new_run_dir(cell, run_dir):
    if run_dir is not None:
        run_dir = Path(run_dir)
        if run_dir.exists() and any(run_dir.iterdir()):
            raise LvsError(f"run folder {run_dir} is not empty")
        run_dir.mkdir(parents=True, exist_ok=True)
        return run_dir
    base = RUN_BASE / cell
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=time.strftime("run-%Y%m%d-%H%M%S-"), dir=base))


def check_layout(gds, cell):
    if not gds.is_file():
        raise LvsError(f"GDS {gds} not found")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LvsError(f"cannot read GDS {gds}: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(cell):
        raise LvsError(f"GDS {gds} has no cell {cell}")


METAL_STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")


def schematic_ports(path, cell):
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise LvsError(f"{Path(path).name} holds no .subckt {cell}")


def metal_nets(gds, cell):
    """{label: set of metal net ids} of a layout, through Metal1 to Metal4 and their vias."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in METAL_STACK:
        index = layout.find_layer(db.LayerInfo(*kit.layer(name)))
        regions[name] = extractor.make_layer(index if index is not None else layout.layer(), name)
    for lower, upper in zip(METAL_STACK, METAL_STACK[1:]):
        extractor.connect(regions[lower], regions[upper])
    for name in METAL_STACK:
        extractor.connect(regions[name])
    extractor.extract_netlist()

    found = {}
    for metal in METAL_STACK[::2]:
        index = layout.find_layer(db.LayerInfo(*kit.layer(f"{metal}.text")))
        if index is None:
            continue
        for label in db.Texts(top.begin_shapes_rec(index)).each():
            net = extractor.probe_net(regions[metal], db.Point(label.x, label.y))
            found.setdefault(label.string, set()).add(net.cluster_id if net else None)
    return found


def metal_check(cell, gds, netlist):
    """Each port of the schematic on one labelled metal net of its own."""
    ports = schematic_ports(netlist, cell)
    found = metal_nets(gds, cell)
    for port in ports:
        nets = found.get(port, set())
        if not nets:
            raise LvsError(f"port {port} of the schematic has no label on metal in {gds.name}")
        if None in nets:
            raise LvsError(f"a label {port} lies on no metal in {gds.name}")
        if len(nets) > 1:
            raise LvsError(f"port {port} lies on {len(nets)} separate metal nets in {gds.name}")
    owners = {}
    for port in ports:
        net = next(iter(found[port]))
        if net in owners:
            raise LvsError(f"ports {owners[net]} and {port} lie on one metal net in {gds.name}")
        owners[net] = port
    print(f"lvs: {cell} metal nets match the schematic's {len(ports)} ports")
    return Report(cell, True, "metal", 0, 0)


def run(cell, gds=None, netlist=None, run_dir=None):
    """Run the kit's LVS of one cell and return its report, raising LvsError on failure."""
    gds = Path(gds) if gds else GDS_DIR / f"{cell}.gds"
    netlist = Path(netlist) if netlist else NETLIST_DIR / f"{cell}.lvs.spice"
    script = run_script()
    if shutil.which("klayout") is None:
        raise LvsError("klayout not found on PATH, which the kit's runner calls")

    # check both inputs before starting KLayout
    check_layout(gds, cell)
    print(f"lvs: {cell} layout {gds}")
    expected = netlist_devices(netlist, cell)
    print(f"lvs: {cell} schematic {netlist} ({expected} devices)")
    if expected == 0 and logic(cell):
        raise LvsError(f"{netlist.name} has no devices under .subckt {cell}")

    # The kit's deck purges every circuit without devices, pins and all, so a cell without devices
    # is compared on its metal instead.
    if expected == 0:
        print(f"lvs: {cell} holds no devices, which the kit's deck purges; comparing its metal nets")
        return metal_check(cell, gds, netlist)

    # run the kit's deck in a folder of its own
    run_dir = new_run_dir(cell, run_dir)
    command = [sys.executable, str(script), f"--layout={gds.resolve()}",
               f"--netlist={netlist.resolve()}", f"--topcell={cell}",
               f"--run_dir={run_dir.resolve()}", "--run_mode=deep"]
    transcript = run_dir / "run_lvs.out"
    print(f"lvs: {cell} running the kit's run_lvs.py in {run_dir}")
    start = time.monotonic()
    try:
        with transcript.open("w", encoding="utf-8") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    cwd=run_dir, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LvsError(f"run_lvs.py timed out after {TIMEOUT_S} s (see {transcript})") from None
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        raise LvsError(f"run_lvs.py exited {result.returncode} after {elapsed:.1f} s "
                       f"(see {transcript})")
    print(f"lvs: {cell} run finished in {elapsed:.1f} s")

    # judge from the files the run wrote
    report = read_report(run_dir, cell)
    print(f"lvs: {cell} kit verdict {'match' if report.verdict else 'no match'}, "
          f"circuit {report.status}, layout {report.layout_devices} devices, "
          f"schematic {report.schematic_devices} as read by the kit")
    reason = judge(report, expected)
    if reason:
        raise LvsError(f"{reason} (see {run_dir})")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belas.lvs",
                                     description="Run the kit's KLayout LVS on one cell.")
    parser.add_argument("cell", metavar="CELL")
    parser.add_argument("--gds", type=Path, help="layout, build/gds/CELL.gds by default")
    parser.add_argument("--netlist", type=Path,
                        help="schematic netlist, build/netlist/CELL.lvs.spice by default")
    parser.add_argument("--run-dir", type=Path,
                        help="empty run folder, a new one under build/lvs/CELL/ by default")
    args = parser.parse_args(argv)

    try:
        report = run(args.cell, args.gds, args.netlist, args.run_dir)
    except (LvsError, KitError) as error:
        print(f"FAIL {args.cell}: {error}", file=sys.stderr)
        return 1
    print(f"lvs: {args.cell} clean, {report.layout_devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
