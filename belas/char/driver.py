"""Clock driver and feed-through runs"""

from dataclasses import dataclass, field

from belas.char import deck
from belas.char.deck import STEP, SETTLED, CharError
from belas.char.measure import EDGES, Point
from belas.char.pins import SPACING

# Each level of CK is held long enough for leakage to settle before the next edge.
RISE, FALL, END = SPACING, 2 * SPACING, 3 * SPACING


@dataclass
class Figures:
    """What one driver run measures: {(output, edge): Point}, {(pin, edge): F}, {state: W}."""

    points: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)


def state_text(driver, level):
    return f"{'' if level else '!'}{driver.input}"


def function_text(driver, follows):
    return driver.input if follows else f"!{driver.input}"


def run(corner, driver, netlist, slew, load, folder, name="driver"):
    """Figures of one CK rise and fall at a slew, with load on every output."""
    vdd, half = corner.vdd, deck.ramp(slew) / 2 + 10e-12
    bench = deck.Bench("k", {})
    supply, source = bench.source(driver.power), bench.source(driver.input)

    # windows from each edge's start to the next one's, and the level that CK holds in each
    windows = [(1, RISE - half, FALL - half), (0, FALL - half, END)]
    lines = [deck.find("held", f"i({supply})", RISE - half)]
    lines += [deck.find(f"start_{pin.lower()}", f"v({bench.node(pin)})", RISE - half) for pin in driver.output_pins]
    crossings = []
    for edge, start, stop in windows:
        label = EDGES[edge]
        lines += [deck.integral(f"{label}_charge", f"i({supply})", start, stop),
                  deck.find(f"{label}_standing", f"i({supply})", stop),
                  deck.integral(f"{label}_input", f"i({source})", start, stop),
                  deck.find(f"{label}_input_standing", f"i({source})", stop)]
        for pin, follows in driver.outputs:
            node, moved, tag = bench.node(pin), edge if follows else 1 - edge, f"{label}_{pin.lower()}"
            lines.append(deck.find(f"{tag}_final", f"v({node})", stop))
            crossings += [deck.cross(f"{tag}_mid", node, deck.MIDDLE, moved, vdd, start),
                          deck.cross(f"{tag}_lower", node, deck.LOWER, moved, vdd, start),
                          deck.cross(f"{tag}_upper", node, deck.UPPER, moved, vdd, start)]
    waveforms = {driver.input: (0, [(RISE, slew), (FALL, slew)])}
    loads = dict.fromkeys(driver.output_pins, load)
    text = deck.compose_plain(corner, driver, netlist, bench, waveforms, loads, lines + crossings, END)
    found = deck.run(text, folder, name, [line.split()[2] for line in lines])
    where = f"CK slew {slew * 1e9:g} ns, load {load * 1e12:g} pF; see {folder}/{name}.log"

    # Each output must sit at its function's level before the first edge and after each one.
    for pin, follows in driver.outputs:
        checks = [(f"start_{pin.lower()}", 0)]
        checks += [(f"{EDGES[edge]}_{pin.lower()}_final", edge) for edge, _, _ in windows]
        for measure, level in checks:
            wanted = level if follows else 1 - level
            if abs(found[measure] - wanted * vdd) > SETTLED * vdd:
                raise CharError(f"{driver.name} at {corner.name}: {pin} is {found[measure]:.3g} V with "
                                f"{state_text(driver, level)}, not {wanted * vdd:g} V as its function "
                                f"{function_text(driver, follows)} gives ({where})")

    figures = Figures()
    for edge, start, stop in windows:
        label, length = EDGES[edge], stop - start
        for pin, follows in driver.outputs:
            tag = f"{label}_{pin.lower()}"
            missing = [measure for measure in ("mid", "lower", "upper") if f"{tag}_{measure}" not in found]
            if missing:
                raise CharError(f"{driver.name} at {corner.name}: {pin} never crosses its "
                                f"{', '.join(missing)} threshold after CK's {label} ({where})")

        # One output rises at every edge, so one load's C*VDD^2 comes out, and the rest is shared.
        energy = -vdd * (found[f"{label}_charge"] - found[f"{label}_standing"] * length) - load * vdd ** 2
        time = RISE if edge else FALL
        for pin, follows in driver.outputs:
            tag, moved = f"{label}_{pin.lower()}", edge if follows else 1 - edge
            figures.points[pin, moved] = Point(found[f"{tag}_mid"] - time,
                                               abs(found[f"{tag}_upper"] - found[f"{tag}_lower"]) / deck.DERATE,
                                               energy / len(driver.outputs), "")
        charge = found[f"{label}_input"] - found[f"{label}_input_standing"] * length
        figures.capacitance[driver.input, edge] = abs(charge) / vdd
        figures.leakage.setdefault(state_text(driver, edge), []).append(
            -vdd * (found[f"{label}_standing"] + edge * found[f"{label}_input_standing"]))
    figures.leakage[state_text(driver, 0)].append(-vdd * found["held"])
    return figures


def feedthrough(corner, cell, netlist, slew, folder, name="through"):
    """{(pin, edge): F} of the pins that only pass through a physical cell, each moved on its own."""
    vdd, half = corner.vdd, deck.ramp(slew) / 2 + 10e-12
    bench = deck.Bench("f", {})
    waveforms, lines, windows = {}, [], []
    for at, pin in enumerate(cell.through):
        rise, fall = (2 * at + 1) * STEP, (2 * at + 2) * STEP
        waveforms[pin] = (0, [(rise, slew), (fall, slew)])
        for edge, time in ((1, rise), (0, fall)):
            start, stop, tag = time - half, time + STEP - half, f"{pin.lower()}_{EDGES[edge]}"
            lines += [deck.integral(f"{tag}_charge", f"i({bench.source(pin)})", start, stop),
                      deck.find(f"{tag}_standing", f"i({bench.source(pin)})", stop)]
            windows.append((pin, edge, stop - start))
    end = (2 * len(cell.through) + 1) * STEP
    text = deck.compose_plain(corner, cell, netlist, bench, waveforms, {}, lines, end)
    found = deck.run(text, folder, name, [line.split()[2] for line in lines])
    return {(pin, edge): abs(found[f"{pin.lower()}_{EDGES[edge]}_charge"]
                             - found[f"{pin.lower()}_{EDGES[edge]}_standing"] * length) / vdd
            for pin, edge, length in windows}
