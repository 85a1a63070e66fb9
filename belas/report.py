"""Datasheet tables from a signoff run"""

import argparse
import datetime
import json
import re
import subprocess
import sys
from pathlib import Path

from belas import ROOT, liberty
from belas.kit import KitError, pdk_root
from belas.spice import SimError, parse

RUN = ROOT / "build" / "signoff" / "belas"
CORNERS = ("tt_1p20V_27C", "ss_1p08V_125C")
KIT_LIBRARY = "sg13g2_stdcell_typ_1p20V_25C.lib"
BEGIN = "<!-- comparison table: written by belas.report -->"
END = "<!-- end of the comparison table -->"
FIGURES = ("min_dq", "clkq", "setup", "hold")
COLUMNS = ("min D-Q", "Clk-Q", "setup", "hold")


class ReportError(RuntimeError):
    pass


def bench_figures(run, corner):
    """Figures that the dq bench printed at one corner of a signoff run."""
    log = Path(run) / "spec" / "dq" / corner / "command.log"
    if not log.is_file():
        raise ReportError(f"{log} not found; run signoff run signoff/belas.toml first")
    names = [f"{prefix}{name}_{unit}" for prefix in ("", "dfrbp_") for name in FIGURES
             for unit in ("ps", "fo4")] + ["fo4_ps"]
    try:
        return parse(log.read_text(), names)
    except SimError as error:
        raise ReportError(f"{log}: {error}") from None


def run_of(run):
    """Commit, date and verdict of a signoff run."""
    report = Path(run) / "report.json"
    try:
        data = json.loads(report.read_text())
        verdict = data["verdict"]
        spec = data["checks"]["spec"]["status"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{report}: cannot read the verdict ({error})") from None
    if spec != "pass":
        raise ReportError(f"{report}: the spec check did not pass ({spec})")
    date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"git: {error}") from None
    return commit + (" with local changes" if changed else ""), date.strftime("%Y-%m-%d"), verdict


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


def table(cell, run=RUN):
    commit, date, verdict = run_of(run)
    own_area, kit_area = areas(cell)
    lines = [
        BEGIN,
        "",
        f"| cell | corner | FO4 | {' | '.join(COLUMNS)} | area |",
        "|---|---|---|" + "---|" * len(COLUMNS) + "---|",
    ]
    for corner in CORNERS:
        figures = bench_figures(run, corner)
        for name, prefix, area in ((cell, "", own_area), ("sg13g2_dfrbp_1", "dfrbp_", kit_area)):
            cells = [f"{figures[prefix + key + '_ps']:.1f} ps ({figures[prefix + key + '_fo4']:.2f} FO4)"
                     for key in FIGURES]
            lines.append(f"| {name} | {corner} | {figures['fo4_ps']:.1f} ps | {' | '.join(cells)} "
                         f"| {area:.2f} um2 |")
    lines += [
        "",
        f"Written by `python -m belas.report` from the dq bench of `signoff run signoff/belas.toml` on "
        f"commit {commit}, {date} (verdict {verdict.split()[0] if verdict else 'none'}). The area of "
        f"{cell} is its LEF size, and that of sg13g2_dfrbp_1 is the kit's Liberty area.",
        "",
        END,
    ]
    return "\n".join(lines)


def update(path, text):
    path = Path(path)
    old = path.read_text()
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        raise ReportError(f"{path}: the comparison table markers are missing or out of order")
    start, stop = old.index(BEGIN), old.index(END) + len(END)
    path.write_text(old[:start] + text + old[stop:])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m belas.report")
    parser.add_argument("cell")
    parser.add_argument("--run", default=str(RUN), help="folder of the signoff run")
    arguments = parser.parse_args(argv)
    datasheet = ROOT / "cells" / arguments.cell / "datasheet.md"
    try:
        update(datasheet, table(arguments.cell, arguments.run))
    except (ReportError, OSError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(f"report: wrote the comparison table of {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
