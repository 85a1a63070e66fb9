"""Liberty reader and Verilog writer tests."""

import re

import pytest

from belas import ROOT, liberty, verilog
from belas.cell import load as load_cell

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


# the column, its clock driver and cells without logic

COLUMN_CASE = ROOT / "tests" / "cases" / "verilog_col8.lib"
DRIVER_CASE = ROOT / "tests" / "cases" / "verilog_clkdrv.lib"
DRIVER_CELL = ROOT / "tests" / "cases" / "verilog_clkdrv.toml"


def bit_specify(text, bit):
    delay = re.search(rf"\(posedge CK => \(Q{bit} : D{bit}\)\) = \(([^,]+), ([^)]+)\);", text)
    rise = re.search(rf"\$setuphold \(posedge CK, posedge D{bit}, ([^,]+), ([^)]+)\);", text)
    fall = re.search(rf"\$setuphold \(posedge CK, negedge D{bit}, ([^,]+), ([^)]+)\);", text)
    assert delay and rise and fall, text
    return [float(value) for match in (delay, rise, fall) for value in match.groups()]


def changed(tmp_path, case, old, new, count=1):
    text = case.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / case.name
    path.write_text(text.replace(old, new, count))
    return path


def driver_model(path):
    return verilog.write("belas_clkdrv_20", path, load_cell(DRIVER_CELL, "belas_clkdrv_20"))


def test_column_specify_values():
    print("  writing the model of the column's case Liberty")
    text = verilog.write("belas_col8_tgff", COLUMN_CASE)
    ports = ", ".join([f"D{bit}" for bit in range(8)] + ["CK"] + [f"Q{bit}" for bit in range(8)])
    assert f"module belas_col8_tgff ({ports});" in text
    assert "VDD" not in text and "VSS" not in text
    assert text.count("always @(posedge CK)") == 1
    for bit in range(8):
        # delays at 0.02 ns and 0.04 pF, constraints the largest of each table
        rise, fall, setup_rise, hold_rise, setup_fall, hold_fall = bit_specify(text, bit)
        assert (rise, fall) == (pytest.approx(0.245 + bit / 1000), pytest.approx(0.240 + bit / 1000))
        assert (setup_rise, setup_fall) == (pytest.approx(-0.007 + bit / 1000), pytest.approx(-0.010 + bit / 1000))
        assert (hold_rise, hold_fall) == (pytest.approx(0.083 + bit / 1000), pytest.approx(0.080 + bit / 1000))
        assert f"    Q{bit} <= D{bit};" in text
    print("  each bit's delay, setup and hold come from its own pins")


def test_column_largest_constraint_in_either_order(tmp_path):
    found = []
    for old, new in (('"-0.02200, -0.03200", \\\n            "-0.00200, -0.01200"',
                      '"-0.00200, -0.03200", \\\n            "-0.02200, -0.01200"'),
                     ('"-0.02200, -0.03200", \\\n            "-0.00200, -0.01200"',
                      '"-0.02200, -0.03200", \\\n            "-0.01200, -0.00100"')):
        found.append(bit_specify(verilog.write("belas_col8_tgff", changed(tmp_path, COLUMN_CASE, old, new)), 5)[2])
    print(f"  bit 5's largest setup wherever it lies: {found}")
    assert found == [-0.002, -0.001]


def test_column_missing_parts_fail(tmp_path):
    with pytest.raises(verilog.VerilogError, match="no point at slew 0.02"):
        verilog.write("belas_col8_tgff", changed(tmp_path, COLUMN_CASE, 'index_1 ("0.0200, 0.2400");\n'
                                                 '          index_2 ("0.002000, 0.040000");',
                                                 'index_1 ("0.0300, 0.2400");\n'
                                                 '          index_2 ("0.002000, 0.040000");'))
    with pytest.raises(verilog.VerilogError, match="clocked on CK, CLK"):
        verilog.write("belas_col8_tgff", changed(tmp_path, COLUMN_CASE, 'clocked_on : "CK"; next_state : "D3"',
                                                 'clocked_on : "CLK"; next_state : "D3"'))
    with pytest.raises(verilog.VerilogError, match="0 pins have the function IQ6"):
        verilog.write("belas_col8_tgff", changed(tmp_path, COLUMN_CASE, 'function : "IQ6";', ""))
    with pytest.raises(verilog.VerilogError, match="0 setup_rising arcs"):
        verilog.write("belas_col8_tgff", changed(tmp_path, COLUMN_CASE, "setup_rising", "setup_falling"))
    print("  a missing point, a second clock, a missing output and a missing arc each fail")


def test_garbled_column_liberty_fails(tmp_path):
    with pytest.raises(verilog.VerilogError, match="not a number"):
        verilog.write("belas_col8_tgff", changed(tmp_path, COLUMN_CASE, '"0.20500, 0.24500"', '"0.20500, slow"'))
    with pytest.raises(verilog.VerilogError, match="ends inside a group"):
        text = COLUMN_CASE.read_text()
        path = tmp_path / "cut.lib"
        path.write_text(text[: text.rindex("\n", 0, len(text) // 2) + 1])
        verilog.write("belas_col8_tgff", path)
    print("  a word in a table and a file cut in half each fail")


def test_driver_model():
    print("  writing the model of the clock driver's case Liberty")
    text = driver_model(DRIVER_CASE)
    assert "module belas_clkdrv_20 (CK, CLK, CLKB);" in text
    assert "  assign CLK = CK;" in text and "  assign CLKB = ~CK;" in text
    # delays at 0.06 ns and 0.07 pF, CLKB 20 ps behind CLK in the case
    assert "    (CK => CLK) = (0.125, 0.12);" in text
    assert "    (CK => CLKB) = (0.145, 0.14);" in text


@pytest.mark.parametrize("old, new, message", [
    ("timing_sense : negative_unate;", "timing_sense : positive_unate;", "CLKB has function !CK but timing_sense"),
    ("timing_sense : positive_unate;", "timing_sense : negative_unate;", "CLK has function CK but timing_sense"),
    ('function : "!CK";', 'function : "CK & CLK";', "expected one input or its inverse"),
    ('related_pin : "CK";', 'related_pin : "CLKB";', "0 combinational arcs from CK"),
], ids=["CLKB positive", "CLK negative", "two inputs", "no arc"])
def test_driver_wrong_arc_fails(tmp_path, old, new, message):
    with pytest.raises(verilog.VerilogError, match=re.escape(message)):
        driver_model(changed(tmp_path, DRIVER_CASE, old, new))
    print(f"  failed as expected: {message}")


def test_physical_modules():
    for cell, header in (("belas_endcap_20", "module belas_endcap_20 ();"),
                         ("belas_tap_20", "module belas_tap_20 (CLK, CLKB);")):
        text = verilog.write(cell, ROOT / "tests" / "cases" / "absent.lib")
        print(f"  {header}")
        assert header in text and "VDD" not in text and "VSS" not in text and "specify" not in text


# the DICE latch

LATCH_CASE = ROOT / "tests" / "cases" / "verilog_latch.lib"


def latch_specify(text):
    """(Clk-Q rise, fall), (D-Q rise, fall), (setup, hold) of a rising D and of a falling D."""
    patterns = (r"\(posedge CLK0 => \(Q \+: D\)\) = \(([^,]+), ([^)]+)\);",
                r"\(D => Q\) = \(([^,]+), ([^)]+)\);",
                r"\$setuphold \(negedge CLK0, posedge D, ([^,]+), ([^)]+)\);",
                r"\$setuphold \(negedge CLK0, negedge D, ([^,]+), ([^)]+)\);")
    found = [re.search(pattern, text) for pattern in patterns]
    assert all(found), text
    return [tuple(float(value) for value in match.groups()) for match in found]


def test_latch_model():
    print("  writing the model of the latch's case Liberty")
    text = verilog.write("belas_dicelat_1", LATCH_CASE)
    assert "module belas_dicelat_1 (D, CLK0, CLKB0, CLK1, CLKB1, Q);" in text
    assert "VDD" not in text and "VSS" not in text and "posedge CLK0)\n" not in text
    assert "  always @*\n    if (CLK0)\n      Q <= D;\n" in text
    opening, through, rising, falling = latch_specify(text)

    # delays at 0.06 ns and 0.04 pF, constraints the largest of each table
    assert opening == (0.34, 0.315) and through == (0.392, 0.472)
    assert rising == (0.391, -0.148) and falling == (0.534, -0.263)
    print(f"  Clk-Q {opening}, D-Q {through}, rising D {rising}, falling D {falling}")


def test_latch_largest_constraint_in_either_order(tmp_path):
    found = []
    for old, new in (('"0.534, 0.405", "0.403, 0.272"', '"0.272, 0.405", "0.403, 0.534"'),
                     ('"0.534, 0.405", "0.403, 0.272"', '"0.534, 0.405", "0.403, 0.535"')):
        found.append(latch_specify(verilog.write("belas_dicelat_1", changed(tmp_path, LATCH_CASE, old, new)))[3][0])
    print(f"  the largest setup of a falling D wherever it lies: {found}")
    assert found == [0.534, 0.535]


@pytest.mark.parametrize("old, new, message", [
    ('enable : "CLK0";', "", "has no enable"),
    ('enable : "CLK0";', 'enable : "CLK0 & CLK1";', "must each name one pin"),
    ('data_in : "D";', 'data_in : "DATA";', "DATA"),
    ("timing_type : hold_falling;", "timing_type : hold_rising;", "0 hold_falling arcs"),
    ("timing_type : setup_falling;", "timing_type : setup_rising;", "0 setup_falling arcs"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "0 rising_edge arcs from CLK0"),
    ('related_pin : "D";', 'related_pin : "CLK1";', "0 combinational arcs from D"),
    ("timing_sense : positive_unate;", "timing_sense : negative_unate;", "expected positive_unate"),
    ('function : "IQ";', 'function : "IQN";', "0 pins have the function IQ"),
    ('index_1 ("0.02, 0.06, 0.24");', 'index_1 ("0.02, 0.07, 0.24");', "no point at slew 0.06"),
], ids=["no enable", "two enables", "unknown data pin", "no hold", "no setup", "no opening arc",
        "no transparent arc", "inverting", "no output", "missing point"])
def test_latch_missing_parts_fail(tmp_path, old, new, message):
    with pytest.raises(verilog.VerilogError, match=re.escape(message)):
        verilog.write("belas_dicelat_1", changed(tmp_path, LATCH_CASE, old, new))
    print(f"  failed as expected: {message}")


def test_latch_port_not_in_cell_fails(tmp_path):
    path = changed(tmp_path, LATCH_CASE, '"CLK0"', '"CLK"', count=4)
    path.write_text(path.read_text().replace("pin (CLK0)", "pin (CLK)"))
    with pytest.raises(verilog.VerilogError, match="CLK is not a port"):
        verilog.write("belas_dicelat_1", path)
    print("  a Liberty enable named CLK, which belas_dicelat_1 does not have, fails")
