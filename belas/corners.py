"""Bench corner list check"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from belas import ROOT, spice

LIST = ROOT / "signoff" / "corners.toml"
SPEC = ROOT / "spec" / "belas.md"
HEADING = "## Corners"
COLUMNS = ("corner", "process", "supply", "temperature")
SUPPLY = re.compile(r"^(-?\d+(?:\.\d+)?) V$")
TEMPERATURE = re.compile(r"^(-?\d+(?:\.\d+)?) C$")


class CornerError(RuntimeError):
    pass


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def bench_corners(path=LIST):
    """Corner names of the bench corner list, in its order, repeats kept."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"cannot read the bench corner list {shown(path)}: {error}") from None
    extra = set(data) - {"corner"}
    if extra:
        raise CornerError(f"{shown(path)} holds {', '.join(sorted(extra))} beside its [[corner]] entries")
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{shown(path)} holds no [[corner]] entry")
    names = []
    for number, entry in enumerate(entries, 1):
        if not isinstance(entry, dict) or set(entry) != {"name", "lib"} or not isinstance(entry["name"], str):
            raise CornerError(f"[[corner]] entry {number} of {shown(path)} must hold exactly name and lib")
        name = entry["name"]
        if entry["lib"] != [f"lib/belas_{name}.lib"]:
            raise CornerError(f"{name} in {shown(path)} has lib = {entry['lib']!r}, "
                              f"not [\"lib/belas_{name}.lib\"]")
        names.append(name)
    return names


def spec_corners(path=SPEC):
    """The corner table of the specification as {name: (process, supply, temperature)}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CornerError(f"cannot read {shown(path)}: {error}") from None

    # take the first table of the section
    if HEADING not in lines:
        raise CornerError(f"{shown(path)} has no section {HEADING!r}")
    section = lines[lines.index(HEADING) + 1:]
    section = section[:next((index for index, line in enumerate(section) if line.startswith("## ")), len(section))]
    start = next((index for index, line in enumerate(section) if line.startswith("|")), None)
    if start is None:
        raise CornerError(f"{shown(path)} has no corner table under {HEADING!r}")
    rows = []
    for line in section[start:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])

    # map the columns by their heads
    if len(rows) < 3 or not all(set(cell) <= set("-: ") for cell in rows[1]):
        raise CornerError(f"the corner table of {shown(path)} has no head and rule rows")
    head = rows[0]
    missing = [column for column in COLUMNS if column not in head]
    if missing:
        raise CornerError(f"the corner table of {shown(path)} lacks the column {missing[0]!r}")
    position = {column: head.index(column) for column in COLUMNS}

    # read each corner row
    table = {}
    for row in rows[2:]:
        text = " | ".join(row)
        if len(row) != len(head):
            raise CornerError(f"garbled row of the corner table in {shown(path)}: | {text} |")
        name, process, supply, temperature = (row[position[column]] for column in COLUMNS)
        supply_match, temperature_match = SUPPLY.match(supply), TEMPERATURE.match(temperature)
        if not re.fullmatch(r"\w+", name) or not re.fullmatch(r"[a-z]+", process) \
                or not supply_match or not temperature_match:
            raise CornerError(f"garbled row of the corner table in {shown(path)}: | {text} |")
        if name in table:
            raise CornerError(f"the corner table of {shown(path)} lists {name} twice")
        table[name] = (process, float(supply_match.group(1)), float(temperature_match.group(1)))
    return table


def check(list_path=LIST, spec_path=SPEC, limits=spice.LIMITS, say=print):
    """Names of the bench corner list once it matches the specification and the limits files."""
    names = bench_corners(list_path)
    say(f"corners: {len(names)} entries in {shown(list_path)}")
    spec = spec_corners(spec_path)
    say(f"corners: {len(spec)} corners in the table of {shown(spec_path)}")
    try:
        defined = spice.corners(limits)
    except spice.SimError as error:
        raise CornerError(str(error)) from None
    say(f"corners: {len(defined)} corners in {', '.join(str(shown(path)) for path in limits)}")

    # compare the list with the table
    problems = []
    for name in dict.fromkeys(names):
        if names.count(name) > 1:
            problems.append(f"the bench corner list holds {name} {names.count(name)} times")
        if name not in spec:
            problems.append(f"the bench corner list holds {name}, which {shown(spec_path)} does not list")
    problems += [f"the bench corner list lacks {name}" for name in spec if name not in names]

    # compare the table with the limits files
    for name, (process, supply, temperature) in spec.items():
        if name not in defined:
            problems.append(f"{name} is defined in no limits file")
            continue
        corner = defined[name]
        differences = [f"{name} has {label} {wanted} in {shown(spec_path)} but {found} in the limits files"
                       for label, wanted, found in (("process", process, corner.process),
                                                    ("supply", f"{supply:g} V", f"{corner.vdd:g} V"),
                                                    ("temperature", f"{temperature:g} C", f"{corner.temp:g} C"))
                       if wanted != found]
        problems += differences
        if not differences:
            say(f"corners: {name} is {process} at {supply:g} V and {temperature:g} C "
                "in the table and the limits files")
    if problems:
        raise CornerError("\n".join(problems))
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belas.corners",
                                     description="Check the bench corner list against the specification.")
    parser.add_argument("--names", action="store_true", help="print the names of the list only, one a line")
    parser.add_argument("--list", default=LIST, type=Path, help="default: signoff/corners.toml")
    parser.add_argument("--spec", default=SPEC, type=Path, help="default: spec/belas.md")
    options = parser.parse_args(argv)
    try:
        names = check(options.list, options.spec, say=(lambda text: None) if options.names else print)
    except CornerError as error:
        for line in str(error).splitlines():
            print(f"corners: FAIL {line}", file=sys.stderr)
        return 1
    if options.names:
        print("\n".join(names))
    else:
        print(f"corners: PASS {len(names)} bench corners, as {shown(options.spec)} and the limits files give them")
    return 0


if __name__ == "__main__":
    sys.exit(main())
