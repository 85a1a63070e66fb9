"""Tap bench tests."""

import re

import pytest

from belas import ROOT, spice
from belas.bench import conditions as bench_conditions

DECK = ROOT / "benches" / "tap_spines.sp"
CORNER = "tt_1p20V_27C"
SPINES = ("clk", "clkb")


def runnable(netlist):
    """The tap deck with the header and netlist that signoff would give it."""
    corner = spice.corner(CORNER)
    lines = DECK.read_text().splitlines()
    return "\n".join([lines[0], spice.header(corner), f".param vdd={corner.vdd:g}", f'.include "{netlist}"',
                      *lines[1:], ""])


def capacitors(netlist):
    """{net: sum of the capacitors between the net and any other, in F} of a C-only extraction."""
    found = {}
    for line in netlist.read_text().splitlines():
        words = line.lower().split()
        if words and words[0].startswith("c") and len(words) >= 4:
            value = bench_conditions.evaluate(words[3], {})
            for net in words[1:3]:
                found[net] = found.get(net, 0.0) + value
    return found


def test_spine_load_against_capacitor_sum(tmp_path):
    netlist = spice.netlist("belas_tap_20")
    if not netlist.is_file():
        pytest.fail(f"{netlist} not found (run make extract)")
    found = spice.run(runnable(netlist), tmp_path, [f"{spine}_cap_ff" for spine in SPINES], name="tap")
    summed = capacitors(netlist)
    for spine in SPINES:
        print(f"  {spine.upper()}: {found[f'{spine}_cap_ff']:.4f} fF from the bench, "
              f"{summed[spine] * 1e15:.4f} fF of capacitors in {netlist.name}")
        assert found[f"{spine}_cap_ff"] == pytest.approx(summed[spine] * 1e15, rel=0.02)


def test_doubled_capacitor_is_seen(tmp_path):
    netlist = spice.netlist("belas_tap_20")
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(re.sub(r"(?m)^(Cw1 CLK VSS )(\S+)$", lambda match: f"{match.group(1)}{2 * float(match.group(2)):g}",
                              netlist.read_text()))
    found = spice.run(runnable(doubled), tmp_path / "run", ["clk_cap_ff"], name="tap")
    expected = capacitors(doubled)["clk"] * 1e15
    print(f"  CLK with one capacitor doubled: {found['clk_cap_ff']:.4f} fF, capacitors {expected:.4f} fF")
    assert expected > capacitors(netlist)["clk"] * 1e15 * 1.2
    assert found["clk_cap_ff"] == pytest.approx(expected, rel=0.02)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimError):
        spice.run(runnable(tmp_path / "nothing.spice"), tmp_path, ["clk_cap_ff"], name="tap")
    print("  a deck whose netlist is missing fails")


def test_deck_meets_bench_conditions():
    bench_conditions.check(DECK)
    print(f"  {DECK.name} meets the bench conditions")
