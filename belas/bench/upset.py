"""Upset bench: critical charge of every storage node"""

import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT, bisection, cell, spice
from belas.bench import cells as bench_cells, common, conditions as bench_conditions
from belas.bisection import SearchError
from belas.kit import KitError

DECK = ROOT / "benches" / "upset.sp"
KIT_NODES = ROOT / "tests" / "cases" / "upset_kit_nodes.toml"
STRIKES = "strikes.sp"
REFERENCE_PREFIX = "ref_"

# strike pulse (tr, tf) in ps
PULSE = (10.0, 150.0)

# search in fC
CAP = 1000.0
SPAN = (0.0, 100.0)
RESOLUTION = 0.5
STEPS = 8

# strike 1 ns into the hold phase and judge 10 ps before the closing edge's ramp begins
INTO = 1e-9
BEFORE = 10e-12

# false pulse on one clock copy, flat for each width between edges of GLITCH_EDGE, in s
GLITCH_WIDTHS = (30e-12, 100e-12, 300e-12, 1000e-12)
GLITCH_EDGE = 10e-12

# Turn D to the other value this long after the closing ramp, well before the pulse.
TURN = 300e-12

# limits, as a fraction of vdd or of the charge asked for
RAIL = 0.10
CHARGE = 0.02
NO_CHARGE_FC = 1e-3

Latch = cell.Latch

# deck nets of the port roles, the instance's name appended where it ends in _
ROLE_NETS = {"d": "data_", "clk": "clk", "clkb": "clkb", "q": "q_", "qn": "qn_", "vdd": "vdd", "vss": "0"}

SimError = spice.SimError


@dataclass(frozen=True)
class Struck:
    cell: str
    prefix: str
    clock: str
    ties: tuple
    latches: tuple
    ports: tuple = ()

    def keys(self, values=(1, 0)):
        return [(self.cell, latch.name, node, value) for value in values for latch in self.latches
                for node in latch.nodes]

    def latch(self, name):
        return next(latch for latch in self.latches if latch.name == name)


@dataclass(frozen=True)
class Pulse:
    rise: float
    fall: float

    def __post_init__(self):
        if not (0 < self.rise < self.fall):
            raise SimError(f"pulse: tr = {self.rise * 1e12:g} ps and tf = {self.fall * 1e12:g} ps, "
                           f"tr must be above 0 and below tf")


@dataclass(frozen=True)
class Outcome:
    held: bool
    excursion: float


@dataclass(frozen=True)
class Glitch:
    latch: str
    copy: str
    width: float
    value: int


@dataclass(frozen=True)
class Result:
    qcrit: float
    capped: bool
    excursion: float


# cells and their latches

def own(name, folder=bench_cells.CELLS, prefix=""):
    """A cell of FOLDER/NAME/cell.toml, struck with its ports in the order that cell.toml gives."""
    try:
        description = cell.load(Path(folder) / name / "cell.toml", name)
    except cell.CellError as error:
        raise SimError(str(error)) from None
    if not description.latches:
        raise SimError(f"{name}: cell.toml has no [[latch]] for the upset bench")
    clocks = [port.name for port in description.ports if re.fullmatch(r"clk\d*", port.name.lower())]
    if not clocks:
        raise SimError(f"{name}: no port CLK to clock the upset bench")
    ports = tuple(port.name for port in description.ports)
    return Struck(name, prefix, clocks[0], (), description.latches, ports)


def kit(path=KIT_NODES):
    """The kit's cells of the node file, each with a reason for every node."""
    try:
        table = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SimError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"{path}: {error}") from None
    entries = table.get("cell")
    if not isinstance(entries, list) or not entries:
        raise SimError(f"{path}: no [[cell]]")
    found = []
    for entry in entries:
        try:
            name, prefix, clock = entry["name"], entry["prefix"], entry["clock"]
            ties, reasons = entry.get("ties", {}), entry.get("reasons", {})
            nodes = [node for latch in entry["latch"] for node in latch["nodes"]]
            latches = tuple(Latch(latch["name"], latch["holds"], latch["output"], tuple(latch["nodes"]))
                            for latch in entry["latch"])
        except (KeyError, TypeError) as error:
            raise SimError(f"{path}: garbled cell entry ({error!r})") from None
        if not all(isinstance(word, str) and word for word in (name, prefix, clock)):
            raise SimError(f"{path}: a cell entry has no name, prefix or clock")
        for latch in latches:
            if latch.holds not in cell.LEVELS:
                raise SimError(f"{path}: latch {latch.name} of {name} holds while the clock is {latch.holds!r}")
        for node in nodes:
            if not isinstance(reasons.get(node), str) or not reasons[node].strip():
                raise SimError(f"{path}: node {node} of {name} has no reason")
        if len(set(nodes)) != len(nodes):
            raise SimError(f"{path}: a node of {name} is in two latches")
        if not all(value in cell.LEVELS for value in ties.values()):
            raise SimError(f"{path}: ties of {name} must be high or low")
        found.append(Struck(name, prefix, clock, tuple(sorted(ties.items())), latches))
    return found


def subcircuit_ports(path, name):
    return common.subcircuit_ports(path, name)


# strike pulse

def points(charge, pulse):
    """(time, current) corners of the double-exponential pulse of charge C, from its start, in s and A.

    The pulse is sampled every tr/4 through its rise and then at steps that grow to tf/4, up to 10 tf,
    and scaled so that its piecewise-linear integral is exactly the charge. ngspice's step control stops
    at every corner of a PWL source, so the default step resolves the pulse.
    """
    times, step, moment = [0.0], pulse.rise / 4, 0.0
    while moment < 10 * pulse.fall:
        moment += step
        times.append(moment)
        if moment >= 2 * pulse.rise:
            step = min(step * 1.25, pulse.fall / 4)
    scale = 1.0 / (pulse.fall - pulse.rise)
    currents = [scale * (math.exp(-moment / pulse.fall) - math.exp(-moment / pulse.rise)) for moment in times]
    currents[-1] = 0.0
    area = sum((currents[index] + currents[index + 1]) / 2 * (times[index + 1] - times[index])
               for index in range(len(times) - 1))
    return [(moment, charge * current / area) for moment, current in zip(times, currents)]


# deck

@dataclass(frozen=True)
class Timing:
    first: float
    period: float
    slew: float

    @classmethod
    def of(cls, text):
        return cls(*(bench_conditions.parameter(text, name) for name in ("first", "period", "slew")))

    def edge(self, holds):
        """Time of the edge that opens the hold phase."""
        return self.first + (0.0 if holds == "high" else self.period / 2)

    def strike(self, holds):
        return self.edge(holds) + INTO

    def judge(self, holds):
        return self.edge(holds) + self.period / 2 - self.slew / 2 - BEFORE


def label(struck, node, value):
    return re.sub(r"\W", "_", f"{struck.prefix or 'dut'}{node}_{value}").lower()


def net(struck, ports, node, name):
    """The deck's net for a node of an instance: the top-level net of a port, else the inner net."""
    lowered = [port.lower() for port in ports]
    if node.lower() in lowered:
        return connections(struck, ports, name)[lowered.index(node.lower())]
    return f"x{name}.{node.lower()}"


def connections(struck, ports, name):
    nets = []
    ties = dict((port.lower(), level) for port, level in struck.ties)
    for port in ports:
        key = port.lower()
        if key == struck.clock.lower():
            nets.append("clk")
            continue
        if key in ties:
            nets.append("vdd" if ties[key] == "high" else "0")
            continue
        try:
            kind, bit = common.role(struck.cell, port)
        except SimError:
            kind, bit = None, None
        if kind not in ROLE_NETS or bit is not None:
            raise SimError(f"{struck.cell}: no connection for port {port} in the upset bench")
        found = ROLE_NETS[kind]
        nets.append(f"{found}{name}" if found.endswith("_") else found)
    return nets


def loaded(struck, name, nets, load):
    """Lines of an instance on nets with the bench's load on its Q."""
    count, load_cell, load_ports = load
    lines = [f"x{name} {' '.join(nets)} {struck.cell}"]
    for number in range(1, count + 1):
        pins = {"a": f"q_{name}", "y": f"y_{name}_{number}", "vdd": "vdd", "vss": "0"}
        lines.append(f"xload_{name}_{number} {' '.join(pins[port.lower()] for port in load_ports)} {load_cell}")
    return lines


def strike_source(name, target, charge, level, strike, pulse):
    """The strike current into target, which discharges a node at 1 and charges a node at 0."""
    if charge <= 0:
        return f"istrike_{name} {target} 0 0"
    corners = " ".join(f"{strike + moment:.6e} {current:.6e}" for moment, current in points(charge, pulse))
    ends = f"{target} 0" if level else f"0 {target}"
    return f"istrike_{name} {ends} pwl(0 0 {corners})"


def instance(struck, ports, latch, node, value, charge, level, timing, pulse, load):
    """Lines of one struck instance with its data, load, strike and measures."""
    name = label(struck, node, value)
    strike, judge = timing.strike(latch.holds), timing.judge(latch.holds)
    target, output = net(struck, ports, node, name), net(struck, ports, latch.output, name)
    lines = [f"* {struck.cell}, {node} struck with D = {value}",
             f"vd_{name} data_{name} 0 {'{vdd}' if value else '0'}",
             *loaded(struck, name, connections(struck, ports, name), load),
             strike_source(name, target, charge, level, strike, pulse)]
    lines += [f".save @istrike_{name}[current]",
              f".meas tran level_{name} find v({target}) at={strike:.6e}",
              f".meas tran opened_{name} find v({output}) at={strike:.6e}",
              f".meas tran judged_{name} find v({output}) at={judge:.6e}",
              f".meas tran stored_{name} find v(q_{name}) at={strike:.6e}",
              f".meas tran qhigh_{name} max v(q_{name}) from={strike:.6e} to={judge:.6e}",
              f".meas tran qlow_{name} min v(q_{name}) from={strike:.6e} to={judge:.6e}",
              f".meas tran charge_{name} integ @istrike_{name}[current] from={strike:.6e} to={judge:.6e}",
              ""]
    return lines


@dataclass(frozen=True)
class Conditions:
    corner: str
    header: str
    vdd: float
    netlists: dict
    folder: Path
    pulse: Pulse = Pulse(PULSE[0] * 1e-12, PULSE[1] * 1e-12)
    template: Path = DECK
    kit: str | None = None
    reference: str | None = None
    folders: tuple = (bench_cells.CELLS,)


def bench_load(netlists):
    """(count, cell, ports) of the load on every Q."""
    required = bench_conditions.required()
    return required.loads, required.load_cell, subcircuit_ports(netlists[required.load_cell], required.load_cell)


def ports_of(struck, netlists):
    if struck.ports:
        return common.checked_ports(struck.cell, struck.ports, netlists[struck.cell])
    return subcircuit_ports(netlists[struck.cell], struck.cell)


def strike_file(template, cells, netlists, runs, levels, pulse):
    """Text of strikes.sp for {key: charge in fC}, with each node's level from an earlier run."""
    timing = Timing.of(template)
    load = bench_load(netlists)
    table = {struck.cell: struck for struck in cells}
    lines = [".save all"]
    ports = {struck.cell: ports_of(struck, netlists) for struck in cells}
    for (name, latch, node, value), charge in runs.items():
        struck = table[name]
        lines += instance(struck, ports[name], struck.latch(latch), node, value, charge * 1e-15,
                          levels.get((name, latch, node, value), 1), timing, pulse, load)
    return "\n".join(lines) + "\n"


def written(conditions, cells):
    """(note, [{file: (text, label)}]) of strikes.sp for the bench conditions check, every node at the cap,
    and one more strikes.sp for each clock copy of a cell on split spines with every pulse on that copy."""
    template = conditions.template.read_text()
    found = []
    for struck in cells:
        for copy in copies(struck):
            text = glitch_file(template, struck, conditions.netlists, glitches(struck, copy))
            found.append({STRIKES: (text, f"{STRIKES} of the pulses on {copy} of {struck.cell}")})
    pulsed = " and every pulse on one clock copy" if found else ""

    # Put the strikes last, since the check sums up the last run.
    runs = {key: CAP for struck in cells for key in struck.keys()}
    found.append({STRIKES: (strike_file(template, cells, conditions.netlists, runs, {}, conditions.pulse), STRIKES)})
    return f" with every node struck at the cap{pulsed} in {STRIKES}", found


def deck(template, header, netlists):
    title, _, body = template.partition("\n")
    if not title.startswith("*"):
        raise SimError("deck: the bench must begin with a title line")
    includes = [f'.include "{path}"' for path in dict.fromkeys(netlists.values())]
    return "\n".join([title, header.rstrip("\n"), *includes, body])


def rail(voltage, vdd):
    """0 or 1 where a voltage lies within RAIL of a rail, else None."""
    if abs(voltage) <= RAIL * vdd:
        return 0
    if abs(voltage - vdd) <= RAIL * vdd:
        return 1
    return None


def read(text, cells, runs, vdd):
    """({key: Outcome}, {key: level}) of one run; a value off both rails fails the run."""
    table = {struck.cell: struck for struck in cells}
    expected = [f"{measure}_{label(table[key[0]], key[2], key[3])}" for key in runs
                for measure in ("level", "opened", "judged", "stored", "qhigh", "qlow", "charge")]
    values = spice.parse(text, expected)

    outcomes, levels = {}, {}
    for key, charge in runs.items():
        name, latch, node, value = key
        struck = table[name]
        short = label(struck, node, value)
        figure = {measure: values[f"{measure}_{short}"]
                  for measure in ("level", "opened", "judged", "stored", "qhigh", "qlow", "charge")}
        where = f"{name} {node} with D = {value} at {charge:g} fC"
        if rail(figure["stored"], vdd) != value:
            raise SimError(f"{where}: Q is at {figure['stored']:.3f} V at the strike, so D = {value} did not load")
        level = rail(figure["level"], vdd)
        if level is None:
            raise SimError(f"{where}: the node is at {figure['level']:.3f} V at the strike, on neither rail")
        opened = rail(figure["opened"], vdd)
        if opened is None:
            raise SimError(f"{where}: the output {struck.latch(latch).output} is at {figure['opened']:.3f} V "
                           f"at the strike, on neither rail")
        judged = rail(figure["judged"], vdd)
        if judged is None:
            raise SimError(f"{where}: the output {struck.latch(latch).output} is at {figure['judged']:.3f} V "
                           f"before the edge, undecided")
        injected = figure["charge"] * 1e15
        if charge > 0 and abs(injected - charge) > CHARGE * charge:
            raise SimError(f"{where}: the source injected {injected:.3f} fC")
        if charge == 0 and abs(injected) > NO_CHARGE_FC:
            raise SimError(f"{where}: the source injected {injected:.3f} fC with no strike")
        excursion = max(figure["qhigh"] - figure["stored"], figure["stored"] - figure["qlow"])
        outcomes[key] = Outcome(judged == opened, excursion)
        levels[key] = level
    return outcomes, levels


# search

def qcrit(cap=CAP, span=SPAN, resolution=RESOLUTION, steps=STEPS):
    """Critical charge of one node as a Result; a generator sent the Outcome of each charge in fC.

    The run with no charge comes first, because it gives the node's level and so the sense of the
    strike. The cap follows, and a node that holds it is reported at the cap. Otherwise the charge
    is bisected over span, or over a span above it where the node holds the whole of span, and the
    least charge seen to flip is the node's figure.
    """
    seen = {0.0: (yield 0.0)}
    if not seen[0.0].held:
        raise SearchError("the output flips with no strike")
    seen[cap] = yield cap
    if seen[cap].held:
        return Result(cap, True, seen[cap].excursion)

    # Move a bracket that holds at both ends up by its width, as far as the cap
    moves = math.ceil((cap - span[1]) / (span[1] - span[0]) - 1e-9)
    search = bisection.bracket(span[0], span[1], resolution, steps, moves, unit="fC")
    try:
        point = next(search)
        while True:
            if point not in seen:
                seen[point] = yield point
            point = search.send(seen[point].held)
    except StopIteration as stop:
        held, flipped = stop.value
    return Result(flipped, False, seen[held].excursion)


def weakest(results):
    """(key, Result) of the least Qcrit; the first key given wins a tie."""
    if not results:
        raise SimError("weakest: no node was searched")
    key = min(results, key=lambda item: results[item].qcrit)
    return key, results[key]


def group_task(conditions, cells, keys, folder_name):
    """Results of the searches of keys, run together in one folder."""
    template = conditions.template.read_text()
    folder = conditions.folder / folder_name
    levels, count = {}, 0

    def measure(runs):
        nonlocal count
        count += 1
        text = strike_file(template, cells, conditions.netlists, runs, levels, conditions.pulse)
        (folder / STRIKES).parent.mkdir(parents=True, exist_ok=True)
        (folder / STRIKES).write_text(text)
        name = f"run{count:03d}"
        spice.run(deck(template, conditions.header, conditions.netlists), folder, name=name)
        outcomes, found = read((folder / f"{name}.log").read_text(), cells, runs, conditions.vdd)
        for key, level in found.items():
            levels.setdefault(key, level)
        words = [f"{key[2]} {runs[key]:g} fC {'holds' if outcomes[key].held else 'flips'}" for key in runs]
        print(f"  {conditions.corner} {folder_name} run {count}: {', '.join(words)}", flush=True)
        return outcomes

    return bisection.lockstep({key: qcrit() for key in keys}, measure,
                              lambda key: f"{key[0]} {key[2]} with D = {key[3]}")


def group_run(kind, conditions, item):
    cells, keys, folder = item
    return group_task(conditions, cells, keys, folder)


def run_groups(conditions, cells, jobs):
    """{key: Result} of every node of every cell, one group of searches for each cell and stored value."""
    work = [("group", (cells, struck.keys((value,)), f"{struck.cell}_d{value}")) for struck in cells
            for value in (1, 0)]
    results = {}
    for found in common.run_all(group_run, conditions, work, jobs):
        results |= found
    return results


def figures(cells, results, kit=None, reference=None):
    """Printed figures: every node's Qcrit, cap flag and peak excursion of Q, and each cell's weakest.

    kit and reference are the prefixes of the kit cell beside the cell and of its unhardened
    reference, and each gives the cell's margin over that cell where both were struck.
    """
    table = {}
    for struck in cells:
        found = {key: results[key] for key in struck.keys() if key in results}
        if len(found) != len(struck.keys()):
            raise SimError(f"figures: not every node of {struck.cell} was searched")
        for (_, _, node, value), result in found.items():
            name = f"{node.lower()}_{value}"
            table[f"{struck.prefix}qcrit_{name}_fc"] = result.qcrit
            table[f"{struck.prefix}capped_{name}"] = int(result.capped)
            table[f"{struck.prefix}q_peak_{name}_mv"] = result.excursion * 1e3
        _, result = weakest(found)
        table[f"{struck.prefix}qcrit_min_fc"] = result.qcrit
        table[f"{struck.prefix}qcrit_min_capped"] = int(result.capped)
    for prefix, name in ((reference, "qcrit_margin_fc"), (kit, "qcrit_kit_margin_fc")):
        if prefix is not None and "qcrit_min_fc" in table and f"{prefix}qcrit_min_fc" in table:
            table[name] = table["qcrit_min_fc"] - table[f"{prefix}qcrit_min_fc"]
    return table


def measure(conditions, cells, jobs=1):
    for path in (conditions.template, *conditions.netlists.values()):
        if not Path(path).is_file():
            raise SimError(f"{path} not found")
    note, runs = written(conditions, cells)
    bench_conditions.check(conditions.template, runs, note, folders=conditions.folders)
    results = run_groups(conditions, cells, jobs)
    for struck in cells:
        key, result = weakest({key: results[key] for key in struck.keys()})
        print(f"upset: {conditions.corner} {struck.cell} weakest node {key[2]} with D = {key[3]}, "
              f"{result.qcrit:g} fC" + (" (capped)" if result.capped else ""), flush=True)
    table = figures(cells, results, conditions.kit, conditions.reference)

    # pulse one clock copy of every cell on split spines
    for struck in cells:
        if copies(struck):
            found = pulse_case(conditions, struck, jobs)
            writes = sum(found.values())
            print(f"upset: {conditions.corner} {struck.cell} pulse case, {writes} of {len(found)} pulses on one "
                  f"clock copy wrote the cell", flush=True)
            table[f"{struck.prefix}spine_writes"] = writes
            table[f"{struck.prefix}spine_pulses"] = len(found)
    return table


# split-spine pulse case

def copies(struck):
    """Every CLK and CLKB port of a cell on split spines, CLK copies first; none where each phase has one port."""
    found = {"clk": [], "clkb": []}
    for port in struck.ports:
        try:
            kind, _ = common.role(struck.cell, port)
        except SimError:
            continue
        if kind in found:
            found[kind].append(port)
    if all(len(names) < 2 for names in found.values()):
        return ()
    return (*found["clk"], *found["clkb"])


def glitches(struck, copy=None):
    """Pulse cases of a cell: each latch, clock copy, width and stored value."""
    return [Glitch(latch.name, name, width, value) for latch in struck.latches
            for name in ((copy,) if copy else copies(struck)) for width in GLITCH_WIDTHS for value in (1, 0)]


def glitch_label(struck, glitch):
    return re.sub(r"\W", "_", f"{struck.prefix or 'dut'}{glitch.latch}_{glitch.copy}_"
                              f"{glitch.width * 1e12:.0f}_{glitch.value}").lower()


def sits_low(struck, latch, copy):
    """Whether a clock copy is low while the latch holds."""
    kind, _ = common.role(struck.cell, copy)
    return (kind == "clk") == (latch.holds == "low")


def glitch_instance(struck, ports, glitch, timing, load):
    """Lines of one instance that holds a value while D turns and one clock copy pulses to its other rail."""
    latch = struck.latch(glitch.latch)
    name = glitch_label(struck, glitch)
    start, judge = timing.strike(latch.holds), timing.judge(latch.holds)
    turn = timing.edge(latch.holds) + timing.slew / 2 + TURN
    stored, other = ("{vdd}", "0") if glitch.value else ("0", "{vdd}")
    low = sits_low(struck, latch, glitch.copy)
    spine = ROLE_NETS[common.role(struck.cell, glitch.copy)[0]]
    level = "{vdd}" if low else "{-vdd}"
    top, width = start + GLITCH_EDGE, glitch.width
    nets = [f"glitch_{name}" if port == glitch.copy else found
            for port, found in zip(ports, connections(struck, ports, name))]
    output = net(struck, ports, latch.output, name)
    lines = [f"* {struck.cell}, {glitch.copy} pulsed for {width * 1e12:g} ps with {glitch.value} stored "
             f"and D = {1 - glitch.value}",
             f"vd_{name} data_{name} 0 pwl(0 {stored} {turn:.6e} {stored} {turn + timing.slew:.6e} {other})",
             f"vglitch_{name} glitch_{name} {spine} pwl(0 0 {start:.6e} 0 {top:.6e} {level} {top + width:.6e} "
             f"{level} {top + width + GLITCH_EDGE:.6e} 0)",
             *loaded(struck, name, nets, load),
             f".meas tran stored_{name} find v(q_{name}) at={start:.6e}",
             f".meas tran opened_{name} find v({output}) at={start:.6e}",
             f".meas tran judged_{name} find v({output}) at={judge:.6e}",
             f".meas tran top_{name} max v(glitch_{name}) from={start:.6e} to={top + width + GLITCH_EDGE:.6e}",
             f".meas tran bottom_{name} min v(glitch_{name}) from={start:.6e} to={top + width + GLITCH_EDGE:.6e}"]
    for index, node in enumerate(latch.nodes):
        target = net(struck, ports, node, name)
        lines += [f".meas tran before_{name}_{index} find v({target}) at={start:.6e}",
                  f".meas tran after_{name}_{index} find v({target}) at={judge:.6e}"]
    return lines + [""]


def glitch_file(template, struck, netlists, cases):
    """Text of strikes.sp for the pulse cases of one cell."""
    timing, load = Timing.of(template), bench_load(netlists)
    ports = ports_of(struck, netlists)
    lines = [".save all"]
    for glitch in cases:
        lines += glitch_instance(struck, ports, glitch, timing, load)
    return "\n".join(lines) + "\n"


def read_glitches(text, struck, cases, vdd):
    """{Glitch: written} of one run; an output or node off both rails, or a pulse short of the rail, fails."""
    measures = ("stored", "opened", "judged", "top", "bottom")
    expected = []
    for glitch in cases:
        name = glitch_label(struck, glitch)
        expected += [f"{measure}_{name}" for measure in measures]
        expected += [f"{when}_{name}_{index}" for when in ("before", "after")
                     for index in range(len(struck.latch(glitch.latch).nodes))]
    values = spice.parse(text, expected)

    found = {}
    for glitch in cases:
        latch = struck.latch(glitch.latch)
        name = glitch_label(struck, glitch)
        where = f"{struck.cell} with {glitch.value} stored, {glitch.copy} pulsed for {glitch.width * 1e12:g} ps"
        if rail(values[f"stored_{name}"], vdd) != glitch.value:
            raise SimError(f"{where}: Q is at {values[f'stored_{name}']:.3f} V at the pulse, so {glitch.value} "
                           f"did not load")
        top, bottom = values[f"top_{name}"], values[f"bottom_{name}"]
        if abs(bottom) > RAIL * vdd or abs(top - vdd) > RAIL * vdd:
            raise SimError(f"{where}: the pulsed copy runs from {bottom:.3f} to {top:.3f} V, not from rail to rail")
        levels = {}
        for when in ("opened", "judged"):
            levels[when] = rail(values[f"{when}_{name}"], vdd)
            if levels[when] is None:
                raise SimError(f"{where}: the output {latch.output} is at {values[f'{when}_{name}']:.3f} V "
                               f"{'at the pulse' if when == 'opened' else 'before the edge'}, on neither rail")
        changed = levels["opened"] != levels["judged"]
        for index, node in enumerate(latch.nodes):
            before, after = (rail(values[f"{when}_{name}_{index}"], vdd) for when in ("before", "after"))
            if before is None or after is None:
                raise SimError(f"{where}: node {node} is off both rails "
                               f"{'at the pulse' if before is None else 'before the edge'}")
            changed = changed or before != after
        found[glitch] = changed
    return found


def glitch_task(conditions, struck, copy, folder_name):
    """{Glitch: written} of every pulse on one clock copy, in one run of its own folder."""
    template = conditions.template.read_text()
    folder = conditions.folder / folder_name
    cases = glitches(struck, copy)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / STRIKES).write_text(glitch_file(template, struck, conditions.netlists, cases))
    spice.run(deck(template, conditions.header, conditions.netlists), folder, name="pulses")
    found = read_glitches((folder / "pulses.log").read_text(), struck, cases, conditions.vdd)
    for glitch, changed in found.items():
        print(f"  {conditions.corner} {struck.cell} {glitch.copy} pulsed for {glitch.width * 1e12:g} ps with "
              f"{glitch.value} stored: {'written' if changed else 'holds'}", flush=True)
    return found


def glitch_run(kind, conditions, item):
    struck, copy, folder = item
    return glitch_task(conditions, struck, copy, folder)


def pulse_case(conditions, struck, jobs=1):
    """{Glitch: written} of every pulse on every clock copy of a cell on split spines, one run for each copy."""
    work = [("pulse", (struck, copy, f"{struck.cell}_{copy.lower()}")) for copy in copies(struck)]
    if not work:
        raise SimError(f"{struck.cell}: no clock copies, so the pulse case has nothing to pulse")
    found = {}
    for result in common.run_all(glitch_run, conditions, work, jobs):
        found |= result
    return found


# cells and conditions

def struck_of(benched, no_kit=False, path=KIT_NODES):
    """The cells struck for a cell: the cell, its unhardened reference if it is hardened, and the kit's cells."""
    if not benched.own:
        raise SimError(f"{benched.name}: the upset bench strikes own cells, and the kit's cells beside them")
    found = [own(benched.name, benched.folder)]
    if benched.hardened:
        folder = benched.folder if bench_cells.is_own(benched.reference, benched.folder) else bench_cells.CELLS
        found.append(own(benched.reference, folder, REFERENCE_PREFIX))
    if not no_kit:
        kits = kit(path)
        if benched.beside not in [struck.cell for struck in kits]:
            raise SimError(f"{benched.name}: the kit cell beside it, {benched.beside}, has no entry in {path}")
        found += kits
    return found


def prefixes(benched, cells):
    """(kit prefix, reference prefix) of the margins, None for a cell that is not struck."""
    table = {struck.cell: struck.prefix for struck in cells}
    reference = REFERENCE_PREFIX if benched.hardened else None
    return table.get(benched.beside), reference


def netlists_of(dut, dut_netlist, cells, extracted=spice.EXTRACTED):
    load_cell = bench_conditions.required().load_cell
    table = {struck.cell: spice.netlist(struck.cell, extracted) for struck in cells if struck.cell != dut}
    table[load_cell] = spice.netlist(load_cell, extracted)
    table[dut] = Path(dut_netlist)
    return table


def conditions_of(benched, corner, work, environment, cells, pulse, extracted=spice.EXTRACTED, netlist=None):
    kit_prefix, reference = prefixes(benched, cells)
    folders = tuple(dict.fromkeys((benched.folder, bench_cells.CELLS)))
    if corner:
        found = spice.corner(corner)
        path = netlist or spice.netlist(benched.name, extracted)
        return Conditions(found.name, spice.header(found), found.vdd, netlists_of(benched.name, path, cells, extracted),
                          Path(work) / found.name, pulse, kit=kit_prefix, reference=reference, folders=folders)
    if not environment.get("SIGNOFF_CORNER"):
        raise SimError("give --corner, or run under signoff")
    given = spice.from_signoff(environment)
    return Conditions(given.corner, given.header, given.vdd, netlists_of(benched.name, given.netlist, cells, extracted),
                      given.folder, pulse, kit=kit_prefix, reference=reference, folders=folders)


def pulse_of(text):
    match = re.fullmatch(r"\s*(\d+(?:\.\d+)?)\s*,\s*(\d+(?:\.\d+)?)\s*", text or "")
    if not match:
        raise SimError(f"--pulse {text!r} is not TR,TF in ps")
    return Pulse(float(match.group(1)) * 1e-12, float(match.group(2)) * 1e-12)


def main(argv=None):
    parser = common.parser_of("python3 -m belas.bench.upset", __doc__, "upset", 4, kinds=False)
    parser.add_argument("--pulse", default=f"{PULSE[0]:g},{PULSE[1]:g}", help="tr,tf of the strike in ps")
    parser.add_argument("--no-kit", action="store_true", help="strike the cell and its reference alone")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        pulse = pulse_of(args.pulse)
        for benched in common.selected("upset", args, os.environ):
            cells = struck_of(benched, args.no_kit)
            conditions = conditions_of(benched, args.corner, args.work, os.environ, cells, pulse)
            print(f"upset: {', '.join(struck.cell for struck in cells)} at {conditions.corner}, tr = "
                  f"{pulse.rise * 1e12:g} ps, tf = {pulse.fall * 1e12:g} ps, in {conditions.folder}", flush=True)
            table = measure(conditions, cells, args.jobs)
            print(f"upset: {benched.name} at {conditions.corner} done in {time.monotonic() - start:.1f} s",
                  flush=True)
            for name, value in table.items():
                print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    except (SimError, KitError, OSError) as error:
        print(f"upset: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
