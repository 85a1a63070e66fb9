"""Data-pin capacitance tests."""

import pytest

from belas import ROOT, spice
from belas.bench import cells, pins
from belas import liberty as reader

CELL = "belas_tgff_1"
TT = spice.corner("tt_1p20V_27C")
FF = 1e-15


@pytest.mark.parametrize("low, high", [(2.60, 3.119), (3.119, 2.60)])
def test_states_just_within_the_spread(low, high):
    print(f"case: {low} and {high} fF, just under 20 % apart of the smaller")
    assert pins.misses({"low": low * FF, "high": high * FF}) == []


@pytest.mark.parametrize("low, high", [(2.60, 3.121), (3.121, 2.60), (8.07, 2.23), (2.23, 8.07)])
def test_states_past_the_spread_fail(low, high):
    found = pins.misses({"low": low * FF, "high": high * FF})
    print(f"case: {low:.3f} and {high:.3f} fF: {found}")
    assert len(found) == 1 and "20%" in found[0]


@pytest.mark.parametrize("given, fails", [(2.86, False), (2.87, True), (2.35, False), (2.33, True)])
def test_liberty_within_ten_percent_of_each_state(given, fails):
    found = pins.misses({"low": 2.60 * FF, "high": 2.61 * FF}, given * FF)
    print(f"case: Liberty {given} fF against 2.60 and 2.61 fF: {found}")
    assert bool(found) == fails


@pytest.mark.parametrize("found", [{}, {"low": 2.6e-15}, {"low": 2.6e-15, "high": float("nan")},
                                   {"low": 2.6e-15, "high": "2.6"}, {"low": 0.0, "high": 2.6e-15}])
def test_missing_or_garbled_state_fails(found):
    reasons = pins.misses(found)
    print(f"case: {found!r}: {reasons}")
    assert reasons and "both clock states" in reasons[0]


def test_missing_netlist_fails(tmp_path):
    print("measuring D with no extracted netlist")
    with pytest.raises(spice.SimError) as error:
        pins.capacitance(cells.load(CELL), TT, tmp_path, tmp_path / "nosuch.spice")
    print(f"  {error.value}")
    assert "not found" in str(error.value)


def test_data_capacitance_is_the_same_in_both_clock_states(tmp_path):
    netlist = spice.netlist(CELL)
    if not netlist.is_file():
        pytest.fail(f"{netlist} not found (run make extract)")
    found = pins.capacitance(cells.load(CELL), TT, tmp_path)
    given = float(reader.read(ROOT / "lib" / f"belas_{TT.name}.lib").child("cell", CELL).child("pin", "D")
                  .attribute("capacitance")) * 1e-12
    print(f"  {CELL} D at {TT.name}: {found['low'] / FF:.3f} fF with CLK low, {found['high'] / FF:.3f} fF with "
          f"CLK high, Liberty {given / FF:.3f} fF")
    assert pins.misses(found, given) == []
