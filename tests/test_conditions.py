"""Bench conditions tests."""

import dataclasses
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from belas import ROOT, spice
from belas.bench import cells, column, conditions as bench_conditions, dq, power, upset
from belas.bench.common import CELLS_FILE
from belas.bench.conditions import ConditionError

CORNER = "tt_1p20V_27C"
FLOP = "belas_tgff_1"
COLUMN = "belas_col8_tgff"
WORK = ROOT / "build" / "decks"
DECKS = sorted((ROOT / "benches").glob("*.sp"))
PATCH = ROOT / "tests" / "faults" / "bench_load_halved.patch"
LOAD_ROW = "| load | Q drives 14 sg13g2_inv_1 taken from their extracted netlist |"
RAMP_ROW = "| data and clock | ideal linear ramps of 100 ps from 0 to 100 % |"


def copy_deck(tmp_path, name):
    folder = tmp_path / "benches"
    folder.mkdir(exist_ok=True)
    return shutil.copyfile(ROOT / "benches" / name, folder / name)


def edit(path, pattern, replacement, count=1):
    """Change a copied file and make sure that the change took."""
    text, done = re.subn(pattern, replacement, path.read_text(), flags=re.MULTILINE)
    assert done == count, f"{pattern!r} matched {done} times in {path.name}"
    path.write_text(text)
    return path


def bench_files(deck):
    """(note, runs, folders) that the bench of a deck hands the check, with the deck as its template."""
    deck = Path(deck)
    if deck.name in (dq.DECK.name, power.DECK.name):
        found = dataclasses.replace(dq.conditions_of(cells.load(FLOP), CORNER, WORK, {}), template=deck)
        note, runs = (dq if deck.name == dq.DECK.name else power).written(found)
        return note, runs, found.folders
    if deck.name == upset.DECK.name:
        benched = cells.load(FLOP)
        struck = upset.struck_of(benched)
        found = dataclasses.replace(upset.conditions_of(benched, CORNER, WORK, {}, struck, upset.Conditions.pulse),
                                    template=deck)
        note, runs = upset.written(found, struck)
        return note, runs, found.folders
    if deck.name in (column.DQ_DECK.name, column.POWER_DECK.name):
        found = column.conditions_of(cells.load(COLUMN), CORNER, WORK, {})
        note, runs = column.written(found, deck)
        return note, runs, found.folders
    return "", None, (cells.CELLS,)


def changed(runs, edits):
    """The bench's runs with (pattern, replacement, count) edits made to the cells.sp of each."""
    done = []
    for run in runs:
        text, label = run[CELLS_FILE]
        for pattern, replacement, *count in edits:
            text, found = re.subn(pattern, replacement, text, flags=re.MULTILINE)
            assert found == (count[0] if count else 1), f"{pattern!r} matched {found} times in {CELLS_FILE}"
        done.append(run | {CELLS_FILE: (text, label)})
    return done


def checked(path, edits=()):
    """Summary of the check of a deck with the files of its bench, cells.sp edited as given."""
    note, runs, folders = bench_files(path)
    if edits:
        runs = changed(runs, edits)
    return bench_conditions.check(path, runs, note, folders=folders)


def refused(path, *words, edits=()):
    print(f"  checking {path.name}")
    with pytest.raises(ConditionError) as error:
        checked(path, edits)
    print(f"  | {error.value}")
    for word in words:
        assert word in str(error.value)
    return str(error.value)


def run(*arguments):
    result = subprocess.run([sys.executable, "-m", "belas.bench.decks", *map(str, arguments)],
                            capture_output=True, text=True, cwd=ROOT, timeout=60)
    for line in (result.stdout + result.stderr).strip().splitlines():
        print(f"  | {line}")
    return result


# committed decks and specification

def test_specification_figures():
    print("reading the Bench conditions table of spec/belas.md")
    text = bench_conditions.SPEC.read_text()
    required = bench_conditions.required()
    assert LOAD_ROW in text and RAMP_ROW in text
    assert (required.loads, required.load_cell) == (14, "sg13g2_inv_1")
    assert required.ramp == pytest.approx(100e-12, abs=1e-18)


def test_committed_decks_pass():
    flops = {"column_dq.sp": 16, "column_power.sp": 16, "dq.sp": 2, "power.sp": 2, "tap_spines.sp": 0, "upset.sp": 24}
    assert [deck.name for deck in DECKS] == list(flops)
    for deck in DECKS:
        print(f"case: committed {deck.name} with the files of its bench")
        summary = checked(deck)
        print(f"  {summary}")
        assert summary.startswith(f"{flops[deck.name]} Q drive 14 sg13g2_inv_1 each")

    # Expect each deck of a bench once for every cell marked for that bench, and the tap deck alone
    decks_of = {"dq": ["dq.sp"], "power": ["power.sp"], "upset": ["upset.sp"], "column": ["column_dq.sp", "column_power.sp"]}
    expected = [(f"benches/{name}", f"{benched.name} on the {bench} bench")
                for bench, names in decks_of.items() for benched in cells.marked(bench) for name in names]
    expected.append(("benches/tap_spines.sp", "alone"))
    print(f"  {len(expected)} pairs of deck and cell expected")

    print("running python3 -m belas.bench.decks on the committed tree")
    result = run()
    assert result.returncode == 0
    verdicts = [line for line in result.stdout.splitlines() if re.search(r": (PASS|FAIL) ", line)]
    passed = [re.fullmatch(r"bench conditions: PASS (\S+) \((.+?)\): (\d+) Q drive .*", line) for line in verdicts]
    assert all(passed), "a deck failed or printed an unexpected verdict"
    assert sorted((found[1], found[2]) for found in passed) == sorted(expected)
    assert {Path(found[1]).name for found in passed} == {deck.name for deck in DECKS}
    # The upset deck of belas_dicelat_1 strikes its 8 nodes beside the 24 of belas_tgff_1's bench.
    counts = {("upset.sp", "belas_dicelat_1 on the upset bench"): 32}
    for found in passed:
        name = Path(found[1]).name
        assert int(found[3]) == counts.get((name, found[2]), flops[name])


def test_port_order_matches_the_extracted_netlists():
    netlists = sorted((ROOT / "build" / "extracted").glob("*.spice"))
    assert netlists, "build/extracted holds no netlist (run make extract)"
    for path in netlists:
        match = re.search(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", path.read_text())
        assert match, f"{path.name} defines no subcircuit"
        order = tuple(port.name for port in bench_conditions.ports(match.group(1).lower()))
        print(f"case: {match.group(1)} ports {' '.join(order)}")
        assert order == tuple(match.group(2).lower().split())


# load on Q

@pytest.mark.parametrize("name, load", [("dq.sp", "dut"), ("power.sp", "ref")])
@pytest.mark.parametrize("count", [13, 15])
def test_load_count_both_ways(tmp_path, name, load, count):
    print(f"case: {count} loads on q_{load} of {name}")
    deck = copy_deck(tmp_path, name)
    if count < 14:
        edit(deck, rf"^xload_{load}14 .*\n", "")
    else:
        edit(deck, rf"^(xload_{load}14 y_{load})14( .*)$", rf"\g<0>\nxload_{load}15 y_{load}15\2")
    cell = "belas_tgff_1" if load == "dut" else "sg13g2_dfrbp_1"
    refused(deck, f"Q of x{load} ({cell}) drives {count} sg13g2_inv_1, the specification asks for 14")


def test_loads_moved_to_another_node(tmp_path):
    print("case: the loads of q_dut moved to q_moved")
    deck = edit(copy_deck(tmp_path, "dq.sp"), r"^(xload_dut\d+ y_dut\d+) q_dut ", r"\1 q_moved ", 14)
    refused(deck, "Q of xdut (belas_tgff_1) drives 0 sg13g2_inv_1")


def test_other_load_on_q_fails(tmp_path):
    print("case: a capacitor beside the fourteen inverters")
    deck = edit(copy_deck(tmp_path, "dq.sp"), r"^xload_dut14 .*$", r"\g<0>\ncextra q_dut 0 5f")
    refused(deck, "also reaches cextra")

    print("case: an inverter whose output is Q")
    deck = edit(deck, r"^cextra .*$", "xback q_dut y_dut1 vdd 0 sg13g2_inv_1")
    refused(deck, "also reaches Y of xback")

    print("case: a load instance with a multiplier")
    deck = edit(deck, r"^xback .*\n", "")
    deck = edit(deck, r"^(xload_dut1 .*sg13g2_inv_1)$", r"\1 m=2")
    refused(deck, "xload_dut1 on Q of xdut (belas_tgff_1) sets m=2")


def test_strike_source_on_q_is_no_load(tmp_path):
    print("case: a strike source on Q of belas_tgff_1")
    deck = edit(copy_deck(tmp_path, "dq.sp"), r"^xload_dut14 .*$", r"\g<0>\nistrike_dut q_dut 0 pwl(0 0 1n 1u 2n 0)")
    print(f"  {checked(deck)}")

    print("case: another current source on Q")
    deck = edit(deck, r"^istrike_dut ", "iextra ")
    refused(deck, "also reaches iextra")


def test_deck_without_q_fails(tmp_path):
    print("case: both flip-flops taken out of the cells.sp of the D-Q bench")
    refused(copy_deck(tmp_path, "dq.sp"), "no flip-flop with an output Q", edits=[(r"^x(dut|ref) .*\n", "", 2)])


def test_missing_or_garbled_cells_file_fails(tmp_path):
    print("case: the D-Q bench checked without the cells.sp that the bench writes")
    deck = copy_deck(tmp_path, "dq.sp")
    with pytest.raises(ConditionError) as error:
        bench_conditions.check(deck)
    print(f"  | {error.value}")
    assert "cannot read the included file 'cells.sp'" in str(error.value)

    print("case: a cells.sp whose belas_tgff_1 has no Q")
    refused(deck, "xdut connects 5 nodes to the 6 ports of belas_tgff_1", edits=[(r"^(xdut .*) q_dut ", r"\1 ")])


def test_unknown_cell_fails(tmp_path):
    print("case: a load from another kit")
    deck = edit(copy_deck(tmp_path, "dq.sp"), r"^(xload_dut3 .*) sg13g2_inv_1$", r"\1 nokit_inv_1")
    refused(deck, "nokit_inv_1 is neither an own cell")

    print("case: an instance with a port left out")
    deck = edit(deck, r"^(xload_dut3 .*) nokit_inv_1$", r"xload_dut3 y_dut3 q_dut vdd sg13g2_inv_1")
    refused(deck, "xload_dut3 connects 3 nodes to the 4 ports of sg13g2_inv_1")


# column decks

@pytest.mark.parametrize("name", ["column_dq.sp", "column_power.sp"])
@pytest.mark.parametrize("count", [13, 15])
def test_column_bit_load_both_ways(tmp_path, name, count):
    print(f"case: {count} loads on Q5 of the column in {name}")
    deck = copy_deck(tmp_path, name)
    if count < 14:
        edit(deck, r"^xload_col5_14 .*\n", "")
    else:
        edit(deck, r"^xload_col5_14 y_col5_14( .*)$", r"\g<0>\nxload_col5_15 y_col5_15\1")
    message = refused(deck, f"Q5 of xcol (belas_col8_tgff) drives {count} sg13g2_inv_1, the specification asks for 14")
    assert "Q4 of xcol" not in message and "Q6 of xcol" not in message


def test_column_bits_shorted(tmp_path):
    print("case: Q1 and Q2 of the column on one node in cells.sp")
    refused(copy_deck(tmp_path, "column_dq.sp"), "Q1 of xcol (belas_col8_tgff) on q_col1 also reaches Q2 of xcol",
            edits=[(r"^(xcol .*) q_col2 ", r"\1 q_col1 ")])


def test_kit_column_clock_through_its_buffer(tmp_path):
    print("case: the clock of the kit column through sg13g2_buf_4, as committed")
    print(f"  {checked(copy_deck(tmp_path, 'column_dq.sp'))}")

    print("case: D of a kit flip-flop through a buffer in cells.sp")
    refused(copy_deck(tmp_path, "column_dq.sp"), "D of xkit2 (sg13g2_dfrbp_1) is not driven by a source to ground",
            edits=[(r"^(xkit2 q_kit2 qn_kit2 clk_kit) d_kit2 ", r"\1 d_buf2 "),
                   (r"^xbuf .*$", r"\g<0>\nxbuf2 d_buf2 d_kit2 vdd 0 sg13g2_buf_4")])

    print("case: the buffer's input through a resistor")
    deck = edit(copy_deck(tmp_path, "column_dq.sp"), r"^vck ck 0 ", "rck ck_src ck 100\nvck ck_src 0 ")
    message = refused(deck, "CLK of xkit0 (sg13g2_dfrbp_1) is not driven", "CK of xcol (belas_col8_tgff) is not driven")
    assert "CLK of xkit7 (sg13g2_dfrbp_1)" in message

    print("case: the clock through two buffers in cells.sp")
    refused(copy_deck(tmp_path, "column_dq.sp"), "CLK of xkit0 (sg13g2_dfrbp_1) is not driven by a source to ground",
            edits=[(r"^xbuf clk_kit ck ", "xbuf0 ck_buf ck vdd 0 sg13g2_buf_4\nxbuf clk_kit ck_buf ")])


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_column_data_ramp_both_ways(tmp_path, monkeypatch, factor):
    print(f"case: belas.bench.column writing data ramps of {factor:g} times the deck's slew")
    writer = power.data_source
    monkeypatch.setattr(power, "data_source",
                        lambda name, node, bits, vdd, slew: writer(name, node, bits, vdd, slew * factor))
    refused(copy_deck(tmp_path, "column_power.sp"),
            f"vd_col0 (data.sp of pattern random line 1) ramps in {100 * factor:g} ps")


# ramps

@pytest.mark.parametrize("name", ["dq.sp", "power.sp"])
@pytest.mark.parametrize("slew", ["90p", "110p"])
def test_slew_both_ways(tmp_path, name, slew):
    print(f"case: .param slew={slew} in {name}")
    deck = edit(copy_deck(tmp_path, name), r"^(\.param slew=)100p ", rf"\g<1>{slew} ")
    ps = slew.rstrip("p")
    message = refused(deck, f"vclk ({deck.name} line", f"rises in {ps} ps, the specification asks for 100 ps")

    # The data sources ramp with the same figure, in the deck or in data.sp
    assert re.search(rf"vd_dut \((dq.sp|data.sp of pattern 0101) line \d+\) ramps in {ps} ps", message)


@pytest.mark.parametrize("name, source", [("dq.sp", "vclk"), ("dq.sp", "vclkb"), ("power.sp", "vclk_ref")])
@pytest.mark.parametrize("rise", ["90p", "110p"])
def test_clock_rise_time_both_ways(tmp_path, name, source, rise):
    print(f"case: {source} of {name} rising in {rise}")
    deck = edit(copy_deck(tmp_path, name), rf"^({source} \S+ 0 pulse\(\S+ \S+ \S+) \{{slew\}}",
                rf"\1 {rise}")
    message = refused(deck, f"{source} (", f"rises in {rise.rstrip('p')} ps")
    assert "falls in" not in message


def test_clock_fall_time_and_swing(tmp_path):
    print("case: vclkb falling in 120 ps")
    deck = edit(copy_deck(tmp_path, "dq.sp"), r"^(vclkb .* \{slew\}) \{slew\}", r"\1 120p")
    refused(deck, "vclkb (", "falls in 120 ps")

    print("case: vclk swinging to 90 % of vdd")
    deck = edit(copy_deck(tmp_path, "dq.sp"), r"^vclk clk 0 pulse\(0 \{vdd\}", r"vclk clk 0 pulse(0 {0.9*vdd}")
    refused(deck, "vclk (", "not between 0 and vdd")


@pytest.mark.parametrize("key, change, ps", [("dut", "slew", "150"), ("ref", "slew/4", "75")])
def test_data_ramp_of_dq_both_ways(tmp_path, key, change, ps):
    print(f"case: the rising D ramp of vd_{key} ends at +{change}")
    deck = edit(copy_deck(tmp_path, "dq.sp"), rf"\{{at-offset_{key}\+slew/2\}}", f"{{at-offset_{key}+{change}}}")
    refused(deck, f"vd_{key} (dq.sp line", f"ramps in {ps} ps")


def test_data_level_of_dq(tmp_path):
    print("case: D of belas_tgff_1 rising to 90 % of vdd")
    deck = edit(copy_deck(tmp_path, "dq.sp"), r"\{vdd\*rise_dut\}", "{0.9*vdd*rise_dut}", 2)
    refused(deck, "vd_dut (dq.sp line", "not 0 or vdd")


@pytest.mark.parametrize("factor", [0.9, 1.1])
def test_data_ramp_of_power_both_ways(tmp_path, monkeypatch, factor):
    print(f"case: belas.bench.power writing data ramps of {factor:g} times the deck's slew")
    writer = power.data_source
    monkeypatch.setattr(power, "data_source",
                        lambda name, node, bits, vdd, slew: writer(name, node, bits, vdd, slew * factor))
    refused(copy_deck(tmp_path, "power.sp"), f"vd_dut (data.sp of pattern 0101 line 1) ramps in {100 * factor:g} ps")


def test_data_file_follows_the_deck(tmp_path):
    print("case: data.sp of pattern 0110 from a deck with .param slew=60p")
    deck = edit(copy_deck(tmp_path, "power.sp"), r"^(\.param slew=)100p ", r"\g<1>60p ")
    text = power.data_file(deck.read_text(), "0110", 1.2)
    assert text.startswith("vd_dut ") and "\nvd_ref " in text
    lines = text.split("\nvd_ref ")[0].splitlines()
    points = [(float(line.split()[1].rstrip("p")), float(line.split()[2])) for line in lines
              if line.startswith("+ ") and len(line.split()) == 3]
    ramps = sorted({round(t1 - t0, 3) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v1 != v0})
    print(f"  ramps of {ramps} ps")
    assert ramps == [60.0]


# what the check cannot read

@pytest.mark.parametrize("case, old, new, words", [
    ("sine clock", r"^vclk clk 0 pulse\(.*\)$", "vclk clk 0 sin(0 {vdd} 500meg)", "cannot read the source vclk"),
    ("garbled expression", r"^(vclk clk 0 pulse\(\S+ \S+ \S+) \{slew\}", r"\1 {slew+}", "cannot read the value"),
    ("unknown parameter", r"^(vclkb .*)\{slew\} \{slew\}", r"\1{slope} {slew}", "uses slope, which the deck does not set"),
    ("pulse without ramps", r"^vclkb clkb 0 pulse\(.*\)$", "vclkb clkb 0 pulse(0 {vdd} 1n)", "gives no rise and fall time"),
    ("clock through a resistor", r"^vclk clk 0 ", "rclk clk_src clk 100\nvclk clk_src 0 ", "CLK of xdut"),
    ("parameter set twice", r"^\.param slew=100p ", ".param slew=100p slew=90p ", "slew more than once"),
    ("subcircuit", r"^\* supply$", ".subckt nokit_load a\n.ends", ".subckt in a bench deck"),
    ("missing include", r"^\* supply$", ".include nokit_loads.sp", "cannot read the included file"),
])
def test_unreadable_deck_fails(tmp_path, case, old, new, words):
    print(f"case: {case}")
    deck = edit(copy_deck(tmp_path, "dq.sp"), old, new)
    refused(deck, words)


def test_missing_or_empty_deck_folder_fails(tmp_path):
    print("case: no deck folder")
    result = run("--benches", tmp_path / "benches")
    assert result.returncode == 1 and "FAIL no deck *.sp in" in result.stdout

    print("case: an empty deck folder")
    (tmp_path / "benches").mkdir()
    result = run("--benches", tmp_path / "benches")
    assert result.returncode == 1 and "FAIL no deck *.sp in" in result.stdout

    print("case: a deck that cannot be read")
    refused(tmp_path / "benches" / "dq.sp", "cannot read the deck")


# specification

@pytest.mark.parametrize("case, row, old, new, words", [
    ("no count", LOAD_ROW, "14", "fourteen", "gives no count of loads"),
    ("no load row", LOAD_ROW, "| load |", "| loads |", "has 0 rows \"load\""),
    ("load row twice", LOAD_ROW, LOAD_ROW, LOAD_ROW + "\n" + LOAD_ROW, "has 2 rows \"load\""),
    ("no ramp time", RAMP_ROW, "100 ps", "some ps", "gives no ramp time"),
    ("ramp without its swing", RAMP_ROW, "from 0 to 100 %", "from 10 to 90 %", "gives no ramp time"),
    ("no ramp row", RAMP_ROW, "| data and clock |", "| clock |", "has 0 rows \"data and clock\""),
    ("no section", "## Bench conditions", "Bench", "Test bench", "has no section"),
])
def test_garbled_specification_fails(tmp_path, case, row, old, new, words):
    print(f"case: {case}")
    spec = tmp_path / "belas.md"
    text = bench_conditions.SPEC.read_text()
    assert text.count(row) == 1 and old in row
    spec.write_text(text.replace(row, row.replace(old, new)))
    with pytest.raises(ConditionError) as error:
        bench_conditions.required(spec)
    print(f"  | {error.value}")
    assert words in str(error.value)

    result = run("--spec", spec)
    assert result.returncode == 1 and "bench conditions: FAIL " in result.stdout
    assert " PASS " not in result.stdout


def test_missing_specification_fails(tmp_path):
    print("case: no specification")
    result = run("--spec", tmp_path / "belas.md")
    assert result.returncode == 1 and "cannot read the specification" in result.stdout


# fault and bench runs

def test_fault_patch(tmp_path):
    print(f"applying {PATCH.name} to a copy of benches/")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "benches", copy / "benches")
    text = PATCH.read_text()
    assert "deliberate" in "".join(text.splitlines()[:10])
    print("  the clean copy passes")
    print(f"  {checked(copy / 'benches' / 'dq.sp')}")

    for dry in (["--dry-run"], []):
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", *dry, "-i", str(PATCH)], cwd=copy,
                                capture_output=True, text=True, timeout=60)
        print(f"  | {result.stdout.strip()}")
        assert result.returncode == 0 and "FAILED" not in result.stdout + result.stderr
    message = "Q of xdut (belas_tgff_1) drives 7 sg13g2_inv_1, the specification asks for 14"
    refused(copy / "benches" / "dq.sp", message)

    print("  python3 -m belas.bench.decks on the patched copy")
    result = run("--benches", copy / "benches")
    failed = [line for line in result.stdout.splitlines() if ": FAIL " in line]
    assert result.returncode == 1 and len(failed) == 1
    assert "dq.sp: " in failed[0] and message in failed[0] and failed[0].endswith("(belas_tgff_1 on the dq bench)")


def dq_conditions(tmp_path, template):
    found = dq.conditions_of(cells.load(FLOP), CORNER, tmp_path / "work", {})
    return dataclasses.replace(found, template=template)


def test_bench_runs_refuse_a_wrong_deck(tmp_path):
    print("case: belas.bench.dq on a D-Q bench with seven loads on Q of belas_tgff_1")
    deck = edit(copy_deck(tmp_path, "dq.sp"), r"^xload_dut(8|9|1[0-4]) .*\n", "", 7)
    with pytest.raises(spice.SimError) as error:
        dq.measure(dq_conditions(tmp_path, deck))
    print(f"  | {error.value}")
    assert "drives 7 sg13g2_inv_1" in str(error.value)
    assert not (tmp_path / "work").exists()

    print("case: belas.bench.upset on an upset bench with clock ramps of 110 ps")
    deck = edit(copy_deck(tmp_path, "upset.sp"), r"^(\.param slew=)100p ", r"\g<1>110p ")
    benched = cells.load(FLOP)
    struck = upset.struck_of(benched, no_kit=True)
    found = upset.conditions_of(benched, CORNER, tmp_path / "work", {}, struck, upset.Conditions.pulse)
    with pytest.raises(spice.SimError) as error:
        upset.measure(dataclasses.replace(found, template=deck), struck)
    print(f"  | {str(error.value)[:160]}")
    assert "rises in 110 ps" in str(error.value)
    assert not (tmp_path / "work").exists()

    print("case: belas.bench.power on a power bench with clock ramps of 110 ps")
    deck = edit(copy_deck(tmp_path, "power.sp"), r"^(\.param slew=)100p ", r"\g<1>110p ")
    with pytest.raises(spice.SimError) as error:
        power.measure(dq_conditions(tmp_path, deck))
    print(f"  | {str(error.value)[:160]}")
    assert "rises in 110 ps" in str(error.value)
    assert not (tmp_path / "work").exists()


# decks of cells without outputs

def tap_deck(tmp_path, old="", new=""):
    text = (ROOT / "benches" / "tap_spines.sp").read_text()
    if old:
        assert old in text
        text = text.replace(old, new)
    deck = tmp_path / "tap_spines.sp"
    deck.write_text(text)
    return deck


def test_tap_deck_with_a_slow_ramp_fails(tmp_path):
    print("case: the tap deck with CLK ramped in 50 ps")
    deck = tap_deck(tmp_path, "{start+slew} {vdd})", "{start+slew/2} {vdd})")
    with pytest.raises(ConditionError) as error:
        bench_conditions.check(deck)
    print(f"  | {error.value}")
    assert "vclk" in str(error.value) and "50 ps" in str(error.value)


def test_deck_of_a_kit_cell_without_q_fails(tmp_path):
    print("case: the tap deck with sg13g2_inv_1 in place of belas_tap_20")
    deck = tap_deck(tmp_path, "xtap clk clkb vdd vss belas_tap_20", "xinv clk clkb vdd vss sg13g2_inv_1")
    with pytest.raises(ConditionError) as error:
        bench_conditions.check(deck)
    print(f"  | {error.value}")
    assert "no flip-flop with an output Q" in str(error.value)
