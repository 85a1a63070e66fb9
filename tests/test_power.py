"""Power bench tests."""

import math

import pytest

from belas.bench import conditions as bench_conditions, power
from belas.spice import SimError

VDD = 1.2
CAPACITANCE = 10e-15
SLEW = bench_conditions.parameter(power.DECK.read_text(), "slew")
PREFIXES = {"dut": "", "ref": "dfrbp_"}


def ramp_table(bits, capacitance=CAPACITANCE, vdd=VDD):
    """A table like the bench's, with every source driving a plain capacitor.

    The clock and data sources follow the bench's timing, and each delivers C dv/dt, so P_CLK and P_D
    are known in closed form. The supplies draw a steady 1 uA.
    """
    pattern_end = power.edge(power.WARMUP + len(bits)) + power.PERIOD
    # Sample between the ramps' corners, where the trapezoid rule is exact for a ramp's current
    times = [2.5e-12 + step * 5e-12 for step in range(int(pattern_end / 5e-12))]

    def clock(moment):
        phase = (moment - power.FIRST + SLEW / 2) % power.PERIOD
        if moment < power.FIRST - SLEW / 2:
            return 0.0
        if phase < SLEW:
            return vdd * phase / SLEW
        if phase < power.PERIOD / 2:
            return vdd
        if phase < power.PERIOD / 2 + SLEW:
            return vdd * (1 - (phase - power.PERIOD / 2) / SLEW)
        return 0.0

    line = power.data_source("vd_dut", "d_dut", bits, vdd, SLEW).splitlines()[1:-1]
    corners = [(float(field.split()[1].rstrip("p")) * 1e-12, float(field.split()[2])) for field in line]

    def data(moment):
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= moment <= t1:
                return v0 + (v1 - v0) * (moment - t0) / (t1 - t0) if t1 > t0 else v1
        return corners[-1][1]

    def current(level, moment):
        # ngspice's i(v) of a source feeding a capacitor is minus C dv/dt
        step = 1e-13
        return -capacitance * (level(moment + step) - level(moment - step)) / (2 * step)

    complement = lambda moment: vdd - clock(moment)
    table = {"time": times}
    for node, level in (("clk", clock), ("clkb", complement), ("clk_ref", clock), ("d_dut", data), ("d_ref", data)):
        table[f"v({node})"] = [level(moment) for moment in times]
    for source, node in power.NODES.items():
        level = {"clk": clock, "clkb": complement, "clk_ref": clock, "d_dut": data, "d_ref": data}[node]
        table[f"i({source})"] = [current(level, moment) for moment in times]
    for supply in ("vvdd_dut", "vvdd_ref"):
        table[f"i({supply})"] = [-1e-6] * len(times)
    return table


def test_random_pattern_is_fixed_and_half_active():
    print("checking the random pattern")
    bits = power.PATTERNS["random"]
    assert len(bits) == 32 and set(bits) <= {"0", "1"}
    assert power.activity(bits) == 0.5
    assert power.random_pattern() == bits
    assert power.random_pattern(seed=2) != bits
    assert power.activity("0101") == 1.0 and power.activity("0000") == 0.0


@pytest.mark.parametrize("bits", ["01x1", "", "0", None, "0 1 0"])
def test_garbled_pattern_fails(bits):
    print(f"case: pattern {bits!r}")
    with pytest.raises(SimError, match="pattern"):
        power.checked("bad", bits)


def test_odd_random_length_fails():
    with pytest.raises(SimError, match="exactly half"):
        power.random_pattern(cycles=31)


def test_data_source_changes_before_each_capture():
    print("checking the data source of pattern 0110, after the warm-up bits 1 and 0")
    lines = power.data_source("vd_dut", "d_dut", "0110", VDD, SLEW).splitlines()
    assert lines[0] == "vd_dut d_dut 0 pwl(" and lines[-1] == "+ )"
    points = [(float(line.split()[1].rstrip("p")), float(line.split()[2])) for line in lines[1:-1]]
    assert points[0] == (0.0, VDD)
    changes = [(round(t0 + 50.0, 3), v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]
    # edges at 100, 2100, 4100 ... ps; D changes 1500 ps after an edge and is taken at the next
    assert changes == [(1600.0, 0.0), (5600.0, VDD), (9600.0, 0.0)]


def test_charge_of_steady_and_windowed_current():
    print("integrating 1 uA over 0.5 ns of a 1 ns record")
    times = [0.0, 0.3e-9, 1e-9]
    assert power.charge(times, [1e-6] * 3, 0.2e-9, 0.7e-9) == pytest.approx(0.5e-15)
    with pytest.raises(SimError, match="outside"):
        power.charge(times, [1e-6] * 3, 0.2e-9, 1.2e-9)
    with pytest.raises(SimError, match="empty"):
        power.charge(times, [1e-6] * 3, 0.7e-9, 0.7e-9)


def test_charge_counts_only_while_driving_high():
    print("integrating a current that flows while the source is high, low, rising and falling")
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    level = [0.0, 1.2, 1.2, 0.0, 0.0]
    current = [1.0, 1.0, 1.0, 1.0, 1.0]
    # rising 0 to 1 and high 1 to 2 count, falling 2 to 3 and low 3 to 4 do not
    assert power.charge(times, current, 0.0, 4.0, level, VDD) == pytest.approx(2.0)
    assert power.charge(times, current, 0.0, 4.0) == pytest.approx(4.0)


@pytest.mark.parametrize("bits", ["0101", "0110", power.PATTERNS["random"]])
def test_clock_and_data_power_of_a_capacitor(bits):
    table = ramp_table(bits)
    found = power.powers(table, "dut", bits, VDD)
    frequency = 1 / power.PERIOD
    clock = 2 * CAPACITANCE * VDD ** 2 * frequency
    data = CAPACITANCE * VDD ** 2 * frequency * power.activity(bits) / 2
    print(f"  pattern {bits}: P_CLK {found['clk']:.4f} uW against {clock * 1e6:.4f}, "
          f"P_D {found['d']:.4f} uW against {data * 1e6:.4f}")
    assert found["clk"] == pytest.approx(clock * 1e6, rel=1e-3)
    assert found["d"] == pytest.approx(data * 1e6, rel=1e-3)
    assert found["int"] == pytest.approx(VDD * 1e-6 * 1e6, rel=1e-6)
    assert found["tot"] == pytest.approx(found["clk"] + found["d"] + found["int"])

    # The kit's flip-flop has one clock source, so it draws half the clock power
    assert power.powers(table, "ref", bits, VDD)["clk"] == pytest.approx(clock * 1e6 / 2, rel=1e-3)


def test_missing_or_dead_supply_fails():
    bits = "0101"
    table = ramp_table(bits)
    print("case: the supply current of belas_tgff_1 left out")
    without = {name: values for name, values in table.items() if name != "i(vvdd_dut)"}
    with pytest.raises(SimError, match=r"no waveform i\(vvdd_dut\)"):
        power.powers(without, "dut", bits, VDD)

    print("case: clock sources that deliver nothing")
    dead = dict(table, **{"i(vclk)": [0.0] * len(table["time"]), "i(vclkb)": [0.0] * len(table["time"])})
    with pytest.raises(SimError, match="clock sources of belas_tgff_1"):
        power.powers(dead, "dut", bits, VDD, "belas_tgff_1")


@pytest.mark.parametrize("fraction, fails", [(0.049, False), (0.051, True)])
def test_supply_return_limit(fraction, fails):
    bits = "0000"
    table = ramp_table(bits)
    clock = power.powers(table, "dut", bits, VDD)["clk"] * 1e-6

    # Choose a steady return such that P_INT is minus the fraction of P_TOT
    returned = fraction * clock / (1 + fraction)
    table["i(vvdd_dut)"] = [returned / VDD] * len(table["time"])
    print(f"case: the supply takes back {fraction:.1%} of P_TOT")
    if fails:
        with pytest.raises(SimError, match="took back"):
            power.powers(table, "dut", bits, VDD)
    else:
        assert power.powers(table, "dut", bits, VDD)["int"] < 0


def write_data(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")
    return path


def test_read_data(tmp_path):
    print("reading a wrdata file")
    path = write_data(tmp_path / "power.dat", ["time", "i(vclk)", "v(clk)"], [[0, 1e-6, 0], [1e-12, 2e-6, 0.1]])
    assert power.read_data(path, ["i(vclk)"]) == {"time": [0.0, 1e-12], "i(vclk)": [1e-6, 2e-6]}


@pytest.mark.parametrize("case", ["missing file", "empty", "missing column", "garbled row", "short row",
                                  "not finite", "times not increasing"])
def test_bad_data_fails(tmp_path, case):
    print(f"case: {case}")
    path = tmp_path / "power.dat"
    names, rows = ["time", "i(vclk)"], [[0, 1e-6], [1e-12, 2e-6], [2e-12, 1e-6]]
    if case == "empty":
        path.write_text("")
    elif case == "missing column":
        write_data(path, ["time", "i(vclkb)"], rows)
    elif case == "garbled row":
        write_data(path, names, rows[:2] + [["2e-12", "1e-6x"]])
    elif case == "short row":
        write_data(path, names, rows[:2] + [[2e-12]])
    elif case == "not finite":
        write_data(path, names, rows[:2] + [[2e-12, "nan"]])
    elif case == "times not increasing":
        write_data(path, names, rows[:2] + [[1e-12, 1e-6]])
    if case != "missing file" and case != "empty":
        assert path.is_file()
    with pytest.raises(SimError):
        power.read_data(path, ["i(vclk)"])


def split(total):
    return {"clk": total / 2, "d": 0.0, "int": total / 2, "tot": total}


def results(total=20.0):
    return {name: {slot: split(total) for slot in power.SLOTS} for name in power.PATTERNS}


def test_figures_and_edp():
    print("figures from four patterns and the minimum D-Q of each flip-flop")
    table = power.figures(results(20.0), {"dut": 300.0, "ref": 450.0}, power.SLOTS, PREFIXES)
    assert table["p_tot_random_uw"] == 20.0
    assert table["edp_fj"] == pytest.approx(6.0)
    assert table["dfrbp_edp_fj"] == pytest.approx(9.0)
    assert table["edp_margin_fj"] == pytest.approx(3.0)
    assert len(table) == 2 * (4 * len(power.PATTERNS) + 2) + 1

    print("figures of the dut slot alone")
    alone = power.figures(results(20.0), {"dut": 300.0}, ("dut",), PREFIXES)
    assert alone == {name: value for name, value in table.items() if not name.startswith(("dfrbp_", "edp_margin"))}


def test_edp_of_the_survey_latch():
    # The survey lists 123.2 uW, 300 ps and 36.9 fJ for the PowerPC 603 latch, with the product truncated
    value = power.edp(123.2, 300.0)
    print(f"  EDP of 123.2 uW and 300 ps: {value:.3f} fJ")
    assert 36.9 <= value < 37.0


@pytest.mark.parametrize("case", ["missing pattern", "missing part", "nan power", "no delay", "zero delay"])
def test_incomplete_figures_fail(case):
    print(f"case: {case}")
    found, delays = results(), {"dut": 300.0, "ref": 450.0}
    if case == "missing pattern":
        del found["0101"]
    elif case == "missing part":
        del found["random"]["ref"]["d"]
    elif case == "nan power":
        found["1111"]["dut"]["int"] = math.nan
    elif case == "no delay":
        del delays["ref"]
    else:
        delays["dut"] = 0.0
    with pytest.raises(SimError):
        power.figures(found, delays, power.SLOTS, PREFIXES)


def test_q_must_follow_the_pattern():
    bits = "0110"
    table = ramp_table(bits)
    times = table["time"]

    # Q one cycle behind D, as the flip-flop gives it
    def q_level(moment):
        index = int((moment - power.FIRST) // power.PERIOD) - power.WARMUP
        return VDD * int(bits[index]) if 0 <= index < len(bits) else 0.0

    table["v(q_dut)"] = [q_level(moment) for moment in times]
    print("case: Q that follows D")
    power.follows(table, "dut", bits, VDD, SLEW)

    print("case: Q stuck low")
    table["v(q_dut)"] = [0.0] * len(times)
    with pytest.raises(SimError, match="cycle 1"):
        power.follows(table, "dut", bits, VDD, SLEW)
