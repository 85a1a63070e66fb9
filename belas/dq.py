"""D-Q bench of belas_tgff_1 beside sg13g2_dfrbp_1"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT, bench_conditions, bisection, spice
from belas.bisection import SearchError, drive, lockstep
from belas.kit import KitError

DECK = ROOT / "benches" / "dq.sp"
DUT = "belas_tgff_1"
KIT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_inv_1")

# deck suffix of each flip-flop: cell, prefix of its figures
FLOPS = {"dut": (DUT, ""), "ref": ("sg13g2_dfrbp_1", "dfrbp_")}
EDGES = ("rise", "fall")

# search ranges in ps, offsets positive when D arrives before the clock edge
SWEEP = (-50.0, 450.0)
HOLD_BRACKET = (200.0, -200.0)

# D set long before the edge and returning long after it
EARLY = 800.0
NEVER = 2000.0

# limits, in ps or as a fraction of vdd or of Clk-Q
TOLERANCE = 1.0
MARGIN = 1.0
RAIL = 0.10
GROWTH = 0.10
GOLDEN_STEPS = 18
BISECT_STEPS = 12

RATIO = (math.sqrt(5.0) - 1.0) / 2.0
NAMES = ("min_dq_ps", "min_dq_rise_ps", "min_dq_fall_ps", "setup_ps", "hold_ps", "clkq_ps", "fo4_ps",
         "min_dq_fo4", "setup_fo4", "hold_fo4", "clkq_fo4")

SimError = spice.SimError


# Every search below is a generator that yields the point it wants simulated and is sent the
# outcome. The tests drive them with synthetic curves, and the bench drives the searches of both
# flip-flops in lockstep, so that one ngspice run serves a step of each.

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
        raise SearchError(f"Q never switched at any offset from {low:g} to {high:g} ps")
    if a <= low:
        raise SearchError(f"the least D-Q lies at the late end of the sweep ({low:g} ps), so the sweep "
                          f"is too narrow")
    if b >= high:
        raise SearchError(f"the least D-Q lies at the early end of the sweep ({high:g} ps), so the sweep "
                          f"is too narrow")
    return samples


def least(samples):
    """(offset, D-Q) of the least sample, the later offset on a tie."""
    offset = min(samples, key=lambda point: (samples[point], point))
    return offset, samples[offset]


def bisect(good, bad, tolerance=TOLERANCE, steps=BISECT_STEPS):
    return bisection.bisect(good, bad, tolerance, steps)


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


def figures(results, fo4):
    """Printed figures from {edge: {key: {min_dq, setup, clkq, hold}}} and FO4, all in ps."""
    if not (isinstance(fo4, float) and math.isfinite(fo4) and fo4 > 0):
        raise SimError(f"figures: FO4 is {fo4!r} ps")
    table = {}
    for key, (cell, prefix) in FLOPS.items():
        try:
            edges = [results[edge][key] for edge in EDGES]
            row = {
                "min_dq_ps": max(edge["min_dq"] for edge in edges),
                "min_dq_rise_ps": results["rise"][key]["min_dq"],
                "min_dq_fall_ps": results["fall"][key]["min_dq"],
                # Take the larger setup of the two data edges, because a path may carry either.
                "setup_ps": max(edge["setup"] for edge in edges),
                "hold_ps": max(edge["hold"] for edge in edges),
                "clkq_ps": max(edge["clkq"] for edge in edges),
                "fo4_ps": fo4,
            }
        except (KeyError, TypeError) as error:
            raise SimError(f"figures: no result {error} for {cell}") from None
        for name in ("min_dq", "setup", "hold", "clkq"):
            row[f"{name}_fo4"] = row[f"{name}_ps"] / fo4
        for name in NAMES:
            if not math.isfinite(row[name]):
                raise SimError(f"figures: {prefix}{name} of {cell} is {row[name]}")
            table[prefix + name] = row[name]
    table["dq_margin_ps"] = table["dfrbp_min_dq_ps"] - table["min_dq_ps"]
    return table


@dataclass(frozen=True)
class Conditions:
    corner: str
    header: str
    vdd: float
    netlists: tuple
    folder: Path
    template: Path = DECK


@dataclass(frozen=True)
class Sample:
    clkq: float | None
    before: float
    after: float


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
    includes = [f'.include "{path}"' for path in netlists]
    return "\n".join([title, header.rstrip("\n"), *includes, body])


def read(text, vdd, rise):
    """({key: Sample}, FO4) of one run's output, times in ps.

    A failed Clk-Q measure means that Q never crossed and gives None. Every other value must be there.
    """
    expected = [f"{name}_{key}" for key in FLOPS for name in ("before", "after")] + ["fo4"]
    values = spice.parse(text, expected)
    failed = set()
    for line in text.splitlines():
        match = spice.FAILED_MEASURE.match(line)
        if match:
            failed.add(match.group(1).lower())

    samples = {}
    old = 0.0 if rise else vdd
    for key, (cell, _) in FLOPS.items():
        name = f"clkq_{key}"
        if name in values:
            clkq = values[name] * 1e12
        elif name in failed:
            clkq = None
        else:
            raise SimError(f"ngspice: no value for measure {name}")
        samples[key] = Sample(clkq, values[f"before_{key}"], values[f"after_{key}"])
        if abs(samples[key].before - old) > RAIL * vdd:
            raise SimError(f"Q of {cell} is at {samples[key].before:.3f} V before the edge instead of "
                           f"its old value {old:g} V")
    return samples, values["fo4"] * 1e12


def settled(sample, vdd, rise):
    return sample.clkq is not None and abs(sample.after - (vdd if rise else 0.0)) <= RAIL * vdd


class Bench:
    """Runs of the deck for one data edge, one after the other in their own folder."""

    def __init__(self, conditions, label, rise):
        self.conditions = conditions
        self.folder = conditions.folder / label.replace(" ", "_")
        self.label = f"{conditions.corner} {label}"
        self.rise = rise
        self.count = 0
        self.template = conditions.template.read_text()
        self.slew = bench_conditions.parameter(self.template, "slew") * 1e12

    def run(self, offsets, holds):
        """Samples of both flip-flops; one left out sees D early and held."""
        parameters = {}
        for key in FLOPS:
            offset, hold = offsets.get(key, EARLY), holds.get(key, NEVER)
            if offset + hold < self.slew:
                raise SimError(f"deck: D of {key} would return {offset + hold:g} ps after it changes, "
                               f"inside its own ramp")
            parameters |= {f"offset_{key}": f"{offset:.4f}p", f"hold_{key}": f"{hold:.4f}p",
                           f"rise_{key}": str(int(self.rise))}
        text = deck(self.template, self.conditions.header, self.conditions.netlists, parameters)
        self.count += 1
        name = f"run{self.count:03d}"
        spice.run(text, self.folder, name=name)
        return read((self.folder / f"{name}.log").read_text(), self.conditions.vdd, self.rise)

    def report(self, message):
        print(f"  {self.label} run {self.count}: {message}", flush=True)


def setup_task(conditions, edge, optimal=True):
    """Least D-Q and, unless optimal is false, optimal setup of both flip-flops for one data edge."""
    bench = Bench(conditions, f"{edge} setup", edge == "rise")

    def measure(offsets):
        samples, _ = bench.run(offsets, {})
        outcomes, words = {}, []
        for key, offset in offsets.items():
            sample = samples[key]
            captured = settled(sample, conditions.vdd, bench.rise)
            outcomes[key] = offset + sample.clkq if captured else math.inf
            words.append(f"{FLOPS[key][0]} at {offset:.2f} ps "
                         + (f"D-Q {outcomes[key]:.2f} ps" if captured else "no capture"))
        bench.report(", ".join(words))
        return outcomes

    sweeps = lockstep({key: golden(*SWEEP) for key in FLOPS}, measure)
    results = {}
    for key in FLOPS:
        offset, value = least(sweeps[key])
        results[key] = {"min_dq": value}
        bench.report(f"{FLOPS[key][0]} least D-Q {value:.2f} ps at {offset:.2f} ps")
    if not optimal:
        return edge, results, None

    ends = lockstep({key: latest(sweeps[key], SWEEP[0]) for key in FLOPS}, measure)
    for key in FLOPS:
        results[key]["setup"] = ends[key]
        bench.report(f"{FLOPS[key][0]} optimal setup {ends[key]:.2f} ps")
    return edge, results, None


def hold_task(conditions, edge):
    """Unstressed Clk-Q and hold of both flip-flops, and FO4, for one data edge."""
    bench = Bench(conditions, f"{edge} hold", edge == "rise")

    # Measure Clk-Q with D early and held
    samples, fo4 = bench.run({}, {})
    unstressed = {}
    for key, sample in samples.items():
        if not settled(sample, conditions.vdd, bench.rise):
            raise SimError(f"{FLOPS[key][0]} does not capture D set {EARLY:g} ps before the edge")
        unstressed[key] = sample.clkq
    bench.report(", ".join(f"{FLOPS[key][0]} unstressed Clk-Q {unstressed[key]:.2f} ps" for key in FLOPS)
                 + f", FO4 {fo4:.2f} ps")

    def measure(holds):
        samples, _ = bench.run({}, holds)
        outcomes = {}
        for key in holds:
            sample = samples[key]
            outcomes[key] = settled(sample, conditions.vdd, bench.rise) and \
                abs(sample.clkq - unstressed[key]) <= GROWTH * unstressed[key]
        bench.report(", ".join(f"{FLOPS[key][0]} at {holds[key]:.2f} ps "
                               + ("holds" if outcomes[key] else "disturbed") for key in holds))
        return outcomes

    holds = lockstep({key: bisect(*HOLD_BRACKET) for key in FLOPS}, measure)
    results = {key: {"clkq": unstressed[key], "hold": holds[key]} for key in FLOPS}
    return edge, results, fo4


def task(kind, conditions, edge):
    return (setup_task if kind == "setup" else hold_task)(conditions, edge)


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


def measure(conditions, jobs=1):
    """The figures of one corner as {name: value}."""
    for path in (conditions.template, *conditions.netlists):
        if not Path(path).is_file():
            raise SimError(f"{path} not found")
    bench_conditions.check(conditions.template)

    # Run the four searches, at most one ngspice per worker
    work = [(kind, edge) for edge in EDGES for kind in ("setup", "hold")]
    done = run_all(task, conditions, work, jobs)

    results = {edge: {key: {} for key in FLOPS} for edge in EDGES}
    fo4 = None
    for edge, found, measured in done:
        for key in FLOPS:
            results[edge][key] |= found[key]
        if edge == "rise" and measured is not None:
            fo4 = measured
    return figures(results, fo4)


def from_signoff(environment):
    given = spice.from_signoff(environment)
    netlists = (given.netlist, *map(spice.netlist, KIT_CELLS))
    return Conditions(given.corner, given.header, given.vdd, netlists, given.folder)


def from_corner(name, work):
    corner = spice.corner(name)
    netlists = (spice.netlist(DUT), *map(spice.netlist, KIT_CELLS))
    return Conditions(corner.name, spice.header(corner), corner.vdd, netlists, Path(work) / corner.name)


def conditions_of(corner, work, environment):
    """Conditions of a corner named on the command line, or else of the signoff run."""
    if corner:
        return from_corner(corner, work)
    if environment.get("SIGNOFF_CORNER"):
        return from_signoff(environment)
    raise SimError("give --corner, or run under signoff")


def measure_corner(name, work, jobs=1):
    """The figures of a corner of the limits files, run outside signoff."""
    return measure(from_corner(name, work), jobs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belas.dq", description=__doc__)
    parser.add_argument("--corner", help="a corner of the limits files; signoff's if left out")
    parser.add_argument("--work", default=str(ROOT / "build" / "dq"), help="folder for the runs")
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1),
                        help="ngspice runs at a time, at most 4")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        conditions = conditions_of(args.corner, args.work, os.environ)
        print(f"dq: {DUT} beside sg13g2_dfrbp_1 at {conditions.corner} in {conditions.folder}", flush=True)
        table = measure(conditions, args.jobs)
    except (SimError, KitError, OSError) as error:
        print(f"dq: FAIL {error}", file=sys.stderr)
        return 1
    print(f"dq: {conditions.corner} done in {time.monotonic() - start:.1f} s", flush=True)
    for name, value in table.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
