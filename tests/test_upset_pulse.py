"""Split-spine pulse case of the upset bench"""

import dataclasses
import re

import pytest

from belas import ROOT
from belas.bench import cells as bench_cells, conditions as bench_conditions, upset
from belas.bench.conditions import ConditionError

CELL = "belas_dicelat_1"
WEAK = ROOT / "tests" / "cases" / "upset_dicelat_one_access.spice"
VDD = 1.2
COPIES = ("CLK0", "CLK1", "CLKB0", "CLKB1")


def dice():
    return upset.own(CELL)


def conditions(tmp_path, corner="tt_1p20V_27C", netlist=None):
    benched = bench_cells.load(CELL)
    found = upset.struck_of(benched, no_kit=True)
    return upset.conditions_of(benched, corner, tmp_path, {}, found, upset.Conditions.pulse, netlist=netlist)


# cases

def test_copies_and_cases():
    struck = dice()
    print(f"clock copies of {CELL}: {upset.copies(struck)}")
    assert upset.copies(struck) == COPIES
    cases = upset.glitches(struck)
    print(f"  {len(cases)} cases, first {cases[0]}")
    assert len(cases) == len(COPIES) * len(upset.GLITCH_WIDTHS) * 2
    assert [case.width * 1e12 for case in cases[:8:2]] == pytest.approx([30, 100, 300, 1000])
    assert len(set(upset.glitch_label(struck, case) for case in cases)) == len(cases)

    print("clock copies of belas_tgff_1, one port for each phase")
    assert upset.copies(upset.own("belas_tgff_1")) == ()


def test_cell_without_copies_fails(tmp_path):
    print("pulse case of belas_tgff_1")
    with pytest.raises(upset.SimError) as error:
        upset.pulse_case(conditions(tmp_path), upset.own("belas_tgff_1"))
    print(f"  {error.value}")
    assert "no clock copies" in str(error.value)


@pytest.mark.parametrize("holds, copy, low", [("low", "CLK1", True), ("low", "CLKB0", False),
                                              ("high", "CLK0", False), ("high", "CLKB1", True)])
def test_pulse_goes_to_the_other_rail(holds, copy, low):
    struck = dice()
    latch = dataclasses.replace(struck.latches[0], holds=holds)
    print(f"case: {copy} of a latch that holds while the clock is {holds}")
    assert upset.sits_low(struck, latch, copy) is low

    found = dataclasses.replace(struck, latches=(latch,))
    timing = upset.Timing(first=2e-9, period=10e-9, slew=100e-12)
    lines = upset.glitch_instance(found, struck.ports, upset.Glitch("dice", copy, 30e-12, 1), timing,
                                  (1, "sg13g2_inv_1", ["A", "Y", "VDD", "VSS"]))
    source = next(line for line in lines if line.startswith("vglitch_"))
    print(f"  {source}")
    assert ("{vdd}" in source) is low and ("{-vdd}" in source) is not low
    assert source.split()[2] == ("clk" if copy.startswith("CLK") and not copy.startswith("CLKB") else "clkb")


# reading a run

def output(struck, cases, changes=None, vdd=VDD):
    """ngspice output of a pulse run in which every case holds, with changes {(case, measure): value}."""
    lines = ["Circuit: upset bench", ""]
    for case in cases:
        name = upset.glitch_label(struck, case)
        stored = vdd * case.value
        figures = {"stored": stored, "opened": stored, "judged": stored, "top": vdd, "bottom": 0.0}
        for index in range(len(struck.latch(case.latch).nodes)):
            level = stored if index % 2 == 0 else vdd - stored
            figures[f"before_{index}"] = figures[f"after_{index}"] = level
        for measure, figure in figures.items():
            figure = (changes or {}).get((case, measure), figure)
            if figure is None:
                continue
            head, _, index = measure.partition("_")
            label = f"{head}_{name}" + (f"_{index}" if index else "")
            lines.append(f"{label:<32}=  {figure:.6e}")
    return "\n".join(lines) + "\n"


def test_read_holds_and_writes():
    struck = dice()
    cases = upset.glitches(struck, "CLK0")[:2]
    print("reading a run in which both cases hold")
    assert upset.read_glitches(output(struck, cases), struck, cases, VDD) == {case: False for case in cases}

    print("reading a run in which Q of the first case turns")
    found = upset.read_glitches(output(struck, cases, {(cases[0], "judged"): 0.0}), struck, cases, VDD)
    assert found == {cases[0]: True, cases[1]: False}

    print("reading a run in which x4 of the second case turns and Q holds")
    found = upset.read_glitches(output(struck, cases, {(cases[1], "after_3"): 0.0}), struck, cases, VDD)
    assert found == {cases[0]: False, cases[1]: True}


@pytest.mark.parametrize("measure, fraction, words", [
    ("after_1", 0.11, "node x2 is off both rails before the edge"),
    ("after_1", 0.09, None),
    ("before_2", 0.89, "node x3 is off both rails at the pulse"),
    ("judged", 0.5, "on neither rail"),
    ("opened", 0.5, "on neither rail"),
    ("stored", 0.0, "did not load"),
    ("top", 0.89, "not from rail to rail"),
    ("top", 0.91, None),
    ("bottom", -0.11, "not from rail to rail"),
    ("top", None, "no value for measure top_"),
    ("after_0", None, "no value for measure after_"),
], ids=["node 11 % off", "node 9 % off", "node 11 % short at the pulse", "Q undecided", "Q mid-rail at the pulse",
        "not loaded", "pulse 11 % short", "pulse 9 % short", "pulse below ground", "missing top",
        "missing node"])
def test_read_bad_run_fails(measure, fraction, words):
    struck = dice()
    case = upset.glitches(struck, "CLK1")[0]
    assert case.value == 1
    figure = None if fraction is None else fraction * VDD
    print(f"reading a run with {measure} at {figure}")
    text = output(struck, [case], {(case, measure): figure})
    if words is None:
        assert upset.read_glitches(text, struck, [case], VDD) == {case: False}
        return
    with pytest.raises(upset.SimError) as error:
        upset.read_glitches(text, struck, [case], VDD)
    print(f"  {error.value}")
    assert words in str(error.value)


# bench conditions of the pulse files

def pulse_files(tmp_path):
    found = conditions(tmp_path)
    struck = upset.struck_of(bench_cells.load(CELL), no_kit=True)
    note, runs = upset.written(found, struck)
    return found, note, runs


def test_pulse_files_pass_the_conditions(tmp_path):
    found, note, runs = pulse_files(tmp_path)
    print(f"checking {upset.DECK.name} with {len(runs)} files of the upset bench of {CELL}")
    assert len(runs) == len(COPIES) + 1
    summary = bench_conditions.check(found.template, runs, note, folders=found.folders)
    print(f"  {summary}")
    assert "every pulse on one clock copy" in summary


@pytest.mark.parametrize("pattern, replacement, words", [
    (r"^(vglitch_\w+ \w+) clk ", r"\1 clk_elsewhere ", "is not in series with a source to ground"),
    (r"^(vglitch_.* \S+) \{vdd\} (\S+ 0\))$", r"\1 {vdd/2} \2", "reaches 0.5 V, not 0 or one supply away"),
    (r"^(vglitch_.*) 0\)$", r"\1 {vdd})", "does not start and end at 0 V"),
    (r"pwl\((0 0 \S+ 0 \S+ \{vdd\} .*)\)$", r"pulse(0 {vdd} 8n 10p 10p 30p 1)", "is a PULSE source"),
    (r"^(xdutdice_clk0_30_1) data_dutdice_clk0_30_1 ", r"\1 glitch_dutdice_clk0_30_1 ",
     "reaches D of xdutdice_clk0_30_1, which is no clock input"),
    (r"^(vglitch_dutdice_clk0_30_1 .*)$", r"\1\ncextra glitch_dutdice_clk0_30_1 0 1f", "also reaches cextra"),
    (r"^vglitch_dutdice_clk0_30_1 ", "vfalse_dutdice_clk0_30_1 ", "ramps in 10 ps"),
], ids=["floating", "half supply", "left high", "pulse source", "on D", "capacitor", "other name"])
def test_garbled_pulse_fails(tmp_path, pattern, replacement, words):
    found, note, runs = pulse_files(tmp_path)
    text, label = runs[0][upset.STRIKES]
    text, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} did not match"
    print(f"case: {pattern} -> {replacement}")
    with pytest.raises(ConditionError) as error:
        bench_conditions.check(found.template, [{upset.STRIKES: (text, label)}], note, folders=found.folders)
    print(f"  | {str(error.value)[:300]}")
    assert words in str(error.value)


# runs

@pytest.mark.parametrize("corner", ["tt_1p20V_27C", "ss_1p08V_125C"])
def test_no_pulse_on_one_copy_writes_the_cell(tmp_path, corner):
    print(f"pulse case of the extracted {CELL} at {corner}")
    found = upset.pulse_case(conditions(tmp_path, corner), dice(), jobs=1)
    written = [case for case, changed in found.items() if changed]
    print(f"  {len(written)} of {len(found)} cases write the cell")
    assert len(found) == 32
    assert written == []


def test_one_access_device_per_path_is_caught(tmp_path):
    print(f"pulse case of {WEAK.name}, a deliberately weak stand-in with the CLK1 devices shorted")
    found = upset.pulse_case(conditions(tmp_path, netlist=WEAK), dice(), jobs=1)
    written = [case for case, changed in found.items() if changed]
    for case in written:
        print(f"  written: {case.copy} for {case.width * 1e12:g} ps with {case.value} stored")
    assert written
    assert {case.copy for case in written} == {"CLK0"}
    assert {case.value for case in written if case.width == 1000e-12} == {0, 1}
