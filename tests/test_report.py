"""Datasheet comparison table tests."""

import json
import shutil

import pytest

from belas import ROOT, report

LOG = ROOT / "tests" / "cases" / "report_dq.out"


def make_run(tmp_path, spec="pass", corners=report.CORNERS):
    run = tmp_path / "run"
    for corner in corners:
        folder = run / "spec" / "dq" / corner
        folder.mkdir(parents=True)
        shutil.copy(LOG, folder / "command.log")
    (run / "report.json").write_text(json.dumps({"verdict": "SIGNOFF OPEN belas",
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
    assert "commit " in text and "verdict SIGNOFF" in text


def test_missing_corner_fails(tmp_path):
    with pytest.raises(report.ReportError, match="ss_1p08V_125C/command.log not found"):
        report.table("belas_tgff_1", make_run(tmp_path, corners=report.CORNERS[:1]))
    print("  a run without the ss corner fails")


def test_missing_figure_fails(tmp_path):
    run = make_run(tmp_path)
    log = run / "spec" / "dq" / "ss_1p08V_125C" / "command.log"
    log.write_text(log.read_text().replace("dfrbp_hold_fo4 =", "dfrbp_hold_fo4 :"))
    with pytest.raises(report.ReportError, match="dfrbp_hold_fo4"):
        report.table("belas_tgff_1", run)
    print("  a log without dfrbp_hold_fo4 fails")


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
    sheet.write_text(f"# cell\n\n{report.BEGIN}\nold\n{report.END}\n\nrest\n")
    report.update(sheet, f"{report.BEGIN}\nnew\n{report.END}")
    assert sheet.read_text() == f"# cell\n\n{report.BEGIN}\nnew\n{report.END}\n\nrest\n"
    for text in ("# cell\n", f"{report.END}\n{report.BEGIN}\n", f"{report.BEGIN}\n{report.BEGIN}\n{report.END}\n"):
        sheet.write_text(text)
        with pytest.raises(report.ReportError, match="markers"):
            report.update(sheet, "table")
    print("  missing, swapped and doubled markers fail")
