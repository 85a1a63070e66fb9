"""ngspice runs on the kit's models"""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from belas.kit import pdk_root

ROOT = Path(__file__).resolve().parent.parent
LIMITS = (ROOT / "signoff" / "belas.limits.toml", ROOT / "signoff" / "belas_corners.limits.toml")
EXTRACTED = ROOT / "build" / "extracted"
OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed!?\s*$", re.IGNORECASE)


class SimError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(paths=LIMITS):
    """Corners of the signoff limits files, by name; a name defined in two files must agree."""
    table, source = {}, {}
    for path in paths:
        for corner in _read_corners(path):
            if corner.name in table and table[corner.name] != corner:
                raise SimError(f"corners: {corner.name} differs between {source[corner.name]} and {path}")
            table[corner.name] = corner
            source.setdefault(corner.name, path)
    return table


def corner(name, paths=LIMITS):
    table = corners(paths)
    if name not in table:
        raise SimError(f"corners: no corner {name} in {' or '.join(str(path) for path in paths)}")
    return table[name]


def _read_corners(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"corners: cannot read {path}: {error}") from None
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise SimError(f"corners: garbled corner in {path}: {error!r}") from None
    if not found:
        raise SimError(f"corners: no corner in {path}")
    return found


def header(corner):
    """Model and condition lines of a corner, in the form that signoff writes them."""
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    diode = {"tt": "tt", "ss": "ss", "ff": "ff"}.get(corner.process, "tt")
    return "\n".join([
        f"* {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ])


def spiceinit():
    osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in OSDI:
        path = osdi / f"{model}.osdi"
        if not path.is_file():
            raise SimError(f"ngspice: OSDI model {path} not found")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Signoff:
    corner: str
    header: str
    vdd: float
    netlist: Path
    folder: Path


def from_signoff(environment):
    """The corner, header, supply, netlist and run folder that signoff gives a bench command."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise SimError(f"{', '.join(missing)} not set by signoff")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        header = Path(environment["SIGNOFF_HEADER"]).read_text()
    except (ValueError, OSError) as error:
        raise SimError(f"cannot read the signoff conditions: {error}") from None
    return Signoff(environment["SIGNOFF_CORNER"], header, vdd, Path(environment["SIGNOFF_NETLIST"]),
                   Path(environment["SIGNOFF_DIR"]))


def netlist(cell, folder=EXTRACTED):
    """The extracted netlist of a cell, as signoff extract wrote it."""
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise SimError(f"netlist: {path} not found (run signoff extract)")
    return path


def parse(text, expected=()):
    """Figures printed as 'name = number'; every expected name must be there."""
    values, failed = {}, set()
    for line in text.splitlines():
        match = FAILED_MEASURE.match(line)
        if match:
            failed.add(match.group(1).lower())
            continue
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    for name in expected:
        key = name.lower()
        if key in failed:
            raise SimError(f"ngspice: measure {name} failed")
        if key not in values:
            raise SimError(f"ngspice: no value for measure {name}")
    return values


def run(deck, folder, expected=(), name="run"):
    """Run one deck in batch mode in its own folder and return its figures.

    A measure that fails is left out of the figures, and fails the run only if it is expected.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SimError("ngspice: not found") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    complaint = next((line.strip() for line in output.splitlines() if _complains(line)), None)
    if result.returncode != 0:
        said = f" ({complaint})" if complaint else ""
        raise SimError(f"ngspice: {folder / name}.sp exited {result.returncode}; see {name}.log{said}")
    if complaint:
        raise SimError(f"ngspice: {folder / name}.sp: {complaint}")
    return parse(output, expected)


def _complains(line):
    lowered = line.lower()
    if "measure" in lowered or "meas " in lowered:
        return False
    return ("error" in lowered and "warning" not in lowered) or "timestep too small" in lowered \
        or "doanalyses" in lowered
