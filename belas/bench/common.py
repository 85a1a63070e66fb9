"""Shared bench code"""

import argparse
import math
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT, bisection, spice
from belas.bench import cells
from belas.bisection import SearchError

SimError = spice.SimError

# file of the instances that a bench writes beside its deck
CELLS_FILE = "cells.sp"

# searches in ps, and the fraction of vdd within which Q counts as settled
TOLERANCE = 1.0
MARGIN = 1.0
GOLDEN_STEPS = 18
BISECT_STEPS = 12
RAIL = 0.10
RATIO = (math.sqrt(5.0) - 1.0) / 2.0

# roles of the ports of own and kit cells, by lowercased name
ROLES = (
    (re.compile(r"d"), "d"),
    (re.compile(r"d(\d+)"), "d"),
    (re.compile(r"clk\d*|ck|gate"), "clk"),
    (re.compile(r"clkb\d*"), "clkb"),
    (re.compile(r"q"), "q"),
    (re.compile(r"q(\d+)"), "q"),
    (re.compile(r"q_n|qn"), "qn"),
    (re.compile(r"reset_b|set_b"), "tie"),
    (re.compile(r"vdd"), "vdd"),
    (re.compile(r"vss"), "vss"),
)


# deck text

def deck(template, header, netlists, parameters):
    """A runnable deck: the bench's title line, the corner's header, the netlists, then the bench."""
    title, _, body = template.partition("\n")
    if not title.startswith("*"):
        raise SimError("deck: the bench must begin with a title line")
    for name, value in parameters.items():
        pattern = re.compile(rf"(?im)^(\.param\b.*\b{name}\s*=\s*)\S+")
        body, count = pattern.subn(lambda match: match.group(1) + value, body)
        if count != 1:
            raise SimError(f"deck: parameter {name} is set {count} times in the bench")
    includes = [f'.include "{path}"' for path in dict.fromkeys(map(str, netlists))]
    return "\n".join([title, header.rstrip("\n"), *includes, body])


def subcircuit_ports(path, name):
    """Port names of a subcircuit, in order, from its netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimError(f"cannot read {path}: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word for word in words[2:] if "=" not in word]
    raise SimError(f"{path} defines no subcircuit {name}")


def role(cell, port):
    """(role, bit) of a port by its name; bit is the number of a column's D or Q, else None."""
    name = port.lower()
    for pattern, found in ROLES:
        match = pattern.fullmatch(name)
        if match:
            return found, (int(match.group(1)) if match.groups() else None)
    raise SimError(f"{cell}: the benches know no role for port {port}")


def instance(name, cell, ports, nets):
    """Instance line of a cell, each port on the net that nets gives for its (role, bit)."""
    found = []
    for port in ports:
        kind, bit = role(cell, port)
        key = kind if bit is None else (kind, bit)
        if key not in nets:
            raise SimError(f"{cell}: no net for port {port} in the bench")
        found.append(nets[key])
    return f"{name} {' '.join(found)} {cell}"


def checked_ports(cell, ports, netlist):
    """The port order of a cell, refused unless its netlist's .subckt line has the same order."""
    given = subcircuit_ports(netlist, cell)
    if [port.lower() for port in given] != [port.lower() for port in ports]:
        raise SimError(f"{cell}: cell.toml gives the ports {' '.join(ports)}, but the .subckt line of {netlist} "
                       f"gives {' '.join(given)}")
    return tuple(ports)


# command line

def parser_of(prog, description, work, jobs, kinds=True):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--corner", help="a corner of the limits files; signoff's if left out")
    parser.add_argument("--cell", help="an own cell, or a kit cell run alone with --kind; every cell that "
                                       "cell.toml marks for the bench if left out")
    if kinds:
        parser.add_argument("--kind", choices=("flip-flop", "latch"), help="bench kind of a kit cell run alone")
    parser.add_argument("--cells", type=Path, default=cells.CELLS, metavar="FOLDER",
                        help="folder of the own cells' CELL/cell.toml, cells/ by default")
    parser.add_argument("--work", default=str(ROOT / "build" / work), help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=min(jobs, os.cpu_count() or 1),
                        help=f"ngspice runs at a time, at most {jobs}")
    return parser


def selected(bench, args, environment):
    """The cells of a bench run; under signoff exactly one, since signoff gives one netlist."""
    chosen = cells.select(bench, args.cell, getattr(args, "kind", None), getattr(args, "cells", cells.CELLS))
    if environment.get("SIGNOFF_CORNER") and not args.corner and len(chosen) != 1:
        raise SimError(f"signoff gives one netlist, so name the cell with --cell (marked: "
                       f"{', '.join(item.name for item in chosen)})")
    return chosen


# pool

def run_all(task, conditions, work, jobs):
    """Results of task(kind, conditions, item) for each (kind, item) of work, in order, on a pool of jobs."""
    jobs = max(1, min(jobs, len(work)))
    if jobs == 1:
        return [task(kind, conditions, item) for kind, item in work]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task, kind, conditions, item) for kind, item in work]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


# runs of one search

class Runs:
    """Runs of a deck for one data edge, one after the other in their own folder."""

    def __init__(self, conditions, label, rise):
        self.conditions = conditions
        self.folder = conditions.folder / label.replace(" ", "_")
        self.label = f"{conditions.corner} {label}"
        self.rise = rise
        self.count = 0

    def report(self, message):
        print(f"  {self.label} run {self.count}: {message}", flush=True)


# samples of a D-Q run

@dataclass(frozen=True)
class Sample:
    clkq: float | None
    before: float
    after: float


def settled(sample, vdd, rise):
    return sample.clkq is not None and abs(sample.after - (vdd if rise else 0.0)) <= RAIL * vdd


def failed_measures(text):
    """Names of the measures that ngspice reports as failed."""
    found = set()
    for line in text.splitlines():
        match = spice.FAILED_MEASURE.match(line)
        if match:
            found.add(match.group(1).lower())
    return found


class EarlyEnd(SearchError):
    pass


class NeverSwitched(EarlyEnd):
    """No sample captured: a capture, if any, lies beyond the early end."""


# searches
# Every search below is a generator that yields the point it wants simulated and is sent the
# outcome. The tests drive them with synthetic curves, and the benches drive the searches of
# several cells in lockstep, so that one ngspice run serves a step of each.

def golden(low, high, tolerance=TOLERANCE, steps=GOLDEN_STEPS):
    """Golden-section search for the least D-Q over offsets [low, high]; returns {offset: D-Q}.

    A sample whose capture fails is sent as math.inf. Failures lie at late (small) offsets.
    """
    samples = {}
    a, b = low, high
    c, d = b - RATIO * (b - a), a + RATIO * (b - a)
    samples[c] = fc = yield c
    samples[d] = fd = yield d
    while True:
        # Keep the late side on a tie, so that a flat curve is followed towards the failing side.
        late = fc <= fd and fc < math.inf
        if late:
            b, d, fd = d, c, fc
            c = b - RATIO * (b - a)
        else:
            a, c, fc = c, d, fd
            d = a + RATIO * (b - a)
        if b - a <= tolerance:
            break
        if len(samples) >= steps:
            raise SearchError(f"golden search: the bracket {a:.2f} to {b:.2f} ps is still wider than "
                              f"{tolerance:g} ps after {steps} samples")
        if late:
            samples[c] = fc = yield c
        else:
            samples[d] = fd = yield d

    if all(value == math.inf for value in samples.values()):
        raise NeverSwitched(f"Q never switched at any offset from {low:g} to {high:g} ps")
    if a <= low:
        raise SearchError(f"the least D-Q lies at the late end of the sweep ({low:g} ps), so the sweep "
                          f"is too narrow")
    if b >= high:
        raise EarlyEnd(f"the least D-Q lies at the early end of the sweep ({high:g} ps), so the sweep "
                          f"is too narrow")
    return samples


def least(samples):
    """(offset, D-Q) of the least sample, the later offset on a tie."""
    offset = min(samples, key=lambda point: (samples[point], point))
    return offset, samples[offset]


def bisect(good, bad, tolerance=TOLERANCE, steps=BISECT_STEPS, moves=0):
    return bisection.bisect(good, bad, tolerance, steps, moves)


def latest(samples, low, margin=MARGIN, tolerance=TOLERANCE, steps=BISECT_STEPS):
    """Latest offset whose D-Q lies within margin of the least sample; simulates only new points."""
    values = dict(samples)
    best, floor = least(values)
    limit = floor + margin

    # Bracket from the samples that are later than the minimum
    inside, outside = best, low
    for point in sorted((point for point in values if point < best), reverse=True):
        if values[point] <= limit:
            inside = point
        else:
            outside = point
            break

    search = bisect(inside, outside, tolerance, steps)
    try:
        point = next(search)
        while True:
            if point not in values:
                values[point] = yield point
            point = search.send(values[point] <= limit)
    except StopIteration as stop:
        return stop.value
    except SearchError as error:
        raise SearchError(f"latest offset within {margin:g} ps of the least D-Q: {error}") from None
