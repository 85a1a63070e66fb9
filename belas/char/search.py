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

# A column's setup and hold at CK are those of its slices shifted by the clock driver's delay, from
# -0.30 to -0.03 ns and 0.11 to 0.35 ns at the CI corners, so its brackets sit that much lower for
# setup and higher for hold, and a search needs no move.
COLUMN_BRACKETS = {"setup": (0.15e-9, -0.35e-9), "hold": (0.55e-9, 0.05e-9)}

# Where both ends agree, the bracket moves by its own width. A slow clock edge puts setup below
# the fail end, and a column's hold at CK includes its clock driver's delay, which is beyond the
# pass end at ss. Two moves reach setups from -1.05 to 1.45 ns and holds from -1.3 to 1.2 ns.
MOVES = 2

# The unstressed Clk-Q comes from the same deck with the data edge half a step away. The clock
# edge comes late enough that the earliest data edge of a moved bracket follows the loaded start.
UNSTRESSED = STEP / 2
EVENT = 2 * STEP
END = {"setup": EVENT + STEP, "hold": EVENT + STEP}

# A latch opens just after its start state is read, so that the earliest data edge of a moved setup
# bracket still finds it open.
OPEN = deck.LOADED + 0.1e-9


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
    """Decks of one setup or hold search: each data edge edge at its offset from the clock edge at EVENT.

    Every bit of a column races in the same deck, each at an offset of its own.
    """

    def __init__(self, corner, flop, netlist, kind, edge, data_slew, clock_slew, folder, name=None,
                 load=deck.Bench.load):
        self.corner, self.flop, self.netlist, self.kind, self.edge = corner, flop, netlist, kind, edge
        self.load = load
        self.data_slew, self.clock_slew, self.folder = data_slew, clock_slew, folder
        self.name = name or f"{kind}_{EDGES[edge]}"
        self.start = EVENT - deck.ramp(clock_slew) / 2 - 10e-12
        self.runs, self.reference = 0, None

    def benches(self, offsets, standing=True):
        """The switching race, and for hold the standing one, whose outputs must not glitch."""
        flop, edge = self.flop, self.edge
        clock = (flop.clock, EVENT, self.clock_slew)
        if self.kind == "setup":
            early = [(pin, EVENT - offsets[pin], self.data_slew) for pin in flop.data_pins]
            return [deck.Bench("w", flop.levels(1 - edge, 0, 1 - edge), [clock, *early], self.load)]
        late = [(pin, EVENT + offsets[pin], self.data_slew) for pin in flop.data_pins]
        switching = deck.Bench("w", flop.levels(1 - edge, 0, edge), [clock, *late], self.load)
        if not standing:
            return [switching]
        return [switching, deck.Bench("t", flop.levels(1 - edge, 0, 1 - edge), [clock, *late], self.load)]

    def outcomes(self, offsets, standing=True):
        """{data pin: (whether the right level is stored, Clk-Q by the last crossing or None, the standing
        glitch in V)} with each data edge at its offset; without the standing race the glitch is 0."""
        flop, vdd, end = self.flop, self.corner.vdd, END[self.kind]
        stored = self.edge if self.kind == "setup" else 1 - self.edge
        benches = self.benches(offsets, standing)
        standing = len(benches) > 1

        # A stored level must cross the middle, while a lost one may not reach it at all.
        lines, crossings = [], []
        for output in flop.output_pins:
            tag = flop.tag(output)
            lines.append(deck.find(f"w_final{tag}", f"v({benches[0].node(output)})", end))
            if standing:
                node = benches[1].node(output)
                lines += [deck.extreme(f"t_peak{tag}", ("max", "min")[stored], f"v({node})", self.start, end),
                          deck.find(f"t_final{tag}", f"v({node})", end)]
            crossings.append(deck.cross(f"w_mid{tag}", benches[0].node(output), deck.MIDDLE, stored, vdd,
                                        self.start, "last"))
        expected = [line.split()[2] for line in lines]
        name = f"{self.name}_{self.runs:02d}"
        self.runs += 1
        found = deck.run(deck.compose(self.corner, flop, self.netlist, benches, lines + crossings, end), self.folder,
                         name, expected)

        found_of = {}
        for data, output in flop.bits:
            tag = flop.tag(output)
            works = settled(found[f"w_final{tag}"], stored, vdd)
            if works and f"w_mid{tag}" not in found:
                raise CharError(f"search: {output} ends right but never crosses {deck.MIDDLE * 100:g} %; "
                                f"see {self.folder}/{name}.log")
            delay = found[f"w_mid{tag}"] - EVENT if works else None
            glitch = 0.0
            if standing:
                glitch = abs(found[f"t_peak{tag}"] - stored * vdd)
                works &= settled(found[f"t_final{tag}"], stored, vdd)
            found_of[data] = (works, delay, glitch)
        return found_of

    def outcome(self, offset):
        """The outcome of a one-bit cell's race at offset."""
        return self.outcomes({self.flop.data_pins[0]: offset})[self.flop.data_pins[0]]

    def judge(self, outcome, reference):
        works, delay, glitch = outcome
        return works and delay <= (1 + PUSH_OUT) * reference and glitch <= SETTLED * self.corner.vdd

    def passes(self, offset):
        return self.judge(self.outcome(offset), self.reference)

    def failed_unstressed(self, pin=""):
        bit = f" at {pin}" if pin else ""
        return CharError(f"search: {self.flop.name} fails its {self.kind} race{bit} at {self.corner.name} even "
                         f"with the data edge {UNSTRESSED * 1e9:g} ns away; see {self.folder}")

    def limit(self):
        works, self.reference, glitch = self.outcome(UNSTRESSED)
        if not works or glitch > SETTLED * self.corner.vdd:
            raise self.failed_unstressed()
        return bisect(self.passes, *BRACKETS[self.kind])

    def limits(self):
        """{data pin: limit (s)} of every bit, searched side by side, one deck for each step of all."""
        pins = self.flop.data_pins
        references = {}
        for pin, (works, delay, glitch) in self.outcomes(dict.fromkeys(pins, UNSTRESSED)).items():
            if not works or glitch > SETTLED * self.corner.vdd:
                raise self.failed_unstressed(pin)
            references[pin] = delay

        # A bit whose search is over keeps its data edge at the unstressed offset.
        def measure(points, standing=True):
            offsets = {pin: points.get(pin, UNSTRESSED * PS) / PS for pin in pins}
            found = self.outcomes(offsets, standing)
            return {pin: self.judge(found[pin], references[pin]) for pin in points}

        def search(searched, standing=True):
            passing, failing = COLUMN_BRACKETS[self.kind]
            searches = {pin: bisection.bisect(passing * PS, failing * PS, TOLERANCE * PS, STEPS, MOVES)
                        for pin in searched}
            try:
                return bisection.lockstep(searches, lambda points: measure(points, standing),
                                          name=lambda pin: f"{self.kind} of {pin}")
            except bisection.SearchError as error:
                raise CharError(f"search: {error}") from None

        # The standing race doubles a hold deck, so hold is searched on the switching race alone. Both
        # races then run at the result, and a bit whose standing race fails there is searched again
        # with both.
        if self.kind == "setup":
            found = search(pins)
        else:
            found = search(pins, standing=False)
            confirmed = measure(found)
            again = [pin for pin in pins if not confirmed[pin]]
            if again:
                found.update(search(again))
        return {pin: value / PS for pin, value in found.items()}


class LatchRace(Race):
    """Decks of a latch's setup or hold search against its closing edge at EVENT.

    The latch opens at OPEN and holds the level of D from then on. Setup is judged on D-Q, timed
    from the data edge, since Q follows D before the closing edge. Q does not switch in a hold race,
    so hold is judged on the standing race alone, by its final level and its glitch.
    """

    def __init__(self, *arguments, **options):
        super().__init__(*arguments, **options)
        if self.kind == "setup":
            self.start = OPEN + deck.ramp(deck.QUICK) / 2

    def data_time(self, offset):
        return EVENT - offset if self.kind == "setup" else EVENT + offset

    def benches(self, offsets, standing=True):
        flop, edge = self.flop, self.edge
        clock = [(flop.clock, OPEN, deck.QUICK), (flop.clock, EVENT, self.clock_slew)]
        data = (flop.data, self.data_time(offsets[flop.data]), self.data_slew)
        return [deck.Bench("w" if self.kind == "setup" else "t", flop.levels(1 - edge, 0, 1 - edge),
                           [*clock, data], self.load)]

    def outcomes(self, offsets, standing=True):
        flop, vdd, end = self.flop, self.corner.vdd, END[self.kind]
        stored = self.edge if self.kind == "setup" else 1 - self.edge
        bench = self.benches(offsets)[0]
        node, label = bench.node(flop.output), bench.name
        lines = [deck.find(f"{label}_final", f"v({node})", end)]
        if self.kind == "setup":
            lines.append(deck.cross(f"{label}_mid", node, deck.MIDDLE, stored, vdd, self.start, "last"))
        else:
            lines.append(deck.extreme(f"{label}_peak", ("max", "min")[stored], f"v({node})", self.start, end))
        name = f"{self.name}_{self.runs:02d}"
        self.runs += 1
        found = deck.run(deck.compose(self.corner, flop, self.netlist, [bench], lines, end), self.folder, name,
                         [lines[0].split()[2]] + [lines[1].split()[2]] * (self.kind == "hold"))

        works = settled(found[f"{label}_final"], stored, vdd)
        if self.kind == "hold":
            return {flop.data: (works, None, abs(found[f"{label}_peak"] - stored * vdd))}
        if works and f"{label}_mid" not in found:
            raise CharError(f"search: {flop.output} ends right but never crosses {deck.MIDDLE * 100:g} %; "
                            f"see {self.folder}/{name}.log")
        delay = found[f"{label}_mid"] - self.data_time(offsets[flop.data]) if works else None
        return {flop.data: (works, delay, 0.0)}

    def judge(self, outcome, reference):
        works, delay, glitch = outcome
        if self.kind == "hold":
            return works and glitch <= SETTLED * self.corner.vdd
        return super().judge(outcome, reference)

    def limits(self):
        raise CharError(f"search: {self.flop.name} is one latch; search it with limit()")


def race_of(corner, flop, *arguments, **options):
    return (LatchRace if flop.kind == "latch" else Race)(corner, flop, *arguments, **options)


def constraint(corner, flop, netlist, kind, edge, data_slew, clock_slew, folder, name=None, load=deck.Bench.load):
    return race_of(corner, flop, netlist, kind, edge, data_slew, clock_slew, folder, name, load).limit()


def constraints(corner, flop, netlist, kind, edge, data_slew, clock_slew, folder, name=None, load=deck.Bench.load):
    """{data pin: setup or hold (s)} of every bit of a column."""
    return Race(corner, flop, netlist, kind, edge, data_slew, clock_slew, folder, name, load).limits()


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
