"""Characteriser tests."""

import dataclasses
import itertools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from belas import ROOT, spice
from belas import liberty as reader
from belas import cell as cells
from belas.char import deck, driver, engine, liberty, measure, pins, search
from belas.bench import pins as bench_pins
from belas.char.__main__ import main
from belas.char.cells import (COLUMNS, DRIVERS, FLIP_FLOPS, LATCHES, PHYSICAL, Column, Driver, FlipFlop, Latch,
                               Physical, bus, check, with_nodes)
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


@pytest.mark.parametrize("missed, loads", [(0.0999, True), (0.1001, False)])
def test_start_state_not_loaded_fails(tmp_path, fake_ngspice, missed, loads):
    print(f"a Clk-Q run whose output is {missed * 100:g} % of the supply off its start level once loaded")
    fake_ngspice.setenv("CHAR_NGSPICE_SET", f"rlow_loaded_missed={missed}")
    bench = measure.clock_bench(FLOP, 1, "low", 20e-12, 2e-15)
    text = deck.compose(TT, FLOP, spice.netlist(FLOP.name), [bench], [], measure.END)
    if loads:
        deck.run(text, tmp_path, "loaded")
        return
    with pytest.raises(CharError) as error:
        deck.run(text, tmp_path, "loaded")
    print(f"  {error.value}")
    assert "start state of bench rlow did not load" in str(error.value)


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


def test_bracket_moves_towards_the_limit():
    width = 0.5e-9
    cases = [("setup below the fail end", -0.3e-9, 0.45e-9, -0.05e-9),
             ("setup beyond the pass end", 0.8e-9, 0.45e-9, -0.05e-9),
             ("hold beyond the pass end", 0.35e-9, 0.20e-9, -0.30e-9),
             ("hold below the fail end", -0.6e-9, 0.20e-9, -0.30e-9)]
    for name, limit, passing, failing in cases:
        # the criterion passes on the side of the pass end, whichever way the bracket points
        side = 1 if passing > failing else -1
        tried = []

        def passes(offset):
            tried.append(offset)
            return side * (offset - limit) >= 0

        found = search.bisect(passes, passing, failing)
        print(f"{name}: limit {limit * 1e12:.0f} ps found at {found * 1e12:.2f} ps in {len(tried)} runs")
        assert abs(found - limit) <= search.TOLERANCE and side * (found - limit) >= 0
        assert len(tried) <= 2 + search.MOVES + search.STEPS
        assert min(tried) >= min(passing, failing) - search.MOVES * width - 1e-15
        assert max(tried) <= max(passing, failing) + search.MOVES * width + 1e-15


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_bracket_moves_are_bounded(kind):
    passing, failing = search.BRACKETS[kind]
    width = passing - failing
    for direction, name in ((1, "beyond the pass end"), (-1, "below the fail end")):
        end = (passing if direction > 0 else failing) + direction * search.MOVES * width
        for past, expected in ((-0.5e-12, True), (0.5e-12, False)):
            limit = end + direction * past
            print(f"{kind} {name}, {abs(past) * 1e12:g} ps {'inside' if expected else 'past'} the reach of "
                  f"{search.MOVES} moves at {end * 1e12:.0f} ps")
            if expected:
                found = search.bisect(lambda offset: offset >= limit, passing, failing)
                assert abs(found - limit) <= search.TOLERANCE
                continue
            with pytest.raises(CharError) as error:
                search.bisect(lambda offset: offset >= limit, passing, failing)
            print(f"  {error.value}")
            assert f"after {search.MOVES} moves" in str(error.value)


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


def test_header_of_a_single_clock_cell():
    single = FlipFlop("char_clock_delayed", clock="CK", complement="", data="D", output="Q")
    result = characterised()
    result.flop = single
    for pin in ("CLK", "CLKB"):
        for edge in (0, 1):
            result.capacitance.pop((pin, edge))
    result.capacitance.update({("CK", 0): 5e-15, ("CK", 1): 6e-15})
    result.energy = {(("CK" if pin == "CLK" else pin), when, edge, slew): energy
                     for (pin, when, edge, slew), energy in result.energy.items() if pin != "CLKB"}
    text = liberty.library(TT, [result], GRID)
    header = " ".join(" ".join(line.strip(" /*") for line in text[:text.index("library (")].splitlines()).split())
    print("checking the header of a cell with one clock pin, CK")
    for words in ("( ", " )", "  ", "CLKB", "complement", "None"):
        assert words not in header, words
    assert "one CK pulse" in header and "Q at CK slews" in header

    print("and of belas_tgff_1, whose CLKB is the complement of CLK")
    text = liberty.library(TT, [characterised()], GRID)
    header = " ".join(" ".join(line.strip(" /*") for line in text[:text.index("library (")].splitlines()).split())
    assert "complement pin (CLKB of CLK)" in header


# start state

def test_start_state_is_clocked_in():
    bench = deck.Bench("w", {FLOP.data: 0, FLOP.clock: 0, FLOP.output: 1}, [(FLOP.clock, 3e-9, 20e-12)])
    loading = bench.loading(FLOP)
    print(f"a bench that holds Q = 1 with D = 0 is loaded by {loading}")
    assert loading[FLOP.data] == (1, [(deck.LOAD_DATA, deck.QUICK)])
    assert loading[FLOP.clock] == (0, [(deck.LOAD_RISE, deck.QUICK), (deck.LOAD_FALL, deck.QUICK),
                                       (3e-9, 20e-12)])
    same = deck.Bench("t", {FLOP.data: 1, FLOP.clock: 0, FLOP.output: 1}).loading(FLOP)
    print(f"  and one that holds Q = 1 with D = 1 by {same}")
    assert same[FLOP.data] == (1, [])


@pytest.mark.parametrize("start, edges, words", [
    ({"D": 0, "CLK": 0}, [], "no start level of Q"),
    ({"D": 0, "CLK": 1, "Q": 0}, [], "starts with CLK high"),
    ({"D": 0, "CLK": 0, "Q": 0}, [("D", deck.LOADED + deck.ramp(60e-12) / 2 - 1e-12, 60e-12)], "before the start"),
], ids=["no output level", "clock high", "edge inside the load"])
def test_bad_start_fails(start, edges, words):
    print(f"a bench with start {start} and edges {edges}")
    with pytest.raises(CharError) as error:
        deck.Bench("w", start, edges).loading(FLOP)
    print(f"  {error.value}")
    assert words in str(error.value)


def test_edge_just_after_the_load_passes():
    edge = (FLOP.data, deck.LOADED + deck.ramp(60e-12) / 2 + 1e-12, 60e-12)
    print(f"a data edge that begins 1 ps after the start state is loaded")
    assert deck.Bench("w", {"D": 0, "CLK": 0, "Q": 0}, [edge]).loading(FLOP)[FLOP.data] == (0, [edge[1:]])


# stand-in cells built from the extracted belas_tgff_1 and sg13g2_inv_1

BUFFERED = FlipFlop("char_buffered_q", clock="CLK", complement="CLKB", data="D", output="Q")
DELAYED = FlipFlop("char_clock_delayed", clock="CK", complement="", data="D", output="Q")


def joined(folder, name):
    """The case's netlist with the extracted netlists of the cells that it instantiates."""
    path = folder / f"{name}.spice"
    parts = [spice.netlist(cell).read_text() for cell in ("belas_tgff_1", "sg13g2_inv_1")]
    path.write_text("\n".join(parts + [(CASES / f"{name}.spice").read_text()]))
    return path


def clock_to_output(library, cell):
    timing = reader.read(library).child("cell", cell).child("pin", "Q").child("timing")
    return {kind: reader.table(timing.child(kind))[2] for kind in ("cell_rise", "cell_fall")}


def test_buffered_output_characterises(tmp_path):
    bare = ROOT / "build" / "lib" / f"belas_{TT.name}.lib"
    if not bare.is_file():
        pytest.fail(f"{bare} not found; run make char")
    print("characterising belas_tgff_1 with Q buffered by two sg13g2_inv_1 at tt")
    jobs = len(os.sched_getaffinity(0))
    written = engine.characterise_cells([TT.name], [(BUFFERED, joined(tmp_path, BUFFERED.name), 32.256)],
                                        tmp_path / "lib", tmp_path / "work", jobs, say=lambda text: None)
    buffered, plain = clock_to_output(written[0], BUFFERED.name), clock_to_output(bare, FLOP.name)
    for kind in buffered:
        for row, (with_buffer, without) in enumerate(zip(buffered[kind], plain[kind])):
            print(f"  {kind} at {GRID.slews[row] * 1e9:g} ns: {with_buffer} ns buffered, {without} ns bare")
            assert all(one > other for one, other in zip(with_buffer, without))


@pytest.mark.parametrize("clock_slew", [0.24e-9, 1.2e-9], ids=["0.24 ns", "1.2 ns"])
def test_delayed_clock_moves_the_brackets(tmp_path, clock_slew):
    corner = spice.corner("ss_1p08V_125C")
    netlist = joined(tmp_path, DELAYED.name)
    print(f"setup and hold of belas_tgff_1 behind two loaded inverters at {corner.name}, CK slew "
          f"{clock_slew * 1e9:g} ns")
    races = {(kind, edge): search.Race(corner, DELAYED, netlist, kind, edge, 60e-12, clock_slew,
                                       tmp_path / f"{kind}{edge}")
             for kind, edge in itertools.product(("setup", "hold"), (1, 0))}
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        found = dict(zip(races, pool.map(lambda race: race.limit(), races.values())))
    for (kind, edge), race in races.items():
        print(f"  {kind} of a {measure.EDGES[edge]} D: {found[kind, edge] * 1e12:.1f} ps in {race.runs} runs")

    # The late clock puts both setups below the first bracket's fail end and the worse hold beyond
    # its pass end, so each of these was found only after the bracket moved.
    assert max(found["setup", edge] for edge in (0, 1)) < search.BRACKETS["setup"][1]
    assert max(found["hold", edge] for edge in (0, 1)) > search.BRACKETS["hold"][0]


# committed Liberty

def committed_figures(path):
    """Figures of belas_tgff_1 as a committed Liberty gives them, on the CI grid."""
    cell = reader.read(path).child("cell", FLOP.name)
    result = Characterised(FLOP, float(cell.attribute("area")), ROOT / "build" / "extracted" / "belas_tgff_1.spice")
    for group in cell.children("leakage_power"):
        result.leakage[group.attributes["when"]] = float(group.attributes["value"]) * 1e-9
    for pin in cell.children("pin"):
        name = pin.args[0]
        if pin.attributes["direction"] == "input":
            for edge in (1, 0):
                result.capacitance[name, edge] = float(pin.attributes[f"{measure.EDGES[edge]}_capacitance"]) * 1e-12
            for timing in pin.children("timing"):
                kind = timing.attributes["timing_type"].split("_")[0]
                for edge in (1, 0):
                    rows = reader.table(timing.child(f"{measure.EDGES[edge]}_constraint"))[2]
                    for (at, data), (to, clock) in itertools.product(enumerate(GRID.constraint_slews), repeat=2):
                        result.constraint[kind, edge, data, clock] = rows[at][to] * 1e-9
            # The reader takes only two-axis tables, so the one row of input energy is split here.
            for power in pin.children("internal_power"):
                when = power.attributes.get("when", "1")
                for edge in (1, 0):
                    row = power.child(f"{measure.EDGES[edge]}_power").attributes["values"][0].split(",")
                    for at, slew in enumerate(GRID.slews):
                        result.energy[name, when, edge, slew] = float(row[at]) * 1e-12
            continue
        timing, power = pin.child("timing"), pin.child("internal_power")
        for edge in (1, 0):
            label = measure.EDGES[edge]
            delay, transition, energy = (reader.table(group.child(kind))[2] for group, kind in
                                         ((timing, f"cell_{label}"), (timing, f"{label}_transition"),
                                          (power, f"{label}_power")))
            for (at, slew), (to, load) in itertools.product(enumerate(GRID.slews), enumerate(GRID.loads)):
                result.delay[edge, slew, load] = Point(delay[at][to] * 1e-9, transition[at][to] * 1e-9,
                                                       energy[at][to] * 1e-12, "low")
    return result


def mean_apart(text):
    """The text without its cell_leakage_power lines, and their values."""
    lines = text.splitlines()
    mean = [line.strip().startswith("cell_leakage_power :") for line in lines]
    return ([line for line, dropped in zip(lines, mean) if not dropped],
            [float(line.split(":")[1].strip(" ;")) for line, dropped in zip(lines, mean) if dropped])


def cell_group(text, name):
    """Lines of one cell group of a Liberty text."""
    lines = text.splitlines()
    start = lines.index(f"  cell ({name}) {{")
    stop = lines.index("  }", start)
    return "\n".join(lines[start:stop + 1])


@pytest.mark.parametrize("corner", ["tt_1p20V_27C", "ss_1p08V_125C"])
def test_committed_liberty_written_again(corner):
    path = ROOT / "lib" / f"belas_{corner}.lib"
    print(f"writing the belas_tgff_1 group of {path.name} again from its own figures")
    text = liberty.library(spice.corner(corner), [committed_figures(path)], GRID)
    written, means = mean_apart(cell_group(text, FLOP.name))
    committed, committed_means = mean_apart(cell_group(path.read_text(), FLOP.name))
    assert written == committed

    # The mean is taken here of the states as printed, so its last digit may differ by one.
    print(f"  the same byte for byte but for cell_leakage_power, {means} nW against {committed_means} nW")
    assert means == pytest.approx(committed_means, abs=1.01e-5)


# columns, the clock driver and cells without logic

COLUMN = COLUMNS["belas_col8_tgff"]
DRIVER = DRIVERS["belas_clkdrv_20"]
COLUMN_GRID, DRIVER_GRID = engine.COLUMN_GRID, engine.DRIVER_GRID


def stub_netlist(folder, cell):
    """A netlist that holds only the cell's .subckt line, for decks that are composed and not run."""
    path = folder / f"{cell.name}.spice"
    path.write_text(f".subckt {cell.name} {' '.join(cell.ports)}\n.ends\n")
    return path


def characterised_column(flop=COLUMN, grid=COLUMN_GRID):
    """Made-up figures of a column, different for every bit."""
    result = Characterised(flop, 330.0, ROOT / "build" / "extracted" / f"{flop.name}.spice")
    for bit, (data, output) in enumerate(flop.bits):
        for edge, (at, slew), (to, load) in itertools.product((0, 1), enumerate(grid.slews), enumerate(grid.loads)):
            result.delay[output, edge, slew, load] = Point((200 + 10 * at + to + 5 * edge + bit) * 1e-12,
                                                           (40 + at + to) * 1e-12, (150 + edge + bit) * 1e-15, "low")
        for kind, edge, data_slew, clock in itertools.product(("setup", "hold"), (0, 1), grid.constraint_slews,
                                                               grid.constraint_slews):
            result.constraint[data, kind, edge, data_slew, clock] = \
                (1 if kind == "setup" else -1) * (data_slew + clock + edge * 1e-12) + bit * 1e-12
        for when, edge, slew in itertools.product(("!CK", "CK"), (0, 1), grid.slews):
            result.energy[data, when, edge, slew] = (1 + edge + bit) * 1e-15
        for edge in (0, 1):
            result.capacitance[data, edge] = (8 + edge) * 1e-15
    for edge, slew in itertools.product((0, 1), grid.slews):
        result.energy["CK", "1", edge, slew] = (140 + edge) * 1e-15
    result.capacitance.update({("CK", 0): 6e-15, ("CK", 1): 7e-15})
    for levels in itertools.product((0, 1), repeat=3):
        result.leakage[pins.state_text(flop, flop.levels(*levels))] = 1.3e-9
    return result


def characterised_driver(clock_driver=DRIVER, grid=DRIVER_GRID):
    result = Characterised(clock_driver, 33.6, ROOT / "build" / "extracted" / f"{clock_driver.name}.spice")
    for (at, pin), edge, slew, load in itertools.product(enumerate(clock_driver.output_pins), (0, 1), grid.slews,
                                                           grid.loads):
        result.delay[pin, edge, slew, load] = Point((100 + 20 * at + 5 * edge) * 1e-12, 60e-12, 20e-15, "")
    result.capacitance.update({("CK", 0): 6e-15, ("CK", 1): 7e-15})
    result.leakage.update({"!CK": 0.8e-9, "CK": 0.9e-9})
    return result


def characterised_physical(name):
    result = Characterised(PHYSICAL[name], 13.44)
    for pin, edge in itertools.product(result.flop.through, (0, 1)):
        result.capacitance[pin, edge] = 0.7e-15
    return result


def every_kind():
    return [characterised(), characterised_column(), characterised_driver(),
            characterised_physical("belas_endcap_20"), characterised_physical("belas_tap_20")]


def test_column_deck_drives_and_loads_every_bit(tmp_path):
    netlist = stub_netlist(tmp_path, COLUMN)
    bench = measure.clock_bench(COLUMN, 1, "high", 20e-12, 40e-15)
    lines = measure.measures(COLUMN, bench, 1, TT.vdd, measure.EVENT - 0.1e-9)
    text = deck.compose(TT, COLUMN, netlist, [bench], lines, measure.END)
    print("a Clk-Q deck of the column holds a source, a load, a start check and Clk-Q of every bit")
    waveforms = set()
    for data, output in COLUMN.bits:
        source = next(line for line in text.splitlines() if line.startswith(f"vrhigh_{data.lower()} "))
        waveforms.add(source.split(" 0 pwl")[1])
        assert f"crhigh_load_{output.lower()} rhigh_{output.lower()} 0 4e-14" in text
        assert f".meas tran rhigh_loaded_missed_{output.lower()} " in text
        assert f".meas tran rhigh_mid_{output.lower()} when v(rhigh_{output.lower()})" in text
    assert len(waveforms) == 1 and "vrhigh_ck rhigh_ck 0 pwl(" in text and "clkb" not in text
    print(f"  every D pin moves alike: {waveforms.pop()[:60]}...")

    print("and a hold deck of the column races every bit at an offset of its own")
    race = search.Race(TT, COLUMN, netlist, "hold", 1, 20e-12, 20e-12, tmp_path)
    offsets = {pin: bit * 10e-12 for bit, pin in enumerate(COLUMN.data_pins)}
    for bench in race.benches(offsets):
        for pin in COLUMN.data_pins:
            assert [time for time, _ in bench.events(pin)] == [search.EVENT + offsets[pin]]

    print("and the walk moves every D pin at each data step")
    spans = pins.windows(COLUMN, 20e-12)
    data_steps = [span for span in spans if span.pin in COLUMN.data_pins]
    assert data_steps and all(set(pins.moved(COLUMN, span)) == set(COLUMN.data_pins) for span in data_steps)
    assert len({pins.state_text(COLUMN, span.after) for span in spans}) == 8


def test_column_bit_not_loaded_fails(tmp_path, fake_ngspice):
    print("a column deck in which Q5 is off its start level once loaded")
    fake_ngspice.setenv("CHAR_NGSPICE_SET", "rlow_loaded_missed_q5=0.2")
    bench = measure.clock_bench(COLUMN, 1, "low", 20e-12, 2e-15)
    text = deck.compose(TT, COLUMN, stub_netlist(tmp_path, COLUMN), [bench], [], measure.END)
    with pytest.raises(CharError) as error:
        deck.run(text, tmp_path, "loaded")
    print(f"  {error.value}")
    assert "start state of bench rlow did not load at Q5" in str(error.value)


def test_column_missing_output_measure_fails(tmp_path, fake_ngspice):
    print("a column Clk-Q run in which Q3 never crosses 50 %")
    fake_ngspice.setenv("CHAR_NGSPICE_FAIL", "rlow_mid_q3")
    with pytest.raises(spice.SimError) as error:
        measure.clock_points(TT, COLUMN, stub_netlist(tmp_path, COLUMN), 20e-12, 2e-15, (1,), tmp_path)
    print(f"  {error.value}")
    assert "measure rlow_mid_q3 failed" in str(error.value)


DRIVER_LEVELS = "start_clkb=1.2,rise_clk_final=1.2,fall_clkb_final=1.2"


@pytest.mark.parametrize("failing, error_type, words", [
    ("rise_clk_mid", CharError, "CLK never crosses its mid threshold after CK's rise"),
    ("fall_clkb_upper", CharError, "CLKB never crosses its upper threshold after CK's fall"),
    ("rise_clk_final", spice.SimError, "measure rise_clk_final failed"),
], ids=["delay", "transition", "final level"])
def test_driver_missing_output_measure_fails(tmp_path, fake_ngspice, failing, error_type, words):
    print(f"a clock driver run in which {failing} is missing")
    fake_ngspice.setenv("CHAR_NGSPICE_SET", DRIVER_LEVELS)
    fake_ngspice.setenv("CHAR_NGSPICE_FAIL", failing)
    with pytest.raises(error_type) as error:
        driver.run(TT, DRIVER, stub_netlist(tmp_path, DRIVER), 60e-12, 0.07e-12, tmp_path)
    print(f"  {error.value}")
    assert words in str(error.value)


def test_column_liberty_reads_back():
    result = characterised_column()
    text = liberty.library(TT, [result], engine.GRIDS)
    cell = reader.parse(text).child("cell", COLUMN.name)
    groups = cell.children("ff")
    print(f"the column's Liberty reads back with {len(groups)} ff groups")
    assert [(group.args, group.attributes["clocked_on"], group.attributes["next_state"]) for group in groups] == \
        [([f"IQ{bit}", f"IQN{bit}"], "CK", f"D{bit}") for bit in range(8)]
    assert cell.child("pin", "CK").attributes["clock"] == "true"
    pairs = 0
    for bit, (data, output) in enumerate(COLUMN.bits):
        arcs = {timing.attributes["timing_type"]: timing for timing in cell.child("pin", data).children("timing")}
        assert set(arcs) == {"setup_rising", "hold_rising"}
        assert all(timing.attributes["related_pin"] == "CK" for timing in arcs.values())
        rows = reader.table(arcs["hold_rising"].child("fall_constraint"))[2]
        for (at, data_slew), (to, clock) in itertools.product(enumerate(COLUMN_GRID.constraint_slews), repeat=2):
            assert rows[at][to] * 1e-9 == pytest.approx(result.constraint[data, "hold", 0, data_slew, clock], abs=1e-15)
        pairs += 1

        pin = cell.child("pin", output)
        assert pin.attributes["function"] == f"IQ{bit}"
        timing = pin.child("timing")
        assert (timing.attributes["related_pin"], timing.attributes["timing_type"]) == ("CK", "rising_edge")
        rows = reader.table(timing.child("cell_fall"))[2]
        assert rows[1][0] * 1e-9 == pytest.approx(result.delay[output, 0, COLUMN_GRID.slews[1], COLUMN_GRID.loads[0]]
                                                  .delay, abs=1e-15)
    print(f"  and {pairs} setup and hold pairs from CK, each bit with its own figures")
    assert pairs == 8
    assert "column_delay_2x2" in text and "column_constraint_2x2" in text


def test_flip_flop_unchanged_beside_other_kinds():
    alone = liberty.library(TT, [characterised()], GRID)
    together = liberty.library(TT, every_kind(), engine.GRIDS)
    start = "  cell (belas_tgff_1) {"
    print("belas_tgff_1's cell group and templates in a library of every kind of cell")
    group = alone[alone.index(start):alone.index("\n  }\n", alone.index(start))]
    assert group in together
    templates = alone[alone.index("  lu_table_template"):alone.index(start)]
    assert templates in together
    assert len(reader.parse(together).children("cell")) == 5


def test_header_states_each_grid():
    text = liberty.library(TT, every_kind(), engine.GRIDS)
    header = " ".join(" ".join(line.strip(" /*") for line in text[:text.index("library (")].splitlines()).split())
    print("checking the header for the grid of every cell")
    for words in ("CI grid of belas_tgff_1: delay, slew and energy of Q at CLK slews 0.02, 0.06, 0.24 ns and loads "
                  "0.002, 0.01, 0.04 pF. Setup and hold at D and CLK slews 0.02, 0.24 ns",
                  "CI grid of belas_col8_tgff: delay, slew and energy of Q0 to Q7 at CK slews 0.02, 0.24 ns and "
                  "loads 0.002, 0.04 pF. Setup and hold at D0 to D7 and CK slews 0.02, 0.24 ns",
                  "CI grid of belas_clkdrv_20: delay, slew and energy of CLK and CLKB at CK slews 0.02, 0.06, 0.24 ns "
                  "and loads 0.035, 0.07, 0.14 pF, with the same load on every output in each run",
                  "0.06 ns slew (0.02 ns for belas_col8_tgff)", "each bit at a data offset of its own",
                  "dont_touch and dont_use"):
        assert words in header, words
    for words in ("( ", " )", "  ", "None"):
        assert words not in header, words


def test_driver_arcs_have_their_sense():
    cell = reader.parse(liberty.library(TT, [characterised_driver()], engine.GRIDS)).child("cell", DRIVER.name)
    for pin, function, sense in (("CLK", "CK", "positive_unate"), ("CLKB", "!CK", "negative_unate")):
        group = cell.child("pin", pin)
        timing = group.child("timing")
        print(f"{pin}: function {group.attributes['function']}, {timing.attributes['timing_sense']} from "
              f"{timing.attributes['related_pin']}")
        assert (group.attributes["function"], timing.attributes["timing_sense"]) == (function, sense)
        assert timing.attributes["timing_type"] == "combinational"
        assert {kind.kind for kind in timing.groups} == {"cell_rise", "cell_fall", "rise_transition",
                                                          "fall_transition"}
        assert {table.kind for table in group.child("internal_power").groups} == {"rise_power", "fall_power"}
    assert sorted(group.attributes["when"] for group in cell.children("leakage_power")) == ["!CK", "CK"]
    assert "capacitance" in cell.child("pin", "CK").attributes


def test_physical_cells_have_no_timing():
    library = reader.parse(liberty.library(TT, [characterised_physical("belas_endcap_20"),
                                                characterised_physical("belas_tap_20")], engine.GRIDS))
    for name, supplies, through in (("belas_endcap_20", ["VSS"], []),
                                    ("belas_tap_20", ["VDD", "VSS"], ["CLK", "CLKB"])):
        cell = library.child("cell", name)
        print(f"{name}: supplies {[group.args[0] for group in cell.children('pg_pin')]}, "
              f"pins {[group.args[0] for group in cell.children('pin')]}")
        assert [group.args[0] for group in cell.children("pg_pin")] == supplies
        assert [group.args[0] for group in cell.children("pin")] == through
        assert cell.attributes["dont_touch"] == cell.attributes["dont_use"] == "true"
        assert float(cell.attributes["area"]) == 13.44
        assert all(not group.groups and "capacitance" in group.attributes for group in cell.children("pin"))
        assert not cell.children("ff") and not cell.children("leakage_power")


def test_driver_store_takes_greatest():
    for order in (1, -1):
        result = characterised_driver()
        result.capacitance, result.leakage = {}, {}
        slew = DRIVER_GRID.capacitance_slew
        runs = [driver.Figures({}, {("CK", 1): farads}, {"CK": [watts]})
                for farads, watts in ((5e-15, 2e-9), (7e-15, 1e-9))][::order]
        for load, figures in zip(DRIVER_GRID.loads, runs):
            engine.store(result, "driver", (slew, load), figures, DRIVER_GRID)
        print(f"stored from two driver runs in order {order}: {result.capacitance}, {result.leakage}")
        assert result.capacitance["CK", 1] == 7e-15 and result.leakage["CK"] == 2e-9


def test_garbled_column_input_fails(tmp_path):
    print("a column netlist whose .subckt lacks D7")
    netlist = tmp_path / "short.spice"
    netlist.write_text(f".subckt {COLUMN.name} {' '.join(port for port in COLUMN.ports if port != 'D7')}\n.ends\n")
    bench = measure.clock_bench(COLUMN, 1, "low", 20e-12, 2e-15)
    with pytest.raises(CharError) as error:
        deck.compose(TT, COLUMN, netlist, [bench], [], measure.END)
    print(f"  {error.value}")
    assert "lacks D7" in str(error.value)

    print("a column with fewer data pins than outputs")
    with pytest.raises(CharError):
        Column("char_uneven", clock="CK", data=bus("D", 2), output=bus("Q", 3))

    print("a cell.toml that calls the column a storage slice")
    text = cells.path_of(COLUMN.name).read_text().replace('kind = "column"', 'kind = "storage"\nheight_pitches = 8')
    text = "\n".join(line for line in text.splitlines() if not line.startswith(("slices", '    "', "]")))
    path = tmp_path / "cell.toml"
    path.write_text(text)
    with pytest.raises(CharError) as error:
        check(COLUMN, cells.load(path, COLUMN.name))
    print(f"  {error.value}")
    assert "kind storage" in str(error.value)
    print(f"and the committed cell.toml of {COLUMN.name} is taken")
    check(COLUMN, cells.load(cells.path_of(COLUMN.name), COLUMN.name))


def test_unknown_cell_fails(capsys):
    print("asking for a cell that the characteriser does not know")
    assert main(["--corner", TT.name, "--cell", "nokit_cell", "--out", "build/char_test"]) == 1
    said = capsys.readouterr().err
    print(f"  {said.strip()}")
    assert "no cell nokit_cell is known" in said


# stand-ins for the column, its clock driver and the tap, run in ngspice

STANDIN_COLUMN = Column("standin_col2", clock="CK", data=bus("D", 2), output=bus("Q", 2))
STANDIN_DRIVER = Driver("standin_clkdrv", input="CK", follower="CLK", inverter="CLKB")
STANDIN_TAP = Physical("standin_tap", "tap", through=("CLK", "CLKB"), power="VDD")

# one point of each table, so that every kind of run is made once
STANDIN_GRIDS = {"column": liberty.Grid((60e-12,), (2e-15,), (60e-12,), name="column", pin_slew=60e-12),
                 "driver": liberty.Grid((60e-12,), (70e-15,), (), name="driver", pin_slew=60e-12),
                 "tap": GRID}


def standin(folder, name, extracted=(), cases=()):
    """A stand-in case joined with the extracted netlists and the cases that it instantiates."""
    path = folder / f"{name}.spice"
    parts = [spice.netlist(cell).read_text() for cell in extracted]
    path.write_text("\n".join(parts + [(CASES / f"{case}.spice").read_text() for case in (*cases, name)]))
    return path


@pytest.fixture(scope="module")
def standin_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standins")
    cells = [(STANDIN_COLUMN, standin(folder, "char_standin_col2", ("belas_tgff_1",), ("char_standin_clkdrv",)), 100.0),
             (STANDIN_DRIVER, standin(folder, "char_standin_clkdrv"), 33.6),
             (STANDIN_TAP, standin(folder, "char_standin_tap"), 13.44)]
    print(f"\ncharacterising a two-bit column, its clock driver and a tap at {TT.name}")
    written = engine.characterise_cells([TT.name], cells, folder / "lib", folder / "work",
                                        len(os.sched_getaffinity(0)), STANDIN_GRIDS)
    return reader.read(written[0])


def test_standin_column_characterises(standin_library):
    cell = standin_library.child("cell", STANDIN_COLUMN.name)
    committed = reader.read(ROOT / "lib" / f"belas_{TT.name}.lib").child("cell", FLOP.name)
    assert len(cell.children("ff")) == 2
    found = {}
    for data, output in STANDIN_COLUMN.bits:
        for timing in cell.child("pin", data).children("timing"):
            for edge in measure.EDGES:
                found[data, timing.attributes["timing_type"], edge] = \
                    reader.table(timing.child(f"{edge}_constraint"))[2][0][0]
        timing = cell.child("pin", output).child("timing")
        for edge in measure.EDGES:
            found[output, edge] = reader.table(timing.child(f"cell_{edge}"))[2][0][0]
    for key in sorted(found):
        print(f"  {' '.join(key)}: {found[key] * 1e3:.1f} ps")

    # Both bits are the same flip-flop on the same spines, so they must agree.
    for kind, edge in itertools.product(("setup_rising", "hold_rising"), measure.EDGES):
        assert abs(found["D0", kind, edge] - found["D1", kind, edge]) <= search.TOLERANCE * 1e9
    for edge in measure.EDGES:
        assert found["Q0", edge] == pytest.approx(found["Q1", edge], abs=1e-4)

    # The clock reaches the flip-flops late, so setup falls and hold grows against a bare slice.
    setup, hold = (max(found["D0", kind, edge] for edge in measure.EDGES) for kind in ("setup_rising", "hold_rising"))
    bare = {kind: [group for group in committed.child("pin", "D").children("timing")
                   if group.attributes["timing_type"] == kind][0] for kind in ("setup_rising", "hold_rising")}
    bare_setup, bare_hold = (min(min(row) for edge in measure.EDGES
                                 for row in reader.table(bare[kind].child(f"{edge}_constraint"))[2])
                             for kind in ("setup_rising", "hold_rising"))
    print(f"  worst setup {setup * 1e3:.1f} ps and hold {hold * 1e3:.1f} ps; belas_tgff_1 alone has setups from "
          f"{bare_setup * 1e3:.1f} ps")
    assert setup < bare_setup and hold > -0.05

    # The D pins of the stand-in are those of belas_tgff_1.
    capacitance = float(cell.child("pin", "D0").attributes["capacitance"])
    assert capacitance == pytest.approx(float(committed.child("pin", "D").attributes["capacitance"]), rel=0.05)


def test_standin_driver_characterises(standin_library):
    cell = standin_library.child("cell", STANDIN_DRIVER.name)
    for pin, sense in (("CLK", "positive_unate"), ("CLKB", "negative_unate")):
        timing = cell.child("pin", pin).child("timing")
        delays = {edge: reader.table(timing.child(f"cell_{edge}"))[2][0][0] for edge in measure.EDGES}
        print(f"  {pin}: {timing.attributes['timing_sense']}, rise {delays['rise'] * 1e3:.1f} ps, "
              f"fall {delays['fall'] * 1e3:.1f} ps")
        assert timing.attributes["timing_sense"] == sense and all(0.02 < delay < 0.5 for delay in delays.values())
    assert 1e-3 < float(cell.child("pin", "CK").attributes["capacitance"]) < 0.02


def test_standin_tap_capacitance(standin_library):
    cell = standin_library.child("cell", STANDIN_TAP.name)
    for pin, farads in (("CLK", 0.68e-15), ("CLKB", 0.85e-15)):
        found = float(cell.child("pin", pin).attributes["capacitance"]) * 1e-12
        print(f"  {pin} passes through {found * 1e15:.3f} fF of wire, {farads * 1e15:g} fF to the rails")
        assert found == pytest.approx(farads, rel=0.1)


def test_swapped_driver_outputs_fail(tmp_path):
    netlist = standin(tmp_path, "char_standin_clkdrv")
    with open(netlist, "a") as text:
        text.write("\n.subckt standin_swapped CK CLK CLKB VDD VSS\nxdriver CK CLKB CLK VDD VSS standin_clkdrv\n"
                   ".ends standin_swapped\n")
    swapped = Driver("standin_swapped", input="CK", follower="CLK", inverter="CLKB")
    print("a clock driver whose CLK and CLKB are swapped")
    with pytest.raises(CharError) as error:
        driver.run(TT, swapped, netlist, 60e-12, 70e-15, tmp_path)
    print(f"  {error.value}")
    assert "CLK is 1.2 V with !CK, not 0 V as its function CK gives" in str(error.value)


# column hold: the switching race first, both races at the result

def modelled_race(monkeypatch, standing_limits, switching_limit=100.0):
    """A two-bit column hold race whose switching race passes from switching_limit ps and whose standing
    race glitches below standing_limits[pin] ps; returns the race and the decks it ran."""
    flop = Column("standin_col2", clock="CK", data=bus("D", 2), output=bus("Q", 2))
    race = search.Race(TT, flop, None, "hold", 1, 0.02e-9, 0.02e-9, None)
    decks = []

    def outcomes(offsets, standing=True):
        decks.append(("both" if standing else "switching", dict(offsets)))
        found = {}
        for pin, offset in offsets.items():
            glitch = 0.5 if standing and offset * 1e12 < standing_limits[pin] else 0.0
            found[pin] = (offset * 1e12 >= switching_limit, 300e-12, glitch)
        return found

    monkeypatch.setattr(race, "outcomes", outcomes)
    return race, decks


def test_column_hold_without_standing_failure(monkeypatch):
    race, decks = modelled_race(monkeypatch, {"D0": -1e9, "D1": -1e9})
    found = race.limits()
    print(f"  hold {', '.join(f'{pin} {value * 1e12:.2f} ps' for pin, value in found.items())} in {len(decks)} decks")
    assert all(100.0 <= value * 1e12 <= 102.0 for value in found.values())
    assert [kind for kind, _ in decks] == ["both"] + ["switching"] * (len(decks) - 2) + ["both"]


@pytest.mark.parametrize("limits", [{"D0": -1e9, "D1": 150.0}, {"D0": 150.0, "D1": -1e9}], ids=["D1", "D0"])
def test_column_hold_searched_again_where_standing_fails(monkeypatch, limits):
    race, decks = modelled_race(monkeypatch, limits)
    found = race.limits()
    late = max(limits, key=limits.get)
    early = min(limits, key=limits.get)
    print(f"  standing race of {late} glitches below 150 ps: hold {late} {found[late] * 1e12:.2f} ps, "
          f"{early} {found[early] * 1e12:.2f} ps")
    assert 150.0 <= found[late] * 1e12 <= 152.0
    assert 100.0 <= found[early] * 1e12 <= 102.0
    again = [offsets for kind, offsets in decks[1:] if kind == "both"][1:]
    assert again and all(set(offsets) == {"D0", "D1"} for offsets in again)


# column data capacitance in both clock states

def data_charge(tmp_path, corner, bit, clock):
    """Charge over swing (F) of D<bit> of the extracted column falling with CK held at clock."""
    netlist = spice.netlist(COLUMN.name)
    sources = [f"vd{index} d{index} 0 {'pwl(0 {v} 1n {v} 1.033n 0)'.format(v=corner.vdd) if index == bit else 0}"
               for index in range(8)]
    text = "\n".join([f"* {COLUMN.name} D{bit} charge over swing", spice.header(corner), f'.include "{netlist}"',
                      f"xcol {' '.join(port.lower() for port in COLUMN.ports)} {COLUMN.name}",
                      f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0", f"vck ck 0 {clock * corner.vdd:g}", *sources,
                      ".tran 1p 3n", f".meas tran charge integ i(vd{bit}) from=0.5n to=3n", ".end", ""])
    found = spice.run(text, tmp_path / f"d{bit}_ck{clock}", ["charge"], name="charge")
    return abs(found["charge"]) / corner.vdd


@pytest.mark.parametrize("bit", [0, 3, 7])
def test_column_data_capacitance_is_the_same_in_both_clock_states(tmp_path, bit):
    netlist = spice.netlist(COLUMN.name)
    if not netlist.is_file():
        pytest.fail(f"{netlist} not found (run make extract)")
    pin = reader.read(ROOT / "lib" / f"belas_{TT.name}.lib").child("cell", COLUMN.name).child("pin", f"D{bit}")
    given = float(pin.attribute("capacitance")) * 1e-12
    low, high = (data_charge(tmp_path, TT, bit, clock) for clock in (0, 1))
    print(f"  D{bit}: Liberty {given * 1e15:.3f} fF, charge over swing {low * 1e15:.3f} fF with CK low and "
          f"{high * 1e15:.3f} fF with CK high")
    assert bench_pins.misses({"low": low, "high": high}, given) == []


# the DICE latch

SPINES = (("CLK0", "CLKB0"), ("CLK1", "CLKB1"))
STANDIN_LATCH = Latch("standin_dicelat", data="D", output="Q", spines=SPINES, nodes=("x1", "x2", "x3", "x4"))
LATCH_NETLIST = CASES / "char_standin_dicelat.spice"


def test_latch_read_from_cell_toml():
    latch = with_nodes(LATCHES["belas_dicelat_1"])
    described = cells.load(cells.path_of(latch.name), latch.name)
    print(f"belas_dicelat_1 from its cell.toml: ports {' '.join(latch.ports)}, nodes {' '.join(latch.nodes)}")
    check(latch, described)
    assert latch.nodes == ("x1", "x2", "x3", "x4")
    assert (latch.clock, latch.followers, latch.complements) == ("CLK0", ("CLK1",), ("CLKB0", "CLKB1"))
    for stored in (1, 0):
        levels = latch.node_levels(stored)
        print(f"  holding {stored}: {levels}")
        assert levels == {"x1": stored, "x2": 1 - stored, "x3": stored, "x4": 1 - stored}


def latch_toml(tmp_path, old, new):
    """A cells folder holding cells/belas_dicelat_1/cell.toml with one change."""
    text = cells.path_of("belas_dicelat_1").read_text()
    assert old in text, old
    folder = tmp_path / "cells" / "belas_dicelat_1"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text(text.replace(old, new))
    return folder.parent


@pytest.mark.parametrize("old, new, words", [
    ('holds = "low"', 'holds = "high"', "open while its clock is high"),
    ('kind = "latch"', 'kind = "flip-flop"', "[bench] kind flip-flop"),
    ('output = "Q"', 'output = "x1"', "judges latch dice at x1"),
    ('nodes = ["x1", "x2", "x3", "x4"]', 'nodes = ["x1", "x2", "x3"]', "their number must be even"),
    ("[[latch]]", "[[nolatch]]", "0 [[latch]] entries"),
    ('holds = "low"', "holds = low", "cell.toml"),
], ids=["holds high", "flip-flop", "output", "odd nodes", "no latch", "garbled"])
def test_latch_cell_toml_refused(tmp_path, old, new, words):
    print(f"belas_dicelat_1's cell.toml with {new}")
    with pytest.raises(CharError) as error:
        with_nodes(LATCHES["belas_dicelat_1"], latch_toml(tmp_path, old, new))
    print(f"  {error.value}")
    assert words in str(error.value)


def pwl(text, source):
    """The PWL points of a source in a deck."""
    match = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", text, re.MULTILINE)
    assert match, f"{source} not in the deck"
    return match.group(1)


def test_latch_spines_driven_together():
    bench = deck.Bench("w", STANDIN_LATCH.levels(1, 0, 1), [("CLK0", 3e-9, 60e-12), ("CLK0", 5e-9, 240e-12),
                                                              ("D", 4e-9, 20e-12)])
    text = deck.compose(TT, STANDIN_LATCH, LATCH_NETLIST, [bench], [], 6e-9)
    clock = pwl(text, "vw_clk0")
    print(f"CLK0 of a latch bench: {clock}")
    assert pwl(text, "vw_clk1") == clock
    complement = deck.waveform(1, [(3e-9, 60e-12), (5e-9, 240e-12)], TT.vdd)
    assert pwl(text, "vw_clkb0") == pwl(text, "vw_clkb1") == complement != clock

    # The start state comes from the .ic lines alone, with no load pulse on D or CLK0.
    assert pwl(text, "vw_d") == deck.waveform(1, [(4e-9, 20e-12)], TT.vdd)
    assert clock == deck.waveform(0, [(3e-9, 60e-12), (5e-9, 240e-12)], TT.vdd)
    initial = re.findall(r"^\.ic (.*)$", text, re.MULTILINE)
    print(f"  {initial}")
    assert initial == ["v(xw.x1)=1.2", "v(xw.x2)=0", "v(xw.x3)=1.2", "v(xw.x4)=0"]


@pytest.mark.parametrize("change", ["renamed", "comment"])
def test_missing_latch_node_fails(tmp_path, change):
    text = LATCH_NETLIST.read_text()
    if change == "renamed":
        text = re.sub(r"\bx3\b", "x3a", text)
    else:
        text = re.sub(r"\bx3\b", "x3a", text) + "\n* x3 named only in a comment\n"
        text = text.replace(".ends standin_dicelat", "* x3\n.ends standin_dicelat")
    netlist = tmp_path / "dicelat.spice"
    netlist.write_text(text)
    print(f"a latch netlist whose node x3 is {change}")
    bench = deck.Bench("w", STANDIN_LATCH.levels(1, 0, 1))
    with pytest.raises(CharError) as error:
        deck.compose(TT, STANDIN_LATCH, netlist, [bench], [], 6e-9)
    print(f"  {error.value}")
    assert "has no storage node x3" in str(error.value)


def test_latch_without_nodes_fails():
    print("a latch whose cell.toml was not read for its storage nodes")
    with pytest.raises(CharError) as error:
        deck.compose(TT, dataclasses.replace(STANDIN_LATCH, nodes=()), LATCH_NETLIST, [], [], 6e-9)
    assert "no storage nodes" in str(error.value)


def test_latch_stores_while_open():
    state = STANDIN_LATCH.levels(0, 0, 0)
    for pin, level, output in (("D", 1, 0), ("CLK0", 1, 1), ("D", 0, 0), ("CLK0", 0, 0), ("D", 1, 0)):
        state = STANDIN_LATCH.stores(state, pin, level)
        print(f"  {pin} to {level}: Q {state['Q']}")
        assert state["Q"] == output


@pytest.mark.parametrize("glitch, passes", [(0.1199, True), (0.1201, False)])
def test_latch_hold_glitch_limit(glitch, passes):
    race = search.LatchRace(TT, STANDIN_LATCH, None, "hold", 1, 20e-12, 20e-12, None)
    print(f"a latch hold race whose Q glitches by {glitch} V of 1.2 V")
    assert race.judge((True, None, glitch), None) is passes
    assert race.judge((False, None, 0.0), None) is False


@pytest.mark.parametrize("delay, passes", [(329.9e-12, True), (330.1e-12, False)])
def test_latch_setup_push_out_limit(delay, passes):
    race = search.LatchRace(TT, STANDIN_LATCH, None, "setup", 1, 20e-12, 20e-12, None)
    print(f"a latch setup race with D-Q {delay * 1e12:.1f} ps against 300 ps unstressed")
    assert race.judge((True, delay, 0.0), 300e-12) is passes


@pytest.mark.parametrize("kind, edge", [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)])
def test_latch_race_times(tmp_path, fake_ngspice, kind, edge):
    offset = 150e-12
    race = search.LatchRace(TT, STANDIN_LATCH, LATCH_NETLIST, kind, edge, 20e-12, 20e-12, tmp_path)
    stored = edge if kind == "setup" else 1 - edge
    name = "w" if kind == "setup" else "t"
    values = {f"{name}_final": stored * TT.vdd, f"{name}_mid": search.EVENT - offset + 300e-12,
              f"{name}_peak": stored * TT.vdd + (0.05 if stored == 0 else -0.05)}
    fake_ngspice.setenv("CHAR_NGSPICE_SET", ",".join(f"{key}={value!r}" for key, value in values.items()))
    works, delay, glitch = race.outcome(offset)
    print(f"{kind} of a {measure.EDGES[edge]} D at {offset * 1e12:g} ps: {works}, {delay}, {glitch:.3f} V")
    text = (tmp_path / f"{race.name}_00.sp").read_text()
    data = deck.waveform(1 - edge, [(race.data_time(offset), 20e-12)], TT.vdd)
    assert pwl(text, f"v{name}_d") == data
    assert pwl(text, f"v{name}_clk0") == deck.waveform(0, [(search.OPEN, deck.QUICK), (search.EVENT, 20e-12)],
                                                        TT.vdd)
    assert works and glitch == pytest.approx(0.05 if kind == "hold" else 0.0)
    assert delay is None if kind == "hold" else delay == pytest.approx(300e-12)


# one point of each table of the stand-in latch
LATCH_GRID = liberty.Grid((60e-12,), (10e-15,), (60e-12,), pin_slew=60e-12)


@pytest.fixture(scope="module")
def latch_library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    print(f"\ncharacterising the stand-in DICE latch at {TT.name}")
    written = engine.characterise_cells([TT.name], [(STANDIN_LATCH, LATCH_NETLIST, 49.152)], folder / "lib",
                                        folder / "work", len(os.sched_getaffinity(0)), LATCH_GRID)
    return reader.read(written[0]).child("cell", STANDIN_LATCH.name)


def test_latch_arcs_read(latch_library):
    cell = latch_library
    group = cell.child("latch")
    assert (group.attribute("enable"), group.attribute("data_in")) == ("CLK0", "D")
    assert [pin.args[0] for pin in cell.children("pin")] == ["D", "CLK0", "CLKB0", "CLK1", "CLKB1", "Q"]
    assert cell.child("pin", "CLK0").attributes.get("clock") == "true"

    # arcs of Q and of D, each read back from its table
    arcs = {}
    for pin, timing in [(pin, timing) for pin in ("Q", "D") for timing in cell.child("pin", pin).children("timing")]:
        kind = timing.attributes["timing_type"]
        tables = ("cell_rise", "cell_fall") if pin == "Q" else ("rise_constraint", "fall_constraint")
        arcs[kind] = {table: reader.table(timing.child(table))[2][0][0] for table in tables}
        arcs[kind]["related"] = timing.attributes["related_pin"]
        print(f"  {pin} {kind} from {arcs[kind].pop('related')}: {arcs[kind]}")
    assert set(arcs) == {"combinational", "rising_edge", "setup_falling", "hold_falling"}
    sense = [timing.attributes["timing_sense"] for timing in cell.child("pin", "Q").children("timing")]
    assert sense == ["positive_unate", "non_unate"]
    assert all(0.05 < delay < 1.0 for kind in ("combinational", "rising_edge") for delay in arcs[kind].values())

    # A rising D stored at its setup must not also be refused at its hold, so the window is open.
    for edge in measure.EDGES:
        setup, hold = arcs["setup_falling"][f"{edge}_constraint"], arcs["hold_falling"][f"{edge}_constraint"]
        print(f"  {edge} D: setup {setup * 1e3:.1f} ps, hold {hold * 1e3:.1f} ps")
        assert setup + hold > 0

    # CLK1 gates the same devices as CLK0, and neither copy of CLKB gates any in the stand-in.
    farads = {pin: float(cell.child("pin", pin).attribute("capacitance")) for pin in ("CLK0", "CLK1", "CLKB0", "CLKB1")}
    print(f"  capacitance {farads} pF")
    assert farads["CLK1"] == pytest.approx(farads["CLK0"], rel=0.02) and farads["CLK0"] > 1e-3
    assert farads["CLKB0"] < 1e-4 and farads["CLKB1"] < 1e-4
    whens = [power.attributes.get("when") for power in cell.child("pin", "D").children("internal_power")]
    assert whens == ["!CLK0"]


def characterised_latch():
    """Made-up figures of the stand-in latch on the CI grid."""
    result = Characterised(STANDIN_LATCH, 49.152, LATCH_NETLIST)
    for edge, (at, slew), (to, load) in itertools.product((0, 1), enumerate(GRID.slews), enumerate(GRID.loads)):
        result.delay[edge, slew, load] = Point((250 + 10 * at + to) * 1e-12, (45 + at) * 1e-12, 20e-15, "low")
        result.transparent[edge, slew, load] = Point((330 + 10 * at + to) * 1e-12, (45 + at) * 1e-12, 30e-15, "open")
    for kind, edge, data, clock in itertools.product(("setup", "hold"), (0, 1), GRID.constraint_slews,
                                                      GRID.constraint_slews):
        result.constraint[kind, edge, data, clock] = (1 if kind == "setup" else -1) * (0.2e-9 + data + clock)
    for (pin, when), edge, slew in itertools.product((("D", "!CLK0"), *((pin, "1") for pin in STANDIN_LATCH.inputs[1:])),
                                                     (0, 1), GRID.slews):
        result.energy[pin, when, edge, slew] = (2 + edge) * 1e-15
    for pin, edge in itertools.product(STANDIN_LATCH.inputs, (0, 1)):
        result.capacitance[pin, edge] = 3e-15
    result.leakage["!D & !CLK0 & !Q"] = 4e-9
    return result


def header_paragraphs(text):
    """The paragraphs of a library's header comment, each on one line."""
    comment = text[:text.index("*/")]
    lines = [line.strip(" /*") for line in comment.splitlines()]
    return [" ".join(" ".join(part).split()) for key, part in itertools.groupby(lines, bool) if key]


def test_flip_flop_unchanged_beside_a_latch():
    alone = liberty.library(TT, [characterised()], GRID)
    together = liberty.library(TT, [characterised(), characterised_latch()], engine.GRIDS)
    start = "  cell (belas_tgff_1) {"
    print("belas_tgff_1's cell group and header paragraphs in a library that also holds a latch")
    group = alone[alone.index(start):alone.index("\n  }\n", alone.index(start))]
    assert group in together

    # Every paragraph but the first, which names the cells, and the energy paragraph, which gains the
    # latch's spines, stays as it was.
    before, after = header_paragraphs(alone), header_paragraphs(together)
    for paragraph in before[1:-1]:
        assert paragraph in after
    assert after[-1].startswith(before[-1])
    latch_text = [paragraph for paragraph in after if paragraph not in before]
    print(f"  the latch adds: {latch_text[1][:120]}...")
    assert "CLK1 of standin_dicelat is driven with CLK0's own ramp" in latch_text[1]
    latch_group = reader.parse(together).child("cell", STANDIN_LATCH.name)
    assert latch_group.child("latch").attribute("enable") == "CLK0"
