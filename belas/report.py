"""Datasheet tables from a signoff run"""

import argparse
import datetime
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT, liberty, spice
from belas.kit import KitError, pdk_root
from belas.spice import SimError, parse

RUN = ROOT / "build" / "signoff" / "belas_corners"
SPEC = ROOT / "spec" / "belas.md"
KIT_LIBRARY = "sg13g2_stdcell_typ_1p20V_25C.lib"
BEGIN = "<!-- comparison table: written by belas.report -->"
END = "<!-- end of the comparison table -->"
POWER_BEGIN = "<!-- power table: written by belas.report -->"
POWER_END = "<!-- end of the power table -->"
FIGURES = ("min_dq", "clkq", "setup", "hold")
COLUMNS = ("min D-Q", "Clk-Q", "setup", "hold")
PATTERNS = ("0000", "1111", "0101", "random")
PARTS = ("clk", "d", "int", "tot")
EXTRAPOLATED = re.compile(r'every\s+figure\s+at\s+(\w+)\s+is\s+marked\s+"extrapolated"', re.IGNORECASE)
FLOPS = (("", None), ("dfrbp_", "sg13g2_dfrbp_1"))


class ReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    corners: list
    commit: str
    date: str
    verdict: str

    def said(self, benches):
        return (f"Written by `python -m belas.report` from the {benches} of `signoff run "
                f"signoff/{self.name}.toml` on commit {self.commit}, {self.date} (verdict {self.verdict}).")


def bench_figures(run, corner, bench="dq"):
    """Figures that a bench printed at one corner of a signoff run."""
    log = Path(run) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise ReportError(f"{log} not found; run make corners first")
    if bench == "dq":
        names = [f"{prefix}{name}_{unit}" for prefix, _ in FLOPS for name in FIGURES
                 for unit in ("ps", "fo4")] + ["fo4_ps"]
    else:
        names = [f"{prefix}p_{part}_{pattern}_uw" for prefix, _ in FLOPS for part in PARTS
                 for pattern in PATTERNS] + [f"{prefix}{name}" for prefix, _ in FLOPS
                                             for name in ("min_dq_ps", "edp_fj")]
    try:
        return parse(log.read_text(), names)
    except SimError as error:
        raise ReportError(f"{log}: {error}") from None


def run_of(run):
    """Configuration name, corners, commit, date and verdict of a signoff run."""
    report = Path(run) / "report.json"
    try:
        data = json.loads(report.read_text())
        name = data["name"]
        verdict = data["verdict"]
        spec = data["checks"]["spec"]["status"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{report}: cannot read the verdict ({error})") from None
    if spec != "pass":
        raise ReportError(f"{report}: the spec check did not pass ({spec})")
    try:
        corners = list(spice.corners((ROOT / "signoff" / f"{name}.limits.toml",)))
    except SimError as error:
        raise ReportError(f"{report}: no corners for the run {name!r} ({error})") from None
    finished = report.stat().st_mtime
    date = datetime.datetime.fromtimestamp(finished, datetime.timezone.utc)
    try:
        commit, committed = subprocess.run(["git", "log", "-1", "--format=%h %ct"], cwd=ROOT, check=True,
                                           capture_output=True, text=True).stdout.split()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        raise ReportError(f"git: {error}") from None

    # Refuse a run older than the commit, which would credit its figures to code it never ran
    if int(committed) > finished:
        raise ReportError(f"{report}: the run ended before commit {commit}; run it again")
    return Run(name, corners, commit + (" with local changes" if changed else ""), date.strftime("%Y-%m-%d"),
               verdict.split()[0] if verdict else "none")


def extrapolated(spec=SPEC):
    """Corners whose figures the specification marks as extrapolated."""
    try:
        return set(EXTRAPOLATED.findall(Path(spec).read_text()))
    except OSError as error:
        raise ReportError(f"cannot read {spec}: {error}") from None


def microwatts(value):
    # Add zero to turn a rounded -0.00 into 0.00
    return f"{round(value, 2) + 0.0:.2f} uW"


def label(corner, marked):
    return f"{corner} (extrapolated)" if corner in marked else corner


def marked_note(run, marked):
    shown = [corner for corner in run.corners if corner in marked]
    if not shown:
        return []
    return [f"Figures at {', '.join(shown)} are extrapolated, because the kit's models are not qualified "
            f"there (spec/belas.md, \"Model validity at the hot corner\")."]


def areas(cell):
    lef = ROOT / "cells" / cell / f"{cell}.lef"
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef.read_text() if lef.is_file() else "",
                      re.M)
    if not match:
        raise ReportError(f"{lef}: no SIZE")
    try:
        kit = liberty.read(pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBRARY)
        kit_area = float(kit.child("cell", "sg13g2_dfrbp_1").attribute("area"))
    except (liberty.LibertyError, KitError, ValueError) as error:
        raise ReportError(str(error)) from None
    return float(match.group(1)) * float(match.group(2)), kit_area


def table(cell, run=RUN, spec=SPEC):
    """The timing table of a datasheet."""
    found, marked = run_of(run), extrapolated(spec)
    own_area, kit_area = areas(cell)
    lines = [
        BEGIN,
        "",
        f"| cell | corner | FO4 | {' | '.join(COLUMNS)} | area |",
        "|---|---|---|" + "---|" * len(COLUMNS) + "---|",
    ]
    for corner in found.corners:
        figures = bench_figures(run, corner)
        for name, prefix, area in ((cell, "", own_area), ("sg13g2_dfrbp_1", "dfrbp_", kit_area)):
            cells = [f"{figures[prefix + key + '_ps']:.1f} ps ({figures[prefix + key + '_fo4']:.2f} FO4)"
                     for key in FIGURES]
            lines.append(f"| {name} | {label(corner, marked)} | {figures['fo4_ps']:.1f} ps | {' | '.join(cells)} "
                         f"| {area:.2f} um2 |")
    lines += [
        "",
        " ".join([found.said("dq bench"), f"The area of {cell} is its LEF size, and that of sg13g2_dfrbp_1 is "
                  "the kit's Liberty area.", *marked_note(found, marked)]),
        "",
        END,
    ]
    return "\n".join(lines)


def power_table(cell, run=RUN, spec=SPEC):
    """The power split of every pattern and the EDP of a datasheet."""
    found, marked = run_of(run), extrapolated(spec)
    figures = {corner: bench_figures(run, corner, "power") for corner in found.corners}
    lines = [
        POWER_BEGIN,
        "",
        "| cell | corner | pattern | P_CLK | P_D | P_INT | P_TOT |",
        "|---|---|---|---|---|---|---|",
    ]
    for prefix, name in FLOPS:
        for corner in found.corners:
            for pattern in PATTERNS:
                values = [microwatts(figures[corner][f"{prefix}p_{part}_{pattern}_uw"]) for part in PARTS]
                lines.append(f"| {name or cell} | {label(corner, marked)} | {pattern} | {' | '.join(values)} |")
    lines += [
        "",
        "| cell | corner | P_TOT, random | min D-Q | EDP |",
        "|---|---|---|---|---|",
    ]
    for prefix, name in FLOPS:
        for corner in found.corners:
            values = figures[corner]
            power = microwatts(values[f"{prefix}p_tot_random_uw"])
            lines.append(f"| {name or cell} | {label(corner, marked)} | {power} "
                         f"| {values[f'{prefix}min_dq_ps']:.1f} ps | {values[f'{prefix}edp_fj']:.2f} fJ |")
    lines += [
        "",
        " ".join([found.said("power bench"), *marked_note(found, marked)]),
        "",
        POWER_END,
    ]
    return "\n".join(lines)


def update(path, text, begin=BEGIN, end=END):
    path = Path(path)
    old = path.read_text()
    if old.count(begin) != 1 or old.count(end) != 1 or old.index(begin) > old.index(end):
        raise ReportError(f"{path}: the markers {begin} and {end} are missing or out of order")
    start, stop = old.index(begin), old.index(end) + len(end)
    path.write_text(old[:start] + text + old[stop:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belas.report")
    parser.add_argument("cell")
    parser.add_argument("--run", default=str(RUN), help="folder of the signoff run, by default that of make corners")
    arguments = parser.parse_args(argv)
    datasheet = ROOT / "cells" / arguments.cell / "datasheet.md"
    try:
        # Build both tables before writing, so that the second does not see the first as a local change
        timing, power = table(arguments.cell, arguments.run), power_table(arguments.cell, arguments.run)
        update(datasheet, timing)
        update(datasheet, power, POWER_BEGIN, POWER_END)
    except (ReportError, OSError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(f"report: wrote the timing and power tables of {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
