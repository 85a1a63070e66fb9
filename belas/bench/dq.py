"""D-Q bench of a flip-flop or latch beside its kit cell"""

import dataclasses
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT, spice
from belas.bench import cells, common, conditions as bench_conditions
from belas.bench.common import CELLS_FILE, RAIL, SearchError, SimError, golden, latest, least
from belas.bisection import lockstep
from belas.kit import KitError

DECK = ROOT / "benches" / "dq.sp"
LOAD_CELL = "sg13g2_inv_1"
EDGES = ("rise", "fall")
SLOTS = ("dut", "ref")

# search ranges in ps, offsets positive when D arrives before the edge that the cell samples at
SWEEP = (-50.0, 450.0)
HOLD_BRACKET = (200.0, -200.0)

# Search a latch again, to one ramp past a quarter period, where its least D-Q lies at the early end
# or no offset captured, because a slow latch can still be writing at the closing edge. The deck sees Q only from a quarter
# period before that edge, and on the wide sweep sg13g2_dlhq_1 has a second, higher minimum, so the
# wide sweep never comes first.
LATCH_LEAD = 1

# Move a latch's hold bracket earlier by its own width up to twice, which reaches the opening edge,
# because a slow latch ignores a D change well before its closing edge.
LATCH_HOLD_MOVES = 2

# D set long before the edge that opens the cell and returning long after it samples
EARLY = 800.0
NEVER = 2000.0

# Clk-Q growth that disturbs hold, as a fraction of the unstressed value
GROWTH = 0.10

NAMES = ("min_dq_ps", "min_dq_rise_ps", "min_dq_fall_ps", "setup_ps", "hold_ps", "clkq_ps", "fo4_ps",
         "min_dq_fo4", "setup_fo4", "hold_fo4", "clkq_fo4")


def sweep_of(kind, template):
    """(late, early, further) ends of the D-Q sweep in ps for a cell kind and the text of its deck.

    further is the early end of the second sweep of a latch, and None for a flip-flop.
    """
    if kind != "latch":
        return (*SWEEP, None)
    period = bench_conditions.parameter(template, "period") * 1e12
    slew = bench_conditions.parameter(template, "slew") * 1e12
    early = round(period / 4 + LATCH_LEAD * slew, 6)
    if not early > SWEEP[1]:
        raise SimError(f"deck: a latch sweep to {early:g} ps would end inside the flip-flop sweep to {SWEEP[1]:g} ps")
    return (*SWEEP, early)


def widening(low, high, further, report=None):
    """Golden search over low to high, and over low to further where the least D-Q lies at high or
    nothing captured."""
    try:
        return (yield from golden(low, high))
    except common.EarlyEnd as error:
        if further is None:
            raise
        if report:
            report(f"{error}; searching again to {further:g} ps")
    return (yield from golden(low, further))


def hold_moves(kind):
    return LATCH_HOLD_MOVES if kind == "latch" else 0


def prefix_of(kit_cell):
    """Figure prefix of a kit cell, dfrbp_ for sg13g2_dfrbp_1."""
    return kit_cell.removeprefix("sg13g2_").rsplit("_", 1)[0] + "_"


@dataclass(frozen=True)
class Side:
    """A cell in one slot of a deck, with the prefix of its printed figures and its netlist."""
    slot: str
    cell: str
    prefix: str
    netlist: Path
    ports: tuple
    printed: bool = True


def sides(benched, netlist, extracted=spice.EXTRACTED):
    """The cell in the dut slot and its kit cell in the ref slot.

    A kit cell run alone fills both slots, so that every run uses the one deck, and only the dut
    slot's figures are printed.
    """
    netlist = Path(netlist)
    ports = common.checked_ports(benched.name, benched.ports, netlist)
    if not benched.own:
        return (Side("dut", benched.name, "", netlist, ports),
                Side("ref", benched.name, "kit_", netlist, ports, printed=False))
    kit_netlist = spice.netlist(benched.beside, extracted)
    kit_ports = tuple(common.subcircuit_ports(kit_netlist, benched.beside))
    return (Side("dut", benched.name, "", netlist, ports),
            Side("ref", benched.beside, prefix_of(benched.beside), kit_netlist, kit_ports))


def nets(slot, vdd="vdd", clock="clk", driven=False):
    """Deck nets of the cell in a slot, by port role."""
    data = f"dd_{slot}" if driven else f"d_{slot}"
    return {"d": data, "clk": clock, "clkb": "clkb", "q": f"q_{slot}", "qn": f"qn_{slot}",
            "tie": vdd, "vdd": vdd, "vss": "0"}


def cells_file(conditions):
    """Text of cells.sp: the instance of each slot's cell, behind its D driver if the run has one."""
    driven = conditions.driver is not None
    lines = []
    for side in conditions.sides:
        if driven:
            driver = {"a": f"d_{side.slot}", "y": f"dd_{side.slot}", "vdd": "vdd", "vss": "0"}
            try:
                words = [driver[port.lower()] for port in conditions.driver_ports]
            except KeyError as error:
                raise SimError(f"{conditions.driver}: no net for port {error} in the bench") from None
            lines.append(f"xdrv_{side.slot} {' '.join(words)} {conditions.driver}")
        lines.append(common.instance(f"x{side.slot}", side.cell, side.ports, nets(side.slot, driven=driven)))
    return "\n".join(lines) + "\n"


def written(conditions):
    """(note, runs) of the files that the bench writes beside its deck, for the bench conditions check."""
    return "", [{CELLS_FILE: (cells_file(conditions), CELLS_FILE)}]


def figures(results, fo4, shown=SLOTS, prefixes=None):
    """Printed figures from {edge: {slot: {min_dq, setup, clkq, hold}}} and FO4, all in ps."""
    if not (isinstance(fo4, float) and math.isfinite(fo4) and fo4 > 0):
        raise SimError(f"figures: FO4 is {fo4!r} ps")
    prefixes = prefixes or {"dut": "", "ref": "dfrbp_"}
    table = {}
    for slot in shown:
        prefix = prefixes[slot]
        try:
            edges = [results[edge][slot] for edge in EDGES]
            row = {
                "min_dq_ps": max(edge["min_dq"] for edge in edges),
                "min_dq_rise_ps": results["rise"][slot]["min_dq"],
                "min_dq_fall_ps": results["fall"][slot]["min_dq"],
                # Take the larger setup of the two data edges, because a path may carry either.
                "setup_ps": max(edge["setup"] for edge in edges),
                "hold_ps": max(edge["hold"] for edge in edges),
                "clkq_ps": max(edge["clkq"] for edge in edges),
                "fo4_ps": fo4,
            }
        except (KeyError, TypeError) as error:
            raise SimError(f"figures: no result {error} for the {slot} slot") from None
        for name in ("min_dq", "setup", "hold", "clkq"):
            row[f"{name}_fo4"] = row[f"{name}_ps"] / fo4
        for name in NAMES:
            if not math.isfinite(row[name]):
                raise SimError(f"figures: {prefix}{name} of the {slot} slot is {row[name]}")
            # Print FO4 once, without a prefix
            table[name if name == "fo4_ps" else prefix + name] = row[name]
    if set(shown) == set(SLOTS):
        table["dq_margin_ps"] = table[f"{prefixes['ref']}min_dq_ps"] - table["min_dq_ps"]
    return table


@dataclass(frozen=True)
class Conditions:
    corner: str
    header: str
    vdd: float
    sides: tuple
    folder: Path
    kind: str = "flip-flop"
    load: Path | None = None
    template: Path = DECK
    folders: tuple = (cells.CELLS,)
    driver: str | None = None
    driver_ports: tuple = ()

    @property
    def netlists(self):
        return (*(side.netlist for side in self.sides), self.load)

    @property
    def inverted(self):
        """True where an inverting driver stands between the data source and D."""
        return self.driver is not None

    @property
    def shown(self):
        return tuple(side.slot for side in self.sides if side.printed)

    @property
    def prefixes(self):
        return {side.slot: side.prefix for side in self.sides}

    def name(self, slot):
        return next(side.cell for side in self.sides if side.slot == slot)


@dataclass(frozen=True)
class Sample:
    clkq: float | None
    opened: float | None
    before: float
    after: float


def read(text, vdd, rise, slots=SLOTS):
    """({slot: Sample}, FO4) of one run's output, times in ps.

    A failed Clk-Q measure means that Q never crossed and gives None. Every other value must be there.
    """
    expected = [f"{name}_{slot}" for slot in slots for name in ("before", "after")] + ["fo4"]
    values = spice.parse(text, expected)
    failed = common.failed_measures(text)

    def delay(name):
        if name in values:
            return values[name] * 1e12
        if name in failed:
            return None
        raise SimError(f"ngspice: no value for measure {name}")

    samples = {}
    old = 0.0 if rise else vdd
    for slot in slots:
        samples[slot] = Sample(delay(f"clkq_{slot}"), delay(f"openq_{slot}"), values[f"before_{slot}"],
                               values[f"after_{slot}"])
        if abs(samples[slot].before - old) > RAIL * vdd:
            raise SimError(f"Q of the {slot} slot is at {samples[slot].before:.3f} V before the edge instead of "
                           f"its old value {old:g} V")
    return samples, values["fo4"] * 1e12


def settled(sample, vdd, rise, delay="clkq"):
    return getattr(sample, delay) is not None and abs(sample.after - (vdd if rise else 0.0)) <= RAIL * vdd


class Bench(common.Runs):
    """Runs of the D-Q deck for one data edge."""

    def __init__(self, conditions, label, rise):
        super().__init__(conditions, label, rise)
        self.template = conditions.template.read_text()
        self.slew = bench_conditions.parameter(self.template, "slew") * 1e12

        # Offsets count from the closing edge of a latch, half a period after the edge that opens it
        self.closing = conditions.kind == "latch"
        self.early = EARLY + (bench_conditions.parameter(self.template, "period") * 1e12 / 2 if self.closing else 0)
        self.sweep = sweep_of(conditions.kind, self.template)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / CELLS_FILE).write_text(cells_file(conditions))

    def run(self, offsets, holds):
        """Samples of both slots; one left out sees D early and held."""
        parameters = {"closing": str(int(self.closing))}
        for slot in SLOTS:
            offset, hold = offsets.get(slot, self.early), holds.get(slot, NEVER)
            if offset + hold < self.slew:
                raise SimError(f"deck: D of the {slot} slot would return {offset + hold:g} ps after it changes, "
                               f"inside its own ramp")
            # Drive the source the other way behind an inverter, so that D and Q still move with rise
            parameters |= {f"offset_{slot}": f"{offset:.4f}p", f"hold_{slot}": f"{hold:.4f}p",
                           f"rise_{slot}": str(int(self.rise != self.conditions.inverted))}
        text = common.deck(self.template, self.conditions.header, self.conditions.netlists, parameters)
        self.count += 1
        name = f"run{self.count:03d}"
        spice.run(text, self.folder, name=name)
        return read((self.folder / f"{name}.log").read_text(), self.conditions.vdd, self.rise)


def setup_task(conditions, edge, optimal=True):
    """Least D-Q and, unless optimal is false, optimal setup of both slots for one data edge."""
    bench = Bench(conditions, f"{edge} setup", edge == "rise")

    def measure(offsets):
        samples, _ = bench.run(offsets, {})
        outcomes, words = {}, []
        for slot, offset in offsets.items():
            sample = samples[slot]
            captured = settled(sample, conditions.vdd, bench.rise)
            outcomes[slot] = offset + sample.clkq if captured else math.inf
            words.append(f"{conditions.name(slot)} at {offset:.2f} ps "
                         + (f"D-Q {outcomes[slot]:.2f} ps" if captured else "no capture"))
        bench.report(", ".join(words))
        return outcomes

    def report(slot):
        return lambda message: bench.report(f"{conditions.name(slot)}: {message}")

    sweeps = lockstep({slot: widening(*bench.sweep, report=report(slot)) for slot in SLOTS}, measure,
                      lambda slot: f"{conditions.name(slot)}, {edge} D")
    results = {}
    for slot in SLOTS:
        offset, value = least(sweeps[slot])
        results[slot] = {"min_dq": value, "min_dq_offset": offset}
        bench.report(f"{conditions.name(slot)} least D-Q {value:.2f} ps at {offset:.2f} ps")
    if not optimal:
        return edge, results, None

    ends = lockstep({slot: latest(sweeps[slot], bench.sweep[0]) for slot in SLOTS}, measure,
                    lambda slot: f"{conditions.name(slot)}, {edge} D")
    for slot in SLOTS:
        results[slot]["setup"] = ends[slot]
        bench.report(f"{conditions.name(slot)} optimal setup {ends[slot]:.2f} ps")
    return edge, results, None


def hold_task(conditions, edge):
    """Unstressed Clk-Q and hold of both slots, and FO4, for one data edge.

    Clk-Q counts from the edge that opens the cell, with D set long before it, and hold from the
    edge at which it samples. The two are one edge for a flip-flop.
    """
    bench = Bench(conditions, f"{edge} hold", edge == "rise")

    # Measure Clk-Q with D early and held
    samples, fo4 = bench.run({}, {})
    unstressed = {}
    for slot, sample in samples.items():
        if not settled(sample, conditions.vdd, bench.rise, "opened"):
            raise SimError(f"{conditions.name(slot)} does not capture D set {EARLY:g} ps before the edge")
        unstressed[slot] = sample.opened
    bench.report(", ".join(f"{conditions.name(slot)} unstressed Clk-Q {unstressed[slot]:.2f} ps" for slot in SLOTS)
                 + f", FO4 {fo4:.2f} ps")

    def measure(holds):
        samples, _ = bench.run({}, holds)
        outcomes = {}
        for slot in holds:
            sample = samples[slot]
            outcomes[slot] = settled(sample, conditions.vdd, bench.rise, "opened") and \
                abs(sample.opened - unstressed[slot]) <= GROWTH * unstressed[slot]
        bench.report(", ".join(f"{conditions.name(slot)} at {holds[slot]:.2f} ps "
                               + ("holds" if outcomes[slot] else "disturbed") for slot in holds))
        return outcomes

    moves = hold_moves(conditions.kind)
    holds = lockstep({slot: common.bisect(*HOLD_BRACKET, moves=moves) for slot in SLOTS}, measure,
                     lambda slot: f"{conditions.name(slot)}, {edge} D")
    results = {slot: {"clkq": unstressed[slot], "hold": holds[slot]} for slot in SLOTS}
    return edge, results, fo4


def task(kind, conditions, edge):
    return (setup_task if kind == "setup" else hold_task)(conditions, edge)


def check(conditions):
    """Refuse missing files and a deck that misses the bench conditions, before any run."""
    for path in (conditions.template, *conditions.netlists):
        if not Path(path).is_file():
            raise SimError(f"{path} not found")
    # Check the deck as the specification runs it, from ideal sources; a D driver is a study condition
    note, runs = written(dataclasses.replace(conditions, driver=None, driver_ports=()))
    bench_conditions.check(conditions.template, runs, note, folders=conditions.folders)


def measure(conditions, jobs=1):
    """The figures of one corner as {name: value}."""
    check(conditions)

    # Run the four searches, at most one ngspice per worker
    work = [(kind, edge) for edge in EDGES for kind in ("setup", "hold")]
    done = common.run_all(task, conditions, work, jobs)

    results = {edge: {slot: {} for slot in SLOTS} for edge in EDGES}
    fo4 = None
    for edge, found, measured in done:
        for slot in SLOTS:
            results[edge][slot] |= found[slot]
        if edge == "rise" and measured is not None:
            fo4 = measured
    return figures(results, fo4, conditions.shown, conditions.prefixes)


def folders_of(benched):
    return tuple(dict.fromkeys((benched.folder, cells.CELLS)))


def conditions_of(benched, corner, work, environment, extracted=spice.EXTRACTED, netlist=None, driver=None):
    """Conditions of a corner named on the command line, or else of the signoff run.

    A driver, a kit inverter such as sg13g2_inv_1, stands between the data source and D of both slots,
    and the delays then count from the source.
    """
    load = spice.netlist(LOAD_CELL, extracted)
    drive = {}
    if driver is not None:
        if driver != LOAD_CELL:
            raise SimError(f"{driver}: the D driver must be {LOAD_CELL}, whose ports the bench knows")
        drive = {"driver": driver, "driver_ports": tuple(common.subcircuit_ports(load, driver))}
    if corner:
        found = spice.corner(corner)
        path = netlist or spice.netlist(benched.name, extracted)
        folder = Path(work) / found.name / (benched.name + (f"_{driver}" if driver else ""))
        return Conditions(found.name, spice.header(found), found.vdd, sides(benched, path, extracted),
                          folder, benched.kind, load, folders=folders_of(benched), **drive)
    if environment.get("SIGNOFF_CORNER"):
        given = spice.from_signoff(environment)
        if not given.netlist.is_file():
            raise SimError(f"{given.netlist} not found")
        return Conditions(given.corner, given.header, given.vdd, sides(benched, given.netlist, extracted),
                          given.folder, benched.kind, load, folders=folders_of(benched), **drive)
    raise SimError("give --corner, or run under signoff")


def main(argv=None):
    parser = common.parser_of("python3 -m belas.bench.dq", __doc__, "dq", 4)
    parser.add_argument("--driver", help=f"drive D of both cells through one {LOAD_CELL}")
    parser.add_argument("--netlist", help="extracted netlist of the cell, build/extracted/CELL.spice by default")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        for benched in common.selected("dq", args, os.environ):
            netlist = Path(args.netlist).resolve() if args.netlist else None
            conditions = conditions_of(benched, args.corner, args.work, os.environ, netlist=netlist,
                                       driver=args.driver)
            beside = f" beside {benched.beside}" if benched.own else " alone"
            behind = f", D through one {args.driver}" if args.driver else ""
            print(f"dq: {benched.name} ({benched.kind}){beside}{behind} at {conditions.corner} in "
                  f"{conditions.folder}", flush=True)
            table = measure(conditions, args.jobs)
            print(f"dq: {benched.name} at {conditions.corner} done in {time.monotonic() - start:.1f} s", flush=True)
            for name, value in table.items():
                print(f"{name} = {value:.3f}")
    except (SimError, KitError, OSError) as error:
        print(f"dq: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
