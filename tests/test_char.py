"""Characteriser tests."""

import itertools
import os
import sys

import pytest

from belas import ROOT, spice
from belas import liberty as reader
from belas.char import deck, engine, liberty, measure, pins, search
from belas.char.__main__ import main
from belas.char.cells import FLIP_FLOPS, FlipFlop
from belas.char.deck import CharError
from belas.char.liberty import Characterised
from belas.char.measure import Point

CASES = ROOT / "tests" / "cases"
FLOP = FLIP_FLOPS["belas_tgff_1"]
TT = spice.Corner("tt_1p20V_27C", "tt", 1.2, 27.0)
GRID = engine.CI_GRID


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Put the stand-in ngspice of tests/cases first on PATH."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!{sys.executable}\n" + (CASES / "char_ngspice.py").read_text())
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return monkeypatch


def clock_point(folder, netlist=None):
    return measure.clock_edges(TT, FLOP, netlist or spice.netlist(FLOP.name), 20e-12, 2e-15, (1,), folder)


# failed runs

def test_impossible_circuit_fails(tmp_path):
    print("running ngspice on a stand-in cell whose output is held at 0 V and 1 V")
    with pytest.raises(spice.SimError) as error:
        clock_point(tmp_path, CASES / "char_impossible.spice")
    print(f"  {error.value}")
    assert "timestep too small" in str(error.value).lower()


@pytest.mark.parametrize("setting, value, words", [
    ("CHAR_NGSPICE", "exit", ("exited 1", "timestep too small")),
    ("CHAR_NGSPICE", "timestep", ("timestep too small",)),
    ("CHAR_NGSPICE_FAIL", "rlow_mid", ("measure rlow_mid failed",)),
], ids=["nonzero exit", "timestep too small with status 0", "missing measure"])
def test_failed_run_fails(tmp_path, fake_ngspice, setting, value, words):
    print(f"a stand-in ngspice run with {setting}={value}")
    fake_ngspice.setenv(setting, value)
    with pytest.raises(spice.SimError) as error:
        clock_point(tmp_path)
    print(f"  {error.value}")
    assert all(word in str(error.value).lower() for word in words)


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    print("characterising a cell that signoff extract has not written")
    monkeypatch.setitem(FLIP_FLOPS, "belas_nocell", FlipFlop("belas_nocell", "CLK", "CLKB", "D", "Q"))
    status = main(["--corner", TT.name, "--cell", "belas_nocell", "--out", str(tmp_path / "lib"),
                   "--work", str(tmp_path / "work"), "--jobs", "1"])
    said = capsys.readouterr().err
    print(f"  {said.strip()}")
    assert status == 1 and "belas_nocell.spice not found" in said
    assert not (tmp_path / "lib").exists()


def test_failed_task_stops_the_run(tmp_path, monkeypatch):
    print("a pool in which one of two tasks fails")

    def fail(folder):
        raise spice.SimError("ngspice: stand-in failure")

    jobs = [("setup stand-in", "constraint", ("setup", 1, 20e-12, 20e-12), lambda folder: 90e-12),
            ("hold stand-in", "constraint", ("hold", 1, 20e-12, 20e-12), fail)]
    monkeypatch.setattr(engine, "tasks", lambda *arguments: jobs)
    with pytest.raises(CharError) as error:
        engine.characterise([TT.name], [FLOP.name], tmp_path / "lib", tmp_path / "work", 2, say=lambda text: None)
    print(f"  {error.value}")
    assert "hold stand-in: ngspice: stand-in failure" in str(error.value)
    assert not (tmp_path / "lib").exists()


def test_committed_folder_refused(capsys):
    print("asking the characteriser to write into lib/")
    status = main(["--corner", TT.name, "--out", str(ROOT / "lib")])
    said = capsys.readouterr().err
    print(f"  {said.strip()}")
    assert status == 1 and "make views" in said


def test_unknown_corner_fails(capsys):
    print("asking for a corner that the limits file does not have")
    assert main(["--corner", "nokit_corner", "--out", "build/char_test"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


def test_wrong_final_level_fails():
    print("a Clk-Q run whose Q ends at mid-rail")
    bench = measure.clock_bench(FLOP, 1, "low", 20e-12, 2e-15)
    found = {"rlow_final": 0.6, "rlow_mid": 1e-9, "rlow_lower": 1e-9, "rlow_upper": 1e-9, "rlow_charge": 0,
             "rlow_standing": 0}
    with pytest.raises(CharError) as error:
        measure.figures(FLOP, bench, 1, "low", TT, 0, found, "test")
    print(f"  {error.value}")
    assert "ends at 0.6 V" in str(error.value)


def test_overlapping_edges_fail():
    print("two edges of one pin that overlap")
    with pytest.raises(CharError):
        deck.waveform(0, [(1e-9, 0.24e-9), (1.3e-9, 0.24e-9)], 1.2)
    points = deck.waveform(0, [(1e-9, 0.24e-9), (1.5e-9, 0.24e-9)], 1.2).split()
    print(f"  a 0.24 ns slew ramps from {points[2]} to {points[4]} s")
    assert float(points[4]) - float(points[2]) == pytest.approx(0.24e-9 / 0.6)


# searches

def test_bisection_keeps_passing_end():
    limit = 123.4e-12
    print(f"bisecting a criterion that passes from {limit * 1e12} ps")
    found = search.bisect(lambda offset: offset >= limit, 0.45e-9, -0.05e-9)
    print(f"  {found * 1e12:.3f} ps")
    assert limit <= found <= limit + search.TOLERANCE


def test_bracket_ends_agree():
    for outcome in (True, False):
        print(f"a bracket whose ends both {'pass' if outcome else 'fail'}")
        with pytest.raises(CharError) as error:
            search.bisect(lambda offset: outcome, 0.45e-9, -0.05e-9)
        print(f"  {error.value}")
        assert "both ends" in str(error.value)


def test_bracket_ends_swapped():
    print("a bracket whose pass end fails and fail end passes")
    with pytest.raises(CharError) as error:
        search.bisect(lambda offset: offset < 0, 0.45e-9, -0.05e-9)
    assert "fails while" in str(error.value)


def test_bisection_not_converged():
    print("a bracket 4 ns wide with 8 steps, for 2 ps")
    with pytest.raises(CharError) as error:
        search.bisect(lambda offset: offset >= 0, 2e-9, -2e-9)
    print(f"  {error.value}")
    assert "after 8 steps" in str(error.value)


def test_bisection_just_past_tolerance():
    width = search.TOLERANCE * 2 ** search.STEPS
    print(f"a bracket of {width * 1e12:.0f} ps converges in {search.STEPS} steps")
    search.bisect(lambda offset: offset >= 0.1e-12, width / 2, -width / 2)
    print(f"  and one 0.1 % wider does not")
    with pytest.raises(CharError):
        search.bisect(lambda offset: offset >= 0.1e-12, width * 1.001 / 2, -width * 1.001 / 2)


def race(kind, outcome):
    one = search.Race(TT, FLOP, None, kind, 1, 20e-12, 20e-12, None)
    one.reference, one.outcome = 100e-12, outcome
    return one


def test_push_out_limit():
    for factor, expected in ((1.0999, True), (1.1001, False)):
        print(f"setup with Clk-Q at {factor:.4f} of its unstressed value")
        assert race("setup", lambda offset: (True, factor * 100e-12, 0.0)).passes(0) is expected


def test_hold_glitch_limit():
    for fraction, expected in ((0.0999, True), (0.1001, False)):
        print(f"hold with a glitch of {fraction:.4f} of the rail")
        assert race("hold", lambda offset: (True, 100e-12, fraction * TT.vdd)).passes(0) is expected


def test_race_reports_passing_end(monkeypatch):
    limit = 87.3e-12
    print(f"a setup race that pushes Clk-Q out by more than 10 % below {limit * 1e12} ps")
    one = race("setup", lambda offset: (offset > 0, 100e-12 * (1.2 if offset < limit else 1.0), 0.0))
    found = one.limit()
    print(f"  {found * 1e12:.3f} ps")
    assert limit <= found <= limit + search.TOLERANCE


# the walk

def test_walk_visits_every_state():
    spans = pins.windows(FLOP, 20e-12)
    states = {pins.state_text(FLOP, span.after) for span in spans}
    print(f"the walk holds {len(states)} states")
    assert len(states) == 8
    for level, edge in itertools.product((0, 1), (0, 1)):
        quiet = [span for span in spans if span.pin == FLOP.data and span.edge == edge
                 and span.before[FLOP.clock] == level and span.before[FLOP.output] == span.after[FLOP.output]]
        print(f"  {len(quiet)} data edges {edge} that leave Q alone with CLK at {level}")
        assert quiet


# the worst of several

def test_slowest_side_state():
    fast, slow = Point(100e-12, 50e-12, 1e-15, "low"), Point(101e-12, 40e-12, 2e-15, "high")
    for points in ([fast, slow], [slow, fast]):
        print(f"slowest of {[point.way for point in points]}")
        assert measure.slowest(points) is slow
    with pytest.raises(CharError):
        measure.slowest([])


def test_greatest():
    for values in ([1.0, 2.0], [2.0, 1.0]):
        print(f"greatest of {values}")
        assert pins.greatest(values, "test") == 2.0
    with pytest.raises(CharError):
        pins.greatest([], "test")


def test_store_takes_greatest():
    for order in (1, -1):
        figures = pins.Figures({("D", 1): [2e-15, 8e-15][::order]}, {("D", "!CLK", 1): [3e-15, 5e-15][::order]},
                               {"!D & !CLK & !Q": [1e-10, 2e-10][::order]})
        result = Characterised(FLOP, 1.0, ROOT)
        engine.store(result, "walk", GRID.slews[1], figures, GRID)
        print(f"stored from a walk in order {order}: {result.capacitance}, {result.energy}, {result.leakage}")
        assert result.capacitance["D", 1] == 8e-15
        assert result.energy["D", "!CLK", 1, GRID.slews[1]] == 5e-15
        assert result.leakage["!D & !CLK & !Q"] == 2e-10


# Liberty

def characterised():
    result = Characterised(FLOP, 32.256, ROOT / "build" / "extracted" / "belas_tgff_1.spice")
    for edge, (at, slew), (to, load) in itertools.product((0, 1), enumerate(GRID.slews), enumerate(GRID.loads)):
        result.delay[edge, slew, load] = Point((100 + 10 * at + to + 5 * edge) * 1e-12, (50 + at + to) * 1e-12,
                                               (10 + edge + at / 10) * 1e-15, "low")
    for kind, edge, data, clock in itertools.product(("setup", "hold"), (0, 1), GRID.constraint_slews,
                                                      GRID.constraint_slews):
        result.constraint[kind, edge, data, clock] = (1 if kind == "setup" else -1) * (data + clock + edge * 1e-12)
    for (pin, when), edge, slew in itertools.product((("D", "!CLK"), ("D", "CLK"), ("CLK", "1"), ("CLKB", "1")),
                                                     (0, 1), GRID.slews):
        result.energy[pin, when, edge, slew] = (1 + edge + slew * 1e9) * 1e-15
    for pin, edge in itertools.product(FLOP.inputs, (0, 1)):
        result.capacitance[pin, edge] = (5 + edge) * 1e-15
    for state in itertools.product(("!D", "D"), ("!CLK", "CLK"), ("!Q", "Q")):
        result.leakage[" & ".join(state)] = 0.3e-9
    return result


def read_back(result):
    text = liberty.library(TT, [result], GRID)
    return reader.parse(text).child("cell", FLOP.name)


def test_table_read_back():
    result = characterised()
    cell = read_back(result)
    print("reading back cell_rise of Q and the fall_constraint of the hold of D")
    timing = cell.child("pin", "Q").child("timing")
    rows = reader.table(timing.child("cell_rise"))[2]
    for (at, slew), (to, load) in itertools.product(enumerate(GRID.slews), enumerate(GRID.loads)):
        assert rows[at][to] * 1e-9 == pytest.approx(result.delay[1, slew, load].delay, abs=1e-15)
    hold = [group for group in cell.child("pin", "D").children("timing")
            if group.attributes["timing_type"] == "hold_rising"]
    rows = reader.table(hold[0].child("fall_constraint"))[2]
    for (at, data), (to, clock) in itertools.product(enumerate(GRID.constraint_slews), repeat=2):
        assert rows[at][to] * 1e-9 == pytest.approx(result.constraint["hold", 0, data, clock], abs=1e-15)
    print(f"  {len(rows)} x {len(rows[0])} constraint values kept")


def test_missing_table_fails():
    for table, remove in (("cell_rise", lambda result: result.delay.pop((1, GRID.slews[2], GRID.loads[0]))),
                          ("rise_constraint", lambda result: result.constraint.pop(("setup", 1, 0.02e-9, 0.24e-9))),
                          ("rise_power", lambda result: result.energy.pop(("CLK", "1", 1, GRID.slews[0])))):
        result = characterised()
        remove(result)
        print(f"writing a library with a point of {table} missing")
        with pytest.raises(CharError) as error:
            liberty.library(TT, [result], GRID)
        print(f"  {error.value}")
        assert f"no {table}" in str(error.value)


def test_capacitance_takes_greater_edge():
    for rise, fall in ((3e-15, 7e-15), (7e-15, 3e-15)):
        result = characterised()
        result.capacitance["D", 1], result.capacitance["D", 0] = rise, fall
        pin = read_back(result).child("pin", "D")
        print(f"rise {rise * 1e15:g} fF, fall {fall * 1e15:g} fF: capacitance {pin.attributes['capacitance']} pF")
        assert float(pin.attributes["capacitance"]) == pytest.approx(7e-3)


def test_header_states_the_method():
    text = liberty.library(TT, [characterised()], GRID)
    header = " ".join(line.strip(" /*") for line in text[:text.index("library (")].splitlines())
    print("checking the header for the thresholds, waveform, grid, criterion and netlist")
    for words in ("Generated by belas.char", "build/extracted/belas_tgff_1.spice", "straight ramp",
                  "s / 0.6", "50 %", "20 % to 80 %", "8 steps", "10 % over its unstressed value",
                  "0.02, 0.06, 0.24 ns", "0.002, 0.01, 0.04 pF", "nW", "pJ"):
        assert words in " ".join(header.split()), words
