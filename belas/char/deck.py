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
    """One instance of the cell with sources of its own and a load on its output.

    start gives the level of data and clock at time 0, and of the output, which the operating point
    holds there so that no clock pulse is needed to set the state.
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


def compose(corner, flop, netlist, benches, measures, end, tolerance=None, max_step=MAX_STEP):
    """Text of a deck that runs every bench side by side."""
    ports = subckt_ports(netlist, flop.name)
    missing = [pin for pin in flop.ports if pin not in ports]
    if missing:
        raise CharError(f"netlist: .subckt {flop.name} in {netlist} lacks {' '.join(missing)}")
    lines = [f"* {flop.name} at {corner.name}, written by belas.char", spice.header(corner),
             f'.include "{netlist}"']
    for bench in benches:
        lines += ["", f"x{bench.name} {' '.join(bench.node(port) for port in ports)} {flop.name}",
                  f"{bench.source(flop.power)} {bench.node(flop.power)} 0 {corner.vdd:g}",
                  f"{bench.source(flop.ground)} {bench.node(flop.ground)} 0 0"]
        for pin in (flop.data, flop.clock):
            lines.append(f"{bench.source(pin)} {bench.node(pin)} 0 "
                         f"pwl({waveform(bench.start[pin], bench.events(pin), corner.vdd)})")
        if flop.complement:
            lines.append(f"{bench.source(flop.complement)} {bench.node(flop.complement)} 0 "
                         f"pwl({waveform(1 - bench.start[flop.clock], bench.events(flop.clock), corner.vdd)})")
        lines.append(f"c{bench.name}_load {bench.node(flop.output)} 0 {bench.load:.6g}")
        if flop.output in bench.start:
            lines.append(f".ic v({bench.node(flop.output)})={bench.start[flop.output] * corner.vdd:g}")
    lines += ["", f".option {OPTIONS} abstol={tolerance or abstol(corner):.3g}",
              f".tran {TIME_STEP:g} {end:.12g} 0 {max_step:g}", *measures, ".end", ""]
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
    return Found(spice.run(text, folder, expected=expected, name=name))
