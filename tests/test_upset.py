"""Upset bench tests."""

import math
import re

import pytest

from belas import ROOT, bisection, cell
from belas.bench import upset

CASES = ROOT / "tests" / "cases"
KIT_NODES = CASES / "upset_kit_nodes.toml"
COMMITTED = cell.path_of("belas_tgff_1")
VDD = 1.2
MEASURES = ("level", "opened", "judged", "stored", "qhigh", "qlow", "charge")

KIT = upset.Struck("kit_cell", "kit_", "CLK", (),
                   (upset.Latch("master", "high", "n2", ("n1", "n2")),
                    upset.Latch("slave", "low", "Q", ("n3",))))


def fake(name, prefix, nodes=("a", "b")):
    return upset.Struck(name, prefix, "CLK", (), (upset.Latch("latch", "low", nodes[-1], tuple(nodes)),))


def node(threshold, calls=None):
    """Outcome of a node that flips above threshold fC, with Q moving 1 mV for each fC."""
    def measure(charge):
        if calls is not None:
            calls.append(charge)
        return upset.Outcome(charge <= threshold, charge * 1e-3)
    return measure


def results_of(struck, qcrit, capped=False):
    return {key: upset.Result(qcrit(key), capped, 0.1) for key in struck.keys()}


def margins(table):
    return {name: value for name, value in table.items() if name.endswith("margin_fc")}


# Qcrit search

def test_qcrit_of_a_node():
    print("searching a node that flips above 37.3 fC")
    calls = []
    result = bisection.drive(upset.qcrit(), node(37.3, calls))
    print(f"  Qcrit {result.qcrit:g} fC in {len(calls)} runs, first {calls[:4]}")
    assert 37.3 < result.qcrit <= 37.3 + upset.RESOLUTION
    assert not result.capped
    assert result.qcrit == min(charge for charge in calls if charge > 37.3)

    # check the order, with the bracket's low end taken from the run with no charge
    assert calls[:3] == [0.0, upset.CAP, upset.SPAN[1]]

    # check the excursion of the largest charge held
    held = max(charge for charge in calls if charge <= 37.3)
    assert result.excursion == pytest.approx(held * 1e-3)


def test_qcrit_capped_node():
    print("searching a node that holds the cap")
    calls = []
    result = bisection.drive(upset.qcrit(), node(math.inf, calls))
    print(f"  {result} after {calls}")
    assert result == upset.Result(1000.0, True, 1.0)
    assert calls == [0.0, upset.CAP]

    print("figures of a cell whose every node holds the cap")
    table = upset.figures([KIT], {key: result for key in KIT.keys()})
    for name in ("kit_qcrit_n1_1_fc", "kit_capped_n1_1", "kit_qcrit_min_fc", "kit_qcrit_min_capped"):
        print(f"  {name} = {table[name]!r}")
    assert table["kit_qcrit_n1_1_fc"] == 1000.0 and type(table["kit_qcrit_n1_1_fc"]) is float
    assert table["kit_capped_n1_1"] == 1 and type(table["kit_capped_n1_1"]) is int
    assert table["kit_qcrit_min_capped"] == 1 and type(table["kit_qcrit_min_capped"]) is int
    assert all(type(value) in (int, float) for value in table.values())


def test_qcrit_flip_with_no_charge_fails():
    print("searching a node that flips with no strike")
    with pytest.raises(upset.SearchError) as error:
        bisection.drive(upset.qcrit(), node(-1.0))
    print(f"  {error.value}")
    assert "no strike" in str(error.value)


@pytest.mark.parametrize("low, high, words", [(False, False, "both ends 0 and 100 fC fail"),
                                              (False, True, "0 fC fails while 100 fC passes")])
def test_bracket_low_end_flips_fails(low, high, words):
    print(f"bisecting 0 to 100 fC with the low end {'holding' if low else 'flipping'} "
          f"and the high end {'holding' if high else 'flipping'}")
    search = bisection.bracket(0.0, 100.0, 0.5, 8, unit="fC")
    with pytest.raises(upset.SearchError) as error:
        bisection.drive(search, lambda charge: {0.0: low, 100.0: high}[charge])
    print(f"  {error.value}")
    assert words in str(error.value)
    assert "ps" not in str(error.value)


def test_bracket_step_limit():
    for steps in (8, 7):
        print(f"bisecting 0 to 100 fC to 0.5 fC in {steps} steps")
        search = bisection.bracket(0.0, 100.0, 0.5, steps, unit="fC")
        if steps == 8:
            held, flipped = bisection.drive(search, lambda charge: charge <= 37.3)
            print(f"  bracket {held:g} to {flipped:g} fC")
            assert held <= 37.3 < flipped <= held + 0.5
            continue
        with pytest.raises(upset.SearchError) as error:
            bisection.drive(search, lambda charge: charge <= 37.3)
        print(f"  {error.value}")
        assert "after 7 steps" in str(error.value) and "0.5 fC" in str(error.value)

    print("searching a node with one step too few")
    with pytest.raises(upset.SearchError, match="after 7 steps"):
        bisection.drive(upset.qcrit(steps=7), node(37.3))


def test_qcrit_bracket_moves_up():
    print("searching a node that holds 100 fC and flips above 250 fC")
    calls = []
    result = bisection.drive(upset.qcrit(), node(250.0, calls))
    print(f"  Qcrit {result.qcrit:g} fC, first runs {calls[:5]}")
    assert 250.0 < result.qcrit <= 250.0 + upset.RESOLUTION
    assert not result.capped
    assert calls[:5] == [0.0, 1000.0, 100.0, 200.0, 300.0]

    # move the bracket up to 900 to 1000 fC and reuse the cap's run
    print("searching a node that holds everything below the cap and flips above 999.8 fC")
    calls = []
    result = bisection.drive(upset.qcrit(), node(999.8, calls))
    print(f"  {result} in {len(calls)} runs")
    assert result.qcrit == 1000.0 and not result.capped
    assert calls.count(1000.0) == 1
    assert result.excursion == pytest.approx(max(charge for charge in calls if charge < 999.8) * 1e-3)


# weakest node

def test_weakest():
    strong, weak = upset.Result(80.0, False, 0.1), upset.Result(40.0, False, 0.2)
    for table in ({"a": strong, "b": weak}, {"b": weak, "a": strong}):
        print(f"weakest of {list(table)}")
        assert upset.weakest(table) == ("b", weak)

    print("weakest of two equal nodes")
    same = upset.Result(40.0, True, 0.3)
    assert upset.weakest({"c": same, "a": weak}) == ("c", same)
    assert upset.weakest({"a": weak, "c": same}) == ("a", weak)

    print("weakest of no nodes")
    with pytest.raises(upset.SimError, match="no node"):
        upset.weakest({})


# figures

def test_figures_weakest_and_margin():
    dut, kit, dfrbp = fake("dut_cell", ""), fake("kit_cell", "kit_"), fake("dfrbp_cell", "dfrbp_")
    values = {"a": 60.0, "b": 45.0}
    results = results_of(dut, lambda key: values[key[2]] + key[3])
    results |= results_of(kit, lambda key: 30.0 + key[3])

    print("figures of a DUT and a kit cell, with dfrbp_ asked for but not struck")
    table = upset.figures([dut, kit], results, kit="dfrbp_")
    print(f"  qcrit_min_fc = {table['qcrit_min_fc']}, kit_qcrit_min_fc = {table['kit_qcrit_min_fc']}")
    assert table["qcrit_min_fc"] == 45.0
    assert table["kit_qcrit_min_fc"] == 30.0
    assert table["qcrit_b_0_fc"] == 45.0 and table["qcrit_a_1_fc"] == 61.0
    assert margins(table) == {}

    for reference in (30.0, 70.0):
        print(f"figures of a DUT at 45 fC beside dfrbp_ at {reference:g} fC")
        both = results | results_of(dfrbp, lambda key: reference)
        table = upset.figures([dut, dfrbp], both, kit="dfrbp_")
        print(f"  qcrit_kit_margin_fc = {table['qcrit_kit_margin_fc']}")
        assert margins(table) == {"qcrit_kit_margin_fc": pytest.approx(45.0 - reference)}

        print("  the same cells with no kit prefix given")
        assert margins(upset.figures([dut, dfrbp], both)) == {}

    print("figures of dfrbp_ alone and of the DUT alone")
    assert margins(upset.figures([dfrbp], results_of(dfrbp, lambda key: 30.0), kit="dfrbp_")) == {}
    assert margins(upset.figures([dut], results, kit="dfrbp_")) == {}

    print("figures with a node left out")
    missing = dict(results)
    del missing[("kit_cell", "latch", "b", 0)]
    with pytest.raises(upset.SimError) as error:
        upset.figures([dut, kit], missing)
    print(f"  {error.value}")
    assert "not every node of kit_cell" in str(error.value)


# strike pulse

@pytest.mark.parametrize("charge", [1e-15, 1000e-15])
def test_pulse_points(charge):
    pulse = upset.Pulse(10e-12, 150e-12)
    found = upset.points(charge, pulse)
    area = sum((found[i][1] + found[i + 1][1]) / 2 * (found[i + 1][0] - found[i][0]) for i in range(len(found) - 1))
    print(f"{len(found)} corners for {charge * 1e15:g} fC, area {area * 1e15:.12g} fC")
    assert area == pytest.approx(charge, rel=1e-9)
    assert found[0] == (0.0, 0.0)
    assert found[-1][1] == 0.0

    # compare the peak with the analytic one
    rise, fall = pulse.rise, pulse.fall
    moment = rise * fall / (fall - rise) * math.log(fall / rise)
    peak = charge / (fall - rise) * (math.exp(-moment / fall) - math.exp(-moment / rise))
    highest = max(current for _, current in found)
    print(f"  peak {highest * 1e6:.4g} uA against {peak * 1e6:.4g} uA at {moment * 1e12:.1f} ps")
    assert highest == pytest.approx(peak, rel=0.03)


def test_pulse_rise_above_fall_fails():
    print("a strike pulse with tr = 150 ps and tf = 10 ps")
    with pytest.raises(upset.SimError) as error:
        upset.Pulse(150e-12, 10e-12)
    print(f"  {error.value}")
    assert "below tf" in str(error.value)


# run output

def output(runs, changes=None, vdd=VDD):
    """ngspice output of a run in which every node holds its data, with changes {(key, measure): value}."""
    lines = ["Circuit: upset bench", ""]
    for key in runs:
        name, _, struck_node, value = key
        rail = vdd * value
        figures = {"level": rail, "opened": rail, "judged": rail, "stored": rail,
                   "qhigh": rail + 0.05, "qlow": rail - 0.05, "charge": runs[key] * 1e-15}
        for measure in MEASURES:
            figure = (changes or {}).get((key, measure), figures[measure])
            label = f"{measure}_{upset.label(KIT, struck_node, value)}"
            if figure is None:
                continue
            if figure == "failed":
                lines.append(f" .meas tran {label} integ @istrike[current] from=3e-09 to=6.94e-09 failed!")
                continue
            lines.append(f"{label:<24}=  {figure:.6e}")
    return "\n".join(lines) + "\n"


HIGH = ("kit_cell", "master", "n1", 1)
LOW = ("kit_cell", "slave", "n3", 0)


def test_read_holds_and_flips():
    runs = {HIGH: 50.0, LOW: 50.0}
    print("reading a run in which both nodes hold")
    outcomes, levels = upset.read(output(runs), [KIT], runs, VDD)
    print(f"  {outcomes}, levels {levels}")
    assert outcomes[HIGH].held and outcomes[LOW].held
    assert levels == {HIGH: 1, LOW: 0}

    print("reading a run in which the first node flips")
    outcomes, _ = upset.read(output(runs, {(HIGH, "judged"): 0.01}), [KIT], runs, VDD)
    assert not outcomes[HIGH].held and outcomes[LOW].held

    print("reading a run with no strike on a node that sits at 0")
    runs = {HIGH: 0.0}
    outcomes, levels = upset.read(output(runs, {(HIGH, "level"): 0.0}), [KIT], runs, VDD)
    assert outcomes[HIGH].held and levels[HIGH] == 0


@pytest.mark.parametrize("qhigh, qlow, excursion", [(1.50, 1.10, 0.30), (1.25, 0.60, 0.60)])
def test_read_excursion(qhigh, qlow, excursion):
    print(f"reading Q of a node storing 1 between {qlow} and {qhigh} V")
    runs = {HIGH: 50.0}
    outcomes, _ = upset.read(output(runs, {(HIGH, "qhigh"): qhigh, (HIGH, "qlow"): qlow}), [KIT], runs, VDD)
    print(f"  excursion {outcomes[HIGH].excursion:.3f} V")
    assert outcomes[HIGH].excursion == pytest.approx(excursion)


@pytest.mark.parametrize("measure, figure, words", [
    ("judged", 0.5 * VDD, "undecided"),
    ("opened", 0.5 * VDD, "on neither rail"),
    ("stored", 0.0, "did not load"),
    ("level", 0.5 * VDD, "on neither rail"),
    ("charge", 102.1e-15, "injected 102.100 fC"),
    ("charge", 97.9e-15, "injected 97.900 fC"),
    ("charge", None, "no value for measure charge_kit_n1_1"),
    ("charge", "failed", "measure charge_kit_n1_1 failed"),
    ("judged", None, "no value for measure judged_kit_n1_1"),
], ids=["undecided", "output mid-rail at strike", "not loaded", "node mid-rail", "charge 2.1 % high",
        "charge 2.1 % low", "missing charge", "failed charge", "missing judged"])
def test_read_bad_run_fails(measure, figure, words):
    runs = {HIGH: 100.0, LOW: 100.0}
    print(f"reading a run with {measure} = {figure}")
    with pytest.raises(upset.SimError) as error:
        upset.read(output(runs, {(HIGH, measure): figure}), [KIT], runs, VDD)
    print(f"  {error.value}")
    assert words in str(error.value)


@pytest.mark.parametrize("injected", [101.9, 98.1])
def test_read_charge_within_limit(injected):
    runs = {HIGH: 100.0}
    print(f"reading a run that injected {injected} fC for 100 fC")
    outcomes, _ = upset.read(output(runs, {(HIGH, "charge"): injected * 1e-15}), [KIT], runs, VDD)
    assert outcomes[HIGH].held


def test_read_charge_with_no_strike_fails():
    runs = {HIGH: 0.0}
    print("reading a run that injected 0.002 fC with no strike")
    with pytest.raises(upset.SimError, match="with no strike"):
        upset.read(output(runs, {(HIGH, "charge"): 2e-18}), [KIT], runs, VDD)


# kit nodes

def test_kit_nodes():
    print(f"reading {KIT_NODES}")
    cells = upset.kit(KIT_NODES)
    for struck in cells:
        print(f"  {struck.cell} {struck.prefix} {struck.clock} {struck.ties} "
              f"{[(latch.name, latch.holds, latch.nodes) for latch in struck.latches]}")
    assert [struck.cell for struck in cells] == ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]
    assert [struck.prefix for struck in cells] == ["dfrbp_", "dlhq_"]
    assert cells[0].ties == (("RESET_B", "high"),)
    assert [latch.holds for latch in cells[0].latches] == ["high", "low"]
    assert cells[1].latch("latch").nodes == ("qint", "qint_b")


@pytest.mark.parametrize("name, struck_node", [("sg13g2_dfrbp_1", "net6"), ("sg13g2_dlhq_1", "qint_b")])
@pytest.mark.parametrize("blank", [False, True], ids=["removed", "blank"])
def test_kit_node_without_reason_fails(tmp_path, name, struck_node, blank):
    print(f"reading the kit nodes with the reason for {struck_node} of {name} {'blank' if blank else 'removed'}")
    text, count = re.subn(rf"(?m)^{struck_node} = .*\n", f'{struck_node} = "  "\n' if blank else "",
                          KIT_NODES.read_text())
    assert count == 1
    path = tmp_path / "upset_kit_nodes.toml"
    path.write_text(text)
    with pytest.raises(upset.SimError) as error:
        upset.kit(path)
    print(f"  {error.value}")
    assert f"node {struck_node} of {name} has no reason" in str(error.value)


def test_kit_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "upset_kit_nodes.toml"
    path.write_text(KIT_NODES.read_text().replace('prefix = "dfrbp_"', 'prefix = "dfrbp_'))
    print("reading a garbled kit node file")
    with pytest.raises(upset.SimError) as error:
        upset.kit(path)
    print(f"  {error.value}")
    assert str(path) in str(error.value)

    print("reading a missing kit node file")
    with pytest.raises(upset.SimError, match="not found"):
        upset.kit(tmp_path / "none.toml")


# latches of cell.toml

def test_committed_latches():
    print(f"reading the latches of {COMMITTED}")
    master, slave = cell.load(COMMITTED, "belas_tgff_1").latches
    print(f"  {master}\n  {slave}")
    assert (master.name, master.holds, master.output, master.nodes) == ("master", "high", "m2", ("m1", "m2", "mf"))
    assert (slave.name, slave.holds, slave.output, slave.nodes) == ("slave", "low", "Q", ("s1", "x", "Q"))


@pytest.mark.parametrize("old, new, message", [
    ('nodes = ["s1", "x", "Q"]', 'nodes = ["s1", "x", "Q", "m1"]', "node m1 is in latches master and slave"),
    ('nodes = ["m1", "m2", "mf"]', 'nodes = ["m1", "m2"]', "storage nodes mf are in no latch"),
    ('holds = "high"', 'holds = "rising"', "holds while the clock is 'rising'"),
    ('output = "m2"', 'output = "m9"', "has output 'm9', neither a storage node nor a port"),
    ('output = "m2"', 'output = "D"', None),
], ids=["node in two latches", "node in no latch", "rising", "unknown output", "port output"])
def test_garbled_latch(tmp_path, old, new, message):
    print(f"case: {old} -> {new}")
    text = COMMITTED.read_text()
    assert old in text
    path = tmp_path / "cell.toml"
    path.write_text(text.replace(old, new, 1))
    if message is None:
        assert cell.load(path, "belas_tgff_1").latches[0].output == "D"
        return
    with pytest.raises(cell.CellError) as caught:
        cell.load(path, "belas_tgff_1")
    print(f"  refused: {caught.value}")
    assert message in str(caught.value)


# options and timing

def test_pulse_option():
    print("reading --pulse 5,50")
    pulse = upset.pulse_of("5,50")
    assert pulse.rise == pytest.approx(5e-12) and pulse.fall == pytest.approx(50e-12)
    for text in ("5", "a,b"):
        print(f"reading --pulse {text}")
        with pytest.raises(upset.SimError, match="not TR,TF"):
            upset.pulse_of(text)


def test_timing():
    timing = upset.Timing(first=2e-9, period=10e-9, slew=100e-12)
    for holds, strike, judge in (("high", 3e-9, 6.94e-9), ("low", 8e-9, 11.94e-9)):
        print(f"a latch holding while the clock is {holds}: strike {timing.strike(holds) * 1e9:.3f} ns, "
              f"judge {timing.judge(holds) * 1e9:.3f} ns")
        assert timing.strike(holds) == pytest.approx(strike, abs=1e-15)
        assert timing.judge(holds) == pytest.approx(judge, abs=1e-15)


# deck nets

def test_nets_of_ports_and_inner_nodes():
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    struck = upset.Struck("kit_cell", "kit_", "CLK", (("RESET_B", "high"),), KIT.latches)
    print("case: nets of a kit flip-flop's ports and inner nodes")
    assert upset.connections(struck, ports, "x") == ["q_x", "qn_x", "clk", "data_x", "vdd", "vdd", "0"]
    assert upset.net(struck, ports, "Q", "x") == "q_x"
    assert upset.net(struck, ports, "D", "x") == "data_x"
    assert upset.net(struck, ports, "net6", "x") == "xx.net6"

    print("case: a port with no role")
    with pytest.raises(upset.SimError, match="no connection for port SET_B"):
        upset.connections(struck, ports + ["SET_B"], "x")
