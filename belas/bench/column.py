"""Column bench of an 8-bit column beside eight kit cells on one buffer"""

import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT, cell as cell_description, spice
from belas.bench import cells as bench_cells, common, conditions as bench_conditions, dq, power
from belas.bench.common import CELLS_FILE, SearchError, golden, least
from belas.bisection import lockstep
from belas.kit import KitError

BUFFER = "sg13g2_buf_4"
LOAD_CELL = "sg13g2_inv_1"
DQ_DECK = ROOT / "benches" / "column_dq.sp"
POWER_DECK = ROOT / "benches" / "column_power.sp"
DATA = "data.sp"
SimError = spice.SimError

BITS = tuple(range(8))
MEASURED = (0, 3, 7)
FAR = (0, 7)
SPINES = ("clk", "clkb")
EDGES = ("rise", "fall")

# D set long before CK
EARLY = 800.0

# clock and supply nets of the column and of the kit column in each deck
SUPPLIES = {DQ_DECK.name: ("ck", "vdd", "ck", "vdd"), POWER_DECK.name: ("ck_col", "vdd_col", "ck_kit", "vdd_kit")}

# deck prefix of each column and its name in messages
SIDES = {"col": "column", "kit": "kit column"}
KEYS = tuple(f"{side}{bit}" for side in SIDES for bit in MEASURED)

# The driver delays the clock at the slices, so the column's least D-Q lies at a smaller offset
# before CK than a slice's, below zero for a slow driver. The sweep is widened on that side.
SWEEP = (-200.0, 450.0)

# measures of the spine run, in the deck's names
CROSSINGS = ("clk_fall", "clkb_rise", "clk_rise", "clkb_fall")
SLEWS = {(spine, edge): f"slew_{spine}_{edge}" for spine in SPINES for edge in EDGES}

# Every bit takes its own 32-cycle sequence with half its cycles capturing a change, bit 0 that of
# belas.power. D held low leaves the slices idle, so the column's supply then feeds its driver alone.
PATTERNS = {
    "random": {bit: power.random_pattern(seed=power.RANDOM_SEED + bit) for bit in BITS},
    "0000": {bit: "0000" for bit in BITS},
}
PARTS = power.PARTS

# parts of the column's power per bit with D held low, as printed
SHARES = ("pins", "spines", "driver")

# runs of each mode of the bench, the long ones first
MODES = {
    "spine": (("spine", None),),
    "power": (("power", "random"), ("power", "0000"), ("pins", None), ("spine", None)),
    "full": (("power", "random"), ("dq", "rise"), ("dq", "fall"), ("power", "0000"), ("pins", None),
             ("spine", None)),
}


def label(key):
    return f"{SIDES[key[:3]]} bit {key[3:]}"


# extracted netlists

@dataclass(frozen=True)
class Netlist:
    path: Path
    cell: str
    ports: tuple
    devices: tuple
    capacitors: tuple


def statements(text):
    """Lines with comments dropped and continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read_netlist(path):
    """The first subcircuit of an extracted netlist, with its devices and capacitors."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise SimError(f"netlist: cannot read {path}: {reason}") from None

    lines = statements(text)
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")), None)
    if start is None:
        raise SimError(f"netlist: {path} defines no subcircuit")
    words = lines[start].lower().split()
    if len(words) < 3:
        raise SimError(f"netlist: the .subckt line of {path} names no ports")
    cell, ports = words[1], tuple(words[2:])
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")),
               None)
    if end is None:
        raise SimError(f"netlist: subcircuit {cell} of {path} has no .ends")

    devices, capacitors = [], []
    for line in lines[start + 1:end]:
        words = line.lower().split()
        if words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise SimError(f"netlist: cannot read the device {line!r} of {path}")
            devices.append((words[0], tuple(plain[:-1]), plain[-1]))
        elif words[0].startswith("c"):
            try:
                if len(words) < 4:
                    raise bench_conditions.ConditionError("too few words")
                value = bench_conditions.evaluate(words[3], {})
            except bench_conditions.ConditionError:
                raise SimError(f"netlist: cannot read the capacitor {line!r} of {path}") from None
            capacitors.append((words[0], words[1], words[2], value))
    if not devices:
        raise SimError(f"netlist: subcircuit {cell} of {path} holds no device")
    return Netlist(path, cell, ports, tuple(devices), tuple(capacitors))


def capacitance(netlist, net):
    """Sum of the capacitors between a net and any other net, in F."""
    net = net.lower()
    return sum(value for _, plus, minus, value in netlist.capacitors if net in (plus, minus) and plus != minus)


def bit_nets(bit):
    return lambda node: node.startswith(f"xbit{bit}_") or node in (f"d{bit}", f"q{bit}")


def clock_gates(netlist, bit):
    """Gate nodes of the MOS devices of one bit that are not nets of the bit or its rails."""
    inside = bit_nets(bit)
    gates = set()
    for _, nodes, model in netlist.devices:
        if not model.startswith("sg13_lv_") or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        if (inside(drain) or inside(source)) and not inside(gate) and gate not in ("vdd", "vss"):
            gates.add(gate)
    return gates


def column_netlist(path, cell, ports):
    """The extracted column, refused unless its ports are those of cell.toml and its spines those that the
    decks probe."""
    netlist = read_netlist(path)
    if netlist.cell != cell.lower():
        raise SimError(f"netlist: {netlist.path} defines {netlist.cell} first, not {cell}")
    common.checked_ports(cell, ports, netlist.path)

    # The decks probe each spine as one node, which only a C-only extraction keeps
    for bit in FAR:
        gates = clock_gates(netlist, bit)
        if gates != set(SPINES):
            raise SimError(f"netlist: the clocked devices of bit {bit} in {netlist.path} are gated by "
                           f"{', '.join(sorted(gates)) or 'no node'}, not by the single nodes "
                           f"{' and '.join(SPINES)} that the bench probes")
    return netlist


# conditions of a run

@dataclass(frozen=True)
class Conditions:
    corner: str
    header: str
    vdd: float
    column: Path
    netlists: tuple
    folder: Path
    cell: str
    ports: tuple
    beside: str
    kit_ports: tuple
    buffer_ports: tuple
    folders: tuple = (bench_cells.CELLS,)
    slices: tuple = ()
    extracted: Path = spice.EXTRACTED


def conditions_of(benched, corner, work, environment, netlist=None, extracted=spice.EXTRACTED):
    """Conditions of a corner named on the command line, or else of the signoff run."""
    if benched.kind != "column":
        raise SimError(f"{benched.name}: the column bench runs a column, not a {benched.kind}")
    kits = (benched.beside, BUFFER, LOAD_CELL)
    paths = tuple(spice.netlist(name, extracted) for name in kits)
    if corner:
        found = spice.corner(corner)
        path = Path(netlist).resolve() if netlist else spice.netlist(benched.name, extracted)
        name, header, vdd, folder = found.name, spice.header(found), found.vdd, Path(work) / found.name
    elif environment.get("SIGNOFF_CORNER"):
        given = spice.from_signoff(environment)
        path, name, header, vdd, folder = given.netlist, given.corner, given.header, given.vdd, given.folder
    else:
        raise SimError("give --corner, or run under signoff")
    column_netlist(path, benched.name, benched.ports)
    return Conditions(name, header, vdd, path, paths, folder, benched.name, benched.ports, benched.beside,
                      tuple(common.subcircuit_ports(paths[0], benched.beside)),
                      tuple(common.subcircuit_ports(paths[1], BUFFER)),
                      tuple(dict.fromkeys((benched.folder, bench_cells.CELLS))),
                      benched.described.slices if benched.described else (), Path(extracted))


def cells_file(conditions, template):
    """Text of cells.sp: the column, and the kit column of eight cells clocked through one buffer."""
    ck, vdd, kit_ck, kit_vdd = SUPPLIES[Path(template).name]
    nets = {("d", bit): f"d_col{bit}" for bit in BITS} | {("q", bit): f"q_col{bit}" for bit in BITS}
    lines = [common.instance("xcol", conditions.cell, conditions.ports, nets | {"clk": ck, "vdd": vdd, "vss": "0"})]
    buffer = {"x": "clk_kit", "a": kit_ck, "vdd": kit_vdd, "vss": "0"}
    try:
        lines.append(f"xbuf {' '.join(buffer[port.lower()] for port in conditions.buffer_ports)} {BUFFER}")
    except KeyError as error:
        raise SimError(f"{BUFFER}: no net for port {error} in the column bench") from None
    for bit in BITS:
        kit = {"d": f"d_kit{bit}", "clk": "clk_kit", "q": f"q_kit{bit}", "qn": f"qn_kit{bit}", "tie": kit_vdd,
               "vdd": kit_vdd, "vss": "0"}
        lines.append(common.instance(f"xkit{bit}", conditions.beside, conditions.kit_ports, kit))
    return "\n".join(lines) + "\n"


def deck(conditions, template, parameters, folder):
    """A runnable deck of a column bench, with its cells.sp written into the run's folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / CELLS_FILE).write_text(cells_file(conditions, template))
    return common.deck(Path(template).read_text(), conditions.header, (conditions.column, *conditions.netlists),
                       parameters)


# D-Q and spine runs

@dataclass(frozen=True)
class Spine:
    skew: dict
    slew: dict


def read(text, vdd, rise):
    """({key: Sample}, Spine) of one run's output, times in ps.

    A failed CK-Q measure means that Q never crossed and gives None. Every other value must be there.
    """
    expected = [f"{name}_{key}" for key in KEYS for name in ("before", "after")]
    expected += [*CROSSINGS, *SLEWS.values()]
    values = spice.parse(text, expected)
    failed = set()
    for line in text.splitlines():
        match = spice.FAILED_MEASURE.match(line)
        if match:
            failed.add(match.group(1).lower())

    samples = {}
    old = 0.0 if rise else vdd
    for key in KEYS:
        name = f"clkq_{key}"
        if name in values:
            clkq = values[name] * 1e12
        elif name in failed:
            clkq = None
        else:
            raise SimError(f"ngspice: no value for measure {name}")
        samples[key] = common.Sample(clkq, values[f"before_{key}"], values[f"after_{key}"])
        if abs(samples[key].before - old) > common.RAIL * vdd:
            raise SimError(f"Q of {label(key)} is at {samples[key].before:.3f} V before the edge instead of "
                           f"its old value {old:g} V")

    # Take the skew at each CK edge as CLK less CLKB
    skew = {"rise": (values["clk_rise"] - values["clkb_fall"]) * 1e12,
            "fall": (values["clk_fall"] - values["clkb_rise"]) * 1e12}
    slew = {pair: values[name] * 1e12 for pair, name in SLEWS.items()}
    return samples, Spine(skew, slew)


class Runs(common.Runs):
    """Runs of the column D-Q deck for one data edge."""

    def run(self, offsets):
        """Samples and spine of one run; a bit left out sees D early."""
        parameters = {f"offset_{key}": f"{offset:.4f}p" for key, offset in offsets.items()}
        parameters["rising"] = str(int(self.rise))
        text = deck(self.conditions, DQ_DECK, parameters, self.folder)
        self.count += 1
        name = f"run{self.count:03d}"
        spice.run(text, self.folder, name=name)
        return read((self.folder / f"{name}.log").read_text(), self.conditions.vdd, self.rise)


def spine_task(conditions):
    """Skew and slew of both spines, and the CK-Q of every measured bit with D early."""
    runs = Runs(conditions, "spine", True)
    samples, spine = runs.run({})
    for key, sample in samples.items():
        if not common.settled(sample, conditions.vdd, True):
            raise SimError(f"{label(key)} does not capture D set {EARLY:g} ps before CK")
    runs.report("skew " + ", ".join(f"{value:.2f} ps at the {edge} of CK" for edge, value in spine.skew.items())
                + "; slew " + ", ".join(f"{spine_name.upper()} {edge} {value:.2f} ps"
                                        for (spine_name, edge), value in spine.slew.items()))
    runs.report(", ".join(f"{label(key)} CK-Q {samples[key].clkq:.2f} ps" for key in KEYS))
    return spine


def dq_task(conditions, edge):
    """Least D-Q of every measured bit of both columns for one data edge, searched in lockstep."""
    runs = Runs(conditions, f"{edge} dq", edge == "rise")

    def measure(offsets):
        samples, _ = runs.run(offsets)
        outcomes, words = {}, []
        for key, offset in offsets.items():
            sample = samples[key]
            captured = common.settled(sample, conditions.vdd, runs.rise)
            outcomes[key] = offset + sample.clkq if captured else math.inf
            words.append(f"{key} at {offset:.2f} ps " + (f"{outcomes[key]:.2f}" if captured else "no capture"))
        runs.report(", ".join(words))
        return outcomes

    sweeps = lockstep({key: golden(*SWEEP) for key in KEYS}, measure,
                      name=lambda key: f"{conditions.corner} {edge} D, {label(key)}")
    results = {}
    for key in KEYS:
        offset, value = least(sweeps[key])
        results[key] = value
        runs.report(f"{label(key)} least D-Q {value:.2f} ps at {offset:.2f} ps")
    return results


# power runs

def data_file(template, name, vdd):
    """Text of data.sp for a pattern, with the ramp time of the deck's .param slew."""
    slew = bench_conditions.parameter(template, "slew")
    return "\n".join(power.data_source(f"vd_{side}{bit}", f"d_{side}{bit}", PATTERNS[name][bit], vdd, slew)
                     for side in SIDES for bit in BITS) + "\n"


def written(conditions, template):
    """(note, runs) of the files that the bench writes beside a deck, for the bench conditions check."""
    cells = (cells_file(conditions, template), CELLS_FILE)
    if Path(template).name != POWER_DECK.name:
        return "", [{CELLS_FILE: cells}]
    text = Path(template).read_text()
    names = list(PATTERNS)
    runs = [{DATA: (data_file(text, name, 1.0), f"{DATA} of pattern {name}"), CELLS_FILE: cells} for name in names]
    return f" with the {DATA} of patterns {' and '.join(names)}", runs


def follows(table, side, patterns, vdd, slew):
    """Fail unless every Q of a column takes every bit of its pattern after its edge."""
    for bit in BITS:
        node = f"v(q_{side}{bit})"
        for index, value in enumerate(patterns[bit]):
            moment = power.edge(power.WARMUP + index) + power.PERIOD - slew
            level = power.at(table["time"], power.column(table, node), moment)
            if abs(level - int(value) * vdd) > power.RAIL * vdd:
                raise SimError(f"power: Q{bit} of the {SIDES[side]} is at {level:.3f} V in cycle {index} of "
                               f"{patterns[bit]}, where D was {value}")


def split(table, side, patterns, vdd):
    """P_CLK, P_D, P_INT and P_TOT of a column per bit, in uW."""
    start, stop = power.window(patterns[0])
    times = table["time"]

    # Take each source's current as the current it delivers, which is minus ngspice's i(v)
    def delivered(source, node=None):
        current = [-value for value in power.column(table, f"i({source})")]
        level = power.column(table, f"v({node})") if node else None
        return power.charge(times, current, start, stop, level, vdd)

    seconds = stop - start
    figures = {
        "clk": vdd * delivered(f"vck_{side}", f"ck_{side}") / seconds,
        "d": vdd * sum(delivered(f"vd_{side}{bit}", f"d_{side}{bit}") for bit in BITS) / seconds,
        "int": vdd * delivered(f"vvdd_{side}") / seconds,
    }
    if not figures["clk"] > 0:
        raise SimError(f"power: the clock source of the {SIDES[side]} delivered no charge "
                       f"({figures['clk']:.3g} W)")
    figures["tot"] = sum(figures.values())
    for part, source in (("d", "data sources"), ("int", "supply")):
        if figures[part] < -power.RETURNED * figures["tot"]:
            raise SimError(f"power: the {source} of the {SIDES[side]} took back {-figures[part] * 1e6:.3g} uW, "
                           f"more than {power.RETURNED:.0%} of P_TOT")
    return {part: value * 1e6 / len(BITS) for part, value in figures.items()}


def power_run(conditions, name):
    """Run the power deck of one pattern in its own folder, which is returned."""
    folder = conditions.folder / f"pattern_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    template = POWER_DECK.read_text()
    (folder / DATA).write_text(data_file(template, name, conditions.vdd))
    text = deck(conditions, POWER_DECK, {"cycles": str(power.WARMUP + len(PATTERNS[name][0]))}, folder)
    spice.run(text, folder, name="power")
    return folder


def power_read(conditions, name, folder):
    """Power per bit of both columns from the waveforms of one pattern's run."""
    patterns = PATTERNS[name]
    slew = bench_conditions.parameter(POWER_DECK.read_text(), "slew")
    columns = [f"i({source})" for side in SIDES for source in (f"vck_{side}", f"vvdd_{side}")]
    columns += [f"i(vd_{side}{bit})" for side in SIDES for bit in BITS]
    columns += [f"v({node})" for side in SIDES for node in (f"ck_{side}", *(f"d_{side}{bit}" for bit in BITS),
                                                             *(f"q_{side}{bit}" for bit in BITS))]
    table = power.read_data(folder / "power.dat", columns)

    results = {}
    for side in SIDES:
        follows(table, side, patterns, conditions.vdd, slew)
        results[side] = split(table, side, patterns, conditions.vdd)
        print(f"  {conditions.corner} {name} {SIDES[side]} per bit: "
              + ", ".join(f"P_{part.upper()} {value:.3f} uW" for part, value in results[side].items()), flush=True)
    return results


def power_task(conditions, name):
    """Power per bit of both columns for one pattern."""
    return power_read(conditions, name, power_run(conditions, name))


# breakdown of the power with D held low

def folder_of(conditions, name):
    """The first cell folder of the bench that holds NAME/cell.toml."""
    for folder in conditions.folders:
        if (Path(folder) / name / "cell.toml").is_file():
            return Path(folder)
    raise SimError(f"{conditions.cell}: slice {name} has no cell.toml")


def bit_of(conditions):
    """The storage slice that every bit of the column is, from the slice list of its cell.toml."""
    storage = []
    for name in conditions.slices:
        try:
            if cell_description.load(folder_of(conditions, name) / name / "cell.toml", name).kind == "storage":
                storage.append(name)
        except cell_description.CellError as error:
            raise SimError(f"{conditions.cell}: slice {name}: {error}") from None
    if len(storage) != len(BITS) or len(set(storage)) != 1:
        raise SimError(f"{conditions.cell}: the power breakdown needs {len(BITS)} bits of one storage slice, "
                       f"and the slice list holds {', '.join(storage) or 'none'}")
    return storage[0]


def bit_conditions(conditions):
    """Conditions of the slice power bench for the column's bit slice at the column's corner."""
    bit = bit_of(conditions)
    benched = bench_cells.load(bit, folder_of(conditions, bit))
    netlist = spice.netlist(benched.name, conditions.extracted)
    return dq.Conditions(conditions.corner, conditions.header, conditions.vdd,
                         dq.sides(benched, netlist, conditions.extracted), conditions.folder / "pins",
                         benched.kind, spice.netlist(dq.LOAD_CELL, conditions.extracted), power.DECK,
                         dq.folders_of(benched))


def pins_task(conditions):
    """P_CLK of one bit slice with ideal clocks and D held low, in uW."""
    _, results = power.pattern_task(conditions, "0000", power.PATTERNS["0000"])
    return results["dut"]["clk"]


def spine_capacitance(netlist):
    """Capacitance of each spine in F, a capacitor between the two spines counted on both."""
    return {net: capacitance(netlist, net) for net in SPINES}


def spine_power(netlist, vdd):
    """CV2f of both spines' extracted capacitance per bit, in uW."""
    total = sum(spine_capacitance(netlist).values())
    return total * vdd ** 2 / power.PERIOD / len(BITS) * 1e6


# figures

def finite(value, what):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise SimError(f"figures: {what} is {value!r}")
    return value


def worst(values, what):
    """The largest of several figures, each of which must be a finite number."""
    values = [finite(value, what) for value in values]
    if not values:
        raise SimError(f"figures: no value of {what}")
    return max(values)


def low_figures(low, shares=None):
    """Figures with every D held low, from {side: {part: uW}} and the {pins, spines} parts in uW."""
    table = {}
    try:
        table["col_p_int_driver_uw"] = finite(low["col"]["int"], "P_INT of the idle column")
        for side in SIDES:
            table[f"{side}_p_tot_low_uw"] = finite(low[side]["tot"], f"P_TOT of the {SIDES[side]} with D held low")
    except (KeyError, TypeError) as error:
        raise SimError(f"figures: no power figure {error} with D held low") from None
    if shares is None:
        return table
    try:
        pins = finite(shares["pins"], "the power of the bits' clock pins")
        spines = finite(shares["spines"], "the power of the spines")
    except (KeyError, TypeError) as error:
        raise SimError(f"figures: no part {error} of the power with D held low") from None
    return table | {"col_low_pins_uw": pins, "col_low_spines_uw": spines,
                    "col_low_driver_uw": table["col_p_tot_low_uw"] - pins - spines}


def figures(spine, delays=None, powers=None, shares=None):
    """Printed figures from the Spine, {edge: {key: least D-Q}}, {pattern: {side: {part: uW}}} and the
    {pins, spines} parts of the column's power with D held low."""
    table = {
        "spine_skew_ps": worst((abs(value) for value in spine.skew.values()), "the spine skew"),
        "spine_slew_ps": worst(spine.slew.values(), "the spine slew"),
    }
    if delays is not None:
        for side in SIDES:
            try:
                for bit in MEASURED:
                    table[f"{side}_min_dq_bit{bit}_ps"] = worst(
                        (delays[edge][f"{side}{bit}"] for edge in EDGES), f"the least D-Q of {label(side + str(bit))}")
            except (KeyError, TypeError) as error:
                raise SimError(f"figures: no least D-Q {error} of the {SIDES[side]}") from None
            table[f"{side}_min_dq_ps"] = worst((table[f"{side}_min_dq_bit{bit}_ps"] for bit in MEASURED),
                                               f"the least D-Q of the {SIDES[side]}")
    if powers is None:
        if shares is not None:
            raise SimError("figures: the power breakdown needs the power with D held low")
        return table

    try:
        for side in SIDES:
            for part in PARTS:
                table[f"{side}_p_{part}_uw"] = finite(powers["random"][side][part],
                                                      f"P_{part.upper()} of the {SIDES[side]}")
        low = powers["0000"]
    except (KeyError, TypeError) as error:
        raise SimError(f"figures: no power figure {error}") from None
    table |= low_figures(low, shares)

    # Take each margin as the kit column's P_TOT per bit less the column's
    table["column_power_margin_random_uw"] = table["kit_p_tot_uw"] - table["col_p_tot_uw"]
    table["column_power_margin_low_uw"] = table["kit_p_tot_low_uw"] - table["col_p_tot_low_uw"]
    return table


def breakdown_text(conditions, table):
    """Lines that show the parts of the column's power per bit with D held low."""
    total = table["col_p_tot_low_uw"]
    names = {"pins": f"clock pins of {bit_of(conditions)}", "spines": "spine wiring", "driver": "clock driver"}
    lines = [f"column: {conditions.cell} per bit with D held low at {conditions.corner}, P_TOT {total:.3f} uW"]
    for share in SHARES:
        value = table[f"col_low_{share}_uw"]
        lines.append(f"  {names[share]:<28} {value:8.3f} uW  {value / total:6.1%}")
    return "\n".join(lines)


def task(kind, conditions, item):
    if kind == "spine":
        return kind, item, spine_task(conditions)
    if kind == "dq":
        return kind, item, dq_task(conditions, item)
    if kind == "pins":
        return kind, None, pins_task(item)
    return kind, item, power_task(conditions, item)


def measure(conditions, jobs=1, mode="full"):
    """The figures of one corner as {name: value}; mode is spine, power or full."""
    if mode not in MODES:
        raise SimError(f"column: no mode {mode!r}, only {', '.join(MODES)}")
    decks = (DQ_DECK,) if mode == "spine" else (DQ_DECK, POWER_DECK)
    for path in (*decks, conditions.column, *conditions.netlists):
        if not Path(path).is_file():
            raise SimError(f"{path} not found")
    for path in decks:
        note, runs = written(conditions, path)
        bench_conditions.check(path, runs, note, folders=conditions.folders)

    # Check the bit slice's own power deck too
    work = list(MODES[mode])
    if mode != "spine":
        bit = bit_conditions(conditions)
        note, runs = power.written(bit)
        bench_conditions.check(bit.template, runs, note, folders=bit.folders)
        work = [(kind, bit if kind == "pins" else item) for kind, item in work]
    done = common.run_all(task, conditions, work, jobs)

    found = {(kind, item): result for kind, item, result in done}
    if mode == "spine":
        return figures(found["spine", None])
    powers = {name: found["power", name] for name in PATTERNS}
    shares = {"pins": found["pins", None], "spines": spine_power(read_netlist(conditions.column), conditions.vdd)}
    delays = {edge: found["dq", edge] for edge in EDGES} if mode == "full" else None
    return figures(found["spine", None], delays, powers, shares)


def main(argv=None):
    parser = common.parser_of("python3 -m belas.bench.column", __doc__, "column", 4, kinds=False)
    parser.add_argument("--netlist", help="extracted column, build/extracted/CELL.spice by default")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--spine", action="store_const", const="spine", dest="mode",
                       help="run only the spine skew and slew")
    modes.add_argument("--power", action="store_const", const="power", dest="mode",
                       help="run the spines and the power of both data cases, without the D-Q search")
    parser.set_defaults(mode="full")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        for benched in common.selected("column", args, os.environ):
            conditions = conditions_of(benched, args.corner, args.work, os.environ, args.netlist)
            print(f"column: {conditions.cell} beside eight {conditions.beside} on one {BUFFER} at "
                  f"{conditions.corner} in {conditions.folder}", flush=True)
            if args.mode != "spine":
                print(f"column: random patterns of seeds {power.RANDOM_SEED} to "
                      f"{power.RANDOM_SEED + len(BITS) - 1}, one a bit, and every D held low", flush=True)
            table = measure(conditions, args.jobs, args.mode)
            if args.mode != "spine":
                print(breakdown_text(conditions, table), flush=True)
            print(f"column: {conditions.cell} at {conditions.corner} done in {time.monotonic() - start:.1f} s",
                  flush=True)
            for name, value in table.items():
                print(f"{name} = {value:.4f}")
    except (SimError, SearchError, KitError, OSError) as error:
        print(f"column: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
