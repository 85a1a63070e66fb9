"""Power bench of a flip-flop or latch beside its kit cell"""

import dataclasses
import math
import os
import random
import sys
import time
from pathlib import Path

from belas import ROOT, spice
from belas.bench import common, conditions as bench_conditions, dq
from belas.bench.common import CELLS_FILE
from belas.kit import KitError

DECK = ROOT / "benches" / "power.sp"
DATA = "data.sp"
SimError = spice.SimError

# clock of the bench, in s
PERIOD = 2e-9
FIRST = 100e-12

# cycles that set up the pattern's history before the measured ones
WARMUP = 2

# D changes three quarters into each cycle, and the measured window starts and ends 750 ps after
# a clock edge, where the previous capture has settled and the next data edge has not begun.
DATA_AT = 0.75
WINDOW_AT = 0.375
RAIL = 0.10

# 32-cycle random pattern with exactly half its cycles capturing a change
RANDOM_CYCLES = 32
RANDOM_SEED = 1

# clock sources, data source, supply and clock net of each slot of the deck
SOURCES = {
    "dut": (("vclk", "vclkb"), "vd_dut", "vvdd_dut", "clk"),
    "ref": (("vclk_ref",), "vd_ref", "vvdd_ref", "clk_ref"),
}
SLOTS = tuple(SOURCES)
PARTS = ("clk", "d", "int", "tot")

# node of each driven source
NODES = {"vclk": "clk", "vclkb": "clkb", "vclk_ref": "clk_ref", "vd_dut": "d_dut", "vd_ref": "d_ref"}

# A source step below STILL of vdd counts as level. The clocked transmission gate pumps a little
# charge from the cell's supply into a data source held high, so P_D can be slightly negative, but
# a return of more than RETURNED of P_TOT points at a fault of the bench.
STILL = 1e-4
RETURNED = 0.05


def random_pattern(cycles=RANDOM_CYCLES, seed=RANDOM_SEED):
    """Bits of a cyclic sequence in which exactly half the cycles capture a change."""
    if cycles < 2 or cycles % 2:
        raise SimError(f"pattern: {cycles} cycles cannot hold exactly half changes around a cycle")
    changes = set(random.Random(seed).sample(range(cycles), cycles // 2))
    bits, value = [], 0
    for cycle in range(cycles):
        value ^= cycle in changes
        bits.append(str(value))
    return "".join(bits)


PATTERNS = {"0000": "0000", "1111": "1111", "0101": "0101", "random": random_pattern()}


def activity(bits):
    """Fraction of the cycles of a cyclic pattern in which D differs from the cycle before."""
    return sum(bits[index] != bits[index - 1] for index in range(len(bits))) / len(bits)


def checked(name, bits):
    if not isinstance(bits, str) or len(bits) < 2 or set(bits) - {"0", "1"}:
        raise SimError(f"pattern {name}: {bits!r} is not a string of at least two 0 and 1 bits")
    return bits


def edge(index):
    return FIRST + index * PERIOD


def window(bits):
    """Start and end of the measured window, in s: whole cycles of the pattern after the warm-up."""
    return edge(WARMUP - 1) + WINDOW_AT * PERIOD, edge(WARMUP - 1 + len(bits)) + WINDOW_AT * PERIOD


def data_source(name, node, bits, vdd, slew):
    """PWL lines of a data source that replays the pattern's last bits, then the pattern, with ramps of slew s."""
    values = [int(bit) for bit in bits[-WARMUP:] + bits]
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            middle = edge(index - 1) + DATA_AT * PERIOD
            points += [(middle - slew / 2, values[index - 1]), (middle + slew / 2, values[index])]
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {moment * 1e12:.3f}p {value * vdd:g}" for moment, value in points]
    lines.append("+ )")
    return "\n".join(lines)


def data_file(template, bits, vdd):
    """Text of data.sp for a pattern, with the ramp time of the deck's .param slew."""
    slew = bench_conditions.parameter(template, "slew")
    return "\n".join(data_source(SOURCES[slot][1], f"d_{slot}", bits, vdd, slew) for slot in SLOTS) + "\n"


def cells_file(conditions):
    """Text of cells.sp: each slot's cell on its own supply and clock."""
    lines = []
    for side in conditions.sides:
        supply = SOURCES[side.slot][2].removeprefix("v")
        nets = dq.nets(side.slot, vdd=supply, clock=SOURCES[side.slot][3])
        lines.append(common.instance(f"x{side.slot}", side.cell, side.ports, nets))
    return "\n".join(lines) + "\n"


def written(conditions):
    """(note, runs) of the files of every pattern's run, for the bench conditions check, at a supply of 1."""
    template = Path(conditions.template).read_text()
    cells = (cells_file(conditions), CELLS_FILE)
    names = list(PATTERNS)
    runs = [{DATA: (data_file(template, PATTERNS[name], 1.0), f"{DATA} of pattern {name}"), CELLS_FILE: cells}
            for name in names]
    return f" with the {DATA} of patterns {', '.join(names[:-1])} and {names[-1]}", runs


def read_data(path, columns):
    """{column: [values]} of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimError(f"power: cannot read {path}: {error}") from None
    if not lines:
        raise SimError(f"power: {path} is empty")
    names = [name.lower() for name in lines[0].split()]
    missing = [column for column in ("time", *columns) if column not in names]
    if missing:
        raise SimError(f"power: {path} holds no column {', '.join(missing)}")

    table = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SimError(f"power: {path} line {number} is not a row of numbers") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise SimError(f"power: {path} line {number} has {len(values)} values or one that is not finite")
        for name, value in zip(names, values):
            table[name].append(value)

    times = table["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SimError(f"power: the times of {path} are too few or do not increase")
    return {name: table[name] for name in ("time", *columns)}


def at(times, values, moment):
    """Linear interpolation of a waveform."""
    if not times[0] <= moment <= times[-1]:
        raise SimError(f"power: {moment * 1e12:.1f} ps lies outside the simulated {times[0] * 1e12:.1f} "
                       f"to {times[-1] * 1e12:.1f} ps")
    for index in range(1, len(times)):
        if times[index] >= moment:
            earlier, later = times[index - 1], times[index]
            fraction = (moment - earlier) / (later - earlier)
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def clipped(times, waveforms, start, stop):
    """Points of several waveforms from start to stop, with both ends interpolated."""
    if not stop > start:
        raise SimError(f"power: the window {start} to {stop} s is empty")
    points = [(start, [at(times, values, start) for values in waveforms])]
    points += [(moment, [values[index] for values in waveforms])
               for index, moment in enumerate(times) if start < moment < stop]
    points.append((stop, [at(times, values, stop) for values in waveforms]))
    return points


def charge(times, current, start, stop, level=None, vdd=None):
    """Integral of current from start to stop, in C.

    With the source's level given, only the segments in which it rises or stays high count, the
    time in which a CMOS driver would connect its output to its own supply.
    """
    waveforms = [current] if level is None else [current, level]
    points = clipped(times, waveforms, start, stop)
    total = 0.0
    for (t0, values0), (t1, values1) in zip(points, points[1:]):
        if level is not None:
            step = values1[1] - values0[1]
            rising = step > STILL * vdd
            high = abs(step) <= STILL * vdd and values0[1] + values1[1] > vdd
            if not (rising or high):
                continue
        total += (values0[0] + values1[0]) / 2 * (t1 - t0)
    return total


def column(table, name):
    if name not in table or len(table[name]) != len(table["time"]):
        raise SimError(f"power: the run gave no waveform {name}")
    return table[name]


def powers(table, slot, bits, vdd, cell=None):
    """P_CLK, P_D, P_INT and P_TOT of the cell in one slot for one pattern, in uW."""
    clocks, data, supply, _ = SOURCES[slot]
    cell = cell or slot
    start, stop = window(bits)
    times = table["time"]

    # Take each source's current as the current it delivers, which is minus ngspice's i(v)
    def delivered(source, driven):
        current = [-value for value in column(table, f"i({source})")]
        level = column(table, f"v({NODES[source]})") if driven else None
        return charge(times, current, start, stop, level, vdd)

    seconds = stop - start
    figures = {
        "clk": vdd * sum(delivered(source, True) for source in clocks) / seconds,
        "d": vdd * delivered(data, True) / seconds,
        "int": vdd * delivered(supply, False) / seconds,
    }
    if not figures["clk"] > 0:
        raise SimError(f"power: the clock sources of {cell} delivered no charge ({figures['clk']:.3g} W)")
    figures["tot"] = sum(figures.values())
    for part, source in (("d", "data source"), ("int", "supply")):
        if figures[part] < -RETURNED * figures["tot"]:
            raise SimError(f"power: the {source} of {cell} took back {-figures[part] * 1e6:.3g} uW, more than "
                           f"{RETURNED:.0%} of P_TOT")
    return {part: value * 1e6 for part, value in figures.items()}


def follows(table, slot, bits, vdd, slew, cell=None):
    """Fail unless Q of the cell in a slot takes every bit of the pattern after its edge."""
    cell = cell or slot
    for index, bit in enumerate(bits):
        moment = edge(WARMUP + index) + PERIOD - slew
        level = at(table["time"], column(table, f"v(q_{slot})"), moment)
        if abs(level - int(bit) * vdd) > RAIL * vdd:
            raise SimError(f"power: Q of {cell} is at {level:.3f} V in cycle {index} of pattern {bits}, "
                           f"where D was {bit}")


def pattern_task(conditions, name, bits):
    """Power of both slots for one pattern."""
    bits = checked(name, bits)
    folder = conditions.folder / f"pattern_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    template = conditions.template.read_text()
    slew = bench_conditions.parameter(template, "slew")
    (folder / DATA).write_text(data_file(template, bits, conditions.vdd))
    (folder / CELLS_FILE).write_text(cells_file(conditions))

    text = common.deck(template, conditions.header, conditions.netlists, {"cycles": str(WARMUP + len(bits))})
    spice.run(text, folder, name="power")
    columns = sorted({f"i({source})" for slot in SLOTS for source in (*SOURCES[slot][0], *SOURCES[slot][1:3])}
                     | {f"v({node})" for node in NODES.values()} | {f"v(q_{slot})" for slot in SLOTS})
    table = read_data(folder / "power.dat", columns)

    results = {}
    for slot in SLOTS:
        cell = conditions.name(slot)
        follows(table, slot, bits, conditions.vdd, slew, cell)
        results[slot] = powers(table, slot, bits, conditions.vdd, cell)
        print(f"  {conditions.corner} {name} {cell}: "
              + ", ".join(f"P_{part.upper()} {value:.3f} uW" for part, value in results[slot].items()), flush=True)
    return name, results


def task(kind, conditions, item):
    if kind == "pattern":
        return kind, pattern_task(conditions, *item)
    timing = dataclasses.replace(conditions, template=dq.DECK, folder=conditions.folder / "dq")
    return kind, dq.setup_task(timing, item, optimal=False)


def edp(power_uw, delay_ps):
    """Energy-delay product in fJ: power at the bench's clock times the minimum D-Q."""
    return power_uw * 1e-6 * delay_ps * 1e-12 * 1e15


def figures(patterns, delays, shown=SLOTS, prefixes=None):
    """Printed figures from {pattern: {slot: {part: uW}}} and {slot: minimum D-Q in ps}."""
    prefixes = prefixes or {"dut": "", "ref": "dfrbp_"}
    table = {}
    for slot in shown:
        prefix = prefixes[slot]
        for name in PATTERNS:
            try:
                split = patterns[name][slot]
                values = {part: split[part] for part in PARTS}
            except (KeyError, TypeError) as error:
                raise SimError(f"power: no figure {error} of the {slot} slot for pattern {name}") from None
            for part, value in values.items():
                if not (isinstance(value, float) and math.isfinite(value)):
                    raise SimError(f"power: P_{part.upper()} of the {slot} slot for pattern {name} is {value!r}")
                table[f"{prefix}p_{part}_{name}_uw"] = value
        delay = delays.get(slot)
        if not (isinstance(delay, float) and math.isfinite(delay) and delay > 0):
            raise SimError(f"power: the minimum D-Q of the {slot} slot is {delay!r}")
        table[f"{prefix}min_dq_ps"] = delay
        table[f"{prefix}edp_fj"] = edp(table[f"{prefix}p_tot_random_uw"], delay)
    if set(shown) == set(SLOTS):
        table["edp_margin_fj"] = table[f"{prefixes['ref']}edp_fj"] - table["edp_fj"]
    return table


def measure(conditions, jobs=1):
    """The figures of one corner as {name: value}."""
    for path in (conditions.template, dq.DECK, *conditions.netlists):
        if not Path(path).is_file():
            raise SimError(f"{path} not found")
    note, runs = written(conditions)
    bench_conditions.check(conditions.template, runs, note, folders=conditions.folders)
    dq.check(dataclasses.replace(conditions, template=dq.DECK))

    # Run the four patterns and the two data edges of the minimum D-Q, one ngspice per worker
    work = [("pattern", (name, bits)) for name, bits in PATTERNS.items()]
    work += [("timing", edge) for edge in dq.EDGES]
    done = common.run_all(task, conditions, work, jobs)

    patterns, delays = {}, {slot: 0.0 for slot in SLOTS}
    for kind, (name, found, *_) in done:
        if kind == "pattern":
            patterns[name] = found
        else:
            for slot in SLOTS:
                delays[slot] = max(delays[slot], found[slot]["min_dq"])
    return figures(patterns, delays, conditions.shown, conditions.prefixes)


def main(argv=None):
    args = common.parser_of("python3 -m belas.bench.power", __doc__, "power", 6).parse_args(argv)
    start = time.monotonic()
    try:
        for benched in common.selected("power", args, os.environ):
            conditions = dataclasses.replace(dq.conditions_of(benched, args.corner, args.work, os.environ),
                                             template=DECK)
            beside = f" beside {benched.beside}" if benched.own else " alone"
            print(f"power: {benched.name} ({benched.kind}){beside} at {conditions.corner} in {conditions.folder}",
                  flush=True)
            print(f"power: random pattern {PATTERNS['random']}, seed {RANDOM_SEED}, "
                  f"activity {activity(PATTERNS['random']):.0%}", flush=True)
            table = measure(conditions, args.jobs)
            print(f"power: {benched.name} at {conditions.corner} done in {time.monotonic() - start:.1f} s",
                  flush=True)
            for name, value in table.items():
                print(f"{name} = {value:.4f}")
    except (SimError, KitError, OSError) as error:
        print(f"power: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
