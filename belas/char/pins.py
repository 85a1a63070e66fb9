"""Pin capacitance, input energy and leakage"""

from dataclasses import dataclass, field

from belas import spice
from belas.char import deck
from belas.char.deck import CharError, SETTLED

# Every state of data, clock and output is held after some edge of the walk, and every input edge
# that leaves the output alone comes in each state of the clock.
WALK = (("clock", 1), ("clock", 0), ("data", 1), ("clock", 1), ("data", 0), ("clock", 0), ("data", 1),
        ("clock", 1), ("clock", 0), ("data", 0), ("clock", 1), ("data", 1), ("data", 0), ("clock", 0),
        ("data", 1), ("data", 0))

# Leakage settles slowly, so each state is held this long before it is read.
SPACING = 5e-9

# A latch's leakage is read where each state starts, from the operating point under the .ic of its
# storage nodes. Read 5 ns after an edge of the walk, the DICE latch drew 30 times its settled
# leakage, because the node between the guard gate's pMOS sits above VDD and the node between the
# two access devices below it, and both recover over microseconds.
HELD = 1e-9
SEQUENCE_MAX_STEP = 1e-9


@dataclass
class Window:
    pin: str
    edge: int
    before: dict
    after: dict
    start: float
    stop: float


@dataclass
class Figures:
    """What one walk measures: {(pin, edge): [F]}, {(pin, when, edge): [J]}, {state: [W]}."""

    capacitance: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)


def greatest(values, what):
    if not values:
        raise CharError(f"no {what} was measured")
    return max(values)


def role_pins(flop, role):
    """Pins that a step of the walk moves: every data pin together, or the clock."""
    return flop.data_pins if role == "data" else (flop.clock,)


def windows(flop, slew):
    """The walk's edges, each with the states around it and the span from its start to the next one."""
    state = flop.levels(0, 0, 0)
    found, half = [], deck.ramp(slew) / 2 + 10e-12
    for at, (role, level) in enumerate(WALK, 1):
        pins = role_pins(flop, role)
        if state[pins[0]] == level:
            raise CharError(f"walk: step {at} leaves {pins[0]} at {level}")
        after = state
        for pin in pins:
            after = flop.stores(after, pin, level)
        found.append(Window(pins[0], level, state, after, at * SPACING - half, (at + 1) * SPACING - half))
        state = after
    return found


def moved(flop, window):
    """{pin: its edge} of the pins that a window's edge moves."""
    pins = dict.fromkeys(flop.data_pins if window.pin in flop.data_pins else (window.pin,), window.edge)
    if window.pin == flop.clock:
        pins.update(dict.fromkeys(flop.followers, window.edge))
        pins.update(dict.fromkeys(flop.complements, 1 - window.edge))
    return pins


def level(flop, state, pin):
    if pin in flop.complements:
        return 1 - state[flop.clock]
    return state[flop.clock] if pin in flop.followers else state[pin]


def state_text(flop, state):
    return " & ".join(f"{'' if state[pin] else '!'}{pin}" for pin in (*flop.data_pins, flop.clock, *flop.output_pins))


def walk(corner, flop, netlist, slew, folder, name="walk"):
    """Figures of the walk at one input slew."""
    vdd, spans = corner.vdd, windows(flop, slew)
    edges = [(pin, (at + 1) * SPACING, slew) for at, span in enumerate(spans)
             for pin in moved(flop, span) if pin not in (*flop.followers, *flop.complements)]
    bench = deck.Bench("p", flop.levels(0, 0, 0), edges, 2e-15)
    supply, lines = bench.source(flop.power), []
    for at, span in enumerate(spans):
        lines += [deck.integral(f"w{at}_{flop.power}", f"i({supply})", span.start, span.stop),
                  deck.find(f"w{at}_i{flop.power}", f"i({supply})", span.stop)]
        lines += [deck.find(f"w{at}_{output}", f"v({bench.node(output)})", span.stop) for output in flop.output_pins]
        lines += [deck.find(f"w{at}_i{pin}", f"i({bench.source(pin)})", span.stop) for pin in flop.inputs]
        lines += [deck.integral(f"w{at}_{pin}", f"i({bench.source(pin)})", span.start, span.stop)
                  for pin in moved(flop, span)]
    text = deck.compose(corner, flop, netlist, [bench], lines, spans[-1].stop + 10e-12, tolerance=1e-15,
                        max_step=SEQUENCE_MAX_STEP)
    found = deck.run(text, folder, name, [line.split()[2] for line in lines])
    figures = Figures()
    for at, span in enumerate(spans):
        length = span.stop - span.start
        for output in flop.output_pins:
            volts = found[f"w{at}_{output}"]
            if abs(volts - span.after[output] * vdd) > SETTLED * vdd:
                raise CharError(f"{flop.name} at {corner.name}: {output} is {volts:.3g} V after step {at + 1} "
                                f"of the walk, not {span.after[output] * vdd:g} V; see {folder}/{name}.log")
        for pin, edge in moved(flop, span).items():
            charge = found[f"w{at}_{pin}"] - found[f"w{at}_i{pin}"] * length
            figures.capacitance.setdefault((pin, edge), []).append(abs(charge) / vdd)

        # A data edge of a column moves every data pin, which share its energy.
        if all(span.after[output] == span.before[output] for output in flop.output_pins):
            energy = -vdd * (found[f"w{at}_{flop.power}"] - found[f"w{at}_i{flop.power}"] * length)
            for pin, edge in moved(flop, span).items():
                when = "1"
                if pin in flop.data_pins:
                    when = f"{'' if span.before[flop.clock] else '!'}{flop.clock}"
                share = energy / len(moved(flop, span))
                figures.energy.setdefault((pin, when, edge), []).append(share)
        if flop.kind == "latch":
            continue
        sources = {flop.power: vdd, **{pin: level(flop, span.after, pin) * vdd for pin in flop.inputs}}
        power = -sum(volts * found[f"w{at}_i{pin}"] for pin, volts in sources.items())
        figures.leakage.setdefault(state_text(flop, span.after), []).append(power)
    if flop.kind == "latch":
        for state, power in held(corner, flop, netlist, [span.after for span in spans], folder,
                                 f"{name}_held").items():
            figures.leakage.setdefault(state, []).append(power)
    return figures


def held(corner, flop, netlist, states, folder, name="held"):
    """{state: W} of a latch in each state, every input held still from its operating point."""
    vdd, unique = corner.vdd, {}
    for state in states:
        unique.setdefault(state_text(flop, state), state)
    ports = deck.subckt_ports(netlist, flop.name)
    lines = [f"* {flop.name} leakage at {corner.name}, written by belas.char",
             spice.header(corner), f'.include "{netlist}"']
    measures = []
    for at, state in enumerate(unique.values()):
        bench = f"s{at}"
        lines += ["", f"x{bench} {' '.join(f'{bench}_{port.lower()}' for port in ports)} {flop.name}",
                  f"v{bench}_{flop.power.lower()} {bench}_{flop.power.lower()} 0 {vdd:g}",
                  f"v{bench}_{flop.ground.lower()} {bench}_{flop.ground.lower()} 0 0"]
        lines += [f"v{bench}_{pin.lower()} {bench}_{pin.lower()} 0 {level(flop, state, pin) * vdd:g}"
                  for pin in flop.inputs]
        lines += [f"c{bench}_load{flop.tag(output)} {bench}_{output.lower()} 0 2e-15"
                  for output in flop.output_pins]
        lines += [f".ic v(x{bench}.{node})={value * vdd:g}"
                  for node, value in flop.node_levels(state[flop.output]).items()]
        measures += [deck.find(f"{bench}_i{pin}", f"i(v{bench}_{pin.lower()})", HELD)
                     for pin in (flop.power, *flop.inputs)]
        measures += [deck.find(f"{bench}_{output}", f"v({bench}_{output.lower()})", HELD)
                     for output in flop.output_pins]
    lines += ["", f".option {deck.OPTIONS} abstol=1e-15",
              f".tran {deck.TIME_STEP:g} {2 * HELD:g} 0 {deck.MAX_STEP:g}", *measures, ".end", ""]
    found = deck.Found(spice.run("\n".join(lines), folder, expected=[line.split()[2] for line in measures],
                                      name=name))
    powers = {}
    for at, (text, state) in enumerate(unique.items()):
        bench = f"s{at}"
        for output in flop.output_pins:
            volts = found[f"{bench}_{output}"]
            if abs(volts - state[output] * vdd) > SETTLED * vdd:
                raise CharError(f"{flop.name} at {corner.name}: {output} is {volts:.3g} V while held in "
                                f"{text}, not {state[output] * vdd:g} V; see {folder}/{name}.log")
        sources = {flop.power: vdd, **{pin: level(flop, state, pin) * vdd for pin in flop.inputs}}
        powers[text] = -sum(volts * found[f"{bench}_i{pin}"] for pin, volts in sources.items())
    return powers
