"""Cells known to the characteriser"""

from dataclasses import dataclass, replace

from belas import cell, template
from belas.bench import cells as bench_cells
from belas.char.deck import CharError


class Clocked:
    """Pin roles shared by the flip-flop and the column: data pins, one clock, output pins."""

    @property
    def data_pins(self):
        return tuple(data for data, _ in self.bits)

    @property
    def output_pins(self):
        return tuple(output for _, output in self.bits)

    @property
    def inputs(self):
        return tuple(pin for pin in (*self.data_pins, self.clock, self.complement) if pin)

    @property
    def followers(self):
        """Pins driven with the clock's own waveform."""
        return ()

    @property
    def complements(self):
        """Pins driven with the clock's inverse."""
        return (self.complement,) if self.complement else ()

    @property
    def ports(self):
        return (*self.inputs, *self.output_pins, self.power, self.ground)

    def tag(self, output):
        """Suffix of a bit's measure names; a one-bit cell's names carry none."""
        return "" if len(self.bits) == 1 else f"_{output.lower()}"

    def levels(self, data, clock, output):
        """State {pin: level} with every data pin at data and every output at output."""
        return {**dict.fromkeys(self.data_pins, data), self.clock: clock, **dict.fromkeys(self.output_pins, output)}

    def stores(self, state, pin, level):
        """The state {pin: level} after pin moves to level; each output follows its data at a rising clock."""
        after = dict(state, **{pin: level})
        if pin == self.clock and level == 1 and state[pin] == 0:
            for data, output in self.bits:
                after[output] = state[data]
        return after


@dataclass(frozen=True)
class FlipFlop(Clocked):
    """A flip-flop that stores data at the rising edge of clock; complement, if any, is clock inverted."""

    name: str
    clock: str
    complement: str
    data: str
    output: str
    power: str = "VDD"
    ground: str = "VSS"
    kind = "storage"

    @property
    def bits(self):
        return ((self.data, self.output),)


@dataclass(frozen=True)
class Column(Clocked):
    """Flip-flops that share one clock pin, each storing its own data at the rising edge."""

    name: str
    clock: str
    data: tuple
    output: tuple
    power: str = "VDD"
    ground: str = "VSS"
    complement = ""
    kind = "column"

    def __post_init__(self):
        if len(self.data) != len(self.output) or len(self.data) < 2:
            raise CharError(f"cells: {self.name} needs as many data pins as outputs, two or more")

    @property
    def bits(self):
        return tuple(zip(self.data, self.output))


@dataclass(frozen=True)
class Latch(Clocked):
    """A latch that is open while its clock is high, on one or more copies of the clock.

    Each spine is a (clock, complement) pair of pins, and every spine carries the same clock. The
    first spine's clock is the latch's enable. The storage nodes come from cell.toml, and they
    alternate between the stored level and its inverse in the order listed there.
    """

    name: str
    data: str
    output: str
    spines: tuple
    nodes: tuple = ()
    power: str = "VDD"
    ground: str = "VSS"
    kind = "latch"

    @property
    def bits(self):
        return ((self.data, self.output),)

    @property
    def clock(self):
        return self.spines[0][0]

    @property
    def complement(self):
        return self.spines[0][1]

    @property
    def inputs(self):
        return (self.data, *(pin for spine in self.spines for pin in spine if pin))

    @property
    def followers(self):
        return tuple(clock for clock, _ in self.spines[1:])

    @property
    def complements(self):
        return tuple(complement for _, complement in self.spines if complement)

    def stores(self, state, pin, level):
        """The state {pin: level} after pin moves to level; the output follows its data while the clock is high."""
        after = dict(state, **{pin: level})
        if after[self.clock]:
            after[self.output] = after[self.data]
        return after

    def node_levels(self, stored):
        """{storage node: level} with the latch holding stored."""
        return {node: stored if at % 2 == 0 else 1 - stored for at, node in enumerate(self.nodes)}


@dataclass(frozen=True)
class Driver:
    """A combinational cell with one input and outputs that follow it or its inverse (CLK = CK, CLKB = !CK)."""

    name: str
    input: str
    follower: str
    inverter: str
    power: str = "VDD"
    ground: str = "VSS"
    kind = "driver"

    @property
    def outputs(self):
        """(pin, whether it follows the input) of each output."""
        return ((self.follower, True), (self.inverter, False))

    @property
    def output_pins(self):
        return (self.follower, self.inverter)

    @property
    def inputs(self):
        return (self.input,)

    @property
    def ports(self):
        return (self.input, *self.output_pins, self.power, self.ground)


@dataclass(frozen=True)
class Physical:
    """An end-cap or tap without logic: supply pins and signal pins that only pass through."""

    name: str
    kind: str
    through: tuple = ()
    power: str = ""
    ground: str = "VSS"

    @property
    def inputs(self):
        return self.through

    @property
    def ports(self):
        return tuple(pin for pin in (*self.through, self.power, self.ground) if pin)


def bus(prefix, width):
    return tuple(f"{prefix}{bit}" for bit in range(width))


FLIP_FLOPS = {flop.name: flop for flop in (
    FlipFlop("belas_tgff_1", clock="CLK", complement="CLKB", data="D", output="Q"),
)}
LATCHES = {latch.name: latch for latch in (
    Latch("belas_dicelat_1", data="D", output="Q", spines=(("CLK0", "CLKB0"), ("CLK1", "CLKB1"))),
)}
COLUMNS = {column.name: column for column in (
    Column("belas_col8_tgff", clock="CK", data=bus("D", 8), output=bus("Q", 8)),
)}
DRIVERS = {driver.name: driver for driver in (
    Driver("belas_clkdrv_20", input="CK", follower="CLK", inverter="CLKB"),
)}
PHYSICAL = {physical.name: physical for physical in (
    Physical("belas_endcap_20", "endcap"),
    Physical("belas_tap_20", "tap", through=("CLK", "CLKB"), power="VDD"),
)}
REGISTRIES = (FLIP_FLOPS, LATCHES, COLUMNS, DRIVERS, PHYSICAL)

# cells with logic, which the command line characterises unless told otherwise
TIMED = (*FLIP_FLOPS, *COLUMNS, *DRIVERS)


def known():
    return [name for registry in REGISTRIES for name in registry]


def lookup(name):
    for registry in REGISTRIES:
        if name in registry:
            return registry[name]
    raise CharError(f"cells: no cell {name} is known (known: {', '.join(known())})")


def flip_flop(name):
    if name not in FLIP_FLOPS:
        raise CharError(f"cells: no flip-flop {name} is known (known: {', '.join(FLIP_FLOPS)})")
    return FLIP_FLOPS[name]


def check(known_cell, described):
    """Refuse a cell.toml whose kind or ports are not those that the characteriser drives."""
    path = cell.path_of(known_cell.name)
    layout = "storage" if known_cell.kind == "latch" else known_cell.kind
    if described.kind != layout:
        raise CharError(f"cells: {path} gives kind {described.kind}, the characteriser {layout}")
    ports = tuple(port.name for port in described.ports)
    if ports != known_cell.ports:
        raise CharError(f"cells: {path} gives ports {' '.join(ports)}, the characteriser "
                        f"{' '.join(known_cell.ports)}")
    through = [port.name for port in described.ports if port.use == "signal" and port.direction != "input"]
    if known_cell.kind in ("tap", "endcap") and through:
        raise CharError(f"cells: {path} gives {' '.join(through)} of {known_cell.name} a direction other than "
                        "input; its signal pins only pass through")


def with_nodes(latch, folder=bench_cells.CELLS):
    """The latch with the storage nodes of its cell.toml, which must describe it as the characteriser runs it."""
    path = folder / latch.name / "cell.toml"
    try:
        benched = bench_cells.load(latch.name, folder)
    except bench_cells.SimError as error:
        raise CharError(f"cells: {error}") from None
    if benched.kind != "latch":
        raise CharError(f"cells: {path} gives [bench] kind {benched.kind}, the characteriser latch")
    if len(benched.latches) != 1:
        raise CharError(f"cells: {path} gives {len(benched.latches)} [[latch]] entries, the characteriser one")
    found = benched.latches[0]
    if found.holds != "low":
        raise CharError(f"cells: {path} has latch {found.name} hold while the clock is {found.holds}; the "
                        "characteriser takes a latch that is open while its clock is high")
    if found.output != latch.output:
        raise CharError(f"cells: {path} judges latch {found.name} at {found.output}, the characteriser at "
                        f"{latch.output}")

    # Count the nodes here because each is set to the stored level or its inverse by its place in the list.
    if len(found.nodes) % 2:
        raise CharError(f"cells: {path} lists {len(found.nodes)} nodes of latch {found.name}; the nodes "
                        "alternate between the stored level and its inverse, so their number must be even")
    return replace(latch, nodes=found.nodes)


def area(name):
    """Area in um2 of the cell's boundary."""
    described = cell.load(cell.path_of(name), name)
    slice_template = template.load()
    return round(described.width_sites * slice_template.site_um * cell.height_um(described, slice_template), 4)
