"""Liberty writer"""

import textwrap
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from belas import ROOT
from belas import liberty as reader
from belas.char import deck, pins, search
from belas.char.deck import CharError
from belas.char.measure import EDGES

NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9
UNITS = {NS: "ns", PF: "pF"}
REGISTERS = ("storage", "column")


@dataclass
class Grid:
    """Table axes of a cell; name sets its templates apart, and pin capacitance is taken at pin_slew."""

    slews: tuple
    loads: tuple
    constraint_slews: tuple
    steps: int = search.STEPS
    tolerance: float = search.TOLERANCE
    name: str = ""
    pin_slew: float = None

    @property
    def capacitance_slew(self):
        return self.slews[1] if self.pin_slew is None else self.pin_slew

    def template(self, kind, axes):
        prefix = f"{self.name}_" if self.name else ""
        return f"{prefix}{kind}_{'x'.join(str(len(values)) for values, _ in axes)}"

    def axes(self):
        """{role: axes} of the tables; a driver has no constraint or input energy."""
        slew, load, constraint = (self.slews, NS), (self.loads, PF), (self.constraint_slews, NS)
        return {"delay": (slew, load), "constraint": (constraint, constraint), "energy": (slew, load),
                "input energy": (slew,)}


@dataclass
class Characterised:
    """Figures of one cell at one corner, in seconds, farads, joules and watts."""

    flop: object
    area: float
    netlist: Path = None
    delay: dict = field(default_factory=dict)         # (edge, slew, load): measure.Point
    transparent: dict = field(default_factory=dict)   # (edge, data slew, load): Point of an open latch
    constraint: dict = field(default_factory=dict)    # (kind, edge, data slew, clock slew): s
    energy: dict = field(default_factory=dict)        # (pin, when, edge, slew): J
    capacitance: dict = field(default_factory=dict)   # (pin, edge): F
    leakage: dict = field(default_factory=dict)       # state: W


def numbers(values, scale, digits):
    return ", ".join(f"{value / scale:.{digits}f}" for value in values)


def index(at, values, scale):
    return f'index_{at} ("{numbers(values, scale, 6 if scale == PF else 4)}");'


def table(kind, template, axes, lookup, scale, digits, what):
    """Lines of one table group; lookup(point) gives the figure at each point of the axes."""
    lines = [f"{kind} ({template}) {{"]
    lines += [f"  {index(at, values, axis_scale)}" for at, (values, axis_scale) in enumerate(axes, 1)]
    rows = [[value] for value in axes[0][0]] if len(axes) == 1 else \
        [[first, second] for first in axes[0][0] for second in axes[1][0]]
    figures = []
    for point in rows:
        figure = lookup(*point)
        if figure is None:
            where = ", ".join(f"{value / scale:g} {UNITS[scale]}" for value, (_, scale) in zip(point, axes))
            raise CharError(f"liberty: {what} has no {kind} at {where}")
        figures.append(figure)
    width = len(axes[-1][0]) if len(axes) > 1 else len(figures)
    lines.append("  values ( \\")
    starts = range(0, len(figures), width)
    for start in starts:
        ending = " );" if start == starts[-1] else ", \\"
        lines.append(f'    "{numbers(figures[start:start + width], scale, digits)}"{ending}')
    lines.append("}")
    return lines


def nested(lines, depth=1):
    return ["  " * depth + line if line else "" for line in lines]


def percent(fraction):
    return f"{fraction * 100:g} %"


def pins_text(pins):
    return pins[0] if len(pins) == 1 else f"{pins[0]} to {pins[-1]}"


ROLES = {"data": lambda flop: pins_text(flop.data_pins), "output": lambda flop: pins_text(flop.output_pins),
         "clock": lambda flop: flop.clock, "power": lambda flop: flop.power}


def named(results, role):
    """The pin of a role in every cell, one name where all agree."""
    return " or ".join(dict.fromkeys(ROLES[role](result.flop) for result in results))


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def values_text(values, scale):
    return ", ".join(f"{value / scale:g}" for value in values)


def grid_of(grids, cell):
    """The grid of a cell: grids is one grid for every cell or {kind: grid}."""
    return grids if isinstance(grids, Grid) else grids[cell.kind]


def grouped(results, grids):
    """[(grid, results)] in the order that the grids are first met."""
    found = {}
    for result in results:
        grid = grid_of(grids, result.flop)
        found.setdefault(id(grid), (grid, []))[1].append(result)
    return list(found.values())


def register_paragraphs(results, grids, alone):
    """Grid, search and walk paragraphs of the flip-flops and columns."""
    groups = grouped(results, grids)
    data, clock, output = (named(results, role) for role in ("data", "clock", "output"))
    grid_text = ""
    for grid, members in groups:
        title = "CI grid"
        if not alone or len(groups) > 1:
            title += f" of {listed(member.flop.name for member in members)}"
        grid_text += (f"{title}: delay, slew and energy of {named(members, 'output')} at {named(members, 'clock')} "
                      f"slews {values_text(grid.slews, NS)} ns and loads {values_text(grid.loads, PF)} pF. Setup and "
                      f"hold at {named(members, 'data')} and {named(members, 'clock')} slews "
                      f"{values_text(grid.constraint_slews, NS)} ns, each a bisection of {grid.steps} steps to "
                      f"{grid.tolerance * 1e12:g} ps. ")
    grid_text += (f"Every run first clocks its start state in with one {clock} pulse. Each delay is that of the "
                  f"slower of two ways into the state before the measured edge ({data} set while {clock} is low, "
                  "or while it is high before it falls).")
    columns = [result.flop.name for result in results if result.flop.kind == "column"]
    if columns:
        grid_text += (f" {listed(columns)} {'is' if len(columns) == 1 else 'are'} measured on every bit at once. "
                      "Each run drives every data pin and loads every output alike, and the setup and hold of all "
                      "bits are searched side by side, each bit at a data offset of its own.")
    search_text = (
        f"Setup and hold are the offsets at which Clk-Q has grown by {percent(search.PUSH_OUT)} over its "
        f"unstressed value, at the lightest load of the delay table. For hold, {output} must also settle "
        f"within {percent(deck.SETTLED)} of its rail with no glitch beyond {percent(deck.SETTLED)} of the rail. "
        f"Where both ends of a bracket agree, the bracket moves by its own width, at most {search.MOVES} times. "
        "Each figure is the passing end of the last bracket.")
    slews = {}
    for result in results:
        slews.setdefault(grid_of(grids, result.flop).capacitance_slew, []).append(result.flop.name)
    first, *others = slews.items()
    slew_text = f"{first[0] / NS:g} ns slew"
    if others:
        slew_text += " (" + ", ".join(f"{slew / NS:g} ns for {listed(names)}" for slew, names in others) + ")"
    walk_text = (
        f"Pin capacitance is charge over swing at {slew_text}, the greatest over the states "
        "of the walk for each edge, and capacitance is the greater of the two. Leakage is in nW, from all "
        f"sources {pins.SPACING / NS:g} ns after each state of {data}, {clock} and {output} is set, and "
        "cell_leakage_power is the mean of the states.")
    return [grid_text, search_text, walk_text]


def latch_paragraph(results, grids):
    """Spines, grid, searches and walk of the latches."""
    text = ""
    for result in results:
        flop, grid = result.flop, grid_of(grids, result.flop)
        clock, data, output = flop.clock, flop.data, flop.output
        for pins_driven, how in ((flop.followers, f"with {clock}'s own ramp"),
                                 (flop.complements, f"as the ideal complement of {clock}")):
            if pins_driven:
                text += f"{listed(pins_driven)} of {flop.name} {'is' if len(pins_driven) == 1 else 'are'} driven {how}. "
        text += (
            f"{flop.name} is a latch, open while {clock} is high. Every run starts from an .ic on its storage nodes "
            f"({listed(flop.nodes)}), which alternate between the stored level and its inverse in that order. "
            f"CI grid of {flop.name}: delay, slew and energy of {output} at {clock} slews "
            f"{values_text(grid.slews, NS)} ns, and of {output} following {data} while {clock} is high at {data} "
            f"slews {values_text(grid.slews, NS)} ns, at loads {values_text(grid.loads, PF)} pF. Setup and hold of "
            f"{data} are taken against the falling {clock} edge that closes the latch, at {data} and {clock} slews "
            f"{values_text(grid.constraint_slews, NS)} ns, each a bisection of {grid.steps} steps to "
            f"{grid.tolerance * 1e12:g} ps. Setup is the offset at which {data}-{output}, timed from the {data} "
            f"edge, has grown by {percent(search.PUSH_OUT)} over its value with {data} moved "
            f"{search.UNSTRESSED / NS:g} ns before the closing edge, at the lightest load of the delay table. "
            f"{output} does not switch at the closing edge, so hold is the offset after it from which {output} "
            f"keeps its level, ending within {percent(deck.SETTLED)} of its rail with no glitch beyond "
            f"{percent(deck.SETTLED)} of the rail. Pin capacitance is charge over swing at "
            f"{grid.capacitance_slew / NS:g} ns slew, and leakage is read in each state of a walk through the "
            f"states of {data}, {clock} and {output}. ")
    return text.strip()


def energy_paragraph(results):
    registers = [result for result in results if result.flop.kind in REGISTERS]
    latches = [result for result in results if result.flop.kind == "latch"]
    drivers = [result.flop for result in results if result.flop.kind == "driver"]
    pairs = [result for result in registers if result.flop.complement]
    powered = registers + latches + [result for result in results if result.flop.kind == "driver"]
    text = f"Energy is in pJ, drawn from {named(powered, 'power')} less leakage."
    if registers or latches:
        output = named(registers + latches, "output")
        text += (f" On a rising {output} the load's C*VDD^2 is taken out. Input energy is for edges that leave "
                 f"{output} alone, the greatest over the states of the walk.")
    if pairs:
        text += " A clock edge's input energy is split evenly between the clock and its complement."
    for result in latches:
        clocks = (result.flop.clock, *result.flop.followers, *result.flop.complements)
        if len(clocks) > 1:
            text += (f" A {result.flop.clock} edge of {result.flop.name} moves {listed(clocks)}, which share its "
                     "input energy evenly.")
    columns = [result.flop for result in registers if result.flop.kind == "column"]
    if columns:
        clocks = listed(dict.fromkeys(column.clock for column in columns))
        text += (f" The energy of a column's output is that of the whole column at a {clocks} edge that switches "
                 f"that bit alone: the rising {clocks} edge that leaves every output alone, plus an even share of "
                 f"the rest of the energy of a {clocks} edge that switches every bit alike, less the C*VDD^2 of "
                 "every rising output's load. A tool that adds the energies of the outputs switched by one edge "
                 "therefore counts the column's clock driver once for each. A column's data pins move together "
                 "in the walk and share the energy of each of their edges.")
    for clock_driver in drivers:
        text += (f" An edge of {clock_driver.input} at {clock_driver.name} switches "
                 f"{listed(clock_driver.output_pins)}, which share "
                 "its energy evenly once the C*VDD^2 of the rising output's load is taken out.")
    return text


def driver_paragraph(results, grids):
    text = ""
    for result in results:
        cell, grid = result.flop, grid_of(grids, result.flop)
        text += (f"CI grid of {cell.name}: delay, slew and energy of {listed(cell.output_pins)} at {cell.input} "
                 f"slews {values_text(grid.slews, NS)} ns and loads {values_text(grid.loads, PF)} pF, with the same "
                 f"load on every output in each run. Its {cell.input} capacitance is charge over swing at "
                 f"{grid.capacitance_slew / NS:g} ns, the greatest over the loads, and its leakage is read "
                 f"{pins.SPACING / NS:g} ns after each edge of {cell.input}. ")
    return text.strip()


def physical_paragraph(results):
    names = [result.flop.name for result in results]
    text = (f"{listed(names)} {'has' if len(names) == 1 else 'have'} no logic and "
            f"{'is' if len(names) == 1 else 'are'} marked dont_touch and dont_use.")
    for result in results:
        if result.flop.through:
            text += (f" The pins {listed(result.flop.through)} of {result.flop.name} only pass through, and their "
                     "capacitance is charge over swing with each pin moved on its own.")
    return text


def header(corner, results, grids):
    cells = ", ".join(result.flop.name for result in results)
    netlists = ", ".join(shown(result.netlist) for result in results if result.netlist)
    kinds = {kind: [result for result in results if result.flop.kind in kinds_of]
             for kind, kinds_of in (("register", REGISTERS), ("latch", ("latch",)), ("driver", ("driver",)),
                                    ("physical", ("tap", "endcap")))}
    pairs = list(dict.fromkeys((result.flop.complement, result.flop.clock) for result in kinds["register"]
                               if result.flop.complement))
    complements = " and ".join(f"{complement} of {clock_pin}" for complement, clock_pin in pairs)
    ramps = (f"Every input is driven by a straight ramp, so a table slew s is a 0 to 100 % ramp of "
             f"s / {(deck.UPPER - deck.LOWER) / deck.DERATE:g}.")
    if pairs:
        ramps += (f" The complement pin ({complements}) is driven as the ideal complement, on the same ramp and "
                  f"with the same {percent(deck.MIDDLE)} point.")
    source = f"from its own ngspice runs on {netlists}" if netlists else "without ngspice runs"
    paragraphs = [
        f"belas_{corner.name}: Liberty of {cells} at {corner.name} ({corner.process}, {corner.vdd:g} V, "
        f"{corner.temp:g} C). Generated by belas.char {source}. Do not edit; run make char.",
        f"Delays are taken at {percent(deck.MIDDLE)} of the input and of the output swing, and slews from "
        f"{percent(deck.LOWER)} to {percent(deck.UPPER)} of the swing, for rise and fall alike, with "
        f"slew_derate_from_library {deck.DERATE:g}. {ramps}",
    ]
    alone = not kinds["driver"]
    if kinds["register"]:
        paragraphs += register_paragraphs(kinds["register"], grids, alone)
    if kinds["latch"]:
        paragraphs.append(latch_paragraph(kinds["latch"], grids))
    if kinds["driver"]:
        paragraphs.append(driver_paragraph(kinds["driver"], grids))
    if kinds["register"] or kinds["latch"] or kinds["driver"]:
        paragraphs.append(energy_paragraph(results))
    if kinds["physical"]:
        paragraphs.append(physical_paragraph(kinds["physical"]))
    lines = ["/*"]
    for at, paragraph in enumerate(paragraphs):
        lines += [" *"] * bool(at) + [f" * {line}" for line in textwrap.wrap(paragraph, 96)]
    return lines + [" */"]


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# template kind, variables and axes of each table role
TEMPLATES = {
    "delay": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
    "constraint": ("lu_table_template", ("constrained_pin_transition", "related_pin_transition")),
    "energy": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
    "input energy": ("power_lut_template", ("input_transition_time",)),
}
ROLES_OF = {"storage": tuple(TEMPLATES), "column": tuple(TEMPLATES), "latch": tuple(TEMPLATES),
            "driver": ("delay", "energy")}


def template_name(grid, role):
    return grid.template("energy" if role == "input energy" else role, grid.axes()[role])


def templates(results, grids):
    """Lines of the table templates of every cell, each name once."""
    found, lines = {}, []
    for result in results:
        grid = grid_of(grids, result.flop)
        for role in ROLES_OF.get(result.flop.kind, ()):
            kind, variables = TEMPLATES[role]
            axes = grid.axes()[role]
            name = template_name(grid, role)
            text = [f"{kind} ({name}) {{"]
            text += [f"  variable_{at} : {variable};" for at, variable in enumerate(variables, 1)]
            text += [f"  {index(at, values, scale)}" for at, (values, scale) in enumerate(axes, 1)]
            text += ["}", ""]
            if name in found and found[name] != text:
                raise CharError(f"liberty: two grids give template {name} different axes")
            if name not in found:
                found[name] = text
                lines += text
    return lines


def library(corner, results, grids):
    """Text of the library of one corner; grids is one grid for every cell or {kind: grid}."""
    name = f"belas_{corner.name}"
    lines = header(corner, results, grids) + [f"library ({name}) {{"]
    supplies = dict.fromkeys(pin for result in results for pin in (result.flop.power,) if pin)
    grounds = dict.fromkeys(result.flop.ground for result in results)
    body = [
        "delay_model : table_lookup;",
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1uA";',
        'pulling_resistance_unit : "1kohm";',
        'leakage_power_unit : "1nW";',
        "capacitive_load_unit (1, pf);",
        "",
    ]
    for edge in reversed(EDGES):
        body += [f"input_threshold_pct_{edge} : {deck.MIDDLE * 100:g};",
                 f"output_threshold_pct_{edge} : {deck.MIDDLE * 100:g};",
                 f"slew_lower_threshold_pct_{edge} : {deck.LOWER * 100:g};",
                 f"slew_upper_threshold_pct_{edge} : {deck.UPPER * 100:g};"]
    body += [
        f"slew_derate_from_library : {deck.DERATE:g};",
        "",
        "nom_process : 1;",
        f"nom_voltage : {corner.vdd:g};",
        f"nom_temperature : {corner.temp:g};",
        *[f"voltage_map ({supply}, {corner.vdd:g});" for supply in supplies],
        *[f"voltage_map ({ground}, 0);" for ground in grounds],
        f"operating_conditions ({corner.name}) {{",
        f'  process_corner : "{corner.process}";',
        "  process : 1;",
        f"  voltage : {corner.vdd:g};",
        f"  temperature : {corner.temp:g};",
        "}",
        f"default_operating_conditions : {corner.name};",
        "",
    ]
    body += templates(results, grids)
    for result in results:
        body += cell(result, grid_of(grids, result.flop))
    lines += nested(body) + ["}", ""]
    return "\n".join(lines)


def cell(result, grid):
    """Lines of one cell group."""
    writers = {"storage": register, "column": register, "latch": latch, "driver": driver, "tap": physical,
               "endcap": physical}
    return writers[result.flop.kind](result, grid)


def leakage(result):
    flop = result.flop
    if not result.leakage:
        raise CharError(f"liberty: {flop.name} has no leakage")
    lines = [f"  cell_leakage_power : {sum(result.leakage.values()) / len(result.leakage) / NW:.5f};"]
    for state, watts in sorted(result.leakage.items()):
        lines += [f'  leakage_power () {{ when : "{state}"; value : {watts / NW:.5f}; }}']
    return lines


def supplies(cell):
    lines = [f"  pg_pin ({cell.power}) {{ pg_type : primary_power; voltage_name : {cell.power}; }}"] * bool(cell.power)
    return lines + [f"  pg_pin ({cell.ground}) {{ pg_type : primary_ground; voltage_name : {cell.ground}; }}"]


def capacitance(result, pin):
    rise, fall = (result.capacitance.get((pin, edge)) for edge in (1, 0))
    if rise is None or fall is None:
        raise CharError(f"liberty: {result.flop.name} has no capacitance of {pin}")
    return [f"capacitance : {max(rise, fall) / PF:.6f};", f"rise_capacitance : {rise / PF:.6f};",
            f"fall_capacitance : {fall / PF:.6f};"]


def related(cell):
    return [f"related_power_pin : {cell.power};"] * bool(cell.power) + [f"related_ground_pin : {cell.ground};"]


def delay_tables(result, grid, key, what, points=None):
    """cell and transition tables of both output edges; key(edge, slew, load) finds their Point in points,
    which are the clock arcs' unless given."""
    points = result.delay if points is None else points
    axes = grid.axes()["delay"]
    lines = []
    for edge in (1, 0):
        for kind, attribute in ((f"cell_{EDGES[edge]}", "delay"), (f"{EDGES[edge]}_transition", "transition")):
            lines += nested(table(kind, template_name(grid, "delay"), axes,
                                  lambda slew, load, edge=edge, attribute=attribute:
                                  figure(points, key(edge, slew, load), attribute),
                                  NS, 5, what))
    return lines


def energy_tables(result, grid, key, what, energy=None, points=None):
    """rise_power and fall_power tables; energy(edge, slew, load) replaces the Point's own energy where given."""
    points = result.delay if points is None else points
    energy = energy or (lambda edge, slew, load: figure(points, key(edge, slew, load), "energy"))
    lines = []
    for edge in (1, 0):
        lines += nested(table(f"{EDGES[edge]}_power", template_name(grid, "energy"), grid.axes()["energy"],
                              lambda slew, load, edge=edge: energy(edge, slew, load), PJ, 7, what))
    return lines


def one_bit_energy(result, output, edge, slew, load):
    """Energy of a column at a clock edge that switches one bit, from the edge that switches all of them
    and the clock edge that switches none: the idle edge plus an even share of the rest."""
    flop = result.flop
    switched = figure(result.delay, (output, edge, slew, load), "energy")
    idle = result.energy.get((flop.clock, "1", 1, slew))
    if switched is None or idle is None:
        return None
    return idle + (switched - idle) / len(flop.bits)


def state_names(flop, at):
    """Names of a bit's state and its inverse; a one-bit cell's carry no number."""
    number = "" if len(flop.bits) == 1 else str(at)
    return f"IQ{number}", f"IQN{number}"


def input_energy(result, grid, pin):
    """internal_power groups of an input pin, one for each state in which its edges were measured."""
    flop = result.flop
    whens = sorted({when for (owner, when, _, _) in result.energy if owner == pin})
    if not whens:
        raise CharError(f"liberty: {flop.name} has no energy of {pin}")
    body = []
    for when in whens:
        body += ["internal_power () {"]
        body += [f'  when : "{when}";'] * (when != "1")
        body += [f"  related_pg_pin : {flop.power};"]
        for edge in (1, 0):
            body += nested(table(f"{EDGES[edge]}_power", template_name(grid, "input energy"),
                                 grid.axes()["input energy"],
                                 lambda slew, when=when, edge=edge: result.energy.get((pin, when, edge, slew)),
                                 PJ, 7, f"the energy of {flop.name}/{pin}"))
        body.append("}")
    return body


def register(result, grid):
    """Lines of a flip-flop or a column, with one ff group for each bit."""
    flop = result.flop
    constraint_axis = grid.axes()["constraint"]

    # A column's figures are keyed by pin, a flip-flop's by their conditions alone.
    def keyed(pin, *key):
        return key if flop.kind == "storage" else (pin, *key)

    lines = [f"cell ({flop.name}) {{", f"  area : {result.area:g};", *leakage(result), *supplies(flop)]
    for at, (data, _) in enumerate(flop.bits):
        state, inverse = state_names(flop, at)
        lines.append(f'  ff ({state}, {inverse}) {{ clocked_on : "{flop.clock}"; next_state : "{data}"; }}')

    # inputs
    for pin in flop.inputs:
        body = ["direction : input;"]
        body += ["clock : true;"] * (pin == flop.clock)
        body += related(flop) + capacitance(result, pin)
        if pin in flop.data_pins:
            for kind in ("setup", "hold"):
                body += ["timing () {", f'  related_pin : "{flop.clock}";', f"  timing_type : {kind}_rising;"]
                for edge in (1, 0):
                    body += nested(table(f"{EDGES[edge]}_constraint", template_name(grid, "constraint"),
                                         constraint_axis,
                                         lambda data, clock, kind=kind, edge=edge:
                                         result.constraint.get(keyed(pin, kind, edge, data, clock)),
                                         NS, 5, f"the {kind} of {flop.name}/{pin}"))
                body.append("}")
        body += input_energy(result, grid, pin)
        lines += [f"  pin ({pin}) {{", *nested(body, 2), "  }"]

    # outputs
    for at, (_, output) in enumerate(flop.bits):
        body = ["direction : output;", f'function : "{state_names(flop, at)[0]}";', *related(flop),
                f"max_capacitance : {grid.loads[-1] / PF:.6f};",
                "timing () {", f'  related_pin : "{flop.clock}";', "  timing_type : rising_edge;",
                "  timing_sense : non_unate;"]
        body += delay_tables(result, grid, lambda *key, output=output: keyed(output, *key), f"{flop.name}/{output}")
        body += ["}", "internal_power () {", f'  related_pin : "{flop.clock}";', f"  related_pg_pin : {flop.power};"]
        energy = None
        if flop.kind == "column":
            energy = partial(one_bit_energy, result, output)
        body += energy_tables(result, grid, lambda *key, output=output: keyed(output, *key),
                              f"the energy of {flop.name}/{output}", energy)
        body.append("}")
        lines += [f"  pin ({output}) {{", *nested(body, 2), "  }"]
    return lines + ["}", ""]


def latch(result, grid):
    """Lines of a latch that is open while its clock is high, after the kit's own sg13g2_dlhq_1."""
    flop = result.flop
    clock, data, output = flop.clock, flop.data, flop.output
    lines = [f"cell ({flop.name}) {{", f"  area : {result.area:g};", *leakage(result), *supplies(flop),
             f'  latch (IQ, IQN) {{ enable : "{clock}"; data_in : "{data}"; }}']

    # inputs, with setup and hold against the closing edge
    for pin in flop.inputs:
        body = ["direction : input;"]
        body += ["clock : true;"] * (pin == clock)
        body += related(flop) + capacitance(result, pin)
        if pin == data:
            for kind in ("setup", "hold"):
                body += ["timing () {", f'  related_pin : "{clock}";', f"  timing_type : {kind}_falling;"]
                for edge in (1, 0):
                    body += nested(table(f"{EDGES[edge]}_constraint", template_name(grid, "constraint"),
                                         grid.axes()["constraint"],
                                         lambda data_slew, clock_slew, kind=kind, edge=edge:
                                         result.constraint.get((kind, edge, data_slew, clock_slew)),
                                         NS, 5, f"the {kind} of {flop.name}/{pin}"))
                body.append("}")
        body += input_energy(result, grid, pin)
        lines += [f"  pin ({pin}) {{", *nested(body, 2), "  }"]

    # output, through the open latch and from the opening edge
    body = ["direction : output;", 'function : "IQ";', *related(flop), f"max_capacitance : {grid.loads[-1] / PF:.6f};"]
    arcs = ((data, "positive_unate", "combinational", result.transparent),
            (clock, "non_unate", "rising_edge", result.delay))
    for related_pin, sense, kind, points in arcs:
        body += ["timing () {", f'  related_pin : "{related_pin}";', f"  timing_sense : {sense};",
                 f"  timing_type : {kind};"]
        body += delay_tables(result, grid, lambda *key: key, f"{flop.name}/{output} from {related_pin}", points)
        body.append("}")
    for related_pin, _, _, points in arcs:
        body += ["internal_power () {", f'  related_pin : "{related_pin}";', f"  related_pg_pin : {flop.power};"]
        body += energy_tables(result, grid, lambda *key: key, f"the energy of {flop.name}/{output} from {related_pin}",
                              points=points)
        body.append("}")
    lines += [f"  pin ({output}) {{", *nested(body, 2), "  }"]
    return lines + ["}", ""]


def driver(result, grid):
    """Lines of a clock driver: one input and outputs that follow it or its inverse."""
    cell = result.flop
    lines = [f"cell ({cell.name}) {{", f"  area : {result.area:g};", *leakage(result), *supplies(cell)]
    body = ["direction : input;", *related(cell), *capacitance(result, cell.input)]
    lines += [f"  pin ({cell.input}) {{", *nested(body, 2), "  }"]
    for pin, follows in cell.outputs:
        function, sense = (cell.input, "positive_unate") if follows else (f"!{cell.input}", "negative_unate")
        body = ["direction : output;", f'function : "{function}";', *related(cell),
                f"max_capacitance : {grid.loads[-1] / PF:.6f};",
                "timing () {", f'  related_pin : "{cell.input}";', f"  timing_sense : {sense};",
                "  timing_type : combinational;"]
        body += delay_tables(result, grid, lambda *key, pin=pin: (pin, *key), f"{cell.name}/{pin}")
        body += ["}", "internal_power () {", f'  related_pin : "{cell.input}";', f"  related_pg_pin : {cell.power};"]
        body += energy_tables(result, grid, lambda *key, pin=pin: (pin, *key), f"the energy of {cell.name}/{pin}")
        body.append("}")
        lines += [f"  pin ({pin}) {{", *nested(body, 2), "  }"]
    return lines + ["}", ""]


def physical(result, grid):
    """Lines of an end-cap or tap, in the manner of the kit's filler cells, with its feed-through pins."""
    cell = result.flop
    lines = [f"cell ({cell.name}) {{", f"  area : {result.area:g};", "  cell_leakage_power : 0;",
             "  dont_touch : true;", "  dont_use : true;", *supplies(cell)]
    for pin in cell.through:
        body = ["direction : input;", *related(cell), *capacitance(result, pin)]
        lines += [f"  pin ({pin}) {{", *nested(body, 2), "  }"]
    return lines + ["}", ""]


def figure(points, key, attribute):
    point = points.get(key)
    return None if point is None else getattr(point, attribute)


def write(path, corner, results, grids):
    text = library(corner, results, grids)
    try:
        parsed = reader.parse(text)
    except reader.LibertyError as error:
        raise CharError(f"liberty: the text written for {path} does not read back: {error}") from None
    if parsed.kind != "library" or len(parsed.children("cell")) != len(results):
        raise CharError(f"liberty: the text written for {path} does not read back")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
