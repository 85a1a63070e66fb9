"""KLayout LVS tests on belas_tgff_1."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace

import klayout.db as db
import pytest

from belas import ROOT, lvs, netlist

CELL = "belas_tgff_1"
DEVICES = 18
GDS = ROOT / "build" / "gds" / f"{CELL}.gds"
GENERATOR = ROOT / "cells" / CELL / "layout.py"
MOVED_LABEL = "Q"


def run_cli(*args):
    command = [sys.executable, "-m", "belas.lvs", CELL, *map(str, args)]
    print(f"  running {' '.join(command[1:])}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, timeout=1200)
    for line in (result.stdout + result.stderr).strip().splitlines():
        print(f"  | {line}")
    return result


@pytest.fixture(scope="module")
def gds():
    if not GDS.is_file():
        assert GENERATOR.is_file(), f"{GDS} is missing and so is its generator {GENERATOR}"
        python = os.environ.get("PYTHON_EXE")
        assert python, "PYTHON_EXE is not set, so the layout generator cannot run"
        print(f"building {GDS} with {python} {GENERATOR.relative_to(ROOT)}")
        result = subprocess.run([python, str(GENERATOR)], capture_output=True, text=True,
                                cwd=ROOT, timeout=600)
        print((result.stdout + result.stderr).strip()[-2000:])
        assert result.returncode == 0, f"{GENERATOR.name} exited {result.returncode}"
    assert GDS.is_file(), f"{GDS} was not written"
    print(f"layout {GDS}")
    return GDS


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    print(f"netlisting {CELL} into {out}")
    return netlist.write_netlists(CELL, out_dir=out)


@pytest.fixture(scope="module")
def schematic(netlists):
    return netlists[1]


@pytest.fixture(scope="module")
def clean_run(gds, schematic, tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("clean") / "run"
    print(f"clean run in {run_dir}")
    result = run_cli("--gds", gds, "--netlist", schematic, "--run-dir", run_dir)
    return result, run_dir


def test_clean_run_passes(clean_run):
    result, run_dir = clean_run
    print("checking the exit code and the device counts of the clean run")
    assert result.returncode == 0, result.stderr
    assert f"lvs: {CELL} clean, {DEVICES} devices" in result.stdout
    report = lvs.read_report(run_dir, CELL)
    print(f"  report: {report}")
    assert report.verdict and report.status in lvs.MATCHED
    assert report.layout_devices == report.schematic_devices == DEVICES


def test_deleted_transistor_fails(gds, schematic, tmp_path):
    lines = schematic.read_text().splitlines(keepends=True)
    victim = next(line for line in lines if line.startswith("MMN7 "))
    print(f"deleting {victim.split()[0]} from a copy of {schematic.name}")
    short = tmp_path / schematic.name
    short.write_text("".join(line for line in lines if line is not victim))
    result = run_cli("--gds", gds, "--netlist", short, "--run-dir", tmp_path / "run")
    assert result.returncode != 0
    assert "do not match" in result.stderr


def test_device_counts_judged(clean_run):
    result, run_dir = clean_run
    assert result.returncode == 0, "the clean run failed, so there is no report to judge"
    report = lvs.read_report(run_dir, CELL)
    print(f"judging the clean report with one device short on each side: {report}")
    assert lvs.judge(report, DEVICES) is None
    short_layout = lvs.judge(replace(report, layout_devices=DEVICES - 1), DEVICES)
    print(f"  layout short: {short_layout}")
    assert short_layout and f"layout has {DEVICES - 1} devices" in short_layout
    short_schematic = lvs.judge(replace(report, schematic_devices=DEVICES - 1), DEVICES)
    print(f"  schematic short: {short_schematic}")
    assert short_schematic and f"kit read {DEVICES - 1} devices" in short_schematic
    extra_layout = lvs.judge(replace(report, layout_devices=DEVICES + 1), DEVICES)
    print(f"  layout over: {extra_layout}")
    assert extra_layout and f"layout has {DEVICES + 1} devices" in extra_layout
    extra_schematic = lvs.judge(replace(report, schematic_devices=DEVICES + 1), DEVICES)
    print(f"  schematic over: {extra_schematic}")
    assert extra_schematic and f"kit read {DEVICES + 1} devices" in extra_schematic


def test_port_label_on_pin_layer_fails(gds, schematic, tmp_path):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            labels += [(info, shape) for shape in top.shapes(index).each(db.Shapes.STexts)
                       if shape.text_string == MOVED_LABEL]
    assert labels, f"no top-level label {MOVED_LABEL} on a text layer (datatype 25) of {gds.name}"
    for info, shape in labels:
        print(f"moving label {MOVED_LABEL} from {info.layer}/25 to {info.layer}/2")
        top.shapes(layout.layer(info.layer, 2)).insert(shape.text)
        shape.delete()
    moved = tmp_path / f"{CELL}.gds"
    layout.write(str(moved))
    result = run_cli("--gds", moved, "--netlist", schematic, "--run-dir", tmp_path / "run")
    assert result.returncode != 0
    assert "do not match" in result.stderr


def test_simulation_netlist_refused(gds, netlists, tmp_path):
    print("running against the simulation netlist, whose kit devices are X lines")
    result = run_cli("--gds", gds, "--netlist", netlists[0], "--run-dir", tmp_path / "run")
    assert result.returncode != 0
    assert "use the LVS netlist" in result.stderr
    assert not (tmp_path / "run").exists()


def test_missing_netlist_fails(gds, tmp_path):
    print("running with a netlist that does not exist")
    result = run_cli("--gds", gds, "--netlist", tmp_path / "none.lvs.spice",
                     "--run-dir", tmp_path / "run")
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert not (tmp_path / "run").exists()


def test_missing_gds_fails(schematic, tmp_path):
    print("running with a GDS that does not exist")
    result = run_cli("--gds", tmp_path / "none.gds", "--netlist", schematic,
                     "--run-dir", tmp_path / "run")
    assert result.returncode != 0
    assert "not found" in result.stderr


def copy_run(clean_run, tmp_path):
    result, run_dir = clean_run
    assert result.returncode == 0, "the clean run failed, so there is no report to copy"
    copy = tmp_path / "run"
    shutil.copytree(run_dir, copy)
    return copy


@pytest.mark.parametrize("garble", ["truncated", "foreign text", "empty"])
def test_garbled_report_fails(clean_run, tmp_path, garble):
    copy = copy_run(clean_run, tmp_path)
    database = next(copy.glob("*.lvsdb"))
    print(f"garbling {database.name} ({garble}) in {copy}")
    data = database.read_bytes()
    database.write_bytes({"truncated": data[: len(data) // 2],
                          "foreign text": b"this is no LVS database\n",
                          "empty": b""}[garble])
    with pytest.raises(lvs.LvsError) as error:
        lvs.read_report(copy, CELL)
    print(f"  reader: {error.value}")


def test_report_without_verdict_fails(clean_run, tmp_path):
    copy = copy_run(clean_run, tmp_path)
    log = next(copy.glob("*.lvsdb")).with_suffix(".log")
    print(f"removing the verdict from {log.name} in {copy}")
    text = log.read_text()
    assert "Netlists match." in text
    log.write_text(re.sub(r"^.*Netlists match\.\n", "", text, flags=re.M))
    with pytest.raises(lvs.LvsError) as error:
        lvs.read_report(copy, CELL)
    print(f"  reader: {error.value}")
    assert "verdict" in str(error.value)


# cells without devices, compared on their metal

TAP = "belas_tap_20"
TAP_GDS = ROOT / "build" / "gds" / f"{TAP}.gds"
TAP_NETLIST = ROOT / "build" / "netlist" / f"{TAP}.lvs.spice"


def edited_tap(tmp_path, edit):
    layout = db.Layout()
    layout.read(str(TAP_GDS))
    edit(layout, layout.cell(TAP))
    path = tmp_path / f"{TAP}.gds"
    layout.write(str(path))
    return path


def layer_of(layout, name):
    from belas import kit
    return layout.layer(*kit.layer(name))


def test_tap_passes_on_its_metal():
    print(f"checking {TAP} on its metal nets")
    report = lvs.run(TAP)
    assert report.verdict and report.status == "metal"


def test_tap_with_split_ground_fails(tmp_path):
    def cut(layout, cell):
        cell.shapes(layer_of(layout, "Via1")).clear()
    gds = edited_tap(tmp_path, cut)
    with pytest.raises(lvs.LvsError, match="port VSS lies on 2 separate metal nets"):
        lvs.metal_check(TAP, gds, TAP_NETLIST)


def test_tap_with_shorted_rails_fails(tmp_path):
    def short(layout, cell):
        cell.shapes(layer_of(layout, "Metal1")).insert(db.Box(3000, 0, 3200, 3360))
    gds = edited_tap(tmp_path, short)
    with pytest.raises(lvs.LvsError, match="ports VDD and VSS lie on one metal net"):
        lvs.metal_check(TAP, gds, TAP_NETLIST)


def test_tap_without_a_label_fails(tmp_path):
    def unlabel(layout, cell):
        texts = cell.shapes(layer_of(layout, "Metal2.text"))
        for shape in list(texts.each()):
            if shape.text_string == "CLKB":
                texts.erase(shape)
    gds = edited_tap(tmp_path, unlabel)
    with pytest.raises(lvs.LvsError, match="port CLKB of the schematic has no label on metal"):
        lvs.metal_check(TAP, gds, TAP_NETLIST)
