"""Datasheet comparison table tests."""

import json
import os
import shutil

import pytest

from belas import ROOT, report

LOGS = {"dq": ROOT / "tests" / "cases" / "report_dq.out", "power": ROOT / "tests" / "cases" / "report_power.out"}
CI = ("tt_1p20V_27C", "ss_1p08V_125C")
EVERY = CI + ("ff_1p32V_m40C", "ss_1p08V_m40C", "ss_1p08V_150C")


def make_run(tmp_path, spec="pass", corners=CI, name="belas"):
    run = tmp_path / "run"
    for bench, log in LOGS.items():
        for corner in corners:
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            shutil.copy(log, folder / "command.log")
    (run / "report.json").write_text(json.dumps({"name": name, "verdict": f"SIGNOFF OPEN {name}",
                                                 "checks": {"spec": {"status": spec}}}))
    return run


def test_table_from_run(tmp_path):
    text = report.table("belas_tgff_1", make_run(tmp_path))
    rows = [line for line in text.splitlines() if line.startswith("| belas_tgff_1 |")]
    print("\n".join(f"  {row}" for row in rows))
    assert len(rows) == 2
    assert "| 288.7 ps (4.35 FO4) | 182.3 ps (2.75 FO4) |" in rows[0]
    assert "| 32.26 um2 |" in rows[0]
    assert "| sg13g2_dfrbp_1 | tt_1p20V_27C | 66.4 ps | 447.2 ps (6.74 FO4) |" in text
    assert "| 52.62 um2 |" in text
    assert "signoff/belas.toml` on commit " in text and "verdict SIGNOFF" in text
    assert "extrapolated" not in text


def test_tables_at_every_corner(tmp_path):
    run = make_run(tmp_path, corners=EVERY, name="belas_corners")
    timing = report.table("belas_tgff_1", run)
    power = report.power_table("belas_tgff_1", run)
    for text in (timing, power):
        print("\n".join(f"  {line}" for line in text.splitlines()[:8]))
        assert "signoff/belas_corners.toml` on commit " in text
        assert "| ss_1p08V_150C (extrapolated) |" in text and "| ss_1p08V_m40C |" in text
        assert "Figures at ss_1p08V_150C are extrapolated" in text
    assert len([line for line in timing.splitlines() if line.startswith("| belas_tgff_1 |")]) == 5
    rows = [line for line in power.splitlines() if line.startswith("| belas_tgff_1 |")]
    assert len(rows) == 5 * 4 + 5
    assert "| belas_tgff_1 | tt_1p20V_27C | 0101 | 8.04 uW | 2.86 uW | 25.56 uW | 36.46 uW |" in rows
    assert "| sg13g2_dfrbp_1 | tt_1p20V_27C | 29.28 uW | 447.2 ps | 13.09 fJ |" in power
    assert "| belas_tgff_1 | ss_1p08V_150C (extrapolated) | 22.25 uW | 288.7 ps | 6.42 fJ |" in power


def test_unmarked_hot_corner(tmp_path):
    spec = tmp_path / "spec.md"
    spec.write_text("The models are qualified at every corner.\n")
    text = report.power_table("belas_tgff_1", make_run(tmp_path, corners=EVERY, name="belas_corners"), spec)
    assert "extrapolated" not in text
    print("  a specification that marks no corner gives no extrapolated figure")


def test_missing_corner_fails(tmp_path):
    with pytest.raises(report.ReportError, match="ss_1p08V_125C/command.log not found"):
        report.table("belas_tgff_1", make_run(tmp_path, corners=CI[:1]))
    with pytest.raises(report.ReportError, match="power/ss_1p08V_150C/command.log not found"):
        report.power_table("belas_tgff_1", make_run(tmp_path / "every", corners=EVERY[:4], name="belas_corners"))
    print("  a run without the ss corner, and a corners run without the hot corner, fail")


@pytest.mark.parametrize("bench, corner, figure, write", [
    ("dq", "ss_1p08V_125C", "dfrbp_hold_fo4", report.table),
    ("power", "tt_1p20V_27C", "dfrbp_p_int_1111_uw", report.power_table),
], ids=["dq", "power"])
def test_missing_figure_fails(tmp_path, bench, corner, figure, write):
    run = make_run(tmp_path)
    log = run / "spec" / bench / corner / "command.log"
    log.write_text(log.read_text().replace(f"{figure} =", f"{figure} :"))
    with pytest.raises(report.ReportError, match=figure):
        write("belas_tgff_1", run)
    print(f"  a {bench} log without {figure} fails")


def test_run_of_an_unknown_configuration_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no corners for the run 'nokit'"):
        report.table("belas_tgff_1", make_run(tmp_path, name="nokit"))
    print("  a run whose configuration has no limits file fails")


def test_run_older_than_the_commit_fails(tmp_path):
    run = make_run(tmp_path)
    os.utime(run / "report.json", (0, 0))
    with pytest.raises(report.ReportError, match="ended before commit"):
        report.table("belas_tgff_1", run)
    print("  a run that ended before the last commit fails")


def test_rounded_negative_power_shows_no_sign():
    assert report.microwatts(-0.004) == "0.00 uW"
    assert report.microwatts(-0.006) == "-0.01 uW"
    assert report.microwatts(8.041) == "8.04 uW"


def test_failed_spec_fails(tmp_path):
    with pytest.raises(report.ReportError, match="did not pass"):
        report.table("belas_tgff_1", make_run(tmp_path, spec="fail"))
    run = make_run(tmp_path / "garbled")
    (run / "report.json").write_text("{")
    with pytest.raises(report.ReportError, match="cannot read the verdict"):
        report.table("belas_tgff_1", run)
    print("  a failed spec check and a garbled report.json fail")


def test_update_needs_markers(tmp_path):
    sheet = tmp_path / "datasheet.md"
    sheet.write_text(f"# cell\n\n{report.BEGIN}\nold\n{report.END}\n\n{report.POWER_BEGIN}\nold\n"
                     f"{report.POWER_END}\n")
    report.update(sheet, f"{report.BEGIN}\nnew\n{report.END}")
    report.update(sheet, f"{report.POWER_BEGIN}\nnewer\n{report.POWER_END}", report.POWER_BEGIN, report.POWER_END)
    assert sheet.read_text() == (f"# cell\n\n{report.BEGIN}\nnew\n{report.END}\n\n{report.POWER_BEGIN}\nnewer\n"
                                 f"{report.POWER_END}\n")
    for text in ("# cell\n", f"{report.END}\n{report.BEGIN}\n", f"{report.BEGIN}\n{report.BEGIN}\n{report.END}\n"):
        sheet.write_text(text)
        with pytest.raises(report.ReportError, match="markers"):
            report.update(sheet, "table")
    print("  missing, swapped and doubled markers fail")
