"""Latch timing of the D-Q bench against a deck of its own"""

import re

import pytest

from belas import ROOT, spice
from belas.bench import cells, common, dq
from belas.bench.conditions import parameter

CORNER = "tt_1p20V_27C"
LATCH = "sg13g2_dlhq_1"
DECK = ROOT / "tests" / "cases" / "latch_dq.sp"
LOADS = 14

# D set this long before the closing edge changes while GATE is low, a period earlier
EARLY_PS = 1800.0


def own_deck(offset_ps, rise):
    """The case deck with one D edge offset_ps before the closing edge at 3.1 ns."""
    corner = spice.corner(CORNER)
    loads = "\n".join(f"xload{index} y{index} q vdd 0 sg13g2_inv_1" for index in range(1, LOADS + 1))
    return DECK.read_text().format(header=spice.header(corner), latch=spice.netlist(LATCH),
                                   load=spice.netlist(dq.LOAD_CELL), loads=loads, offset=f"{offset_ps:.4f}",
                                   start="0" if rise else "{vdd}", end="{vdd}" if rise else "0")


@pytest.fixture(scope="module")
def conditions(tmp_path_factory):
    benched = cells.kit(LATCH, "latch")
    found = dq.conditions_of(benched, CORNER, tmp_path_factory.mktemp("latch"), {})
    dq.check(found)
    return found


def test_case_deck_matches_the_bench():
    # The case deck must clock and ramp as the bench does, or the two would differ for that alone
    bench = dq.DECK.read_text()
    assert parameter(bench, "slew") == pytest.approx(100e-12)
    assert parameter(bench, "period") == pytest.approx(2e-9)
    assert parameter(bench, "first") == pytest.approx(100e-12)
    assert re.search(r"(?m)^\.param ramp=100p$", DECK.read_text())
    ports = common.subcircuit_ports(spice.netlist(LATCH), LATCH)
    print(f"  {LATCH} ports {' '.join(ports)}")
    assert [port.lower() for port in ports] == ["q", "d", "gate", "vdd", "vss"]


@pytest.mark.parametrize("edge", dq.EDGES)
def test_min_dq_against_own_deck(conditions, tmp_path, edge):
    print(f"searching the least D-Q of {LATCH} at {CORNER} against its closing edge, {edge} D")
    _, results, _ = dq.setup_task(conditions, edge, optimal=False)
    found = results["dut"]
    print(f"  bench: least D-Q {found['min_dq']:.3f} ps with D {found['min_dq_offset']:.3f} ps before the "
          f"closing edge")

    rise = edge == "rise"
    measured = spice.run(own_deck(found["min_dq_offset"], rise), tmp_path, ["before", "dq", "after"], name="latch")
    vdd = spice.corner(CORNER).vdd
    assert abs(measured["before"] - (0.0 if rise else vdd)) < 0.1 * vdd
    assert abs(measured["after"] - (vdd if rise else 0.0)) < 0.1 * vdd
    own = measured["dq"] * 1e12
    print(f"  own deck: D-Q {own:.3f} ps at the same offset")
    assert abs(own - found["min_dq"]) <= 1.0


@pytest.mark.parametrize("edge", dq.EDGES)
def test_clkq_from_opening_edge_against_own_deck(conditions, tmp_path, edge):
    rise = edge == "rise"
    print(f"Clk-Q of {LATCH} at {CORNER} from the opening edge with D set early, {edge} D")
    samples, _ = dq.Bench(conditions, f"{edge} clkq", rise).run({}, {})
    bench = samples["dut"].opened
    assert dq.settled(samples["dut"], conditions.vdd, rise, "opened")

    measured = spice.run(own_deck(EARLY_PS, rise), tmp_path, ["before", "opened", "after"], name="latch")
    own = measured["opened"] * 1e12
    print(f"  bench {bench:.3f} ps, own deck {own:.3f} ps")
    assert abs(own - bench) <= 1.0

    # The closing edge must not be mistaken for the opening one, which lies half a period apart
    assert 0.0 < own < 500.0
