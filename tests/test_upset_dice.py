"""Upset bench on the extracted belas_dicelat_1"""

import pytest

from belas import spice
from belas.bench import cells as bench_cells, upset

CELL = "belas_dicelat_1"
REFERENCE = "belas_tgff_1"
CORNERS = ["tt_1p20V_27C", "ss_1p08V_125C"]
NODES = [("x1", 1), ("x2", 1), ("x3", 1), ("x4", 1), ("x1", 0), ("x2", 0), ("x3", 0), ("x4", 0)]


@pytest.fixture(scope="module", params=CORNERS)
def capped(request, tmp_path_factory):
    corner = request.param
    print(f"striking every node of {CELL} at {corner}, both stored values, at the cap first")
    benched = bench_cells.load(CELL)
    cells = upset.struck_of(benched, no_kit=True)[:1]
    conditions = upset.conditions_of(benched, corner, tmp_path_factory.mktemp("dice"), {}, cells,
                                     upset.Conditions.pulse)
    return corner, upset.group_task(conditions, cells, cells[0].keys(), "dice")


@pytest.mark.parametrize("node, value", NODES, ids=[f"{node}_d{value}" for node, value in NODES])
def test_every_node_holds_the_cap(capped, node, value):
    corner, results = capped
    result = results[(CELL, "dice", node, value)]
    print(f"{corner} {node} with D = {value}: {result.qcrit:g} fC, capped {result.capped}, "
          f"Q moved {result.excursion * 1e3:.1f} mV")
    assert result.capped and result.qcrit == upset.CAP


# margins over the reference and over the kit latch

def table_of(found, weakest):
    """Figures with every node of each cell at its weakest, one node 20 fC above it."""
    results = {}
    for struck in found:
        for index, key in enumerate(struck.keys()):
            charge = weakest[struck.cell] + (20.0 if index == 0 else 0.0)
            results[key] = upset.Result(charge, charge >= upset.CAP, 0.01)
    return results


@pytest.mark.parametrize("dice, reference, kit", [(1000.0, 17.19, 10.16), (14.0, 17.19, 10.16),
                                                  (14.0, 10.16, 17.19)],
                         ids=["capped above both", "between the two", "kit above the reference"])
@pytest.mark.parametrize("reverse", [False, True], ids=["cell first", "kit cells first"])
def test_margin_against_belas_tgff_1_not_the_kit_latch(dice, reference, kit, reverse):
    benched = bench_cells.load(CELL)
    found = upset.struck_of(benched)
    names = [struck.cell for struck in found]
    assert names[:2] == [CELL, REFERENCE] and "sg13g2_dlhq_1" in names
    kit_prefix, reference_prefix = upset.prefixes(benched, found)
    assert (kit_prefix, reference_prefix) == ("dlhq_", upset.REFERENCE_PREFIX)

    weakest = {name: 50.0 for name in names} | {CELL: dice, REFERENCE: reference, "sg13g2_dlhq_1": kit}
    ordered = list(reversed(found)) if reverse else found
    table = upset.figures(ordered, table_of(ordered, weakest), kit=kit_prefix, reference=reference_prefix)
    print(f"DICE {dice:g} fC, {REFERENCE} {reference:g} fC, sg13g2_dlhq_1 {kit:g} fC: qcrit_margin_fc "
          f"{table['qcrit_margin_fc']:.2f}, qcrit_kit_margin_fc {table['qcrit_kit_margin_fc']:.2f}")
    assert table["qcrit_min_fc"] == dice
    assert table["qcrit_min_capped"] == int(dice >= upset.CAP)
    assert table["qcrit_margin_fc"] == pytest.approx(dice - reference)
    assert table["qcrit_kit_margin_fc"] == pytest.approx(dice - kit)


# second simulation, written apart from the bench with ngspice's EXP source and a 1 ps step

DECK = """* Second simulation of one strike
{header}
.include "{dut}"
.include "{load}"
.param slew=100p period=10n first=2n
vvdd vdd 0 {{vdd}}
vclk clk 0 pulse(0 {{vdd}} {{first-slew/2}} {{slew}} {{slew}} {{period/2-slew}} {{period}})
vclkb clkb 0 pulse({{vdd}} 0 {{first-slew/2}} {{slew}} {{slew}} {{period/2-slew}} {{period}})
vd d 0 {data}
{instance}
{loads}
vsense {node} hit 0
isource {ends} exp(0 {amplitude} {strike} {rise} {strike} {fall})
.tran 1p {stop}
.meas tran level find v({node}) at={before}
.meas tran lowest min v({node}) from={strike} to={judge}
.meas tran highest max v({node}) from={strike} to={judge}
.meas tran judged find v({output}) at={judge}
.meas tran charge integ i(vsense) from={before} to={judge}
.end
"""

# instance, struck node, judged output, strike and judgement in ns, with the latch of each cell
CASES = {
    REFERENCE: ("xdut d clk clkb q vdd 0 belas_tgff_1", "xdut.m1", "xdut.m2", 3.0, 6.94),
    CELL: ("xdut d clk clkb clk clkb q vdd 0 belas_dicelat_1", "xdut.x1", "q", 8.0, 11.94),
}


def strike(folder, corner, cell, value, level, charge_fc):
    found = spice.corner(corner)
    instance, node, output, moment, judge = CASES[cell]
    loads = "\n".join(f"xload{number} y{number} q vdd 0 sg13g2_inv_1" for number in range(1, 15))
    text = DECK.format(header=spice.header(found), dut=spice.netlist(cell), load=spice.netlist("sg13g2_inv_1"),
                       data="{vdd}" if value else "0", instance=instance, loads=loads, node=node,
                       ends="hit 0" if level else "0 hit", amplitude=charge_fc * 1e-15 / 140e-12,
                       strike=f"{moment}n", rise="10p", fall="150p", before=f"{moment - 0.01}n",
                       judge=f"{judge}n", stop=f"{judge + 0.01}n", output=output)
    figures = spice.run(text, folder, ["level", "lowest", "highest", "judged", "charge"],
                        name=f"{cell}_d{value}_{charge_fc:.3f}")
    print(f"  {cell} {node} with D = {value} at {charge_fc:.3f} fC: node from {figures['level']:.3f} V to between "
          f"{figures['lowest']:.3f} and {figures['highest']:.3f} V, output {figures['judged']:.3f} V before the "
          f"edge, {abs(figures['charge']) * 1e15:.3f} fC through the sense source")
    return figures, found.vdd


def test_second_simulation_of_the_margin_at_ss(tmp_path):
    corner = "ss_1p08V_125C"
    key = (REFERENCE, "master", "m1", 0)
    print(f"bench search of {REFERENCE} m1 with D = 0 at {corner}, the weakest node of the reference there")
    benched = bench_cells.load(REFERENCE)
    cells = upset.struck_of(benched, no_kit=True)
    conditions = upset.conditions_of(benched, corner, tmp_path / "bench", {}, cells, upset.Conditions.pulse)
    qcrit = upset.group_task(conditions, cells, [key], "m1")[key].qcrit
    print(f"  the bench gives {qcrit:g} fC")

    # m1 follows the input inverter, so it sits at 1 with D = 0 and its strike discharges it
    below, vdd = strike(tmp_path / "below", corner, REFERENCE, 0, 1, qcrit - 1.0)
    above, _ = strike(tmp_path / "above", corner, REFERENCE, 0, 1, qcrit + 0.5)
    assert abs(below["level"] - vdd) < 0.1 * vdd
    assert below["judged"] < 0.1 * vdd
    assert above["judged"] > 0.9 * vdd
    assert abs(abs(above["charge"]) * 1e15 - (qcrit + 0.5)) <= 0.02 * (qcrit + 0.5)

    print(f"second simulation of {CELL} x1 with D = 1 at the cap")
    held, _ = strike(tmp_path / "dice", corner, CELL, 1, 1, upset.CAP)
    assert abs(held["level"] - vdd) < 0.1 * vdd
    assert abs(held["judged"] - vdd) < 0.1 * vdd
    assert abs(abs(held["charge"]) * 1e15 - upset.CAP) <= 0.02 * upset.CAP


# D input capacitance, as the charge that the D source delivers over its swing

CAPACITANCE = """* D capacitance of belas_dicelat_1 with the latch {state}
{header}
.include "{dut}"
vvdd vdd 0 {{vdd}}
vclk clk 0 {clock}
vclkb clkb 0 {complement}
vd d 0 pwl(0 {start} 1n {start} 1.1n {end} 4n {end})
xdut d clk clkb clk clkb q vdd 0 belas_dicelat_1
.tran 1p 4n
.meas tran charge integ i(vd) from=0.9n to=4n
.end
"""


def capacitance(folder, corner, state, rise):
    found = spice.corner(corner)
    high = "{vdd}"
    clock, complement = (high, "0") if state == "open" else ("0", high)
    start, end = ("0", high) if rise else (high, "0")
    text = CAPACITANCE.format(state=state, header=spice.header(found), dut=spice.netlist(CELL), clock=clock,
                              complement=complement, start=start, end=end)
    figures = spice.run(text, folder, ["charge"], name=f"{state}_{'rise' if rise else 'fall'}")
    return abs(figures["charge"]) / found.vdd


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("rise", [True, False], ids=["rising D", "falling D"])
def test_d_capacitance_open_and_closed(tmp_path, corner, rise):
    print(f"D capacitance of {CELL} at {corner}, {'rising' if rise else 'falling'} D")
    found = {state: capacitance(tmp_path, corner, state, rise) for state in ("open", "closed")}
    spread = abs(found["open"] - found["closed"]) / min(found.values())
    print(f"  open {found['open'] * 1e15:.3f} fF, closed {found['closed'] * 1e15:.3f} fF, {spread * 100:.1f} % apart")
    assert 0.5e-15 < min(found.values())
    assert spread < 0.20
