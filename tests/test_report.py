"""Datasheet comparison table tests."""

import json
import os
import re
import shutil

import pytest

from belas import ROOT, report

CASES = ROOT / "tests" / "cases"
LOGS = {"dq": CASES / "report_dq.out", "power": CASES / "report_power.out", "upset": CASES / "report_upset.out",
        "column": CASES / "report_column.out"}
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


def strike_run(tmp_path, monkeypatch, corners):
    """A run at tt and ss, in the order given, whose ss figures differ from the sample's."""
    run = make_run(tmp_path)
    monkeypatch.setattr(report.spice, "corners", lambda paths: dict.fromkeys(corners))

    # Lower m1 and the kit's weakest node at ss, and let Q hold the cap there with D = 0
    log = run / "spec" / "upset" / "ss_1p08V_125C" / "command.log"
    changes = {"qcrit_m1_1_fc": "19.141", "qcrit_min_fc": "19.141", "qcrit_q_0_fc": "1000.000", "capped_q_0": "1",
               "dfrbp_qcrit_net6_0_fc": "12.500", "dfrbp_qcrit_min_fc": "12.500"}
    lines = []
    for line in log.read_text().splitlines():
        name = line.split(" = ")[0]
        lines.append(f"{name} = {changes[name]}" if name in changes else line)
    log.write_text("\n".join(lines) + "\n")
    return run


@pytest.mark.parametrize("corners", [CI, CI[::-1]], ids=["tt first", "ss first"])
def test_upset_table_from_run(tmp_path, monkeypatch, corners):
    text = report.upset_table("belas_tgff_1", strike_run(tmp_path, monkeypatch, corners))
    rows = [line for line in text.splitlines() if line.startswith(("| belas_tgff_1 |", "| sg13g2_"))]
    print("\n".join(f"  {row}" for row in rows[:2]))

    # Put each corner's figure in that corner's column
    def row(*cells):
        figures = dict(zip(CI, cells[-2:]))
        return "| " + " | ".join([*cells[:-2], *(figures[corner] for corner in corners)]) + " |"

    assert f"| cell | latch | node | D | {' | '.join(corners)} |" in text
    assert len(rows) == 13 + 9 + 5
    assert [rows[index].split(" | ")[0] for index in (0, 13, 22)] == [
        "| belas_tgff_1", "| sg13g2_dfrbp_1", "| sg13g2_dlhq_1"]
    assert rows[0] == row("belas_tgff_1", "master", "m1", "1", "23.8", "19.1")
    assert rows[1] == row("belas_tgff_1", "master", "m1", "0", "28.1", "28.1")
    assert row("belas_tgff_1", "slave", "Q", "0", "132.0", "1000 (held)") in rows
    assert rows[12] == row("belas_tgff_1", "weakest", "all", "both", "23.8", "19.1")
    assert rows[21] == row("sg13g2_dfrbp_1", "weakest", "all", "both", "15.2", "12.5")
    assert rows[26] == row("sg13g2_dlhq_1", "weakest", "all", "both", "13.7", "13.7")
    assert "from the upset bench of `signoff run signoff/belas.toml` on commit " in text
    print(f"  one Qcrit for each corner, in the run's order {', '.join(corners)}")


def test_upset_table_at_every_corner(tmp_path):
    text = report.upset_table("belas_tgff_1", make_run(tmp_path, corners=EVERY, name="belas_corners"))
    assert f"| cell | latch | node | D | {' | '.join(EVERY[:4])} | ss_1p08V_150C (extrapolated) |" in text
    assert "| sg13g2_dlhq_1 | latch | qint_b | 0 | 58.2 | 58.2 | 58.2 | 58.2 | 58.2 |" in text
    assert "Figures at ss_1p08V_150C are extrapolated" in text
    print("  the hot corner's column is marked as extrapolated")


@pytest.mark.parametrize("old, new, error", [
    ("dlhq_capped_qint_b_0 =", "dlhq_capped_qint_b_0 :", "upset/ss_1p08V_125C/command.log.*dlhq_capped_qint_b_0"),
    ("capped_q_1 = 0", "capped_q_1 = 2", "upset/ss_1p08V_125C/command.log: capped_q_1 is 2"),
], ids=["missing", "garbled"])
def test_upset_table_bad_figure_fails(tmp_path, old, new, error):
    run = make_run(tmp_path)
    log = run / "spec" / "upset" / "ss_1p08V_125C" / "command.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(report.ReportError, match=error):
        report.upset_table("belas_tgff_1", run)
    print(f"  an upset log with {new!r} fails")


def test_upset_table_missing_log_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "upset" / "tt_1p20V_27C" / "command.log").unlink()
    with pytest.raises(report.ReportError, match="upset/tt_1p20V_27C/command.log not found"):
        report.upset_table("belas_tgff_1", run)
    print("  a run without the upset log at tt fails")


# pulse table of the sensitivity study

def make_study(tmp_path):
    study = tmp_path / "study"
    study.mkdir()
    sample = (ROOT / "tests" / "cases" / "report_upset.out").read_text()
    for rise, fall in report.PULSES:
        text = sample
        if (rise, fall) == (5, 50):
            text = text.replace("qcrit_min_fc = 23.828", "qcrit_min_fc = 15.234", 1)
            text = text.replace("weakest node m1 with D = 1, 23.8281 fC", "weakest node s1 with D = 0, 15.2344 fC")
        (study / f"upset_{rise}_{fall}.txt").write_text(text)
    return study


def test_pulse_table_from_study(tmp_path):
    print("case: three study outputs, the fast pulse with another weakest node")
    text = report.pulse_table("belas_tgff_1", make_study(tmp_path))
    print(text)
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert rows[0] == "| cell | tr = 10 ps, tf = 150 ps | tr = 5 ps, tf = 50 ps | tr = 50 ps, tf = 300 ps |"
    assert rows[1].startswith("| belas_tgff_1 | 23.8 (m1, D = 1) | 15.2 (s1, D = 0) | 23.8 (m1, D = 1) |")
    assert [row.split(" | ")[0] for row in rows[1:]] == ["| belas_tgff_1", "| sg13g2_dfrbp_1", "| sg13g2_dlhq_1"]
    assert "by `make study` on commit" in text


def test_pulse_table_bad_study_fails(tmp_path):
    study = make_study(tmp_path)
    print("case: a weakest line that disagrees with the printed figure")
    output = study / "upset_50_300.txt"
    output.write_text(output.read_text().replace("23.8281 fC", "24.8281 fC"))
    with pytest.raises(report.ReportError, match="given as 24.8281 fC"):
        report.pulse_table("belas_tgff_1", study)

    print("case: a missing weakest line")
    output.write_text("\n".join(line for line in output.read_text().splitlines() if "weakest node m1" not in line))
    with pytest.raises(report.ReportError, match="no weakest node of belas_tgff_1"):
        report.pulse_table("belas_tgff_1", study)

    print("case: a missing output")
    output.unlink()
    with pytest.raises(report.ReportError, match="run make study first"):
        report.pulse_table("belas_tgff_1", study)


def test_pulse_table_older_than_the_commit_fails(tmp_path):
    study = make_study(tmp_path)
    print("case: a study output older than the commit")
    os.utime(study / "upset_5_50.txt", (0, 0))
    with pytest.raises(report.ReportError, match="ended before commit"):
        report.pulse_table("belas_tgff_1", study)


def test_study_pulses_match_the_makefile():
    print("case: the pulses of make study against those of the pulse table")
    text = (ROOT / "Makefile").read_text()
    line = next(line for line in text.splitlines() if line.startswith("STUDY_PULSES :="))
    pulses = [tuple(int(value) for value in pair.split(",")) for pair in line.split(":=")[1].split()]
    assert pulses == list(report.PULSES)


# column table

def test_column_table_from_run(tmp_path):
    text = report.column_table("belas_col8_tgff", make_run(tmp_path))
    rows = [line for line in text.splitlines() if line.startswith("| belas_col8_tgff |")]
    print("\n".join(f"  {row}" for row in rows))
    assert len(rows) == 2

    # 9.60 x 36.96 um over 8 bits, and (8 x 52.6176 + 14.5152) / 8 um2 for the kit
    assert rows[0].startswith("| belas_col8_tgff | tt_1p20V_27C | 44.35 um2 | 282.9 ps | 282.2 ps | 282.9 ps |")
    assert rows[0].endswith("| 0.28 uW | 1.46 uW | 32.92 uW | 34.67 uW |")
    kit = [line for line in text.splitlines() if line.startswith("| 8 sg13g2_dfrbp_1, 1 sg13g2_buf_4 |")]
    assert len(kit) == 2 and kit[0].startswith("| 8 sg13g2_dfrbp_1, 1 sg13g2_buf_4 | tt_1p20V_27C | 54.43 um2 | 449.3 ps")
    assert "| tt_1p20V_27C | 7.5 ps | 36.5 ps | 20.15 uW | 20.43 uW | 15.67 uW |" in text
    assert "column bench of `signoff run signoff/belas.toml` on commit " in text


@pytest.mark.parametrize("figure", ["kit_min_dq_bit7_ps", "col_p_int_driver_uw", "spine_skew_ps", "kit_p_tot_low_uw"])
def test_column_table_missing_figure_fails(tmp_path, figure):
    run = make_run(tmp_path)
    log = run / "spec" / "column" / "ss_1p08V_125C" / "command.log"
    log.write_text(log.read_text().replace(f"{figure} =", f"{figure} :"))
    with pytest.raises(report.ReportError, match=figure):
        report.column_table("belas_col8_tgff", run)
    print(f"  a column log without {figure} fails")


def test_column_report_writes_only_its_tables(tmp_path, monkeypatch):
    written = []
    monkeypatch.setattr(report, "update", lambda path, text, begin=report.BEGIN, end=report.END:
                        written.append((path, text, begin, end)))
    assert report.main(["belas_col8_tgff", "--run", str(make_run(tmp_path))]) == 0
    assert [(begin, end) for _, _, begin, end in written] == [(report.COLUMN_BEGIN, report.COLUMN_END),
                                                            (report.BREAKDOWN_BEGIN, report.BREAKDOWN_END)]
    for path, text, begin, _ in written:
        assert path == ROOT / "cells" / "belas_col8_tgff" / "datasheet.md"
        assert text.startswith(begin) and "| ss_1p08V_125C |" in text
    print("  python -m belas.report belas_col8_tgff writes the column and breakdown tables alone")


# breakdown of the column's power with D held low

BREAKDOWN_ROW = "| tt_1p20V_27C | 20.43 uW | 8.04 uW (39 %) | 4.87 uW (24 %) | 7.51 uW (37 %) |"


def test_breakdown_table_from_run(tmp_path):
    text = report.breakdown_table("belas_col8_tgff", make_run(tmp_path))
    print("\n".join(f"  {line}" for line in text.splitlines()[2:6]))
    assert BREAKDOWN_ROW in text and "| ss_1p08V_125C |" in text
    assert "column bench of `signoff run signoff/belas.toml` on commit " in text


def test_breakdown_table_from_one_output(tmp_path):
    output = shutil.copy(LOGS["column"], tmp_path / "column.out")
    text = report.breakdown_of_output("belas_col8_tgff", output)
    print("\n".join(f"  {line}" for line in text.splitlines()[2:]))
    assert BREAKDOWN_ROW in text and len([line for line in text.splitlines() if line.startswith("| tt")]) == 1
    assert "`python3 -m belas.bench.column --cell belas_col8_tgff --corner tt_1p20V_27C`" in text
    assert f"saved as {output}, on commit " in text


@pytest.mark.parametrize("case, old, new, words", [
    ("driver part missing", "col_low_driver_uw =", "col_low_driver_uw :", "col_low_driver_uw"),
    ("pin part garbled", r"col_low_pins_uw = \S+", "col_low_pins_uw = nan", "col_low_pins_uw"),
    ("total garbled", r"col_p_tot_low_uw = \S+", "col_p_tot_low_uw = -", "col_p_tot_low_uw"),
    ("another cell", "column: belas_col8_tgff beside", "column: belas_col8_dicelat beside", "one run of the column"),
    ("two runs", r"\Z", "column: belas_col8_tgff beside x at ss_1p08V_125C in y\n", "one run of the column"),
])
def test_breakdown_of_a_garbled_output_fails(tmp_path, monkeypatch, case, old, new, words):
    print(f"case: {case}")
    monkeypatch.setattr(report, "update", lambda *arguments: pytest.fail("a garbled output was written"))
    output = tmp_path / "column.out"
    text, count = re.subn(old, new, LOGS["column"].read_text(), count=1)
    assert count == 1
    output.write_text(text)
    with pytest.raises(report.ReportError) as error:
        report.breakdown_of_output("belas_col8_tgff", output)
    print(f"  | {error.value}")
    assert words in str(error.value)
    assert report.main(["belas_col8_tgff", "--breakdown", str(output)]) == 1


def test_breakdown_of_a_missing_output_fails(tmp_path):
    with pytest.raises(report.ReportError, match="cannot read"):
        report.breakdown_of_output("belas_col8_tgff", tmp_path / "nothing.out")
    print("  a missing bench output fails")
