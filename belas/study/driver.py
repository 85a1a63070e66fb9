"""Sizing sweep of belas_clkdrv_20"""

import argparse
import datetime
import hashlib
import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT, cell as cells, corners as corner_list, report, spice, tiler
from belas import template as slice_template
from belas.bench import column

DRIVER = "belas_clkdrv_20"
COLUMN = "belas_col8_tgff"
STUDY = ROOT / "build" / "study" / "driver"
CELLS = STUDY / "cells"
RUNS = STUDY / "runs"
RESULTS = STUDY / "results.json"
TABLE = STUDY / "table.md"
EXTRACT_CONFIG = STUDY / "driver_sweep.toml"
DRC_CONFIG = STUDY / "driver_sweep_drc.toml"
GENERATOR = ROOT / "cells" / DRIVER / "layout.py"
DATASHEET = ROOT / "cells" / DRIVER / "datasheet.md"
NETLISTS = ROOT / "build" / "netlist"
SPEC_CONFIG = ROOT / "signoff" / "belas_corners.toml"
COMMAND = "make study-driver"

# output fingers a path; the stage before each is a quarter as wide, rounded up
OUTPUTS = (4, 5, 6, 8, 10)

# nMOS widths of the CLKB pass gate tried at each size, in um, with the pMOS twice as wide
PASS_WIDTHS = (0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
SEARCH_CORNER = "tt_1p20V_27C"
FULL_CORNERS = ("tt_1p20V_27C", "ss_1p08V_125C")
EDP_CORNER = "tt_1p20V_27C"

# Device budget of the swept driver, in instances of its extracted netlist. No limits file holds it yet.
DEVICE_BUDGET = 40
SPARE = 0.05

# Swap in col_p_tot_low_uw, P_TOT per bit with D held low, once the column bench prints it.
LOW_FIGURE = "col_p_tot_low_uw"

SPINE_FIGURES = ("spine_slew_ps", "spine_skew_ps")
BITS = (0, 3, 7)
DQ_FIGURES = tuple(f"col_min_dq_bit{bit}_ps" for bit in BITS)
FULL_FIGURES = (*DQ_FIGURES, "col_p_tot_uw", LOW_FIGURE)

# schematic devices of the driver by part
STAGE_DEVICES = ("MP3", "MN3", "MP6", "MN6")
OUTPUT_DEVICES = ("MP4", "MN4", "MP7", "MN7")
PASS_DEVICES = {"MN5": 0, "MP5": 1}

BEGIN = "<!-- sizing sweep: written by belas.study.driver -->"
END = "<!-- end of the sizing sweep -->"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Size:
    out: int
    stage: int
    pass_size: tuple

    @property
    def tag(self):
        return f"o{self.out}s{self.stage}p{round(self.pass_size[0] * 100)}"

    @property
    def driver(self):
        return f"{DRIVER}_{self.tag}"

    @property
    def column(self):
        return f"{COLUMN}_{self.tag}"

    @property
    def extracted(self):
        return CELLS / self.column / f"{self.column}.extracted.spice"


def stage_of(out):
    return math.ceil(out / 4)


def candidates(outputs=OUTPUTS, widths=PASS_WIDTHS):
    """Every size of the sweep with every pass gate of the search."""
    return [Size(out, stage_of(out), (width, round(2 * width, 6))) for out in outputs for width in widths]


# limits and the choice

@dataclass(frozen=True)
class Limits:
    slew_ps: float
    skew_ps: float
    devices: int
    spare: float = SPARE


@dataclass(frozen=True)
class Outcome:
    """What the sweep found for one size: EDP per bit, spine figures by corner and device count."""
    name: str
    edp_fj: float
    slew_ps: dict
    skew_ps: dict
    devices: int


def spec_limit(config, figure):
    """The max of the [[spec]] row of a signoff configuration that bounds a figure."""
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read {config}: {error}") from None
    found = [row.get("max") for row in rows if row.get("figure") == figure]
    if len(found) != 1 or not isinstance(found[0], (int, float)):
        raise StudyError(f"{config} bounds {figure} with no single max")
    return float(found[0])


def limits(config=SPEC_CONFIG):
    return Limits(spec_limit(config, "column.spine_slew_ps"), spec_limit(config, "column.spine_skew_ps"),
                  DEVICE_BUDGET)


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} is {value!r}")
    return float(value)


def edp_fj(p_tot_uw, delays_ps):
    """P_TOT per bit times the worst of the least D-Q of the measured bits; uW times ps is 1e-3 fJ."""
    if not delays_ps:
        raise StudyError("no least D-Q to take the EDP from")
    worst = max(finite(delay, "a least D-Q") for delay in delays_ps)
    return finite(p_tot_uw, "P_TOT per bit") * worst / 1000.0


def refusals(outcome, bounds, corners):
    """Reasons why a size is refused, empty when it meets every limit with the spare to hold."""
    reasons = []
    keep = 1.0 - bounds.spare
    for figure, values, limit in (("slew", outcome.slew_ps, bounds.slew_ps), ("skew", outcome.skew_ps, bounds.skew_ps)):
        over = []
        for corner in corners:
            if corner not in values:
                raise StudyError(f"{outcome.name}: no spine {figure} at {corner}")
            if abs(finite(values[corner], f"the spine {figure} of {outcome.name} at {corner}")) > keep * limit:
                over.append(corner)
        if over:
            reasons.append(f"{figure} over {keep * limit:g} ps at {', '.join(over)}")
    if outcome.devices > bounds.devices:
        reasons.append(f"{outcome.devices} devices, over {bounds.devices}")
    return reasons


def choose(outcomes, bounds, corners):
    """The size of least EDP per bit among those that meet every limit, or None if none does."""
    if not outcomes:
        raise StudyError("the sweep holds no size")
    kept = [outcome for outcome in outcomes if not refusals(outcome, bounds, corners)]
    if not kept:
        return None
    return min(kept, key=lambda outcome: (finite(outcome.edp_fj, f"the EDP of {outcome.name}"), outcome.name))


def figures(text, names, source="bench output"):
    """Figures a bench printed as 'name = value'; a missing or garbled one fails."""
    try:
        values = spice.parse(text, names)
    except spice.SimError as error:
        raise StudyError(f"{source}: {error}") from None
    return {name: values[name.lower()] for name in names}


# variants

def generator():
    spec = importlib.util.spec_from_file_location("belas_clkdrv_20_layout", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def micrometres(value):
    return f"{round(value, 6):g}u"


def resized(text, size):
    """A variant's schematic netlist from the committed driver's, with its stage, output and pass sizes."""
    parts = {**{device: size.stage for device in STAGE_DEVICES}, **{device: size.out for device in OUTPUT_DEVICES}}
    lines, seen, renamed = [], set(), False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2 or words[1] != DRIVER:
                raise StudyError(f"the driver netlist defines {' '.join(words[:2])}, not {DRIVER}")
            words[1], renamed = size.driver, True
            line = " ".join(words)
        elif words and words[0][:1].upper() in "XM" and words[0][1:] in (*parts, *PASS_DEVICES):
            device = words[0][1:]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                finger = float(values["w"].rstrip("u")) / int(values["ng"])
            except (KeyError, ValueError, ZeroDivisionError):
                raise StudyError(f"cannot read the size of {words[0]} in {line!r}") from None
            fingers = parts.get(device, 1)
            width = fingers * finger if device in parts else size.pass_size[PASS_DEVICES[device]]
            new = {"w": micrometres(width), "ng": str(fingers)}
            words = [f"{word.split('=')[0]}={new[word.split('=')[0]]}" if word.split("=")[0] in new else word
                     for word in words]
            line, seen = " ".join(words), seen | {device}
        lines.append(line)
    missing = [device for device in (*parts, *PASS_DEVICES) if device not in seen]
    if not renamed or missing:
        raise StudyError(f"the driver netlist lacks {' '.join(missing) or '.subckt ' + DRIVER}")
    return "\n".join(lines) + "\n"


def described(source, old, new, slices=None):
    """Text of a variant's cell.toml: the committed one under its new name, with a slice swapped."""
    text = Path(source).read_text()
    text, count = re.subn(rf'^name = "{re.escape(old)}"$', f'name = "{new}"', text, flags=re.M)
    if count != 1:
        raise StudyError(f"{source} names no cell {old}")
    if slices:
        before, after = slices
        text, count = re.subn(rf'"{re.escape(before)}"', f'"{after}"', text)
        if count != 1:
            raise StudyError(f"{source} lists {before} {count} times, not once")
    return f"# generated by belas.study.driver from {Path(source).relative_to(ROOT)}\n" + text


def build(size, drawer):
    """Layout, cell.toml and netlists of a variant driver and of its column."""
    driver, column = CELLS / size.driver, CELLS / size.column
    for folder in (driver, column):
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)

    # draw the driver and write its views
    drawer.draw(out_fingers=size.out, stage_fingers=size.stage, pass_size=size.pass_size,
                name=size.driver).write(driver / f"{size.driver}.gds")
    (driver / "cell.toml").write_text(described(ROOT / "cells" / DRIVER / "cell.toml", DRIVER, size.driver))
    for flavour in (".spice", ".lvs.spice"):
        committed = NETLISTS / f"{DRIVER}{flavour}"
        if not committed.is_file():
            raise StudyError(f"{committed} not found; run make netlist")
        (driver / f"{size.driver}{flavour}").write_text(resized(committed.read_text(), size))
    cells.load(driver / "cell.toml", size.driver)

    # tile the column with the variant in the driver's slot
    (column / "cell.toml").write_text(described(ROOT / "cells" / COLUMN / "cell.toml", COLUMN, size.column,
                                                (DRIVER, size.driver)))
    try:
        found, placed = tiler.plan(size.column, (CELLS,))
        for flavour in (".spice", ".lvs.spice"):
            (column / f"{size.column}{flavour}").write_text(
                tiler.schematic(found, placed, flavour, folders=(CELLS,)))
        tiler.Column(found, placed, slice_template.load(), folders=(CELLS,)).draw().write(
            column / f"{size.column}.gds")
    except tiler.TilerError as error:
        raise StudyError(str(error)) from None


def config(sizes, path=EXTRACT_CONFIG):
    """A signoff configuration of the variants, read from the study's own folders."""
    folder = CELLS.relative_to(ROOT)
    names = [name for size in sizes for name in (size.driver, size.column)]
    lines = [
        "# Generated by belas.study.driver for the variants of the driver sizing sweep",
        'include = "signoff/belas.limits.toml"',
        "",
        "[library]",
        "cells = [" + ", ".join(f'"{name}"' for name in names) + "]",
        f'layout = "{folder}/{{cell}}/{{cell}}.gds"',
        f'schematic = "{folder}/{{cell}}/{{cell}}.spice"',
        "row = false",
    ]
    for name in names:
        ports = " ".join(port.name for port in cells.load(CELLS / name / "cell.toml", name).ports)
        lines += ["", "[[cell]]", f'name = "{name}"', f'ports = "{ports}"']
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest() if Path(path).is_file() else None


def extract(sizes):
    """Extract and match every variant with signoff, and move its netlist into the study's folder.

    signoff extract writes into build/extracted, which also holds the committed cells' netlists, so
    those are compared before and after.
    """
    guarded = {name: digest(spice.EXTRACTED / f"{name}.spice") for name in (DRIVER, COLUMN)}
    path = config(sizes)
    names = [name for size in sizes for name in (size.driver, size.column)]
    result = subprocess.run(["signoff", "extract", str(path.relative_to(ROOT)), *names], cwd=ROOT,
                            capture_output=True, text=True)
    log = STUDY / "extract.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"signoff extract exited {result.returncode}; see {log.relative_to(ROOT)}")
    for name in names:
        written = spice.EXTRACTED / f"{name}.spice"
        if not written.is_file():
            raise StudyError(f"signoff extract wrote no {written.relative_to(ROOT)}")
        shutil.move(written, CELLS / name / f"{name}.extracted.spice")
    changed = [name for name, value in guarded.items() if digest(spice.EXTRACTED / f"{name}.spice") != value]
    if changed:
        raise StudyError(f"the extraction changed build/extracted/{', '.join(changed)}")


def device_count(path):
    """Device instances of an extracted netlist, as the column bench reads them."""
    try:
        return len(column.read_netlist(path).devices)
    except spice.SimError as error:
        raise StudyError(str(error)) from None


# bench runs

class Cores:
    """Cores lent to bench runs, each run holding as many as its --jobs."""

    def __init__(self, count):
        self.count = count
        self.free = count
        self.condition = threading.Condition()

    def run(self, command, log, jobs):
        jobs = min(jobs, self.count)
        with self.condition:
            self.condition.wait_for(lambda: self.free >= jobs)
            self.free -= jobs
        try:
            with open(log, "w") as output:
                return subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode
        finally:
            with self.condition:
                self.free += jobs
                self.condition.notify_all()


def bench(cores, size, corner, kind, jobs=1):
    """Figures of one run of the column bench on a variant column, in its own folder."""
    work = RUNS / size.column / kind
    work.mkdir(parents=True, exist_ok=True)
    log = work / f"{corner}.txt"
    command = [sys.executable, "-m", "belas.bench.column", "--cells", str(CELLS), "--cell", size.column,
               "--netlist", str(size.extracted), "--corner", corner, "--work", str(work), "--jobs", str(jobs)]
    if kind != "full":
        command.append("--spine")
    names = FULL_FIGURES if kind == "full" else SPINE_FIGURES
    started = time.monotonic()
    status = cores.run(command, log, jobs)
    shown = log.relative_to(ROOT)
    if status != 0:
        raise StudyError(f"{size.column} {kind} at {corner} exited {status}; see {shown}")
    found = figures(log.read_text(), names, str(shown))
    print(f"driver: {size.column} {kind} at {corner} in {time.monotonic() - started:.0f} s: "
          + ", ".join(f"{name} {value:.2f}" for name, value in found.items()), flush=True)
    return found


def run_all(cores, work):
    """Results of (function, arguments) pairs on a pool as wide as the cores."""
    with ThreadPoolExecutor(max_workers=cores.count) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in work]
        return [future.result() for future in futures]


def commit_now():
    """The commit that the sweep builds from, marked where the tree has local changes."""
    try:
        commit, _, changed = report.checkout()
    except report.ReportError as error:
        raise StudyError(str(error)) from None
    return commit + (" with local changes" if changed else "")


def credit_of(results):
    """(commit, date) that a sweep's results name, refused where either is missing."""
    commit, date = results.get("commit"), results.get("date")
    if not isinstance(commit, str) or not commit or not isinstance(date, str) or len(date) < 10:
        raise StudyError(f"{RESULTS}: no commit and date of the sweep ({commit!r}, {date!r})")
    return commit, date[:10]


def sweep(core_count, outputs=OUTPUTS, widths=PASS_WIDTHS):
    """Build, extract and run every size; returns the results as written to results.json."""
    started, stamp = time.monotonic(), datetime.datetime.now(datetime.timezone.utc)
    commit = commit_now()
    corners = corner_list.bench_corners()
    tried = candidates(outputs, widths)
    cores = Cores(core_count)

    # build and extract every pass gate of every size
    drawer = generator()
    for size in tried:
        build(size, drawer)
    print(f"driver: built {len(tried)} variants in {time.monotonic() - started:.0f} s", flush=True)
    extract(tried)
    print(f"driver: extracted and matched {2 * len(tried)} cells", flush=True)

    # search the pass gate of least skew at each size
    skews = run_all(cores, [(bench, (cores, size, SEARCH_CORNER, "search")) for size in tried])
    searched = {}
    for size, found in zip(tried, skews):
        searched.setdefault(size.out, []).append((size, found["spine_skew_ps"]))
    chosen = [min(runs, key=lambda item: (item[1], item[0].pass_size))[0] for runs in searched.values()]
    for size in chosen:
        print(f"driver: {size.out} output fingers take the pass gate {size.pass_size[0]:g}/{size.pass_size[1]:g} um",
              flush=True)

    # run the full bench first, as it takes longest, then the spines
    full_jobs = min(2, core_count)
    work = [(bench, (cores, size, corner, "full", full_jobs)) for size in chosen for corner in FULL_CORNERS]
    work += [(bench, (cores, size, corner, "spine")) for size in chosen for corner in corners]
    done = iter(run_all(cores, work))
    full = {(size, corner): next(done) for size in chosen for corner in FULL_CORNERS}
    spines = {(size, corner): next(done) for size in chosen for corner in corners}

    sizes = []
    for size in chosen:
        sizes.append({
            "out": size.out, "stage": size.stage, "pass": list(size.pass_size),
            "driver": size.driver, "column": size.column,
            "devices": device_count(CELLS / size.driver / f"{size.driver}.extracted.spice"),
            "search": [{"pass": list(item.pass_size), "skew_ps": skew} for item, skew in searched[size.out]],
            "spine": {corner: {"slew_ps": spines[size, corner]["spine_slew_ps"],
                               "skew_ps": spines[size, corner]["spine_skew_ps"]} for corner in corners},
            "bench": {corner: {"dq_ps": {str(bit): full[size, corner][f"col_min_dq_bit{bit}_ps"] for bit in BITS},
                               "p_tot_uw": full[size, corner]["col_p_tot_uw"],
                               "p_low_uw": full[size, corner][LOW_FIGURE]} for corner in FULL_CORNERS},
        })
    return {"command": COMMAND, "commit": commit, "date": stamp.strftime("%Y-%m-%d %H:%M UTC"), "cores": core_count,
            "seconds": round(time.monotonic() - started), "corners": corners, "low_figure": LOW_FIGURE,
            "widths": list(widths), "sizes": sizes}


# table

def outcome(entry):
    try:
        bench_tt = entry["bench"][EDP_CORNER]
        return Outcome(entry["driver"], edp_fj(bench_tt["p_tot_uw"], list(bench_tt["dq_ps"].values())),
                       {corner: value["slew_ps"] for corner, value in entry["spine"].items()},
                       {corner: value["skew_ps"] for corner, value in entry["spine"].items()}, entry["devices"])
    except (KeyError, TypeError, AttributeError) as error:
        raise StudyError(f"results: no figure {error} of {entry.get('driver', 'a size')}") from None


def judged(results, bounds):
    """(entry, outcome, verdict) of every size, and the outcome kept."""
    corners = results["corners"]
    outcomes = [outcome(entry) for entry in results["sizes"]]
    kept = choose(outcomes, bounds, corners)
    rows = []
    for entry, found in zip(results["sizes"], outcomes):
        reasons = refusals(found, bounds, corners)
        if reasons:
            verdict = "refused, " + ", ".join(reasons)
        elif found is kept:
            verdict = "kept"
        else:
            verdict = "meets the limits at a higher EDP"
        rows.append((entry, found, verdict))
    return rows, kept


def pass_note(entry, widths):
    """The pass gate, marked where the search ended on the edge of its widths."""
    width = entry["pass"][0]
    edge = " (edge)" if width in (min(widths), max(widths)) else ""
    return f"{width:g} / {entry['pass'][1]:g} um{edge}"


def table(results, credit, bounds):
    """The sweep's tables in Markdown, with the run that made them named below."""
    corners, widths = results["corners"], results["widths"]
    rows, kept = judged(results, bounds)
    low = "P_INT" if results["low_figure"] == "col_p_int_driver_uw" else "P_TOT"
    lines = [
        f"| fingers (output, stage) | pass gate (nMOS / pMOS) | devices | "
        + " | ".join(f"slew / skew at {corner}" for corner in corners) + f" | EDP per bit at {EDP_CORNER} | verdict |",
        "|---|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    for entry, found, verdict in rows:
        spines = [f"{entry['spine'][corner]['slew_ps']:.1f} / {entry['spine'][corner]['skew_ps']:.1f} ps"
                  for corner in corners]
        lines.append(f"| {entry['out']}, {entry['stage']} | {pass_note(entry, widths)} | {entry['devices']} | "
                     + " | ".join(spines) + f" | {found.edp_fj:.2f} fJ | {verdict} |")
    lines += [
        "",
        f"| fingers (output, stage) | corner | D-Q bit 0 | D-Q bit 3 | D-Q bit 7 | P_TOT per bit, random "
        f"| {low} per bit, D low | EDP per bit |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry, _, _ in rows:
        for corner, values in entry["bench"].items():
            delays = [values["dq_ps"][str(bit)] for bit in BITS]
            lines.append(f"| {entry['out']}, {entry['stage']} | {corner} | "
                         + " | ".join(f"{delay:.1f} ps" for delay in delays)
                         + f" | {values['p_tot_uw']:.2f} uW | {values['p_low_uw']:.2f} uW "
                         f"| {edp_fj(values['p_tot_uw'], delays):.2f} fJ |")
    keep = 1.0 - bounds.spare
    choice = "No size meets every limit, so none is kept."
    if kept:
        checked = results.get("drc", {})
        if checked.get("driver") == kept.name:
            said = "passed signoff's DRC" if checked["verdict"] == "pass" else f"{checked['verdict']} in signoff's DRC"
            choice = f"The size kept is {kept.name}, whose layout {said}."
        else:
            choice = f"The size kept is {kept.name}, whose layout has not been through DRC."
    lines += [
        "",
        f"Written by `python -m belas.study.driver` from the runs of `{results['command']}` on commit "
        f"{credit[0]}, {credit[1]}, in {results['seconds'] / 60:.0f} minutes on {results['cores']} cores. "
        f"A size is kept when its spines stay within {keep * bounds.slew_ps:g} ps of slew and "
        f"{keep * bounds.skew_ps:g} ps of skew at every bench corner, {bounds.spare:.0%} inside the "
        f"specification's limits, and its extracted driver holds at most {bounds.devices} devices. Among those, "
        f"the one of least EDP per bit at {EDP_CORNER} is kept, the EDP being P_TOT per bit with random data "
        f"times the worst least D-Q of bits 0, 3 and 7. {choice} The pass gate of each size is the one of "
        f"least skew at {SEARCH_CORNER} among nMOS widths of {', '.join(f'{width:g}' for width in widths)} um "
        f"with the pMOS twice as wide, and (edge) marks a search that ended on the first or last width. "
        f"{low} with D held low is the column bench's {results['low_figure']}.",
    ]
    return "\n".join(lines)


def update(path, text, begin=BEGIN, end=END):
    path = Path(path)
    old = path.read_text()
    if old.count(begin) != 1 or old.count(end) != 1 or old.index(begin) > old.index(end):
        raise StudyError(f"{path}: the markers {begin} and {end} are missing or out of order")
    start, stop = old.index(begin), old.index(end) + len(end)
    path.write_text(old[:start] + "\n\n".join([begin, text, end]) + old[stop:])


def read_results(path=RESULTS):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise StudyError(f"cannot read {path}: {error}; run {COMMAND} first") from None


def drc(name, driver_folder):
    """signoff's DRC of one variant driver, from a configuration of its own."""
    folder = driver_folder.relative_to(ROOT)
    DRC_CONFIG.write_text("\n".join([
        "# Generated by belas.study.driver for the DRC of the size that the sweep keeps",
        'include = "signoff/belas.limits.toml"', "", "[library]", f'cells = ["{name}"]',
        f'layout = "{folder}/{{cell}}.gds"', f'schematic = "{folder}/{{cell}}.spice"', "row = false", "",
        "[[cell]]", f'name = "{name}"', 'ports = "CK CLK CLKB VDD VSS"', ""]))
    result = subprocess.run(["signoff", "run", str(DRC_CONFIG.relative_to(ROOT)), "--only", "drc"], cwd=ROOT,
                            capture_output=True, text=True)
    log = STUDY / "drc.log"
    log.write_text(result.stdout + result.stderr)
    passed = result.returncode == 0 and any(line.startswith("PASS  drc") for line in result.stdout.splitlines())
    return "pass" if passed else f"failed (see {log.relative_to(ROOT)})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belas.study.driver",
                                     description=f"Sizing sweep of {DRIVER} on its extracted column.")
    parser.add_argument("--cores", type=int, default=4, help="cores that the bench runs share, 4 by default")
    parser.add_argument("--datasheet", action="store_true",
                        help=f"write the table of the last sweep into {DATASHEET.relative_to(ROOT)} and run nothing")
    args = parser.parse_args(argv)
    try:
        bounds = limits()
        if args.datasheet:
            results = read_results()
            update(DATASHEET, table(results, credit_of(results), bounds))
            print(f"driver: wrote the sizing sweep of {DATASHEET.relative_to(ROOT)}")
            return 0

        # run the sweep and keep its figures before judging them
        STUDY.mkdir(parents=True, exist_ok=True)
        if RESULTS.exists():
            RESULTS.unlink()
        results = sweep(max(1, args.cores))
        _, kept = judged(results, bounds)
        if kept:
            print(f"driver: running signoff's DRC of {kept.name}", flush=True)
            results["drc"] = {"driver": kept.name, "verdict": drc(kept.name, CELLS / kept.name)}
        RESULTS.write_text(json.dumps(results, indent=1) + "\n")
        TABLE.write_text(table(results, credit_of(results), bounds) + "\n")
        print(TABLE.read_text(), end="")
        if kept and results["drc"]["verdict"] != "pass":
            raise StudyError(f"signoff's DRC of {kept.name}: {results['drc']['verdict']}")
        print(f"driver: wrote {TABLE.relative_to(ROOT)} in {results['seconds']} s", flush=True)
    except (StudyError, report.ReportError, spice.SimError, corner_list.CornerError, cells.CellError, OSError) as error:
        print(f"driver: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
