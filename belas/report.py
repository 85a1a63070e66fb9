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
from belas.bench import cells as bench_cells, upset
from belas.cell import CellError, load, path_of
from belas.kit import KitError, pdk_root
from belas.spice import SimError, parse

RUN = ROOT / "build" / "signoff" / "belas_corners"
SPEC = ROOT / "spec" / "belas.md"
KIT_LIBRARY = "sg13g2_stdcell_typ_1p20V_25C.lib"
BEGIN = "<!-- comparison table: written by belas.report -->"
END = "<!-- end of the comparison table -->"
POWER_BEGIN = "<!-- power table: written by belas.report -->"
POWER_END = "<!-- end of the power table -->"
UPSET_BEGIN = "<!-- Qcrit table: written by belas.report -->"
UPSET_END = "<!-- end of the Qcrit table -->"
FIGURES = ("min_dq", "clkq", "setup", "hold")
COLUMNS = ("min D-Q", "Clk-Q", "setup", "hold")
PATTERNS = ("0000", "1111", "0101", "random")
PARTS = ("clk", "d", "int", "tot")
EXTRAPOLATED = re.compile(r'every\s+figure\s+at\s+(\w+)\s+is\s+marked\s+"extrapolated"', re.IGNORECASE)
FLOPS = (("", None), ("dfrbp_", "sg13g2_dfrbp_1"))
STUDY = ROOT / "build" / "study"
STUDY_CORNER = "tt_1p20V_27C"
PULSES = ((10, 150), (5, 50), (50, 300))
PULSE_BEGIN = "<!-- pulse table: written by belas.report --study -->"
PULSE_END = "<!-- end of the pulse table -->"
COLUMN_BEGIN = "<!-- column table: written by belas.report -->"
COLUMN_END = "<!-- end of the column table -->"
COLUMN_SIDES = (("col", None), ("kit", "8 sg13g2_dfrbp_1, 1 sg13g2_buf_4"))
COLUMN_BITS = (0, 3, 7)
COLUMN_WIDTH = 8
BREAKDOWN_BEGIN = "<!-- breakdown table: written by belas.report -->"
BREAKDOWN_END = "<!-- end of the breakdown table -->"
SHARES = (("pins", "bits' clock pins"), ("spines", "spine wiring"), ("driver", "clock driver"))
BENCH_HEAD = re.compile(r"^column: (\S+) beside .* at (\S+) in \S")
WEAKEST = re.compile(r"^upset: (\S+) (\S+) weakest node (\S+) with D = ([01]), ([-+\d.e]+) fC( \(capped\))?$")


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


def bench_figures(run, corner, bench="dq", names=None):
    """Figures that a bench printed at one corner of a signoff run."""
    log = Path(run) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise ReportError(f"{log} not found; run make corners first")
    if names is None and bench == "dq":
        names = [f"{prefix}{name}_{unit}" for prefix, _ in FLOPS for name in FIGURES
                 for unit in ("ps", "fo4")] + ["fo4_ps"]
    elif names is None:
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
    commit, date = head(report)
    return Run(name, corners, commit, date, verdict.split()[0] if verdict else "none")


def checkout():
    """(commit, commit time, local changes) of the tree, the datasheets left out."""
    try:
        commit, committed = subprocess.run(["git", "log", "-1", "--format=%h %ct"], cwd=ROOT, check=True,
                                           capture_output=True, text=True).stdout.split()
        # Leave out the datasheets, which this report writes and no run reads
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":!cells/*/datasheet.md"], cwd=ROOT, check=True, capture_output=True,
                                 text=True).stdout.strip()
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        raise ReportError(f"git: {error}") from None
    return commit, committed, bool(changed)


def head(output):
    """(commit, date) that a run's output file is credited to; an output older than the commit fails."""
    finished = Path(output).stat().st_mtime
    date = datetime.datetime.fromtimestamp(finished, datetime.timezone.utc)
    commit, committed, changed = checkout()

    # Refuse a run older than the commit, which would credit its figures to code it never ran
    if int(committed) > finished:
        raise ReportError(f"{output}: the run ended before commit {commit}; run it again")
    return commit + (" with local changes" if changed else ""), date.strftime("%Y-%m-%d")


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
    return float(match.group(1)) * float(match.group(2)), kit_area("sg13g2_dfrbp_1")


def kit_area(name):
    try:
        kit = liberty.read(pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBRARY)
        return float(kit.child("cell", name).attribute("area"))
    except (liberty.LibertyError, KitError, ValueError) as error:
        raise ReportError(str(error)) from None


def column_figures(run, corner):
    names = [f"{side}_{name}" for side, _ in COLUMN_SIDES
             for name in (*(f"min_dq_bit{bit}_ps" for bit in COLUMN_BITS), *(f"p_{part}_uw" for part in PARTS))]
    return bench_figures(run, corner, "column", names + ["spine_skew_ps", "spine_slew_ps", "col_p_int_driver_uw",
                                                        "col_p_tot_low_uw", "kit_p_tot_low_uw"])


def column_table(cell, run=RUN, spec=SPEC):
    """Area, D-Q of bits 0, 3 and 7 and power per bit of a column beside eight kit flip-flops and a buffer."""
    found, marked = run_of(run), extrapolated(spec)
    own_area, _ = areas(cell)
    kit_total = COLUMN_WIDTH * kit_area("sg13g2_dfrbp_1") + kit_area("sg13g2_buf_4")
    per_bit = {"col": own_area / COLUMN_WIDTH, "kit": kit_total / COLUMN_WIDTH}
    figures = {corner: column_figures(run, corner) for corner in found.corners}
    dq_heads = " | ".join(f"D-Q bit {bit}" for bit in COLUMN_BITS)
    lines = [
        COLUMN_BEGIN,
        "",
        f"| column | corner | area per bit | {dq_heads} | P_CLK | P_D | P_INT | P_TOT |",
        "|---|---|---|" + "---|" * len(COLUMN_BITS) + "---|" * len(PARTS),
    ]
    for side, name in COLUMN_SIDES:
        for corner in found.corners:
            values = figures[corner]
            delays = [f"{values[f'{side}_min_dq_bit{bit}_ps']:.1f} ps" for bit in COLUMN_BITS]
            powers = [microwatts(values[f"{side}_p_{part}_uw"]) for part in PARTS]
            lines.append(f"| {name or cell} | {label(corner, marked)} | {per_bit[side]:.2f} um2 | "
                         f"{' | '.join(delays)} | {' | '.join(powers)} |")
    lines += [
        "",
        "| corner | CLK to CLKB skew | spine slew | P_INT with D held low | P_TOT with D held low "
        "| kit column's P_TOT with D held low |",
        "|---|---|---|---|---|---|",
    ]
    for corner in found.corners:
        values = figures[corner]
        lines.append(f"| {label(corner, marked)} | {values['spine_skew_ps']:.1f} ps | {values['spine_slew_ps']:.1f} ps "
                     f"| {microwatts(values['col_p_int_driver_uw'])} | {microwatts(values['col_p_tot_low_uw'])} "
                     f"| {microwatts(values['kit_p_tot_low_uw'])} |")
    lines += [
        "",
        " ".join([found.said("column bench"),
                  f"The area per bit is the LEF size of {cell}, end-caps and clock driver included, and the kit's "
                  f"Liberty areas of eight sg13g2_dfrbp_1 and one sg13g2_buf_4, each divided by {COLUMN_WIDTH}. "
                  "Power in the first table is that of the random patterns, one for each bit, and every power "
                  "figure is per bit.", *marked_note(found, marked)]),
        "",
        COLUMN_END,
    ]
    return "\n".join(lines)


def breakdown_names():
    return ["col_p_tot_low_uw", *(f"col_low_{share}_uw" for share, _ in SHARES)]


def breakdown_rows(rows, said):
    """The breakdown table from (corner label, figures) rows and the sentence that names the run."""
    lines = [
        BREAKDOWN_BEGIN,
        "",
        "| corner | P_TOT with D held low | " + " | ".join(name for _, name in SHARES) + " |",
        "|---|---|" + "---|" * len(SHARES),
    ]
    for corner, values in rows:
        total = values["col_p_tot_low_uw"]
        if not total > 0:
            raise ReportError(f"col_p_tot_low_uw at {corner} is {total:g} uW")
        parts = [values[f"col_low_{share}_uw"] for share, _ in SHARES]
        shares = [f"{microwatts(part)} ({100 * part / total:.0f} %)" for part in parts]
        lines.append(f"| {corner} | {microwatts(total)} | {' | '.join(shares)} |")
    return "\n".join([*lines, "", said, "", BREAKDOWN_END])


def breakdown_table(cell, run=RUN, spec=SPEC):
    """Parts of the column's power per bit with D held low, at every corner of a signoff run."""
    found, marked = run_of(run), extrapolated(spec)
    rows = [(label(corner, marked), bench_figures(run, corner, "column", breakdown_names()))
            for corner in found.corners]
    return breakdown_rows(rows, " ".join([found.said("column bench"), *marked_note(found, marked)]))


def breakdown_of_output(cell, output, spec=SPEC):
    """The breakdown table from the saved output of one run of the column bench."""
    output = Path(output)
    try:
        text = output.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {output}: {error}") from None
    heads = [match.groups() for match in map(BENCH_HEAD.match, text.splitlines()) if match]
    if len(heads) != 1 or heads[0][0] != cell:
        raise ReportError(f"{output}: not the output of one run of the column bench on {cell}")
    corner = heads[0][1]
    try:
        figures = parse(text, breakdown_names())
    except SimError as error:
        raise ReportError(f"{output}: {error}") from None
    commit, date = head(output)
    saved = output.relative_to(ROOT) if output.is_relative_to(ROOT) else output
    said = (f"Written by `python -m belas.report {cell} --breakdown` from the output of `python3 -m "
            f"belas.bench.column --cell {cell} --corner {corner}`, saved as {saved}, on commit {commit}, {date}.")
    marked = extrapolated(spec)
    notes = marked_note(Run("", [corner], commit, date, ""), marked)
    return breakdown_rows([(label(corner, marked), figures)], " ".join([said, *notes]))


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


def struck_cells(cell):
    """The cells of the upset bench, the datasheet's own cell first."""
    try:
        return upset.struck_of(bench_cells.load(cell))
    except SimError as error:
        raise ReportError(str(error)) from None


def upset_rows(struck):
    """(latch, node, D, Qcrit figure, cap flag) of every row of a cell, its weakest node last."""
    rows = []
    for latch in struck.latches:
        for node in latch.nodes:
            for value in (1, 0):
                name = f"{node.lower()}_{value}"
                rows.append((latch.name, node, value, f"{struck.prefix}qcrit_{name}_fc",
                             f"{struck.prefix}capped_{name}"))
    return rows + [("weakest", "all", "both", f"{struck.prefix}qcrit_min_fc", f"{struck.prefix}qcrit_min_capped")]


def femtocoulombs(figures, charge, capped, log):
    """A Qcrit as printed in the table, a node that held the cap marked as held."""
    if figures[capped] not in (0, 1):
        raise ReportError(f"{log}: {capped} is {figures[capped]:g}, neither 0 nor 1")
    return f"{figures[charge]:.0f} (held)" if figures[capped] else f"{figures[charge]:.1f}"


def upset_table(cell, run=RUN, spec=SPEC):
    """Qcrit of every storage node of the cell and of the kit's flip-flop and latch, at every corner."""
    found, marked = run_of(run), extrapolated(spec)
    cells = struck_cells(cell)
    names = [name for struck in cells for *_, charge, capped in upset_rows(struck) for name in (charge, capped)]
    figures = {corner: bench_figures(run, corner, "upset", names) for corner in found.corners}
    lines = [
        UPSET_BEGIN,
        "",
        f"| cell | latch | node | D | {' | '.join(label(corner, marked) for corner in found.corners)} |",
        "|---|---|---|---|" + "---|" * len(found.corners),
    ]
    logs = {corner: Path(run) / "spec" / "upset" / corner / "command.log" for corner in found.corners}
    for struck in cells:
        for latch, node, value, charge, capped in upset_rows(struck):
            values = [femtocoulombs(figures[corner], charge, capped, logs[corner]) for corner in found.corners]
            lines.append(f"| {struck.cell} | {latch} | {node} | {value} | {' | '.join(values)} |")
    lines += [
        "",
        " ".join([found.said("upset bench"), *marked_note(found, marked)]),
        "",
        UPSET_END,
    ]
    return "\n".join(lines)


def pulse_table(cell, study=STUDY):
    """Weakest node of each cell of the upset bench under every pulse of the sensitivity study."""
    cells = struck_cells(cell)
    columns, credits = [], set()
    for rise, fall in PULSES:
        output = Path(study) / f"upset_{rise}_{fall}.txt"
        try:
            text = output.read_text()
        except OSError:
            raise ReportError(f"{output} not found; run make study first") from None
        try:
            figures = parse(text, [f"{struck.prefix}qcrit_min_fc" for struck in cells])
        except SimError as error:
            raise ReportError(f"{output}: {error}") from None
        found = {match.group(2): match for match in map(WEAKEST.match, text.splitlines()) if match}
        column = {}
        for struck in cells:
            match = found.get(struck.cell)
            if not match or match.group(1) != STUDY_CORNER:
                raise ReportError(f"{output}: no weakest node of {struck.cell} at {STUDY_CORNER}")
            figure = figures[f"{struck.prefix}qcrit_min_fc"]
            if abs(float(match.group(5)) - figure) > 1e-3:
                raise ReportError(f"{output}: the weakest node of {struck.cell} is given as {match.group(5)} fC "
                                  f"and {figure:g} fC")
            held = " held" if match.group(6) else ""
            column[struck.cell] = f"{figure:.1f}{held} ({match.group(3)}, D = {match.group(4)})"
        columns.append(column)
        credits.add(head(output))
    if len(credits) != 1:
        raise ReportError(f"the study's outputs in {study} come from different commits or days: {sorted(credits)}")
    commit, date = credits.pop()
    lines = [
        PULSE_BEGIN,
        "",
        "| cell | " + " | ".join(f"tr = {rise} ps, tf = {fall} ps" for rise, fall in PULSES) + " |",
        "|---|" + "---|" * len(PULSES),
        *(f"| {struck.cell} | {' | '.join(column[struck.cell] for column in columns)} |" for struck in cells),
        "",
        f"Written by `python -m belas.report --study` from the runs of belas.bench.upset at {STUDY_CORNER} by "
        f"`make study` on commit {commit}, {date}.",
        "",
        PULSE_END,
    ]
    return "\n".join(lines)


def cell_kind(name):
    try:
        return load(path_of(name), name).kind
    except CellError as error:
        raise ReportError(str(error)) from None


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
    parser.add_argument("--study", nargs="?", const=str(STUDY), metavar="FOLDER",
                        help="write only the pulse table, from the outputs of make study")
    parser.add_argument("--breakdown", metavar="OUTPUT",
                        help="write only a column's power breakdown, from the saved output of one column bench run")
    arguments = parser.parse_args(argv)
    datasheet = ROOT / "cells" / arguments.cell / "datasheet.md"
    if arguments.breakdown:
        try:
            update(datasheet, breakdown_of_output(arguments.cell, Path(arguments.breakdown).resolve()),
                   BREAKDOWN_BEGIN, BREAKDOWN_END)
        except (ReportError, OSError) as error:
            print(f"report: {error}", file=sys.stderr)
            return 1
        print(f"report: wrote the breakdown table of {datasheet}")
        return 0
    if arguments.study:
        try:
            update(datasheet, pulse_table(arguments.cell, arguments.study), PULSE_BEGIN, PULSE_END)
        except (ReportError, OSError) as error:
            print(f"report: {error}", file=sys.stderr)
            return 1
        print(f"report: wrote the pulse table of {datasheet}")
        return 0
    try:
        column = cell_kind(arguments.cell) == "column"
        if column:
            comparison = column_table(arguments.cell, arguments.run)
            breakdown = breakdown_table(arguments.cell, arguments.run)
            update(datasheet, comparison, COLUMN_BEGIN, COLUMN_END)
            update(datasheet, breakdown, BREAKDOWN_BEGIN, BREAKDOWN_END)
    except (ReportError, OSError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    if column:
        print(f"report: wrote the column and breakdown tables of {datasheet}")
        return 0
    try:
        # Build every table before writing, so that the later ones do not see the first as a local change
        timing, power = table(arguments.cell, arguments.run), power_table(arguments.cell, arguments.run)
        charge = upset_table(arguments.cell, arguments.run)
        update(datasheet, timing)
        update(datasheet, power, POWER_BEGIN, POWER_END)
        update(datasheet, charge, UPSET_BEGIN, UPSET_END)
    except (ReportError, OSError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    print(f"report: wrote the timing, power and Qcrit tables of {datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
