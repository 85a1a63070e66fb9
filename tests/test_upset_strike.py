"""Upset bench strikes on the extracted belas_tgff_1"""

import pytest

from belas import spice
from belas.bench import cells as bench_cells, upset

CORNER = "tt_1p20V_27C"
CELL = "belas_tgff_1"
SLAVE = [(CELL, "slave", "s1", 1), (CELL, "slave", "s1", 0)]


@pytest.fixture(scope="module")
def slave(tmp_path_factory):
    print(f"searching Qcrit of the slave node s1 of {CELL} at {CORNER}, both stored values")
    benched = bench_cells.load(CELL)
    cells = upset.struck_of(benched, no_kit=True)
    assert [struck.cell for struck in cells] == [CELL]
    conditions = upset.conditions_of(benched, CORNER, tmp_path_factory.mktemp("upset"), {}, cells,
                                     upset.Conditions.pulse)
    return upset.group_task(conditions, cells, SLAVE, "slave")


def test_slave_node_has_finite_qcrit(slave):
    for key in SLAVE:
        result = slave[key]
        print(f"s1 with D = {key[3]}: {result.qcrit:g} fC, capped {result.capped}")
        assert not result.capped
        assert 0 < result.qcrit < upset.SPAN[1]


# A deck written apart from the bench, with ngspice's EXP source for the pulse
DECK = """* Second simulation of one strike on s1 of belas_tgff_1
{header}
.include "{dut}"
.include "{load}"
.param slew=100p period=10n first=2n
vvdd vdd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} {{first-slew/2}} {{slew}} {{slew}} {{period/2-slew}} {{period}})
vclkb clkb 0 pulse({{vdd}} 0 {{first-slew/2}} {{slew}} {{slew}} {{period/2-slew}} {{period}})
vd d 0 {data}
xdut d clk clkb q vdd 0 belas_tgff_1
{loads}
vsense xdut.s1 hit 0
isource {ends} exp(0 {amplitude} 8n {rise} 8n {fall})
.tran {step} 11.95n
.meas tran level find v(xdut.s1) at=7.99n
.meas tran judged find v(q) at=11.94n
.meas tran charge integ i(vsense) from=7.9n to=11.94n
.end
"""


def strike(folder, value, charge_fc, step="1p", pulse=(10e-12, 150e-12)):
    corner = spice.corner(CORNER)
    loads = "\n".join(f"xload{number} y{number} q vdd 0 sg13g2_inv_1" for number in range(1, 15))

    # Charge s1 where it sits at 0 and discharge it where it sits at 1; s1 follows D behind the input inverter
    ends = "hit 0" if value == 1 else "0 hit"
    text = DECK.format(header=spice.header(corner), dut=spice.netlist(CELL),
                       load=spice.netlist("sg13g2_inv_1"), data="{vdd}" if value else "0", loads=loads,
                       ends=ends, amplitude=charge_fc * 1e-15 / (pulse[1] - pulse[0]), rise=pulse[0],
                       fall=pulse[1], step=step)
    figures = spice.run(text, folder, ["level", "judged", "charge"], name=f"d{value}_{charge_fc:.3f}")
    print(f"  D = {value} at {charge_fc:.3f} fC: s1 at {figures['level']:.3f} V, Q {figures['judged']:.3f} V "
          f"before the edge, {abs(figures['charge']) * 1e15:.3f} fC through the sense source")
    return figures, corner.vdd


def test_second_simulation_holds_below_and_flips_above(slave, tmp_path):
    key = SLAVE[0]
    value, qcrit = key[3], slave[key].qcrit
    print(f"second simulation of s1 with D = {value} around the bench's {qcrit:g} fC")

    below, vdd = strike(tmp_path / "below", value, qcrit - 1.0)
    above, _ = strike(tmp_path / "above", value, qcrit + 0.5)

    # s1 and Q both hold D in the slave, so the strike pulls s1 away from D and flips Q above Qcrit
    held = vdd * value
    assert abs(below["level"] - held) < 0.1 * vdd
    assert abs(below["judged"] - held) < 0.1 * vdd
    assert abs(above["judged"] - held) > 0.9 * vdd

    # Check the injected charge of one run against the charge asked for
    assert abs(abs(above["charge"]) * 1e15 - (qcrit + 0.5)) <= 0.02 * (qcrit + 0.5)


@pytest.mark.parametrize("pulse", [(10e-12, 150e-12), (5e-12, 50e-12)])
def test_exp_source_misses_charge_at_the_default_step(tmp_path, pulse):
    print(f"case: EXP source of tr = {pulse[0] * 1e12:g} ps and tf = {pulse[1] * 1e12:g} ps with a 100 ps "
          f"print step and no maximum step")
    figures, _ = strike(tmp_path, 1, 20.0, step="100p", pulse=pulse)
    ratio = abs(figures["charge"]) * 1e15 / 20.0
    print(f"  delivered {ratio:.4f} of the charge asked for")
    assert abs(ratio - 1) > upset.CHARGE
