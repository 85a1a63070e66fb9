"""Hand checks of the characteriser and the D-Q bench against separate runs."""

import bisect

import pytest

from belas import ROOT, char, dq, liberty, spice
from belas.kit import pdk_root

CORNER = "tt_1p20V_27C"
LIBRARY = ROOT / "build" / "lib" / f"belas_{CORNER}.lib"
DECK = ROOT / "tests" / "cases" / "hand_clkq.sp"
SLEW_NS, LOAD_PF = 0.06, 0.01


def table_value(kind):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} not found; run make char")
    cell = liberty.read(LIBRARY).child("cell", "belas_tgff_1")
    index_1, index_2, rows = liberty.table(cell.child("pin", "Q").child("timing").child(kind))
    return rows[index_1.index(SLEW_NS)][index_2.index(LOAD_PF)] * 1e3


@pytest.mark.parametrize("kind, start, end, direction",
                         [("cell_rise", "0", "{vdd}", "rise"), ("cell_fall", "{vdd}", "0", "fall")])
def test_clk_q_against_own_deck(tmp_path, kind, start, end, direction):
    corner = spice.corner(CORNER)
    text = DECK.read_text().format(header=spice.header(corner), netlist=spice.netlist("belas_tgff_1"),
                                   start=start, end=end, direction=direction)
    found = spice.run(text, tmp_path, ["before", "clkq"])
    assert abs(found["before"] - (0 if direction == "rise" else corner.vdd)) < 0.05 * corner.vdd
    own = found["clkq"] * 1e12
    table = table_value(kind)
    print(f"  {kind} at {SLEW_NS} ns and {LOAD_PF} pF: Liberty {table:.2f} ps, own deck {own:.2f} ps")
    assert abs(table - own) <= 2.0


def test_setup_against_dq_bench(tmp_path):
    # Liberty setup at the D-Q bench's slews and the lightest load, against the bench's optimal setup
    liberty_ps = char.setup(CORNER, SLEW_NS * 1e-9, SLEW_NS * 1e-9, "rise", folder=tmp_path / "char") * 1e12
    conditions = dq.from_corner(CORNER, tmp_path / "dq")
    _, results, _ = dq.setup_task(conditions, "rise")
    bench_ps = results["dut"]["setup"]
    print(f"  rising D setup: Liberty {liberty_ps:.2f} ps, D-Q bench {bench_ps:.2f} ps")

    # Expect the Liberty setup to be the larger by a few ps. The bench's optimal setup lies past the
    # D-Q minimum, where Clk-Q has grown by more than the 10 % that the Liberty allows at 0.002 pF.
    assert 0 < liberty_ps - bench_ps <= 8.0


def test_lightest_load_sets_setup(tmp_path):
    # The push-out is nearly the same in ps at every load, so the 10 % point is latest at the
    # lightest load and gives the larger setup there.
    light = char.setup(CORNER, SLEW_NS * 1e-9, SLEW_NS * 1e-9, "rise", folder=tmp_path / "light") * 1e12
    heavy = char.setup(CORNER, SLEW_NS * 1e-9, SLEW_NS * 1e-9, "rise", folder=tmp_path / "heavy",
                       load=0.04e-12) * 1e12
    print(f"  rising D setup at 10 % Clk-Q growth: {light:.2f} ps at 0.002 pF, {heavy:.2f} ps at 0.04 pF")
    assert light > heavy


def interpolate(group, slew, load):
    index_1, index_2, rows = liberty.table(group)

    def between(index, value):
        upper = max(1, min(len(index) - 1, bisect.bisect_left(index, value)))
        return upper - 1, upper, (value - index[upper - 1]) / (index[upper] - index[upper - 1])

    low, high, share = between(index_1, slew)
    left, right, part = between(index_2, load)
    rows = [rows[low][left] * (1 - part) + rows[low][right] * part,
            rows[high][left] * (1 - part) + rows[high][right] * part]
    return rows[0] * (1 - share) + rows[1] * share


def test_fo4_against_kit_liberty(tmp_path):
    # Look up FO4 in the kit's typical Liberty (25 C), with the stage's input slew that of its own output
    kit = liberty.read(pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    inverter = kit.child("cell", "sg13g2_inv_1")
    load = 4 * float(inverter.child("pin", "A").attribute("capacitance"))
    timing = inverter.child("pin", "Y").child("timing")
    slew = 0.05
    for _ in range(10):
        slew = (interpolate(timing.child("rise_transition"), slew, load)
                + interpolate(timing.child("fall_transition"), slew, load)) / 2
    table_ps = 500 * (interpolate(timing.child("cell_rise"), slew, load)
                      + interpolate(timing.child("cell_fall"), slew, load))

    # Measure it in the D-Q bench's own chain
    _, bench_ps = dq.Bench(dq.from_corner(CORNER, tmp_path), "fo4", True).run({}, {})
    print(f"  FO4 of sg13g2_inv_1: kit Liberty {table_ps:.2f} ps, D-Q bench {bench_ps:.2f} ps")
    assert abs(bench_ps - table_ps) <= 0.15 * table_ps
