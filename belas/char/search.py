"""Setup and hold searches"""

from belas import ROOT, bisection, spice
from belas.char import deck
from belas.char.cells import flip_flop
from belas.char.deck import STEP, SETTLED, CharError
from belas.char.measure import EDGES, edge_of

STEPS = 8
PS = 1e12
TOLERANCE = 2e-12
PUSH_OUT = 0.10

# (pass end, fail end) of each search; both are simulated before the bisection starts
BRACKETS = {"setup": (0.45e-9, -0.05e-9), "hold": (0.20e-9, -0.30e-9)}

# Where both ends agree, the bracket moves by its own width. A slow clock edge puts setup below
# the fail end, and a column's hold at CK includes its clock driver's delay, which is beyond the
# pass end at ss. Two moves reach setups from -1.05 to 1.45 ns and holds from -1.3 to 1.2 ns.
MOVES = 2

# The unstressed Clk-Q comes from the same deck with the data edge half a step away. The clock
# edge comes late enough that the earliest data edge of a moved bracket follows the loaded start.
UNSTRESSED = STEP / 2
EVENT = 2 * STEP
END = {"setup": EVENT + STEP, "hold": EVENT + STEP}


def bisect(passes, passing, failing, steps=STEPS, tolerance=TOLERANCE, moves=MOVES):
    """Pass-side end of the bracket after bisection, which must shrink it to tolerance within steps (s)."""
    try:
        found = bisection.drive(bisection.bisect(passing * PS, failing * PS, tolerance * PS, steps, moves),
                                lambda point: passes(point / PS))
    except bisection.SearchError as error:
        raise CharError(f"search: {error}") from None
    return found / PS


def settled(volts, level, vdd):
    return abs(volts - level * vdd) <= SETTLED * vdd


class Race:
    """Decks of one setup or hold search: the data edge edge at offset from the clock edge at EVENT."""

    def __init__(self, corner, flop, netlist, kind, edge, data_slew, clock_slew, folder, name=None,
                 load=deck.Bench.load):
        self.corner, self.flop, self.netlist, self.kind, self.edge = corner, flop, netlist, kind, edge
        self.load = load
        self.data_slew, self.clock_slew, self.folder = data_slew, clock_slew, folder
        self.name = name or f"{kind}_{EDGES[edge]}"
        self.start = EVENT - deck.ramp(clock_slew) / 2 - 10e-12
        self.runs, self.reference = 0, None

    def benches(self, offset):
        """The switching race, and for hold the standing one, whose output must not glitch."""
        flop, edge = self.flop, self.edge
        clock = (flop.clock, EVENT, self.clock_slew)
        if self.kind == "setup":
            start = {flop.data: 1 - edge, flop.clock: 0, flop.output: 1 - edge}
            return [deck.Bench("w", start, [clock, (flop.data, EVENT - offset, self.data_slew)], self.load)]
        late = (flop.data, EVENT + offset, self.data_slew)
        return [deck.Bench("w", {flop.data: 1 - edge, flop.clock: 0, flop.output: edge}, [clock, late], self.load),
                deck.Bench("t", {flop.data: 1 - edge, flop.clock: 0, flop.output: 1 - edge}, [clock, late],
                           self.load)]

    def outcome(self, offset):
        """(whether the right level is stored, Clk-Q by the last crossing or None, the standing glitch in V)."""
        flop, vdd, end = self.flop, self.corner.vdd, END[self.kind]
        stored = self.edge if self.kind == "setup" else 1 - self.edge
        benches = self.benches(offset)
        # A stored level must cross the middle, while a lost one may not reach it at all.
        lines = [deck.find("w_final", f"v({benches[0].node(flop.output)})", end)]
        if self.kind == "hold":
            node = benches[1].node(flop.output)
            lines += [deck.extreme("t_peak", ("max", "min")[stored], f"v({node})", self.start, end),
                      deck.find("t_final", f"v({node})", end)]
        expected = [line.split()[2] for line in lines]
        lines.append(deck.cross("w_mid", benches[0].node(flop.output), deck.MIDDLE, stored, vdd, self.start, "last"))
        name = f"{self.name}_{self.runs:02d}"
        self.runs += 1
        found = deck.run(deck.compose(self.corner, flop, self.netlist, benches, lines, end), self.folder, name,
                         expected)
        works = settled(found["w_final"], stored, vdd)
        if works and "w_mid" not in found:
            raise CharError(f"search: {flop.output} ends right but never crosses {deck.MIDDLE * 100:g} %; "
                            f"see {self.folder}/{name}.log")
        delay = found["w_mid"] - EVENT if works else None
        glitch = 0.0
        if self.kind == "hold":
            glitch = abs(found["t_peak"] - stored * vdd)
            works &= settled(found["t_final"], stored, vdd)
        return works, delay, glitch

    def passes(self, offset):
        works, delay, glitch = self.outcome(offset)
        return (works and delay <= (1 + PUSH_OUT) * self.reference
                and glitch <= SETTLED * self.corner.vdd)

    def limit(self):
        works, self.reference, glitch = self.outcome(UNSTRESSED)
        if not works or glitch > SETTLED * self.corner.vdd:
            raise CharError(f"search: {self.flop.name} fails its {self.kind} race at {self.corner.name} even with "
                            f"the data edge {UNSTRESSED * 1e9:g} ns away; see {self.folder}")
        return bisect(self.passes, *BRACKETS[self.kind])


def constraint(corner, flop, netlist, kind, edge, data_slew, clock_slew, folder, name=None, load=deck.Bench.load):
    return Race(corner, flop, netlist, kind, edge, data_slew, clock_slew, folder, name, load).limit()


def _search(kind, corner, data_slew, clock_slew, edge, cell, folder, load=deck.Bench.load):
    corner = spice.corner(corner) if isinstance(corner, str) else corner
    folder = folder or ROOT / "build" / "char" / corner.name / "hand"
    return Race(corner, flip_flop(cell), spice.netlist(cell), kind, edge_of(edge), data_slew, clock_slew, folder,
                load=load).limit()


def setup(corner, data_slew, clock_slew, edge, cell="belas_tgff_1", folder=None, load=deck.Bench.load):
    """Setup (s) of a rising or falling data edge ("rise", "fall") at a data and clock slew (s, 20 to 80 %).

    The load on the output is the lightest of the delay table unless another is given (F).
    """
    return _search("setup", corner, data_slew, clock_slew, edge, cell, folder, load)


def hold(corner, data_slew, clock_slew, edge, cell="belas_tgff_1", folder=None):
    """Hold (s) of a rising or falling data edge after the clock, as setup() takes it."""
    return _search("hold", corner, data_slew, clock_slew, edge, cell, folder)
