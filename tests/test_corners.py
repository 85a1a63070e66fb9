"""Bench corner list tests."""

import subprocess
import sys

import pytest

from belas import ROOT, corners, spice

CASES = ROOT / "tests" / "cases"
NAMES = ["tt_1p20V_27C", "ss_1p08V_125C", "ff_1p32V_m40C", "ss_1p08V_m40C", "ss_1p08V_150C"]
HOT_ROW = "| ss_1p08V_150C | ss | 1.08 V | 150 C | `make corners` |"
SLOW_ROW = "| ss_1p08V_125C | ss | 1.08 V | 125 C | CI |"


def run(capsys, *argv):
    """Exit status and output of python3 -m belas.corners with these arguments."""
    earlier = capsys.readouterr().out
    status = corners.main([str(value) for value in argv])
    said = capsys.readouterr()
    print(earlier + said.out + said.err)
    return status, said


def spec_with(tmp_path, old, new):
    """A copy of the specification with one line of its corner table replaced."""
    text = corners.SPEC.read_text()
    assert text.count(old) == 1, f"the corner table of spec/belas.md no longer holds {old}"
    path = tmp_path / "belas.md"
    path.write_text(text.replace(old, new))
    return path


# the real list

def test_real_list_passes(capsys):
    print("checking signoff/corners.toml against spec/belas.md and the limits files")
    status, said = run(capsys)
    assert status == 0, said.err
    assert "corners: PASS 5 bench corners" in said.out


def test_names_of_real_list(capsys):
    print("printing the names of signoff/corners.toml for the Makefile")
    status, said = run(capsys, "--names")
    assert status == 0, said.err
    assert said.out.split() == NAMES


def test_module_runs_without_venv():
    print("running python3 -m belas.corners from the project root, as a fault command runs")
    result = subprocess.run(["python3", "-m", "belas.corners"], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0 and "corners: PASS" in result.stdout


# bad lists

@pytest.mark.parametrize("case, words", [
    ("corners_four.toml", "the bench corner list lacks ff_1p32V_m40C"),
    ("corners_unknown.toml", "holds ff_9V_0C, which spec/belas.md does not list"),
    ("corners_twice.toml", "holds ss_1p08V_m40C 2 times"),
    ("corners_garbled.toml", "cannot read the bench corner list"),
], ids=["one corner too few", "unknown corner", "corner twice", "garbled TOML"])
def test_bad_list_fails(capsys, case, words):
    print(f"checking the list tests/cases/{case}")
    status, said = run(capsys, "--list", CASES / case)
    assert status == 1
    assert words in said.err


def test_missing_list_fails(tmp_path, capsys):
    print("checking a list file that does not exist")
    status, said = run(capsys, "--list", tmp_path / "corners.toml")
    assert status == 1 and "cannot read the bench corner list" in said.err


def test_names_of_bad_list_fail(capsys):
    print("printing the names of a list with one corner too few")
    status, said = run(capsys, "--names", "--list", CASES / "corners_four.toml")
    assert status == 1 and said.out == ""
    assert "lacks ff_1p32V_m40C" in said.err


def test_wrong_lib_fails(tmp_path, capsys):
    print("checking a list whose hot corner points at the Liberty of another corner")
    text = (ROOT / "signoff" / "corners.toml").read_text()
    right = 'lib = ["lib/belas_ss_1p08V_150C.lib"]'
    assert text.count(right) == 1
    path = tmp_path / "corners.toml"
    path.write_text(text.replace(right, 'lib = ["lib/belas_ss_1p08V_125C.lib"]'))
    status, said = run(capsys, "--list", path)
    assert status == 1 and "ss_1p08V_150C" in said.err


# bad corner tables

@pytest.mark.parametrize("row", [
    "| ss_1p08V_150C | ss | 1.08 | 150 C | `make corners` |",
    "| ss_1p08V_150C | ss | 1.08 V | 150 | `make corners` |",
    "| ss_1p08V_150C | ss | 1.08 V | `make corners` |",
], ids=["supply without unit", "temperature without unit", "column missing"])
def test_garbled_row_fails(tmp_path, capsys, row):
    print(f"checking against a corner table with the row {row}")
    status, said = run(capsys, "--spec", spec_with(tmp_path, HOT_ROW, row))
    assert status == 1
    assert "garbled row" in said.err and "ss_1p08V_150C" in said.err


def test_missing_table_fails(tmp_path, capsys):
    print("checking against a specification without its corner section")
    status, said = run(capsys, "--spec", spec_with(tmp_path, "## Corners\n", "## Corner list\n"))
    assert status == 1 and "no section '## Corners'" in said.err


def test_supply_differs_fails(tmp_path, capsys):
    print("checking against a corner table that gives ss_1p08V_125C 10 mV above the limits files")
    status, said = run(capsys, "--spec", spec_with(tmp_path, SLOW_ROW, SLOW_ROW.replace("1.08 V", "1.09 V")))
    assert status == 1
    assert "ss_1p08V_125C has supply 1.09 V in" in said.err and "but 1.08 V in the limits files" in said.err


def test_temperature_differs_fails(tmp_path, capsys):
    print("checking against a corner table that gives the hot corner 1 C below the limits files")
    status, said = run(capsys, "--spec", spec_with(tmp_path, HOT_ROW, HOT_ROW.replace("150 C", "149 C")))
    assert status == 1 and "ss_1p08V_150C has temperature 149 C" in said.err


# corner lookup in the limits files

def test_lookup_reaches_both_limits_files():
    print("looking up a CI corner and the hot corner")
    assert spice.corner("tt_1p20V_27C") == spice.Corner("tt_1p20V_27C", "tt", 1.2, 27.0)
    assert spice.corner("ss_1p08V_150C") == spice.Corner("ss_1p08V_150C", "ss", 1.08, 150.0, "wcs", "wcs")
    with pytest.raises(spice.SimError) as error:
        spice.corner("nokit_corner")
    print(f"  {error.value}")


def test_limits_files_that_disagree_fail(tmp_path):
    print("reading two limits files that define tt_1p20V_27C at different supplies")
    first, second = tmp_path / "first.limits.toml", tmp_path / "second.limits.toml"
    entry = '[[corner]]\nname = "tt_1p20V_27C"\nprocess = "tt"\nvdd = {vdd}\ntemp = 27\n'
    first.write_text(entry.format(vdd="1.20"))
    second.write_text(entry.format(vdd="1.21"))
    with pytest.raises(spice.SimError) as error:
        spice.corner("tt_1p20V_27C", (first, second))
    print(f"  {error.value}")
    assert "tt_1p20V_27C differs between" in str(error.value)
