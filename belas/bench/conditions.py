"""Bench conditions check"""

import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT, cell, spice
from belas.bench import cells

SPEC = ROOT / "spec" / "belas.md"
CELLS = ROOT / "cells"

# table of the specification and the wording of its two rows
SECTION = "Bench conditions"
LOAD_ROW = "load"
RAMP_ROW = "data and clock"
LOAD_TEXT = re.compile(r"\bQ drives (\d+) (\w+)")
RAMP_TEXT = re.compile(r"\bramps of (\d+(?:\.\d+)?) (ps|ns) from 0 to 100 %")

# A current source of this name is a particle strike, not a load.
STRIKE = "istrike"

# A voltage source of this name is a false pulse on one clock copy, in series with that copy's clock
# source. Its edges are those of a struck spine, not the bench's ramps.
GLITCH = "vglitch"
CLOCK_COPY = re.compile(r"clkb?\d*")

# output of a flip-flop, or of one bit of a column, and the clock pins that a buffer may drive
Q_PORT = re.compile(r"q\d*")
CLOCK_PORT = re.compile(r"clk|ck")

# Compare times to 1 fs and levels to a millionth of the supply.
TIME_TOLERANCE = 1e-15
LEVEL_TOLERANCE = 1e-6

GROUND = ("0", "gnd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
TOKEN = re.compile(r"[^\s{}']*(?:\{[^{}]*\}|'[^']*')[^\s{}']*|[^\s{}']+")
FUNCTIONS = {"min": min, "max": max, "abs": abs, "sqrt": math.sqrt}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


class ConditionError(spice.SimError):
    pass


@dataclass(frozen=True)
class Required:
    loads: int
    load_cell: str
    ramp: float


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    settings: tuple
    origin: str


@dataclass(frozen=True)
class Source:
    name: str
    plus: str
    minus: str
    kind: str
    values: tuple
    origin: str


@dataclass
class Circuit:
    parameters: dict
    instances: list
    sources: list
    elements: list


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# specification

def required(spec=SPEC):
    """Load count, load cell and ramp time in s, from the Bench conditions table."""
    try:
        text = Path(spec).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise ConditionError(f"cannot read the specification {shown(spec)}: {reason}") from None
    rows = table(text, shown(spec))

    load = row(rows, LOAD_ROW, shown(spec))
    match = LOAD_TEXT.search(load)
    if not match or int(match.group(1)) < 1:
        raise ConditionError(f"{shown(spec)}: the row \"{LOAD_ROW}\" of {SECTION} gives no count of loads "
                             f"as \"Q drives N CELL\" ({load!r})")
    loads, load_cell = int(match.group(1)), match.group(2).lower()

    ramp = row(rows, RAMP_ROW, shown(spec))
    match = RAMP_TEXT.search(ramp)
    if not match or float(match.group(1)) <= 0:
        raise ConditionError(f"{shown(spec)}: the row \"{RAMP_ROW}\" of {SECTION} gives no ramp time "
                             f"as \"ramps of T ps from 0 to 100 %\" ({ramp!r})")
    unit = {"ps": 1e-12, "ns": 1e-9}[match.group(2)]
    return Required(loads, load_cell, float(match.group(1)) * unit)


def table(text, name):
    """{item: [conditions]} of the rows of the Bench conditions section."""
    lines = text.splitlines()
    heading = re.compile(rf"##\s+{SECTION}\s*")
    start = next((number for number, line in enumerate(lines) if heading.fullmatch(line)), None)
    if start is None:
        raise ConditionError(f"{name} has no section \"## {SECTION}\"")
    rows = {}
    for line in lines[start + 1:]:
        if re.match(r"#{1,2}\s", line):
            break
        if line.lstrip().startswith("|"):
            columns = [column.strip() for column in line.strip().strip("|").split("|")]
            if len(columns) >= 2:
                rows.setdefault(columns[0].lower(), []).append(columns[1])
    return rows


def row(rows, item, name):
    found = rows.get(item, [])
    if len(found) != 1:
        raise ConditionError(f"{name}: the {SECTION} table has {len(found)} rows \"{item}\", not one")
    return found[0]


# ports of own and kit cells

def own_path(name, folders):
    for folder in folders:
        path = Path(folder) / name / "cell.toml"
        if path.is_file():
            return path
    return None


def ports(name, folders=(CELLS,)):
    """Ports of a cell in order: own cells from FOLDER/CELL/cell.toml, kit cells from the kit's CDL."""
    path = own_path(name, folders)
    if path:
        try:
            own = cell.load(path, name)
        except cell.CellError as error:
            raise ConditionError(str(error)) from None
        return tuple(cells.Port(port.name.lower(), port.direction) for port in own.ports)
    try:
        found = cells.kit_cells(cells.kit_cdl()).get(name)
    except cells.BenchCellError as error:
        raise ConditionError(str(error)) from None
    if found is None:
        raise ConditionError(f"{name} is neither an own cell under {', '.join(map(shown, folders))}/ nor a cell of "
                             f"the kit's CDL")
    if any(not port.direction for port in found):
        raise ConditionError(f"the kit's CDL gives no direction for every port of {name}")
    return found


def physical(name, folders=(CELLS,)):
    """Whether a cell is an own end-cap or tap, which has no output to load."""
    path = own_path(name, folders)
    if not path:
        return False
    try:
        return cell.load(path, name).kind in ("tap", "endcap")
    except cell.CellError as error:
        raise ConditionError(str(error)) from None


# expressions and parameters

def number(match):
    mantissa, exponent, suffix = match.group(1), match.group(2) or "", (match.group(3) or "").lower()
    return repr(float(mantissa + exponent) * SCALE.get(suffix, 1.0))


def evaluate(text, parameters, resolving=()):
    """Value of a number or expression, with parameters given as {name: text}."""
    body = text.strip()
    if body[:1] in "{'" and body[-1:] in "}'":
        body = body[1:-1]
    try:
        tree = ast.parse(NUMBER.sub(number, body.lower()), mode="eval")
    except SyntaxError:
        raise ConditionError(f"cannot read the value {text!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.Name):
            if node.id in resolving:
                raise ConditionError(f"parameter {node.id} is defined through itself")
            if node.id not in parameters:
                raise ConditionError(f"{text!r} uses {node.id}, which the deck does not set")
            return evaluate(parameters[node.id], parameters, (*resolving, node.id))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS
                and not node.keywords):
            return FUNCTIONS[node.func.id](*map(value, node.args))
        raise ConditionError(f"cannot evaluate {text!r}")

    try:
        result = value(tree)
    except (ArithmeticError, TypeError, ValueError):
        raise ConditionError(f"cannot evaluate {text!r}") from None
    if not math.isfinite(result):
        raise ConditionError(f"{text!r} is not finite")
    return result


def assignments(text, origin):
    """[(name, value text)] of the words after .param."""
    pattern = re.compile(r"\s*(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
    found, position = [], 0
    while position < len(text.rstrip()):
        match = pattern.match(text, position)
        if not match:
            raise ConditionError(f"{origin}: cannot read .param {text.strip()!r}")
        found.append((match.group(1).lower(), match.group(2)))
        position = match.end()
    return found


def parameter(text, name):
    """Value of a .param of a deck's text, such as its slew in s."""
    values = dict(assignments_of(statements(text, "the deck", title=True)))
    if name not in values:
        raise ConditionError(f"the deck sets no .param {name}")
    return evaluate(values[name], values)


def assignments_of(lines):
    found = []
    for origin, line in lines:
        words = line.split(None, 1)
        if words and words[0].lower() == ".param":
            found += assignments(words[1] if len(words) > 1 else "", origin)
    names = [name for name, _ in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ConditionError(f"the deck sets .param {', '.join(twice)} more than once")
    return found


# deck

def statements(text, origin, title):
    """[(origin, statement)] with comments dropped, continuation lines joined and .control blocks left out."""
    lines = text.splitlines()[1:] if title else text.splitlines()
    first = 2 if title else 1
    joined = []
    for number, line in enumerate(lines, start=first):
        line = re.split(r";|\s\$|//", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ConditionError(f"{origin} line {number} continues no statement")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
            continue
        joined.append((f"{origin} line {number}", line.strip()))

    kept, control = [], False
    for where, line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".end" and not control:
            break
        elif not control:
            kept.append((where, line))
    return kept


def read_circuit(text, name, written, folder):
    """Circuit of a deck, with its .include files taken from written or from its own folder."""
    circuit = Circuit({}, [], [], [])
    lines = expand(statements(text, name, title=True), written, folder, name)
    circuit.parameters = dict(assignments_of(lines))

    # Take vdd as 1 where the corner's header sets it, so that levels read as fractions of the supply
    circuit.parameters.setdefault("vdd", "1")

    for where, line in lines:
        first = line.split()[0].lower()
        if first.startswith("."):
            continue
        if first.startswith("x"):
            circuit.instances.append(instance(line, where))
        elif first.startswith("v"):
            circuit.sources.append(source(line, where))
        else:
            circuit.elements.append((first, tokens(line, where)[1:], where))
    return circuit


def expand(lines, written, folder, name):
    """Statements with .include resolved; a deck that defines a subcircuit or reads a .lib is refused."""
    done = []
    for where, line in lines:
        words = line.split(None, 1)
        command = words[0].lower()
        if command in (".subckt", ".lib"):
            raise ConditionError(f"{where}: {command} in a bench deck cannot be followed by this check")
        if command not in (".include", ".inc"):
            done.append((where, line))
            continue
        target = words[1].strip().strip("\"'") if len(words) > 1 else ""
        if target in written:
            text, label = written[target]
        else:
            path = Path(folder) / target
            try:
                text, label = path.read_text(), target
            except OSError:
                raise ConditionError(f"{where}: cannot read the included file {target!r}") from None
        done += expand(statements(text, label, title=False), written, folder, name)
    return done


def tokens(line, where):
    found = TOKEN.findall(line)
    if re.sub(r"\s", "", "".join(found)) != re.sub(r"\s", "", line):
        raise ConditionError(f"{where}: cannot read {line!r}")
    return [token.lower() for token in found]


def instance(line, where):
    words = tokens(line, where)
    settings = [word for word in words[1:] if re.match(r"\w+=", word)]
    plain = [word for word in words[1:] if word not in settings]
    if len(plain) < 2 or words[len(plain)] != plain[-1]:
        raise ConditionError(f"{where}: cannot read the instance {line!r}")
    return Instance(words[0], tuple(plain[:-1]), plain[-1], tuple(settings), where)


def source(line, where):
    """Voltage source as DC, PULSE or PWL; any other form is refused."""
    match = re.match(r"(\S+)\s+(\S+)\s+(\S+)\s*(.*)$", line)
    if not match:
        raise ConditionError(f"{where}: cannot read the source {line!r}")
    name, plus, minus, rest = (group.lower() for group in match.groups())

    dc = re.match(r"dc\s+(\{[^{}]*\}|'[^']*'|[^\s(]+)\s*", rest)
    if dc:
        rest = rest[dc.end():]
    function = re.fullmatch(r"(pulse|pwl)\s*\((.*)\)", rest, re.DOTALL)
    if function:
        return Source(name, plus, minus, function.group(1), tuple(tokens(function.group(2), where)), where)
    if not rest and dc:
        return Source(name, plus, minus, "dc", (dc.group(1),), where)
    if not dc and re.fullmatch(r"\{[^{}]*\}|'[^']*'|[^\s(]+", rest):
        return Source(name, plus, minus, "dc", (rest,), where)
    raise ConditionError(f"{where}: cannot read the source {name} (only DC, PULSE and PWL are checked)")


# checks

def check(deck, runs=None, note="", conditions=None, folders=(CELLS,)):
    """Summary of a deck that meets the conditions; ConditionError naming every miss otherwise.

    runs holds, for each run of the deck, the files that its bench writes beside it, as
    {name: (text, label)}.
    """
    conditions = conditions or required()
    try:
        text = Path(deck).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise ConditionError(f"cannot read the deck {shown(deck)}: {reason}") from None

    misses, summary = [], None
    for written in runs or [{}]:
        try:
            circuit = read_circuit(text, Path(deck).name, written, Path(deck).parent)
            found, summary = misses_of(circuit, conditions, folders)
        except ConditionError as error:
            found = [str(error)]
        misses += [miss for miss in found if miss not in misses]
    if misses:
        raise ConditionError(f"{shown(deck)}: {'; '.join(misses)}")
    return summary + note


def misses_of(circuit, conditions, folders):
    """([miss], summary) of one circuit."""
    misses = []
    table = {name: ports(name, folders) for name in sorted({item.cell for item in circuit.instances})}
    for item in circuit.instances:
        if len(item.nodes) != len(table[item.cell]):
            misses.append(f"{item.name} connects {len(item.nodes)} nodes to the {len(table[item.cell])} ports "
                          f"of {item.cell}")
    if misses:
        return misses, None

    # Find the input of the load cell
    load_ports = table.get(conditions.load_cell) or ports(conditions.load_cell, folders)
    inputs = [index for index, port in enumerate(load_ports) if port.direction == "input"]
    if len(inputs) != 1:
        raise ConditionError(f"{conditions.load_cell} has {len(inputs)} inputs, so its load cannot be counted")
    load_input = inputs[0]

    # Count the loads on every Q, and on every bit Q0, Q1, ... of a column
    outputs = {name: [index for index, port in enumerate(found)
                      if port.direction == "output" and Q_PORT.fullmatch(port.name)]
               for name, found in table.items()}
    flops = [item for item in circuit.instances if outputs[item.cell]]
    # A deck of end-caps and taps alone has no Q to load, and its sources must still ramp.
    alone = circuit.instances and all(physical(name, folders) for name in table)
    if not flops and not alone:
        misses.append("no flip-flop with an output Q")
    driven = {item.plus: item for item in circuit.sources if item.minus in GROUND}
    glitches = [item for item in circuit.sources if item.name.startswith(GLITCH)]
    for item in glitches:
        misses += glitch_misses(item, circuit, table, driven)
    pulsed = {item.plus for item in glitches}
    buffered = buffered_nodes(circuit, table, outputs, driven)
    pins = [(flop, index) for flop in flops for index in outputs[flop.cell]]
    for flop, q_index in pins:
        q = flop.nodes[q_index]
        label = f"{table[flop.cell][q_index].name.upper()} of {flop.name} ({flop.cell})"
        loads, others = [], []
        for item in circuit.instances:
            for index, node in enumerate(item.nodes):
                if node != q or (item is flop and index == q_index):
                    continue
                if item.cell == conditions.load_cell and index == load_input:
                    loads.append(item)
                else:
                    others.append(f"{table[item.cell][index].name.upper()} of {item.name}")
        others += [item.name for item in circuit.sources if q in (item.plus, item.minus)]
        others += [name for name, words, _ in circuit.elements if q in words and not name.startswith(STRIKE)]
        if len(loads) != conditions.loads:
            misses.append(f"{label} drives {len(loads)} {conditions.load_cell}, the specification asks for "
                          f"{conditions.loads}")
        if others:
            misses.append(f"{label} on {q} also reaches {', '.join(others)}")
        for load in loads:
            if load.settings:
                misses.append(f"{load.name} on {label} sets {' '.join(load.settings)}")

    # Require a grounded source on every input, because a filter between source and pin would slow the
    # ramp unseen. A kit column's clock pins may hang on one buffer that such a source drives.
    for flop in flops:
        for port, node in zip(table[flop.cell], flop.nodes):
            if port.direction != "input" or node in driven or node in pulsed:
                continue
            if node not in buffered or not CLOCK_PORT.fullmatch(port.name):
                misses.append(f"{port.name.upper()} of {flop.name} ({flop.cell}) is not driven by a source "
                              f"to ground")

    ramped = 0
    for item in circuit.sources:
        if item in glitches:
            continue
        try:
            found = ramp_misses(item, circuit.parameters, conditions.ramp)
        except ConditionError as error:
            found = [f"{item.name} ({item.origin}): {error}"]
        misses += found
        ramped += item.kind != "dc"
    if not ramped:
        misses.append("no PULSE or PWL source")

    summary = (f"{len(pins)} Q drive {conditions.loads} {conditions.load_cell} each, and {ramped} sources "
               f"ramp in {conditions.ramp * 1e12:g} ps")
    return misses, summary


def glitch_misses(item, circuit, table, driven):
    """Misses of a false clock pulse: a PWL from 0 to one rail and back to 0, on a grounded clock source,
    that reaches clock inputs and nothing else."""
    label = f"{item.name} ({item.origin})"
    misses = []
    if item.minus not in driven:
        misses.append(f"{label} is not in series with a source to ground")
    if item.kind != "pwl":
        return misses + [f"{label} is a {item.kind.upper()} source, not a PWL pulse"]
    try:
        values = [evaluate(value, circuit.parameters) for value in item.values]
        vdd = evaluate("vdd", circuit.parameters)
    except ConditionError as error:
        return misses + [f"{label}: {error}"]
    if len(values) < 4 or len(values) % 2:
        return misses + [f"{label} has {len(values)} PWL values, not time and value pairs"]
    levels = values[1::2]
    if abs(levels[0]) > LEVEL_TOLERANCE * vdd or abs(levels[-1]) > LEVEL_TOLERANCE * vdd:
        misses.append(f"{label} does not start and end at 0 V")
    for level in levels:
        if not any(abs(level - rail) <= LEVEL_TOLERANCE * vdd for rail in (0.0, vdd, -vdd)):
            misses.append(f"{label} reaches {level:g} V, not 0 or one supply away")
            break

    # Allow clock inputs alone on the pulsed net
    pins = 0
    for found in circuit.instances:
        for index, node in enumerate(found.nodes):
            if node != item.plus:
                continue
            port = table[found.cell][index]
            pins += 1
            if port.direction != "input" or not CLOCK_COPY.fullmatch(port.name.lower()):
                misses.append(f"{label} reaches {port.name.upper()} of {found.name}, which is no clock input")
    others = [other.name for other in circuit.sources if other is not item and item.plus in (other.plus, other.minus)]
    others += [name for name, words, _ in circuit.elements if item.plus in words]
    if others:
        misses.append(f"{label} also reaches {', '.join(others)}")
    if not pins:
        misses.append(f"{label} reaches no clock input")
    return misses


def buffered_nodes(circuit, table, outputs, driven):
    """Outputs of the instances that store nothing and whose every input a grounded source drives."""
    found = set()
    for item in circuit.instances:
        ports = table[item.cell]
        if outputs[item.cell] or not any(port.direction == "input" for port in ports):
            continue
        if all(node in driven for port, node in zip(ports, item.nodes) if port.direction == "input"):
            found.update(node for port, node in zip(ports, item.nodes) if port.direction == "output")
    return found


def ramp_misses(item, parameters, ramp):
    """Misses of one source: every PULSE and PWL change runs from 0 to vdd, or back, in the ramp time."""
    values = [evaluate(value, parameters) for value in item.values]
    vdd = evaluate("vdd", parameters)
    label = f"{item.name} ({item.origin})"
    if item.kind == "dc":
        return []

    def level(value):
        return any(abs(value - rail) <= LEVEL_TOLERANCE * vdd for rail in (0.0, vdd))

    def ps(value):
        return f"{value * 1e12:g} ps"

    misses = []
    if item.kind == "pulse":
        if len(values) < 5:
            return [f"{label} gives no rise and fall time"]
        low, high, _, rise, fall = values[:5]
        if not (level(low) and level(high) and abs(high - low) > LEVEL_TOLERANCE * vdd):
            misses.append(f"{label} pulses from {low:g} to {high:g} V, not between 0 and vdd")
        for edge, time in (("rises", rise), ("falls", fall)):
            if abs(time - ramp) > TIME_TOLERANCE:
                misses.append(f"{label} {edge} in {ps(time)}, the specification asks for {ps(ramp)}")
        return misses

    if len(values) < 2 or len(values) % 2:
        return [f"{label} has {len(values)} PWL values, not time and value pairs"]
    points = list(zip(values[::2], values[1::2]))
    wrong = {}
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 < t0:
            return [f"{label} goes back in time from {ps(t0)} to {ps(t1)}"]
        if abs(v1 - v0) > LEVEL_TOLERANCE * vdd and abs(t1 - t0 - ramp) > TIME_TOLERANCE:
            wrong.setdefault(ps(t1 - t0), ps(t0))
    for time, start in wrong.items():
        misses.append(f"{label} ramps in {time} (first at {start}), the specification asks for {ps(ramp)}")
    for _, value in points:
        if not level(value):
            misses.append(f"{label} reaches {value:g} V, not 0 or vdd")
            break
    return misses
