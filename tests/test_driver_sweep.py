"""Driver sizing sweep tests."""

import importlib.util

import pytest

from belas import ROOT
from belas.study import driver
from belas.study.driver import Limits, Outcome, StudyError

CORNERS = ("tt_1p20V_27C", "ss_1p08V_125C", "ss_1p08V_150C")
BOUNDS = Limits(slew_ps=100.0, skew_ps=20.0, devices=40)


def size(name, edp, slew=60.0, skew=10.0, devices=34, corner="ss_1p08V_150C"):
    """An outcome that meets every limit except at the one corner given."""
    slews = {item: 50.0 for item in CORNERS} | {corner: slew}
    skews = {item: 5.0 for item in CORNERS} | {corner: skew}
    return Outcome(name, edp, slews, skews, devices)


def test_lesser_edp_is_kept_in_either_order():
    small, large = size("small", 8.0), size("large", 9.5)
    for order in ((small, large), (large, small)):
        kept = driver.choose(list(order), BOUNDS, CORNERS)
        print(f"  {' then '.join(item.name for item in order)}: kept {kept.name}")
        assert kept is small


@pytest.mark.parametrize("slew, refused", [(95.0, False), (95.01, True), (96.0, True), (101.0, True)])
def test_slew_within_the_spare(slew, refused):
    cheap, dear = size("cheap", 7.0, slew=slew), size("dear", 9.0)
    kept = driver.choose([cheap, dear], BOUNDS, CORNERS)
    print(f"  slew {slew} ps at one corner: kept {kept.name}, {driver.refusals(cheap, BOUNDS, CORNERS)}")
    assert kept is (dear if refused else cheap)


@pytest.mark.parametrize("skew, refused", [(19.0, False), (-19.0, False), (19.01, True), (-19.5, True), (21.0, True)])
def test_skew_within_the_spare(skew, refused):
    cheap, dear = size("cheap", 7.0, skew=skew), size("dear", 9.0)
    kept = driver.choose([cheap, dear], BOUNDS, CORNERS)
    print(f"  skew {skew} ps at one corner: kept {kept.name}")
    assert kept is (dear if refused else cheap)


@pytest.mark.parametrize("devices, refused", [(40, False), (41, True)])
def test_device_budget(devices, refused):
    cheap, dear = size("cheap", 7.0, devices=devices), size("dear", 9.0)
    kept = driver.choose([cheap, dear], BOUNDS, CORNERS)
    print(f"  {devices} devices: kept {kept.name}")
    assert kept is (dear if refused else cheap)


def test_no_size_kept_when_every_one_misses():
    print("  two sizes, each over the slew at one corner")
    assert driver.choose([size("a", 7.0, slew=99.0), size("b", 8.0, slew=97.0)], BOUNDS, CORNERS) is None


def test_empty_sweep_fails():
    print("  an empty sweep")
    with pytest.raises(StudyError, match="no size"):
        driver.choose([], BOUNDS, CORNERS)


def test_missing_corner_fails():
    lacking = Outcome("lacking", 7.0, {"tt_1p20V_27C": 50.0}, {corner: 5.0 for corner in CORNERS}, 34)
    print("  a size with the slew of one corner only")
    with pytest.raises(StudyError, match="no spine slew at ss_1p08V_125C"):
        driver.choose([lacking], BOUNDS, CORNERS)


@pytest.mark.parametrize("text, message", [
    ("spine_slew_ps = 55.2\n", "no value for measure spine_skew_ps"),
    ("spine_slew_ps = 55.2\nspine_skew_ps = 1x.3\n", "no value for measure spine_skew_ps"),
    ("spine_slew_ps = nan\nspine_skew_ps = 7.5\n", "no value for measure spine_slew_ps"),
])
def test_garbled_or_missing_figure_fails(text, message):
    print(f"  bench output {text!r}")
    with pytest.raises(StudyError, match=message):
        driver.figures(text, driver.SPINE_FIGURES)


def test_figures_read():
    found = driver.figures("column: done\nspine_slew_ps = 55.2\nspine_skew_ps = 7.5000\n", driver.SPINE_FIGURES)
    print(f"  read {found}")
    assert found == {"spine_slew_ps": 55.2, "spine_skew_ps": 7.5}


def test_edp_of_the_survey():
    edp = driver.edp_fj(123.2, [300.0, 280.0])
    print(f"  123.2 uW x 300 ps = {edp:.2f} fJ")
    assert edp == pytest.approx(36.96)
    with pytest.raises(StudyError):
        driver.edp_fj(float("inf"), [300.0])


def test_limits_from_the_spec_rows():
    found = driver.limits()
    print(f"  {found}")
    for config in ("belas.toml", "belas_corners.toml"):
        path = ROOT / "signoff" / config
        assert found.slew_ps == driver.spec_limit(path, "column.spine_slew_ps")
        assert found.skew_ps == driver.spec_limit(path, "column.spine_skew_ps")


NETLIST = """** sch_path: cells/belas_clkdrv_20/belas_clkdrv_20.sch
.subckt belas_clkdrv_20 CK CLK CLKB VDD VSS
XMP3 clk_n ck_buf VDD VDD sg13_lv_pmos w=4.20u l=0.13u ng=4 m=1
XMN3 clk_n ck_buf VSS VSS sg13_lv_nmos w=2.32u l=0.13u ng=4 m=1
XMP4 CLK clk_n VDD VDD sg13_lv_pmos w=10.50u l=0.13u ng=10 m=1
XMN4 CLK clk_n VSS VSS sg13_lv_nmos w=5.80u l=0.13u ng=10 m=1
XMP5 ckn_pass VSS ckn VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XMN5 ckn_pass VDD ckn VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XMP6 clkb_n ckn_pass VDD VDD sg13_lv_pmos w=4.20u l=0.13u ng=4 m=1
XMN6 clkb_n ckn_pass VSS VSS sg13_lv_nmos w=2.32u l=0.13u ng=4 m=1
XMP7 CLKB clkb_n VDD VDD sg13_lv_pmos w=10.50u l=0.13u ng=10 m=1
XMN7 CLKB clkb_n VSS VSS sg13_lv_nmos w=5.80u l=0.13u ng=10 m=1
.ends
"""


def test_resized_netlist():
    variant = driver.Size(5, 2, (0.40, 0.80))
    text = driver.resized(NETLIST, variant)
    print(text)
    assert f".subckt {variant.driver} CK CLK CLKB VDD VSS" in text
    assert "XMN4 CLK clk_n VSS VSS sg13_lv_nmos w=2.9u l=0.13u ng=5 m=1" in text
    assert "XMP6 clkb_n ckn_pass VDD VDD sg13_lv_pmos w=2.1u l=0.13u ng=2 m=1" in text
    assert "XMP5 ckn_pass VSS ckn VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1" in text
    with pytest.raises(StudyError, match="lacks MN7"):
        driver.resized(NETLIST.replace("XMN7", "XMN8"), variant)


def test_sweep_sizes():
    found = sorted({(item.out, item.stage) for item in driver.candidates()})
    print(f"  output and stage fingers {found}")
    assert found == [(4, 1), (5, 2), (6, 2), (8, 2), (10, 3)]


def layout_module():
    spec = importlib.util.spec_from_file_location("clkdrv_layout", driver.GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("stage", [1, 2, 3, 4, 5])
@pytest.mark.parametrize("out", [4, 5, 10])
def test_chain_keeps_the_gate_bars_apart(stage, out):
    layout = layout_module()
    plan = layout.chain_plan(0.0, stage, out)
    stage_end = max(plan.contacts[-1] + layout.CONT_HALF,
                    plan.stage_gates[0] - layout.VIA_REACH + layout.BAR_LENGTH)
    gap = plan.join - layout.VIA_REACH - stage_end
    vss = plan.out_first - plan.join - 2 * layout.M2_HALF
    print(f"  {stage} stage, {out} output fingers: Metal1 gap {gap:.3f} um, join to VSS strip {vss:.3f} um")
    assert plan.out_first in plan.sources
    assert gap >= 0.18 - 1e-9
    assert vss >= layout.METAL_SPACE
    assert (stage >= 4 and stage % 2 == 0) == (plan.out_first == plan.strips[stage])


@pytest.mark.parametrize("results", [{}, {"date": "2026-12-23 15:00 UTC"}, {"commit": "abc1234"},
                                     {"commit": "", "date": "2026-12-23 15:00 UTC"},
                                     {"commit": "abc1234", "date": "2026"}])
def test_results_without_their_commit_fail(results):
    print(f"case: crediting {results!r}")
    with pytest.raises(driver.StudyError):
        driver.credit_of(results)


def test_results_name_their_own_commit():
    results = {"commit": "abc1234 with local changes", "date": "2026-12-23 15:00 UTC"}
    assert driver.credit_of(results) == ("abc1234 with local changes", "2026-12-23")


def test_device_count_of_a_missing_or_empty_netlist_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty A\n.ends\n")
    for path in (tmp_path / "nosuch.spice", empty):
        print(f"case: counting the devices of {path.name}")
        with pytest.raises(StudyError):
            driver.device_count(path)
