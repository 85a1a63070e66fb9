"""Liberty reader and Verilog writer tests."""

import re

import pytest

from belas import ROOT, liberty, verilog

CASE = ROOT / "tests" / "cases" / "verilog_ff.lib"


def specify(text):
    delay = re.search(r"\(posedge CLK => \(Q : D\)\) = \(([^,]+), ([^)]+)\);", text)
    rise = re.search(r"\$setuphold \(posedge CLK, posedge D, ([^,]+), ([^)]+)\);", text)
    fall = re.search(r"\$setuphold \(posedge CLK, negedge D, ([^,]+), ([^)]+)\);", text)
    assert delay and rise and fall, text
    return [float(value) for match in (delay, rise, fall) for value in match.groups()]


def write_case(tmp_path, old=None, new=None):
    text = CASE.read_text()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


def expect_failure(path, message):
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.write("belas_tgff_1", path)
    print(f"  failed as expected: {message}")


def test_reader_keeps_table():
    print("  reading the case Liberty")
    cell = liberty.read(CASE).child("cell", "belas_tgff_1")
    delay = cell.child("pin", "Q").child("timing")
    index_1, index_2, rows = liberty.table(delay.child("cell_rise"))
    assert index_1 == [0.02, 0.06, 0.24]
    assert index_2 == [0.002, 0.01, 0.04]
    assert rows[2] == [0.101, 0.112, 0.152]
    assert cell.attribute("area") == "32.256"


def test_specify_values():
    print("  writing the model of the case Liberty")
    text = verilog.write("belas_tgff_1", CASE)
    rise, fall, setup_rise, hold_rise, setup_fall, hold_fall = specify(text)
    # delays at 0.06 ns and 0.04 pF
    assert (rise, fall) == (0.137, 0.147)
    # the largest entry, found first in one table and last in the other
    assert (setup_rise, setup_fall) == (0.063, 0.071)
    assert (hold_rise, hold_fall) == (-0.012, -0.005)
    assert "module belas_tgff_1 (D, CLK, CLKB, Q);" in text
    assert "VDD" not in text


def test_largest_constraint_in_either_order(tmp_path):
    path = write_case(tmp_path, '"0.041, 0.052", "0.063, 0.047"', '"0.063, 0.052", "0.041, 0.047"')
    assert specify(verilog.write("belas_tgff_1", path))[2] == 0.063
    path = write_case(tmp_path, '"0.041, 0.052", "0.063, 0.047"', '"0.041, 0.064", "0.063, 0.047"')
    assert specify(verilog.write("belas_tgff_1", path))[2] == 0.064
    print("  the largest setup is taken wherever it lies")


def test_missing_grid_point_fails(tmp_path):
    path = write_case(tmp_path, 'index_1 ("0.02, 0.06, 0.24");', 'index_1 ("0.02, 0.07, 0.24");')
    expect_failure(path, "no point at slew 0.06")


def test_missing_parts_fail(tmp_path):
    expect_failure(write_case(tmp_path, "clocked_on", "clocked_at"), "has no clocked_on")
    expect_failure(write_case(tmp_path, "setup_rising", "setup_falling"), "0 setup_rising arcs")
    expect_failure(write_case(tmp_path, "cell_fall (delay_3x3)", "cell_drop (delay_3x3)"),
                   "0 groups cell_fall")
    expect_failure(write_case(tmp_path, 'function : "IQ";', ""), "0 pins have the function IQ")
    expect_failure(write_case(tmp_path, "cell (belas_tgff_1)", "cell (nokit_dff_1)"),
                   "0 cells belas_tgff_1")
    expect_failure(tmp_path / "absent.lib", "absent.lib")


def test_pin_not_in_cell_fails(tmp_path):
    text = CASE.read_text().replace('"D"', '"DATA"').replace("pin (D)", "pin (DATA)")
    path = tmp_path / "renamed.lib"
    path.write_text(text)
    expect_failure(path, "DATA is not a port")


def test_garbled_liberty_fails(tmp_path):
    expect_failure(write_case(tmp_path, "    pin (CLKB) {\n", "    pin (CLKB) {{\n"), "unexpected")
    text = CASE.read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[: text.rindex("\n", 0, len(text) // 2) + 1])
    expect_failure(path, "ends inside a group")
    expect_failure(write_case(tmp_path, '"0.081, 0.092, 0.131"', '"0.081, fast, 0.131"'),
                   "not a number")
    expect_failure(write_case(tmp_path, '"0.081, 0.092, 0.131"', '"0.081, 0.092"'),
                   "does not match its indices")
