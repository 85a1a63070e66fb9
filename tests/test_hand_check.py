"""Hand checks of the characteriser, the D-Q bench and the power bench."""

import bisect
import os
import subprocess
import sys

import pytest

from belas import ROOT, char, liberty, spice
from belas.bench import cells, dq, power
from belas.char import measure
from belas.char.cells import Latch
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
    conditions = dq.conditions_of(cells.load("belas_tgff_1"), CORNER, tmp_path / "dq", {})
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
    _, bench_ps = dq.Bench(dq.conditions_of(cells.load("belas_tgff_1"), CORNER, tmp_path, {}), "fo4", True).run({}, {})
    print(f"  FO4 of sg13g2_inv_1: kit Liberty {table_ps:.2f} ps, D-Q bench {bench_ps:.2f} ps")
    assert abs(bench_ps - table_ps) <= 0.15 * table_ps


# Power bench at tt, run once as a user runs it
@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    work = tmp_path_factory.mktemp("power")
    print(f"running the power bench at {CORNER} in {work}")
    result = subprocess.run([sys.executable, "-m", "belas.bench.power", "--cell", "belas_tgff_1", "--corner", CORNER, "--work", str(work),
                             "--jobs", str(len(os.sched_getaffinity(0)))],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
    names = [f"{prefix}{name}" for prefix in ("", "dfrbp_") for name in
             [f"p_{part}_{pattern}_uw" for part in power.PARTS for pattern in power.PATTERNS] + ["min_dq_ps", "edp_fj"]]
    return spice.parse(result.stdout, names)


def pin_capacitance(pin):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} not found; run make char")
    return float(liberty.read(LIBRARY).child("cell", "belas_tgff_1").child("pin", pin).attribute("capacitance")) * 1e-12


def test_clock_power_against_pin_capacitance(printed):
    vdd, frequency = spice.corner(CORNER).vdd, 1 / power.PERIOD
    capacitance = pin_capacitance("CLK") + pin_capacitance("CLKB")
    expected = capacitance * vdd ** 2 * frequency * 1e6
    for name in power.PATTERNS:
        found = printed[f"p_clk_{name}_uw"]
        print(f"  P_CLK with {name}: {found:.3f} uW, C_CLK x VDD^2 x f = {capacitance * 1e15:.2f} fF x "
              f"{vdd:g} V^2 x {frequency * 1e-6:g} MHz = {expected:.3f} uW")
        assert abs(found - expected) <= 0.30 * expected


def test_data_power_against_pin_capacitance(printed):
    # D rises once every two cycles with 0101
    vdd, frequency = spice.corner(CORNER).vdd, 1 / power.PERIOD
    capacitance = pin_capacitance("D")
    expected = capacitance * vdd ** 2 * frequency / 2 * 1e6
    found = printed["p_d_0101_uw"]
    print(f"  P_D with 0101: {found:.3f} uW, C_D x VDD^2 x f / 2 = {expected:.3f} uW")
    assert abs(found - expected) <= 0.30 * expected


def test_internal_power_against_load(printed):
    # Q rises once every two cycles with 0101 and charges the fourteen inverters from the cell's
    # supply, so P_INT must exceed the load's share and, with the cell's own nodes, stay below twice it.
    kit = liberty.read(pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")
    load = 14 * float(kit.child("cell", "sg13g2_inv_1").child("pin", "A").attribute("capacitance")) * 1e-12
    vdd, frequency = spice.corner(CORNER).vdd, 1 / power.PERIOD
    share = load * vdd ** 2 * frequency / 2 * 1e6
    found = printed["p_int_0101_uw"]
    print(f"  P_INT with 0101: {found:.3f} uW, load {load * 1e15:.1f} fF x VDD^2 x f / 2 = {share:.3f} uW")
    assert share < found < 2 * share

    # Half the cycles capture a change with random data, so its dynamic P_INT is half that of 0101
    random = printed["p_int_random_uw"] - printed["p_int_0000_uw"]
    full = printed["p_int_0101_uw"] - printed["p_int_0000_uw"]
    print(f"  dynamic P_INT: {random:.3f} uW with random data, {full:.3f} uW with 0101")
    assert abs(random - full / 2) <= 0.10 * full / 2


@pytest.mark.parametrize("prefix", ["", "dfrbp_"])
def test_edp_from_printed_figures(printed, prefix):
    recomputed = printed[f"{prefix}p_tot_random_uw"] * printed[f"{prefix}min_dq_ps"] / 1000
    print(f"  {prefix}EDP: printed {printed[f'{prefix}edp_fj']:.4f} fJ, recomputed {recomputed:.4f} fJ")
    assert abs(printed[f"{prefix}edp_fj"] - recomputed) <= 0.0005 + 1e-4 * recomputed


@pytest.mark.parametrize("prefix", ["", "dfrbp_"])
def test_power_order_of_patterns(printed, prefix):
    # Static data must cost the data source next to nothing, and D changing every cycle the most
    moving = printed[f"{prefix}p_d_0101_uw"]
    for name in ("0000", "1111"):
        print(f"  {prefix}P_D with {name}: {printed[f'{prefix}p_d_{name}_uw']:.4f} uW, with 0101 {moving:.4f} uW")
        assert abs(printed[f"{prefix}p_d_{name}_uw"]) <= 0.05 * moving
    most = printed[f"{prefix}p_int_0101_uw"]
    for name in ("0000", "1111", "random"):
        assert printed[f"{prefix}p_int_{name}_uw"] < most


# the DICE latch, on its schematic stand-in

LATCH_DECK = ROOT / "tests" / "cases" / "hand_latch.sp"
LATCH = Latch("standin_dicelat", data="D", output="Q", spines=(("CLK0", "CLKB0"), ("CLK1", "CLKB1")),
              nodes=("x1", "x2", "x3", "x4"))
LATCH_NETLIST = ROOT / "tests" / "cases" / "char_standin_dicelat.spice"


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_latch_against_own_deck(tmp_path, direction):
    corner = spice.corner(CORNER)
    edge = measure.EDGES.index(direction)
    start, end = ((1 - edge) * corner.vdd, edge * corner.vdd)
    text = LATCH_DECK.read_text().format(header=spice.header(corner), netlist=LATCH_NETLIST, cell=LATCH.name,
                                         start=f"{start:g}", end=f"{end:g}", direction=direction)
    found = spice.run(text, tmp_path / "hand", ["before", "clkq", "dq", "after"])
    assert abs(found["before"] - start) < 0.05 * corner.vdd and abs(found["after"] - end) < 0.05 * corner.vdd

    # Measure the same points with the characteriser's own benches.
    slew, load = SLEW_NS * 1e-9, LOAD_PF * 1e-12
    opening = measure.clock_edges(corner, LATCH, LATCH_NETLIST, slew, load, (edge,), tmp_path / "clock")[edge]
    through = measure.data_points(corner, LATCH, LATCH_NETLIST, slew, load, (edge,), tmp_path / "open")[edge]
    for arc, own, characterised in (("Clk-Q", found["clkq"], opening.delay), ("D-Q", found["dq"], through.delay)):
        print(f"  {arc} {direction} at {SLEW_NS} ns and {LOAD_PF} pF: characteriser {characterised * 1e12:.2f} ps, "
              f"own deck {own * 1e12:.2f} ps")
        assert abs(own - characterised) * 1e12 <= 2.0


# the drawn DICE latch at its Liberty setup, which signoff's arcs check does not simulate for it

DICE = "belas_dicelat_1"
SETUP_DECK = ROOT / "tests" / "cases" / "latch_setup.sp"
CLOSING_NS = 3.0


def latch_capture(tmp_path, corner, offset_ns, direction, name):
    """(D-Q in s or None, Q at the end in V) with D moving offset_ns before the closing edge."""
    netlist = ROOT / "build" / "extracted" / f"{DICE}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} not found; run make extract")
    edge = measure.EDGES.index(direction)
    start, end = (1 - edge) * corner.vdd, edge * corner.vdd
    ramp = f"{0.02 / 0.6:.6f}n"
    text = SETUP_DECK.read_text().format(header=spice.header(corner), netlist=netlist, cell=DICE,
                                         start=f"{start:g}", end=f"{end:g}", direction=direction,
                                         edge=f"{CLOSING_NS - offset_ns:.6f}n", clock_ramp=ramp, data_ramp=ramp)
    found = spice.run(text, tmp_path / name, ["after"])
    return found.get("dq"), found["after"], end


@pytest.mark.parametrize("direction, table", [("rise", "rise_constraint"), ("fall", "fall_constraint")])
def test_dice_latch_at_its_liberty_setup(tmp_path, direction, table):
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} not found; run make char")
    corner = spice.corner(CORNER)
    pin = liberty.read(LIBRARY).child("cell", DICE).child("pin", "D")
    setup = [timing for timing in pin.children("timing") if timing.attributes.get("timing_type") == "setup_falling"]
    assert len(setup) == 1, "the latch has no single setup_falling arc on D"
    index_1, index_2, rows = liberty.table(setup[0].child(table))
    offset = rows[index_1.index(0.02)][index_2.index(0.02)]

    # Take D-Q 1 ns before the edge as unstressed, then at the setup and 30 % short of it.
    unstressed, _, _ = latch_capture(tmp_path, corner, 1.0, direction, "unstressed")
    assert unstressed is not None, "the latch did not pass D while open"
    at_setup, q_setup, end = latch_capture(tmp_path, corner, offset, direction, "setup")
    assert at_setup is not None and abs(q_setup - end) < 0.1 * corner.vdd, "no capture at the setup"
    short, q_short, _ = latch_capture(tmp_path, corner, 0.7 * offset, direction, "short")
    print(f"  {direction} D at {corner.name}: setup {offset * 1e3:.1f} ps, D-Q {unstressed * 1e12:.1f} ps "
          f"unstressed, {at_setup * 1e12:.1f} ps at setup, "
          f"{'no capture' if short is None or abs(q_short - end) > 0.1 * corner.vdd else f'{short * 1e12:.1f} ps'} "
          f"at 70 % of it")
    assert at_setup <= 1.10 * unstressed + 2e-12
    assert short is None or abs(q_short - end) > 0.1 * corner.vdd or short > 1.10 * unstressed
