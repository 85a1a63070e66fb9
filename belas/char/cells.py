"""Cells known to the characteriser"""

from dataclasses import dataclass

from belas import cell, template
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
REGISTRIES = (FLIP_FLOPS, COLUMNS, DRIVERS, PHYSICAL)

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
    if described.kind != known_cell.kind:
        raise CharError(f"cells: {path} gives kind {described.kind}, the characteriser {known_cell.kind}")
    ports = tuple(port.name for port in described.ports)
    if ports != known_cell.ports:
        raise CharError(f"cells: {path} gives ports {' '.join(ports)}, the characteriser "
                        f"{' '.join(known_cell.ports)}")
    through = [port.name for port in described.ports if port.use == "signal" and port.direction != "input"]
    if known_cell.kind in ("tap", "endcap") and through:
        raise CharError(f"cells: {path} gives {' '.join(through)} of {known_cell.name} a direction other than "
                        "input; its signal pins only pass through")


def area(name):
    """Area in um2 of the cell's boundary."""
    described = cell.load(cell.path_of(name), name)
    slice_template = template.load()
    return round(described.width_sites * slice_template.site_um * cell.height_um(described, slice_template), 4)
