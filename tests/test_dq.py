"""D-Q bench tests."""

import math
import os
import re
import subprocess
import sys

import pytest

from belas import ROOT, spice
from belas.bench import cells, common, dq
from belas.bisection import drive, lockstep

INF = math.inf
CELL = "belas_tgff_1"
PREFIXES = {"dut": "", "ref": dq.prefix_of("sg13g2_dfrbp_1")}


def flop(x):
    """D-Q of a flip-flop with a setup of 90 ps and an unstressed Clk-Q of 165 ps."""
    if x < 90.0:
        return INF
    return x + 165.0 + 400.0 * math.exp(-(x - 90.0) / 4.0)


def search(curve, low=dq.SWEEP[0], high=dq.SWEEP[1]):
    """Least D-Q, its offset and the latest offset within 1 ps of it, as the bench finds them."""
    calls = []

    def measure(point):
        calls.append(point)
        return curve(point)

    samples = drive(common.golden(low, high), measure)
    offset, value = common.least(samples)
    setup = drive(common.latest(samples, low), measure)
    print(f"  least D-Q {value:.3f} ps at {offset:.3f} ps, setup {setup:.3f} ps, {len(calls)} samples")
    return offset, value, setup


def test_flip_flop_curve():
    print("searching a flip-flop curve with its failing region below 90 ps")
    offset, value, setup = search(flop)
    grid = [90.0 + step / 100.0 for step in range(20000)]
    truth = min(flop(x) for x in grid)
    print(f"  the least value on a 10 fs grid is {truth:.3f} ps")
    assert value - truth < 0.2
    assert 90.0 < setup <= offset
    assert flop(setup) <= value + common.MARGIN
    assert flop(setup - common.TOLERANCE) > value + common.MARGIN


def test_flat_curve_gives_latest_offset():
    print("searching a latch-like curve, flat from 37.3 ps and failing below")
    offset, value, setup = search(lambda x: INF if x < 37.3 else 300.0)
    assert value == 300.0
    assert 37.3 <= setup <= 37.3 + common.TOLERANCE
    print("searching a curve with its least value at 200 ps that stays within 1 ps down to 20 ps")
    offset, value, setup = search(lambda x: INF if x < 20.0 else 300.0 + 0.004 * abs(x - 200.0))
    assert abs(offset - 200.0) < 2.0
    assert 20.0 <= setup <= 20.0 + common.TOLERANCE


@pytest.mark.parametrize("step, expected", [(1.01, 80.0), (0.99, 0.0)])
def test_margin_limit(step, expected):
    print(f"searching a curve {step} ps above its least value from 0 to 80 ps")

    def curve(x):
        if x < 0.0:
            return INF
        if x < 80.0:
            return 300.0 + step
        return 300.0 + max(0.0, x - 200.0)

    offset, value, setup = search(curve)
    assert value == 300.0
    assert expected <= setup <= expected + common.TOLERANCE


@pytest.mark.parametrize("curve, end", [(lambda x: 300.0 + x, "late"), (lambda x: 300.0 - x, "early")])
def test_minimum_on_sweep_end_fails(curve, end):
    print(f"searching a curve whose least value lies at the {end} end of the sweep")
    with pytest.raises(common.SearchError) as error:
        drive(common.golden(*dq.SWEEP), curve)
    print(f"  {error.value}")
    assert f"{end} end of the sweep" in str(error.value)


def test_no_switching_fails():
    print("searching a simulation in which Q never switches")
    with pytest.raises(common.SearchError) as error:
        drive(common.golden(*dq.SWEEP), lambda x: INF)
    print(f"  {error.value}")
    assert "never switched" in str(error.value)


def test_golden_step_count():
    print("searching with too few samples for a 1 ps bracket")
    with pytest.raises(common.SearchError) as error:
        drive(common.golden(*dq.SWEEP, steps=10), flop)
    print(f"  {error.value}")
    assert "after 10 samples" in str(error.value)


def test_bisection():
    print("bisecting for the last passing point of a step at -48.3 ps")
    found = drive(common.bisect(200.0, -200.0), lambda x: x >= -48.3)
    print(f"  found {found:.3f} ps")
    assert -48.3 <= found <= -48.3 + common.TOLERANCE

    print("bisecting with too few steps")
    with pytest.raises(common.SearchError) as error:
        drive(common.bisect(200.0, -200.0, steps=5), lambda x: x >= -48.3)
    print(f"  {error.value}")
    assert "after 5 steps" in str(error.value)


@pytest.mark.parametrize("passes, words", [(lambda x: True, "both ends"), (lambda x: False, "both ends"),
                                           (lambda x: x < 0.0, "fails while")])
def test_bisection_ends_must_differ(passes, words):
    print(f"bisecting a bracket whose ends give {passes(200.0)} and {passes(-200.0)}")
    with pytest.raises(common.SearchError) as error:
        drive(common.bisect(200.0, -200.0), passes)
    print(f"  {error.value}")
    assert words in str(error.value)


def test_latest_needs_a_failing_side():
    print("looking for the latest offset on a curve that stays flat down to the late end")
    samples = {0.0: 300.0, 100.0: 300.5, 200.0: 302.0}
    with pytest.raises(common.SearchError) as error:
        drive(common.latest(samples, -50.0), lambda x: 300.0)
    print(f"  {error.value}")
    assert "both ends" in str(error.value)


def test_lockstep_shares_runs():
    print("running a short and a long bisection in lockstep")
    runs = []

    def measure(points):
        runs.append(sorted(points))
        return {key: point >= {"dut": 10.0, "ref": -30.0}[key] for key, point in points.items()}

    found = lockstep({"dut": common.bisect(200.0, -200.0, tolerance=50.0),
                      "ref": common.bisect(200.0, -200.0)}, measure)
    print(f"  {len(runs)} runs, found {found}")
    assert 10.0 <= found["dut"] <= 60.0 and -30.0 <= found["ref"] <= -29.0
    assert runs[0] == ["dut", "ref"] and runs[-1] == ["ref"]


def results(rise, fall):
    row = {"setup": 100.0, "hold": -50.0, "clkq": 180.0}
    return {"rise": {"dut": row | rise, "ref": row | {"min_dq": 400.0}},
            "fall": {"dut": row | fall, "ref": row | {"min_dq": 410.0}}}


@pytest.mark.parametrize("rise, fall, worse", [(280.0, 290.0, 290.0), (290.0, 280.0, 290.0),
                                               (285.0, 285.0, 285.0)])
def test_worse_edge_min_dq(rise, fall, worse):
    print(f"taking the figure of minima {rise} ps rising and {fall} ps falling")
    table = dq.figures(results({"min_dq": rise}, {"min_dq": fall}), 66.0, dq.SLOTS, PREFIXES)
    assert table["min_dq_ps"] == worse
    assert (table["min_dq_rise_ps"], table["min_dq_fall_ps"]) == (rise, fall)
    assert table["min_dq_fo4"] == pytest.approx(worse / 66.0)
    assert table["dfrbp_min_dq_ps"] == 410.0
    assert table["dq_margin_ps"] == pytest.approx(410.0 - worse)

    print("  showing the dut slot alone")
    alone = dq.figures(results({"min_dq": rise}, {"min_dq": fall}), 66.0, ("dut",), PREFIXES)
    assert alone == {name: value for name, value in table.items() if name in dq.NAMES}


@pytest.mark.parametrize("name", ["setup", "hold", "clkq"])
@pytest.mark.parametrize("first, second", [(10.0, 20.0), (20.0, 10.0), (-5.0, -5.0)])
def test_worse_edge_others(name, first, second):
    print(f"taking the {name} figure of {first} ps rising and {second} ps falling")
    table = dq.figures(results({"min_dq": 280.0, name: first}, {"min_dq": 290.0, name: second}), 50.0,
                       dq.SLOTS, PREFIXES)
    assert table[f"{name}_ps"] == max(first, second)
    assert table[f"{name}_fo4"] == pytest.approx(max(first, second) / 50.0)


def test_missing_result_or_fo4_fails():
    print("taking figures without a hold result, then with no FO4")
    broken = results({"min_dq": 280.0}, {"min_dq": 290.0})
    del broken["fall"]["ref"]["hold"]
    with pytest.raises(spice.SimError) as error:
        dq.figures(broken, 66.0, dq.SLOTS, PREFIXES)
    print(f"  {error.value}")
    assert "ref slot" in str(error.value)
    with pytest.raises(spice.SimError):
        dq.figures(results({"min_dq": 280.0}, {"min_dq": 290.0}), None, dq.SLOTS, PREFIXES)


# The opening-edge Clk-Q differs from the sampling one here, so that a swap of the two shows
OUTPUT = """\
clkq_dut            =  1.648160e-10 targ=  2.416482e-09 trig=  2.250000e-09
clkq_ref            =  2.694348e-10 targ=  2.519435e-09 trig=  2.250000e-09
openq_dut           =  1.651250e-10 targ=  2.416792e-09 trig=  2.250000e-09
openq_ref           =  2.697500e-10 targ=  2.519750e-09 trig=  2.250000e-09
before_dut          =  1.200000e-05
before_ref          =  -3.100000e-06
after_dut           =  1.199981e+00
after_ref           =  1.199833e+00
fo4_fall            =  6.850986e-11 targ=  7.331726e-10 trig=  6.646628e-10
fo4_rise            =  6.421526e-11 targ=  1.840762e-09 trig=  1.776547e-09
fo4                 =  6.63626e-11
"""

FAILED = (" .meas tran clkq_ref trig v(clk) val=    6.0e-01     td=    1.75e-09     cross=1 targ v(q_ref) "
          "val=    6.0e-01     td=    1.75e-09     cross=1 failed!")


def line_of(name):
    return next(line for line in OUTPUT.splitlines() if line.split()[0] == name)


def test_read_output():
    print("reading a run's measures")
    samples, fo4 = dq.read(OUTPUT, 1.2, rise=True)
    assert samples["dut"].clkq == pytest.approx(164.816)
    assert samples["dut"].opened == pytest.approx(165.125)
    assert samples["ref"].opened == pytest.approx(269.75)
    assert samples["ref"].after == pytest.approx(1.199833)
    assert fo4 == pytest.approx(66.3626)
    assert dq.settled(samples["dut"], 1.2, True) and not dq.settled(samples["dut"], 1.2, False)
    assert dq.settled(samples["dut"], 1.2, True, "opened")

    print("reading a run in which Q of the reference never crossed")
    text = OUTPUT.replace(line_of("clkq_ref"), FAILED).replace(line_of("openq_ref"), FAILED.replace("clkq_", "openq_"))
    text = text.replace("1.199833e+00", "2.0e-04")
    samples, _ = dq.read(text, 1.2, rise=True)
    assert samples["ref"].clkq is None and not dq.settled(samples["ref"], 1.2, True)
    assert samples["ref"].opened is None and not dq.settled(samples["ref"], 1.2, True, "opened")

    print("reading a run in which Q of the reference crossed at the sampling edge alone")
    samples, _ = dq.read(OUTPUT.replace(line_of("openq_ref"), FAILED.replace("clkq_", "openq_")), 1.2, rise=True)
    assert samples["ref"].clkq == pytest.approx(269.4348) and samples["ref"].opened is None
    assert dq.settled(samples["ref"], 1.2, True) and not dq.settled(samples["ref"], 1.2, True, "opened")


@pytest.mark.parametrize("change", ["missing clkq", "missing openq", "missing after", "garbled fo4",
                                    "failed before", "Q not at its old value"])
def test_bad_output_fails(change):
    measure = {"missing clkq": "clkq_dut", "missing openq": "openq_ref", "missing after": "after_dut",
               "garbled fo4": "fo4", "failed before": "before_dut", "Q not at its old value": "before_ref"}[change]
    new = {"missing clkq": "", "missing openq": "", "missing after": "", "garbled fo4": "fo4 = 6.6e-11ps",
           "failed before": FAILED.replace("clkq_ref", "before_dut"),
           "Q not at its old value": "before_ref = 1.15"}[change]
    print(f"reading a run's measures with {change}")
    with pytest.raises(spice.SimError) as error:
        dq.read(OUTPUT.replace(line_of(measure), new), 1.2, rise=True)
    print(f"  {error.value}")


def test_deck_parameters(tmp_path):
    template = dq.DECK.read_text()
    print("building a deck with both offsets set and the closing edge chosen")
    text = common.deck(template, "* header\n.param vdd=1.2\n", ["/cells/a.spice"],
                       {"offset_dut": "12.5000p", "offset_ref": "-3.0000p", "closing": "1"})
    assert text.splitlines()[0] == template.splitlines()[0]
    assert '.include "/cells/a.spice"' in text
    assert "offset_dut=12.5000p" in text and "offset_ref=-3.0000p" in text
    assert re.search(r"(?im)^\.param closing=1$", text)
    assert not re.search(r"(?im)^x.*\bm\s*=", template)

    print(f"writing the {common.CELLS_FILE} of {CELL} beside sg13g2_dfrbp_1")
    assert re.search(rf"(?im)^\.include {common.CELLS_FILE}$", template)
    conditions = dq.conditions_of(cells.load(CELL), "tt_1p20V_27C", tmp_path / "work", {})
    instances = dq.cells_file(conditions)
    for line in instances.splitlines():
        print(f"  | {line}")
    assert instances.splitlines() == ["xdut d_dut clk clkb q_dut vdd 0 belas_tgff_1",
                                      "xref q_ref qn_ref clk d_ref vdd vdd 0 sg13g2_dfrbp_1"]
    assert not re.search(r"(?im)^x.*\bm\s*=", instances)
    assert dq.written(conditions) == ("", [{common.CELLS_FILE: (instances, common.CELLS_FILE)}])

    print("building a deck with a parameter that the bench lacks")
    with pytest.raises(spice.SimError) as error:
        common.deck(template, "", [], {"offset_nosuch": "1p"})
    print(f"  {error.value}")
    print("building a deck from a bench without its title line")
    with pytest.raises(spice.SimError):
        common.deck(template.split("\n", 1)[1], "", [], {})


def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "belas_tgff_1.spice"
    print(f"measuring with the netlist {missing} missing")
    benched = cells.load(CELL)
    kit = spice.netlist(benched.beside)
    sides = (dq.Side("dut", CELL, "", missing, benched.ports),
             dq.Side("ref", benched.beside, PREFIXES["ref"], kit, tuple(common.subcircuit_ports(kit, benched.beside))))
    conditions = dq.Conditions("tt_1p20V_27C", "", 1.2, sides, tmp_path / "work", benched.kind,
                               spice.netlist(dq.LOAD_CELL))
    with pytest.raises(spice.SimError) as error:
        dq.measure(conditions)
    print(f"  {error.value}")
    assert "not found" in str(error.value)
    assert not (tmp_path / "work").exists()


def test_missing_netlist_under_signoff_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corner("tt_1p20V_27C")))
    env = dict(os.environ, SIGNOFF_CORNER="tt_1p20V_27C", SIGNOFF_HEADER=str(header), SIGNOFF_VDD="1.2",
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "work"))
    print(f"running python3 -m belas.bench.dq --cell {CELL} under signoff with no cells.spice")
    result = subprocess.run([sys.executable, "-m", "belas.bench.dq", "--cell", CELL], capture_output=True,
                            text=True, cwd=ROOT, env=env, timeout=60)
    for line in (result.stdout + result.stderr).strip().splitlines():
        print(f"  | {line}")
    assert result.returncode != 0
    assert "cells.spice not found" in result.stderr
    assert " = " not in result.stdout


def test_driver_stands_before_both_cells(tmp_path):
    print(f"writing the {common.CELLS_FILE} of {CELL} with D of both cells behind one {dq.LOAD_CELL}")
    conditions = dq.conditions_of(cells.load(CELL), "tt_1p20V_27C", tmp_path / "work", {}, driver=dq.LOAD_CELL)
    instances = dq.cells_file(conditions)
    for line in instances.splitlines():
        print(f"  | {line}")
    assert instances.splitlines() == ["xdrv_dut dd_dut d_dut vdd 0 sg13g2_inv_1",
                                      "xdut dd_dut clk clkb q_dut vdd 0 belas_tgff_1",
                                      "xdrv_ref dd_ref d_ref vdd 0 sg13g2_inv_1",
                                      "xref q_ref qn_ref clk dd_ref vdd vdd 0 sg13g2_dfrbp_1"]
    assert conditions.folder.name == f"{CELL}_{dq.LOAD_CELL}"

    print("the conditions check still sees the deck with D on its sources")
    note, runs = dq.written(dq.dataclasses.replace(conditions, driver=None, driver_ports=()))
    assert "xdut d_dut " in runs[0][common.CELLS_FILE][0]


@pytest.mark.parametrize("driver, rise, source", [(None, True, "1"), (None, False, "0"),
                                                  (dq.LOAD_CELL, True, "0"), (dq.LOAD_CELL, False, "1")])
def test_driver_turns_the_source_edge(tmp_path, monkeypatch, driver, rise, source):
    print(f"a {'rising' if rise else 'falling'} D at the cell with driver {driver}: the source must "
          f"{'rise' if source == '1' else 'fall'}")
    conditions = dq.conditions_of(cells.load(CELL), "tt_1p20V_27C", tmp_path / "work", {}, driver=driver)
    seen = {}

    def run(text, folder, name):
        seen["text"] = text
        raise spice.SimError("stopped after the deck was written")

    monkeypatch.setattr(dq.spice, "run", run)
    bench = dq.Bench(conditions, "probe", rise)
    with pytest.raises(spice.SimError):
        bench.run({"dut": 100.0}, {})
    assert re.search(rf"(?im)^\.param rise_dut={source} rise_ref={source}$", seen["text"])


def test_other_driver_fails(tmp_path):
    print("asking for sg13g2_buf_4 as the D driver")
    with pytest.raises(spice.SimError) as error:
        dq.conditions_of(cells.load(CELL), "tt_1p20V_27C", tmp_path / "work", {}, driver="sg13g2_buf_4")
    print(f"  {error.value}")
    assert "sg13g2_inv_1" in str(error.value)


# latch sweep and hold bracket

def slow_latch(x, least_at=600.0):
    """D-Q of a slow latch that is still writing at the closing edge until D leads it by least_at ps."""
    if x < 250.0:
        return INF
    return 580.0 + 0.2 * max(0.0, least_at - x) + 0.01 * max(0.0, x - least_at)


def kit_latch(x):
    """D-Q of a latch with its least value at 130 ps and a second, higher dip at 590 ps."""
    if x < 100.0:
        return INF
    return 279.8 + 0.3 * max(0.0, 130.0 - x) + min(0.01 * (x - 130.0), 3.0) - 0.5 * math.exp(-abs(x - 590.0) / 20.0)


def widened(curve, kind):
    """Least D-Q, its offset and the setup of the bench's sweep for a kind, with every sample."""
    low, high, further = dq.sweep_of(kind, dq.DECK.read_text())
    calls, notes = [], []

    def measure(point):
        calls.append(point)
        return curve(point)

    samples = drive(dq.widening(low, high, further, notes.append), measure)
    offset, value = common.least(samples)
    setup = drive(common.latest(samples, low), measure)
    print(f"  least D-Q {value:.3f} ps at {offset:.3f} ps, setup {setup:.3f} ps, {len(calls)} samples")
    for note in notes:
        print(f"  | {note}")
    return offset, value, setup, notes


def test_sweep_of_each_kind():
    template = dq.DECK.read_text()
    print("reading the sweep of each kind from benches/dq.sp")
    print(f"  flip-flop {dq.sweep_of('flip-flop', template)} ps, latch {dq.sweep_of('latch', template)} ps")
    assert dq.sweep_of("flip-flop", template) == (*dq.SWEEP, None)
    assert dq.sweep_of("latch", template) == (*dq.SWEEP, 600.0)


@pytest.mark.parametrize("least_at, fails", [(440.0, False), (590.0, False), (610.0, True)])
def test_latch_least_inside_and_past_the_sweeps(least_at, fails):
    print(f"searching a slow latch whose least D-Q lies at {least_at:g} ps")
    curve = lambda x: slow_latch(x, least_at)
    if fails:
        with pytest.raises(common.SearchError) as error:
            widened(curve, "latch")
        print(f"  {error.value}")
        assert "early end of the sweep (600 ps)" in str(error.value)
        return
    offset, value, setup, notes = widened(curve, "latch")
    assert abs(offset - least_at) < 2.0 and value - 580.0 < 0.1
    assert bool(notes) == (least_at > dq.SWEEP[1])


def test_flip_flop_sweep_does_not_widen():
    print("searching a curve whose least D-Q lies at 600 ps as a flip-flop")
    with pytest.raises(common.SearchError) as error:
        widened(slow_latch, "flip-flop")
    print(f"  {error.value}")
    assert "early end of the sweep (450 ps)" in str(error.value)


def test_latch_keeps_the_first_sweep_when_it_holds_the_least():
    print("searching a latch with its least D-Q at 130 ps and a higher dip at 590 ps")
    offset, value, setup, notes = widened(kit_latch, "latch")
    assert abs(offset - 130.0) < 2.0 and value < 279.9
    assert not notes


@pytest.mark.parametrize("name, value, early", [("period", "1.42n", 455.0), ("period", "1.4n", None),
                                                 ("slew", "1p", 501.0), ("slew", "150p", 650.0)])
def test_short_latch_sweep_fails(name, value, early):
    template = re.sub(rf"\b{name}=\S+", f"{name}={value}", dq.DECK.read_text(), count=1)
    print(f"reading a latch sweep from a deck with {name}={value}")
    if early is not None:
        assert dq.sweep_of("latch", template) == (*dq.SWEEP, early)
        return
    with pytest.raises(spice.SimError) as error:
        dq.sweep_of("latch", template)
    print(f"  {error.value}")
    assert "inside the flip-flop sweep" in str(error.value)


def test_latch_sweep_without_period_fails():
    template = re.sub(r" period=\S+", "", dq.DECK.read_text(), count=1)
    print("reading a latch sweep from a deck that sets no period")
    with pytest.raises(spice.SimError) as error:
        dq.sweep_of("latch", template)
    print(f"  {error.value}")
    assert "period" in str(error.value)


@pytest.mark.parametrize("step, found", [(-199.0, -199.0), (-201.0, -201.0), (-599.0, -599.0), (-601.0, -601.0),
                                         (-999.0, -999.0)])
def test_latch_hold_bracket_moves(step, found):
    moves = dq.hold_moves("latch")
    print(f"bisecting a latch hold that passes down to {step:g} ps, with {moves} moves")
    result = drive(common.bisect(*dq.HOLD_BRACKET, moves=moves), lambda x: x >= step)
    print(f"  found {result:.3f} ps")
    assert found <= result <= found + common.TOLERANCE


def test_latch_hold_past_the_opening_edge_fails():
    print("bisecting a latch hold that passes down to -1001 ps")
    with pytest.raises(common.SearchError) as error:
        drive(common.bisect(*dq.HOLD_BRACKET, moves=dq.hold_moves("latch")), lambda x: x >= -1001.0)
    print(f"  {error.value}")
    assert "after 2 moves" in str(error.value)


def test_flip_flop_hold_bracket_stays():
    print("bisecting a flip-flop hold that passes down to -201 ps")
    assert dq.hold_moves("flip-flop") == 0
    with pytest.raises(common.SearchError) as error:
        drive(common.bisect(*dq.HOLD_BRACKET, moves=dq.hold_moves("flip-flop")), lambda x: x >= -201.0)
    print(f"  {error.value}")
    assert "both ends 200 and -200 ps pass" in str(error.value)


# two copies of each clock phase

def test_clock_copies_share_one_clock(tmp_path):
    benched = cells.load("belas_dicelat_1")
    print(f"writing the {common.CELLS_FILE} of belas_dicelat_1 beside {benched.beside}")
    netlist = tmp_path / "belas_dicelat_1.spice"
    netlist.write_text(".subckt belas_dicelat_1 D CLK0 CLKB0 CLK1 CLKB1 Q VDD VSS\n.ends\n")
    conditions = dq.conditions_of(benched, "tt_1p20V_27C", tmp_path / "work", {}, netlist=netlist)
    instances = dq.cells_file(conditions).splitlines()
    for line in instances:
        print(f"  | {line}")
    assert instances == ["xdut d_dut clk clkb clk clkb q_dut vdd 0 belas_dicelat_1",
                         "xref q_ref d_ref clk vdd 0 sg13g2_dlhq_1"]
    assert conditions.kind == "latch"

    print("checking the deck of belas_dicelat_1 against the bench conditions")
    dq.check(conditions)
