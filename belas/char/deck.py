"""Decks of the characteriser"""

import re
from dataclasses import dataclass, field

from belas import spice

# library thresholds, as fractions of the swing
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
DERATE = 1.0

# Each preamble edge gets STEP to settle, at the slew that signoff uses to lead up to a measurement.
STEP = 2e-9
QUICK = 50e-12
SETTLED = 0.1

# Every bench clocks its start state in: data at the stored level, one clock pulse, then data to
# its own start level. An .ic on the output sets nothing inside a cell whose output is buffered from
# its storage nodes, so the state is written the way the cell is written in use. The output is read
# at LOADED, before which no edge of the bench may begin, and a run whose output is not at its start
# level there fails.
LOAD_RISE, LOAD_FALL, LOAD_DATA = 0.25e-9, 1.25e-9, 1.5e-9
LOADED = STEP
MISSED = "_loaded_missed"

# the transient options of signoff's own arcs runs, so that both meet the same time steps
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
TIME_STEP, MAX_STEP = 10e-12, 100e-12


class CharError(RuntimeError):
    pass


def ramp(slew):
    """Length of the straight 0 to 100 % ramp whose 20 to 80 % slew is slew."""
    return slew * DERATE / (UPPER - LOWER)


def abstol(corner):
    """signoff's current tolerance: a 2 fF load swung in 2 ns, over 1000."""
    return 2e-15 * corner.vdd / 2e-9 / 1000


def waveform(start, edges, vdd):
    """PWL points of a pin that starts at level start and toggles at each (time, slew), timed at 50 %."""
    points, level, free = [(0.0, start)], start, 0.0
    for time, slew in sorted(edges):
        half = ramp(slew) / 2
        if time - half <= free:
            raise CharError(f"deck: an edge at {time * 1e9:.4g} ns overlaps the one before it")
        points += [(time - half, level), (time + half, 1 - level)]
        level, free = 1 - level, time + half
    return " ".join(f"{time:.12g} {level * vdd:.6g}" for time, level in points)


def subckt_ports(netlist, name):
    """Port order of the cell's subcircuit in the netlist."""
    text = netlist.read_text(errors="replace")
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise CharError(f"netlist: {netlist} has no .subckt {name}")
    return tuple(match.group(1).split())


@dataclass
class Bench:
    """One instance of the cell with sources of its own and the same load on every output.

    start gives the level of each data pin and of the clock, and the level that each output holds,
    once the start state has been clocked in at LOADED. The clock must start low.
    """

    name: str
    start: dict
    edges: list = field(default_factory=list)
    load: float = 2e-15

    def node(self, pin):
        return f"{self.name}_{pin.lower()}"

    def source(self, pin):
        return f"v{self.name}_{pin.lower()}"

    def events(self, pin):
        return [(time, slew) for edged, time, slew in self.edges if edged == pin]

    def loading(self, flop):
        """{pin: (level at time 0, edges)} of data and clock, with the start state clocked in first."""
        for pin in (*flop.data_pins, flop.clock, *flop.output_pins):
            if pin not in self.start:
                raise CharError(f"deck: bench {self.name} gives no start level of {pin}")
        if self.start[flop.clock] != 0:
            raise CharError(f"deck: bench {self.name} starts with {flop.clock} high; the start state is clocked "
                            "in from a low clock")
        for pin, time, slew in self.edges:
            if time - ramp(slew) / 2 < LOADED:
                raise CharError(f"deck: bench {self.name} moves {pin} at {time * 1e9:.4g} ns, before the start "
                                f"state is loaded at {LOADED * 1e9:g} ns")
        # A latch starts from an .ic on its storage nodes, so it needs no load pulse.
        if flop.kind == "latch":
            return {pin: (self.start[pin], self.events(pin)) for pin in (*flop.data_pins, flop.clock)}
        found = {}
        for data, output in flop.bits:
            stored = self.start[output]
            written = [(LOAD_DATA, QUICK)] if stored != self.start[data] else []
            found[data] = (stored, written + self.events(data))
        found[flop.clock] = (0, [(LOAD_RISE, QUICK), (LOAD_FALL, QUICK)] + self.events(flop.clock))
        return found

    def initial(self, flop, vdd):
        """.ic lines that set a latch's storage nodes to hold its start level."""
        if flop.kind != "latch":
            return []
        return [f".ic v(x{self.name}.{node})={level * vdd:g}"
                for node, level in flop.node_levels(self.start[flop.output]).items()]


def subckt_nodes(netlist, name):
    """Every net named on the lines of the cell's subcircuit."""
    text = netlist.read_text(errors="replace")
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text)
    if not match:
        raise CharError(f"netlist: {netlist} has no .subckt {name} ending in .ends")
    lines = [line for line in match.group(0).splitlines()[1:] if line.strip() and line.lstrip()[0] not in "*."]
    return {word.lower() for line in lines for word in line.split()[1:] if "=" not in word}


def compose(corner, flop, netlist, benches, measures, end, tolerance=None, max_step=MAX_STEP):
    """Text of a deck that runs every bench side by side."""
    ports = subckt_ports(netlist, flop.name)
    missing = [pin for pin in flop.ports if pin not in ports]
    if missing:
        raise CharError(f"netlist: .subckt {flop.name} in {netlist} lacks {' '.join(missing)}")

    # Check the storage nodes by name because ngspice ignores an .ic on a node that does not exist.
    if flop.kind == "latch":
        if not flop.nodes:
            raise CharError(f"deck: latch {flop.name} has no storage nodes to set")
        nodes = subckt_nodes(netlist, flop.name)
        absent = [node for node in flop.nodes if node.lower() not in nodes]
        if absent:
            raise CharError(f"netlist: .subckt {flop.name} in {netlist} has no storage node {' '.join(absent)}")
    lines = [f"* {flop.name} at {corner.name}, written by belas.char", spice.header(corner),
             f'.include "{netlist}"']
    for bench in benches:
        lines += ["", f"x{bench.name} {' '.join(bench.node(port) for port in ports)} {flop.name}",
                  f"{bench.source(flop.power)} {bench.node(flop.power)} 0 {corner.vdd:g}",
                  f"{bench.source(flop.ground)} {bench.node(flop.ground)} 0 0"]
        loading = bench.loading(flop)
        for pin, (level, edges) in loading.items():
            lines.append(f"{bench.source(pin)} {bench.node(pin)} 0 pwl({waveform(level, edges, corner.vdd)})")
        level, edges = loading[flop.clock]
        for pin in flop.followers:
            lines.append(f"{bench.source(pin)} {bench.node(pin)} 0 pwl({waveform(level, edges, corner.vdd)})")
        for pin in flop.complements:
            lines.append(f"{bench.source(pin)} {bench.node(pin)} 0 pwl({waveform(1 - level, edges, corner.vdd)})")
        lines += [f"c{bench.name}_load{flop.tag(output)} {bench.node(output)} 0 {bench.load:.6g}"
                  for output in flop.output_pins]
        lines += bench.initial(flop, corner.vdd)
    loaded = []
    for bench in benches:
        for output in flop.output_pins:
            name = f"{bench.name}_loaded{flop.tag(output)}"
            loaded += [find(name, f"v({bench.node(output)})", LOADED),
                       f".meas tran {bench.name}{MISSED}{flop.tag(output)} "
                       f"param='abs({name} / vdd - {bench.start[output]})'"]
    lines += ["", f".option {OPTIONS} abstol={tolerance or abstol(corner):.3g}",
              f".tran {TIME_STEP:g} {end:.12g} 0 {max_step:g}", *loaded, *measures, ".end", ""]
    return "\n".join(lines)


def compose_plain(corner, cell, netlist, bench, waveforms, loads, measures, end, max_step=MAX_STEP):
    """Text of a deck of one instance that holds no state: {pin: (level at time 0, edges)}, {pin: F}."""
    ports = subckt_ports(netlist, cell.name)
    missing = [pin for pin in cell.ports if pin not in ports]
    if missing:
        raise CharError(f"netlist: .subckt {cell.name} in {netlist} lacks {' '.join(missing)}")
    lines = [f"* {cell.name} at {corner.name}, written by belas.char", spice.header(corner), f'.include "{netlist}"',
             "", f"x{bench.name} {' '.join(bench.node(port) for port in ports)} {cell.name}"]
    if cell.power:
        lines.append(f"{bench.source(cell.power)} {bench.node(cell.power)} 0 {corner.vdd:g}")
    lines.append(f"{bench.source(cell.ground)} {bench.node(cell.ground)} 0 0")
    for pin, (level, edges) in waveforms.items():
        lines.append(f"{bench.source(pin)} {bench.node(pin)} 0 pwl({waveform(level, edges, corner.vdd)})")
    lines += [f"c{bench.name}_{pin.lower()} {bench.node(pin)} 0 {farads:.6g}" for pin, farads in loads.items()]
    lines += ["", f".option {OPTIONS} abstol={abstol(corner):.3g}", f".tran {TIME_STEP:g} {end:.12g} 0 {max_step:g}",
              *measures, ".end", ""]
    return "\n".join(lines)


# measure lines

def cross(name, node, fraction, edge, vdd, after, which="1"):
    return f".meas tran {name} when v({node})={fraction * vdd:.6g} {('fall', 'rise')[edge]}={which} from={after:.12g}"


def find(name, expression, at):
    return f".meas tran {name} find {expression} at={at:.12g}"


def integral(name, expression, start, stop):
    return f".meas tran {name} integ {expression} from={start:.12g} to={stop:.12g}"


def extreme(name, kind, expression, start, stop):
    return f".meas tran {name} {kind} {expression} from={start:.12g} to={stop:.12g}"


class Found(dict):
    """Measures of a run, by name in any case, as ngspice prints them in lower case."""

    def __getitem__(self, name):
        return super().__getitem__(name.lower())

    def __contains__(self, name):
        return super().__contains__(name.lower())


def run(text, folder, name, expected=()):
    """Figures of a composed deck, which fails where a bench's start state did not load."""
    missed = re.findall(rf"^\.meas tran (\w+{MISSED}\w*) ", text, re.MULTILINE)
    found = Found(spice.run(text, folder, expected=[*expected, *missed], name=name))
    for measure in missed:
        if found[measure] > SETTLED:
            bench, _, output = measure.partition(MISSED)
            bit = f" at {output[1:].upper()}" if output else ""
            raise CharError(f"deck: the start state of bench {bench} did not load{bit}; its output is "
                            f"{found[measure] * 100:.0f} % of the supply away from its level at {LOADED * 1e9:g} ns; "
                            f"see {folder}/{name}.log")
    return found
