"""Flip-flops known to the characteriser"""

from dataclasses import dataclass

from belas import cell, template
from belas.char.deck import CharError


@dataclass(frozen=True)
class FlipFlop:
    """A flip-flop that stores data at the rising edge of clock; complement, if any, is clock inverted."""

    name: str
    clock: str
    complement: str
    data: str
    output: str
    power: str = "VDD"
    ground: str = "VSS"

    @property
    def inputs(self):
        return tuple(pin for pin in (self.data, self.clock, self.complement) if pin)

    @property
    def ports(self):
        return (*self.inputs, self.output, self.power, self.ground)

    def stores(self, state, pin, level):
        """The state {pin: level} after pin moves to level; the output follows data at a rising clock."""
        after = dict(state, **{pin: level})
        if pin == self.clock and level == 1 and state[pin] == 0:
            after[self.output] = state[self.data]
        return after


FLIP_FLOPS = {flop.name: flop for flop in (
    FlipFlop("belas_tgff_1", clock="CLK", complement="CLKB", data="D", output="Q"),
)}


def flip_flop(name):
    if name not in FLIP_FLOPS:
        raise CharError(f"cells: no flip-flop {name} is known (known: {', '.join(FLIP_FLOPS)})")
    return FLIP_FLOPS[name]


def area(name):
    """Area in um2 of the cell's boundary: its width in sites by one bit pitch."""
    described = cell.load(cell.path_of(name), name)
    slice_template = template.load()
    return round(described.width_sites * slice_template.site_um * slice_template.pitch_um, 4)
