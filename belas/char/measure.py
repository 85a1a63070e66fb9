"""Clk-Q delay, output slew and energy"""

from dataclasses import dataclass

from belas import ROOT, spice
from belas.char import deck
from belas.char.cells import flip_flop
from belas.char.deck import STEP, QUICK, SETTLED, CharError

EDGES = ("fall", "rise")
EVENT, END = 4 * STEP, 5 * STEP

# The data edge that sets up the measured edge comes while the clock is low, or while it is high
# before the clock falls and opens the master. Each leaves other charges inside, and the slower counts.
WAYS = {"low": (("data", 3.0),), "high": (("clock", 2.0), ("data", 2.5), ("clock", 3.0))}

# A latch opened while its data differs from its output switches at the opening edge, and data set
# while it is open passes straight through, so its clock edge has only the first way in.
LATCH_WAYS = ("low",)

# D-Q of an open latch: the clock opens at OPEN and data moves at EVENT.
OPEN = 3 * STEP


@dataclass(frozen=True)
class Point:
    delay: float
    transition: float
    energy: float
    way: str


def edge_of(edge):
    if edge in (0, 1):
        return edge
    if edge in EDGES:
        return EDGES.index(edge)
    raise CharError(f"edge {edge!r} is neither rise nor fall")


def slowest(points):
    """The point with the longest delay; the first of equals."""
    if not points:
        raise CharError("no side state was measured")
    return max(points, key=lambda point: point.delay)


def clock_bench(flop, edge, way, slew, load):
    """Output edge edge on every bit at the clock edge at EVENT, after the preamble of way."""
    pins = {"data": flop.data_pins, "clock": (flop.clock,)}
    edges = [(pin, time * STEP, QUICK) for role, time in WAYS[way] for pin in pins[role]] + [(flop.clock, EVENT, slew)]
    return deck.Bench(f"{EDGES[edge][0]}{way}", flop.levels(1 - edge, 0, 1 - edge), edges, load)


def measures(flop, bench, edge, vdd, start):
    supply, name, lines = bench.source(flop.power), bench.name, []
    for output in flop.output_pins:
        node, tag = bench.node(output), flop.tag(output)
        lines += [deck.cross(f"{name}_mid{tag}", node, deck.MIDDLE, edge, vdd, start),
                  deck.cross(f"{name}_lower{tag}", node, deck.LOWER, edge, vdd, start),
                  deck.cross(f"{name}_upper{tag}", node, deck.UPPER, edge, vdd, start),
                  deck.find(f"{name}_final{tag}", f"v({node})", END)]
    return lines + [deck.integral(f"{name}_charge", f"i({supply})", start, END),
                    deck.find(f"{name}_standing", f"i({supply})", END)]


def figures(flop, bench, edge, way, corner, start, found, where, output=None):
    """Point of one output of a bench from the measures of its run.

    The energy is that of the whole bench, so the bits of a column, which switch together, are each
    given the energy of the clock edge that switches them all.
    """
    output = output or flop.output_pins[0]
    name, vdd, tag = bench.name, corner.vdd, flop.tag(output)
    final = found[f"{name}_final{tag}"]
    if abs(final - edge * vdd) > SETTLED * vdd:
        raise CharError(f"{flop.name} at {corner.name}: {output} ends at {final:.3g} V instead of "
                        f"{edge * vdd:g} V after the measured edge ({where})")
    energy = -vdd * (found[f"{name}_charge"] - found[f"{name}_standing"] * (END - start))
    energy -= bench.load * vdd ** 2 * edge * len(flop.output_pins)
    return Point(found[f"{name}_mid{tag}"] - EVENT,
                 abs(found[f"{name}_upper{tag}"] - found[f"{name}_lower{tag}"]) / deck.DERATE, energy, way)


def ways(flop):
    return LATCH_WAYS if flop.kind == "latch" else tuple(WAYS)


def clock_points(corner, flop, netlist, slew, load, edges, folder, name="delay"):
    """{(output, edge): the slowest way's Point} of every bit at one clock slew and load."""
    start = EVENT - deck.ramp(slew) / 2 - 10e-12
    benches = {(edge, way): clock_bench(flop, edge, way, slew, load) for edge in edges for way in ways(flop)}
    lines = [line for (edge, _), one in benches.items() for line in measures(flop, one, edge, corner.vdd, start)]
    text = deck.compose(corner, flop, netlist, benches.values(), lines, END)
    expected = [line.split()[2] for line in lines]
    found = deck.run(text, folder, name, expected)
    where = f"clock slew {slew * 1e9:g} ns, load {load * 1e12:g} pF; see {folder}/{name}.log"
    return {(output, edge): slowest([figures(flop, benches[edge, way], edge, way, corner, start, found, where, output)
                                     for way in ways(flop)])
            for output in flop.output_pins for edge in edges}


def data_points(corner, flop, netlist, slew, load, edges, folder, name="through"):
    """{edge: Point} of an open latch's output following a data edge at one data slew and load."""
    start = EVENT - deck.ramp(slew) / 2 - 10e-12
    benches = {edge: deck.Bench(f"d{EDGES[edge][0]}", flop.levels(1 - edge, 0, 1 - edge),
                                [(flop.clock, OPEN, QUICK), (flop.data, EVENT, slew)], load)
               for edge in edges}
    lines = [line for edge, one in benches.items() for line in measures(flop, one, edge, corner.vdd, start)]
    text = deck.compose(corner, flop, netlist, benches.values(), lines, END)
    found = deck.run(text, folder, name, [line.split()[2] for line in lines])
    where = f"data slew {slew * 1e9:g} ns, load {load * 1e12:g} pF, {flop.clock} high; see {folder}/{name}.log"
    return {edge: figures(flop, benches[edge], edge, "open", corner, start, found, where) for edge in edges}


def clock_edges(corner, flop, netlist, slew, load, edges, folder, name="delay"):
    """{edge: the slowest way's Point} of a one-bit cell at one clock slew and load."""
    points = clock_points(corner, flop, netlist, slew, load, edges, folder, name)
    return {edge: points[flop.output_pins[0], edge] for edge in edges}


def clk_q(corner, slew, load, edge, cell="belas_tgff_1", folder=None):
    """Clk-Q of one output edge ("rise" or "fall") at a clock slew (s, 20 to 80 %) and load (F).

    Returns a Point in seconds and joules, of the slower way into the start state.
    """
    corner = spice.corner(corner) if isinstance(corner, str) else corner
    flop, edge = flip_flop(cell), edge_of(edge)
    folder = folder or ROOT / "build" / "char" / corner.name / "hand"
    return clock_edges(corner, flop, spice.netlist(cell), slew, load, (edge,), folder, f"clkq_{EDGES[edge]}")[edge]
