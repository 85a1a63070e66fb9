"""Characteriser tests."""

import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor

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
