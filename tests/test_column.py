"""Column bench tests."""

import dataclasses
import math
import re
import shutil
import subprocess
import sys

import pytest

from belas import ROOT, liberty, spice
from belas.bench import cells, column, conditions as bench_conditions, power
from belas.bench.conditions import ConditionError

CORNER = "tt_1p20V_27C"
COLUMN = "belas_col8_tgff"
CASES = ROOT / "tests" / "cases"
STAND_IN = (CASES / "column_standin_col8.spice", CASES / "column_standin_clkdrv.spice")
EXTRACTED = (spice.EXTRACTED / f"{COLUMN}.spice", spice.EXTRACTED / "belas_clkdrv_20.spice")
LIBRARY = ROOT / "lib" / f"belas_{CORNER}.lib"


def log_text(drop=(), fail=()):
    """ngspice output of a D-Q run in which every measured bit captured, less some measures."""
    values = {}
    for key in column.KEYS:
        values |= {f"clkq_{key}": 2.5e-10, f"before_{key}": 0.0, f"after_{key}": 1.2}
    values |= {"clk_fall": 1.18e-9, "clkb_rise": 1.17e-9, "clk_rise": 2.18e-9, "clkb_fall": 2.19e-9}
    values |= {name: 4.5e-11 for name in column.SLEWS.values()}
    lines = []
    for name, value in values.items():
        if name in fail:
            lines.append(f".meas tran {name} when v(x)=0.6 failed!")
        elif name not in drop:
            lines.append(f"{name:<20}=  {value:.6e}")
    return "\n".join(lines) + "\n"


def benched_of(netlist):
    """belas_col8_tgff as the bench sees it, under the name of the netlist's first subcircuit."""
    name = column.read_netlist(netlist).cell
    return dataclasses.replace(cells.load(COLUMN), name=name)


def conditions_of(work, netlist):
    return column.conditions_of(benched_of(netlist), CORNER, work, {}, netlist)


def spine(skews, slews):
    return column.Spine(dict(zip(column.EDGES, skews)), dict(zip(column.SLEWS, slews)))


# worst-of picks

@pytest.mark.parametrize("values", [(3.0, 5.0), (5.0, 3.0)])
def test_worst_of_two_in_both_orders(values):
    print(f"case: worst of {values}")
    assert column.worst(values, "a figure") == 5.0

    print(f"case: spine skews {values[0]:+g} and {-values[1]:+g} ps")
    table = column.figures(spine((values[0], -values[1]), (40.0, values[0] * 10, values[1] * 10, 41.0)))
    assert table["spine_skew_ps"] == max(values)
    assert table["spine_slew_ps"] == 50.0

    print(f"case: least D-Q {values[0] * 100:g} ps for a rising D and {values[1] * 100:g} ps for a falling one")
    delays = {edge: {key: 100.0 * value + int(key[3:]) for key in column.KEYS}
              for edge, value in zip(column.EDGES, values)}
    table = column.figures(spine((1.0, 1.0), (1.0,) * 4), delays)
    for side in column.SIDES:
        for bit in column.MEASURED:
            assert table[f"{side}_min_dq_bit{bit}_ps"] == 500.0 + bit
        assert table[f"{side}_min_dq_ps"] == 507.0


def test_worst_refuses_a_missing_figure():
    for values in ([], [1.0, math.nan], [math.inf, 2.0], [None]):
        print(f"case: worst of {values}")
        with pytest.raises(spice.SimError):
            column.worst(values, "a figure")

    print("case: a bit without its falling-D search")
    delays = {"rise": {key: 300.0 for key in column.KEYS}, "fall": {key: 300.0 for key in column.KEYS[1:]}}
    with pytest.raises(spice.SimError) as error:
        column.figures(spine((1.0, 1.0), (1.0,) * 4), delays)
    print(f"  | {error.value}")
    assert "col0" in str(error.value)


# measures of a run

def test_complete_run_is_read():
    samples, found = column.read(log_text(), 1.2, True)
    print(f"  skew {found.skew}, slew {found.slew}")
    assert found.skew["rise"] == pytest.approx(-10.0) and found.skew["fall"] == pytest.approx(10.0)
    assert all(value == pytest.approx(45.0) for value in found.slew.values())
    assert all(sample.clkq == pytest.approx(250.0) for sample in samples.values())


@pytest.mark.parametrize("name", ["after_col3", "before_kit7", "clkb_rise", "slew_clkb_fall", "clkq_col0"])
def test_missing_measure_fails(name):
    print(f"case: no value for {name}")
    with pytest.raises(spice.SimError) as error:
        column.read(log_text(drop=[name]), 1.2, True)
    print(f"  | {error.value}")
    assert f"no value for measure {name}" in str(error.value)


def test_failed_measure():
    print("case: the spine slew measure failed")
    with pytest.raises(spice.SimError) as error:
        column.read(log_text(fail=["slew_clk_rise"]), 1.2, True)
    print(f"  | {error.value}")
    assert "measure slew_clk_rise failed" in str(error.value)

    print("case: Q of bit 3 never crossed, which is a sample that did not capture")
    samples, _ = column.read(log_text(fail=["clkq_col3"]), 1.2, True)
    assert samples["col3"].clkq is None and samples["col0"].clkq is not None


# power patterns

def test_every_bit_has_its_own_pattern():
    print("writing data.sp of the random patterns")
    text = column.data_file(column.POWER_DECK.read_text(), "random", 1.2)
    patterns = column.PATTERNS["random"]
    for bit, bits in patterns.items():
        print(f"  bit {bit}: {bits}, activity {power.activity(bits):.0%}")
        assert power.activity(bits) == 0.5 and len(bits) == 32
    assert patterns[0] == power.PATTERNS["random"]
    assert len(set(patterns.values())) == len(column.BITS)
    sources = re.findall(r"(?m)^(vd_\w+) (\w+) 0 pwl\($", text)
    assert sources == [(f"vd_{side}{bit}", f"d_{side}{bit}") for side in column.SIDES for bit in column.BITS]


# netlists

def garbled(tmp_path, old, new, count=1):
    text, done = re.subn(old, new, STAND_IN[0].read_text(), flags=re.MULTILINE)
    assert done >= count, f"{old!r} matched {done} times"
    path = tmp_path / "column_garbled.spice"
    path.write_text(text)
    return path


def test_stand_in_netlist_is_read():
    ports = cells.load(COLUMN).ports
    netlist = column.column_netlist(STAND_IN[0], "column_standin_col8", ports)
    wiring = column.capacitance(netlist, "CLK")
    print(f"  {netlist.cell}: {len(netlist.devices)} devices, {wiring * 1e15:.2f} fF of capacitors on CLK")
    assert netlist.cell == "column_standin_col8" and netlist.ports == tuple(port.lower() for port in ports)
    assert 8 * 2.7e-15 < wiring < 8 * 2.7e-15 + 25e-15


@pytest.mark.parametrize("case, old, new, words", [
    ("no subcircuit", r"^\.subckt ", "* .subckt ", "defines no subcircuit"),
    ("no end", r"^\.ends.*$", "", "has no .ends"),
    ("ports swapped", r" CK Q0 ", " Q0 CK ", "D7 CK Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS, but the .subckt line"),
    ("port missing", r" VDD VSS$", " VDD", "but the .subckt line"),
    ("another cell first", r"^\.subckt column_standin_col8 ", ".subckt belas_col8_other ", "defines belas_col8_other first"),
    ("garbled capacitor", r"^(Cw3 \S+ \S+) \S+$", r"\1 lots", "cannot read the capacitor"),
    ("no devices", r"^X\d+ .*\n", "", "holds no device"),
    ("spine split at bit 0", r"^(X\d+ xbit0_\w+) CLK ", r"\1 CLK__1 ", "clk__1, clkb, not by the single nodes"),
])
def test_garbled_netlist_fails(tmp_path, case, old, new, words):
    print(f"case: {case}")
    path = garbled(tmp_path, old, new)
    with pytest.raises(spice.SimError) as error:
        column.column_netlist(path, "column_standin_col8", cells.load(COLUMN).ports)
    print(f"  | {error.value}")
    assert words in str(error.value)


def test_missing_netlist_fails(tmp_path):
    print("case: no column netlist")
    with pytest.raises(spice.SimError) as error:
        column.conditions_of(cells.load(COLUMN), CORNER, tmp_path, {}, tmp_path / "nothing.spice")
    print(f"  | {error.value}")
    assert "cannot read" in str(error.value)

    print(f"case: python3 -m belas.bench.column --cell {COLUMN} on a garbled netlist")
    path = garbled(tmp_path, r"^\.subckt ", "* .subckt ")
    result = subprocess.run([sys.executable, "-m", "belas.bench.column", "--cell", COLUMN, "--corner", CORNER,
                             "--netlist", str(path), "--work", str(tmp_path / "work"), "--spine"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(f"  | {result.stderr.strip()}")
    assert result.returncode == 1 and "column: FAIL netlist:" in result.stderr
    assert not (tmp_path / "work").exists()


# bench conditions

def copy_deck(tmp_path, name):
    folder = tmp_path / "benches"
    folder.mkdir(exist_ok=True)
    return shutil.copyfile(ROOT / "benches" / name, folder / name)


@pytest.mark.parametrize("name, load, words", [
    ("column_dq.sp", "col3", "Q3 of xcol (belas_col8_tgff) drives 13 sg13g2_inv_1"),
    ("column_power.sp", "kit7", "Q of xkit7 (sg13g2_dfrbp_1) drives 13 sg13g2_inv_1"),
])
def test_thirteen_loads_are_refused(tmp_path, name, load, words):
    print(f"case: 13 inverters on q_{load} of {name}")
    deck = copy_deck(tmp_path, name)
    text, done = re.subn(rf"^xload_{load}_14 .*\n", "", deck.read_text(), flags=re.MULTILINE)
    assert done == 1
    deck.write_text(text)
    conditions = column.conditions_of(cells.load(COLUMN), CORNER, tmp_path / "work", {})
    note, runs = column.written(conditions, deck)
    with pytest.raises(ConditionError) as error:
        bench_conditions.check(deck, runs, note, folders=conditions.folders)
    print(f"  | {str(error.value)[:200]}")
    assert words in str(error.value)


def test_bench_refuses_a_wrong_deck_before_running(tmp_path, monkeypatch):
    print(f"case: belas.bench.column on a column D-Q deck with 13 inverters on Q0 of {COLUMN}")
    deck = copy_deck(tmp_path, "column_dq.sp")
    deck.write_text(re.sub(r"(?m)^xload_col0_14 .*\n", "", deck.read_text()))
    monkeypatch.setattr(column, "DQ_DECK", deck)
    conditions = column.conditions_of(cells.load(COLUMN), CORNER, tmp_path / "work", {})
    with pytest.raises(spice.SimError) as error:
        column.measure(conditions, mode="spine")
    print(f"  | {error.value}")
    assert "Q0 of xcol (belas_col8_tgff) drives 13 sg13g2_inv_1" in str(error.value)
    assert not (tmp_path / "work").exists()


# hand check of the spine slew

def output_current(tmp_path, driver, vdd, header, ck):
    """Current of the driver's CLK output held at half the supply, with CK at a rail."""
    nets = {"ck": "ck", "clk": "clk", "clkb": "clkb", "vdd": "vdd", "vss": "0"}
    missing = [port for port in driver.ports if port not in nets]
    assert not missing, f"{driver.cell} has ports {' '.join(missing)} that the hand check does not know"
    deck = "\n".join([
        f"* {driver.cell} CLK output current at half the supply",
        header,
        f'.include "{driver.path}"',
        f"vvdd vdd 0 {vdd}",
        f"vck ck 0 {ck}",
        f"vclk clk 0 {vdd / 2}",
        f"xdriver {' '.join(nets[port] for port in driver.ports)} {driver.cell}",
        ".control",
        "op",
        "let ion = abs(i(vclk))",
        "print ion",
        ".endc",
        ".end",
        "",
    ])
    return spice.run(deck, tmp_path / f"ion_{'high' if ck else 'low'}", ["ion"], name="ion")["ion"]


def gate_capacitance():
    """CLK pin capacitance of belas_tgff_1 in the committed Liberty less the slice's own capacitors on CLK."""
    pin = liberty.read(LIBRARY).child("cell", "belas_tgff_1").child("pin", "CLK").attribute("capacitance")
    wiring = column.capacitance(column.read_netlist(spice.netlist("belas_tgff_1")), "clk")
    return float(pin) * 1e-12 - wiring


@pytest.mark.parametrize("netlists", [EXTRACTED, STAND_IN], ids=["extracted", "stand-in"])
def test_spine_slew_against_hand_model(tmp_path, netlists):
    for path in netlists:
        if not path.is_file():
            pytest.fail(f"{path} not found (run make extract)")
    corner = spice.corner(CORNER)
    header = spice.header(corner)
    driver = column.read_netlist(netlists[1])

    # Take R_out from the on current at half the supply, in each output state
    resistance = {}
    for edge, ck in (("rise", corner.vdd), ("fall", 0)):
        current = output_current(tmp_path, driver, corner.vdd, header, ck)
        resistance[edge] = corner.vdd / (2 * current)
        print(f"  {driver.cell} CLK {'high' if ck else 'low'}: I_on {current * 1e3:.3f} mA at VDD/2, "
              f"R_out {resistance[edge]:.1f} ohm")

    # Sum the spine's capacitors and the gates of the eight clock pins
    benched = benched_of(netlists[0])
    netlist = column.column_netlist(netlists[0], benched.name, benched.ports)
    wiring = column.capacitance(netlist, "clk")
    gates = len(column.BITS) * gate_capacitance()
    load = wiring + gates
    print(f"  C_spine {load * 1e15:.2f} fF: {wiring * 1e15:.2f} fF of capacitors on CLK and "
          f"{gates * 1e15:.2f} fF of gates")

    found = column.spine_task(conditions_of(tmp_path / "bench", netlists[0]))
    for edge, ohms in resistance.items():
        expected = math.log(4) * ohms * load * 1e12
        measured = found.slew["clk", edge]
        print(f"  CLK {edge}: slew {measured:.2f} ps, ln(4) R_out C_spine {expected:.2f} ps, "
              f"ratio {measured / expected:.2f}")
        assert expected / 1.5 <= measured <= expected * 1.5
