"""xschem netlist tests."""

import os
import shutil
import subprocess
import sys

import pytest

from belas import ROOT
from belas import netlist

CELL = "belas_tgff_1"
PORTS = "D CLK CLKB Q VDD VSS"

# name: drain gate source bulk, model, w, l, ng
DEVICES = {
    "MN1": ("m1 CLKB dn VSS", "sg13_lv_nmos", "0.50u", "0.13u", "1"),
    "MP1": ("m1 CLK dn VDD", "sg13_lv_pmos", "0.80u", "0.13u", "1"),
    "MN2": ("m2 m1 VSS VSS", "sg13_lv_nmos", "0.50u", "0.13u", "1"),
    "MP2": ("m2 m1 VDD VDD", "sg13_lv_pmos", "0.80u", "0.13u", "1"),
    "MN3": ("mf m2 VSS VSS", "sg13_lv_nmos", "0.50u", "0.13u", "1"),
    "MP3": ("mf m2 VDD VDD", "sg13_lv_pmos", "0.80u", "0.13u", "1"),
    "MN4": ("m1 CLK mf VSS", "sg13_lv_nmos", "0.50u", "0.13u", "1"),
    "MP4": ("m1 CLKB mf VDD", "sg13_lv_pmos", "0.80u", "0.13u", "1"),
    "MN5": ("s1 CLK m2 VSS", "sg13_lv_nmos", "0.50u", "0.13u", "1"),
    "MP5": ("s1 CLKB m2 VDD", "sg13_lv_pmos", "0.80u", "0.13u", "1"),
    "MN6": ("x s1 VSS VSS", "sg13_lv_nmos", "0.50u", "0.13u", "1"),
    "MP6": ("x s1 VDD VDD", "sg13_lv_pmos", "0.80u", "0.13u", "1"),
    "MN7": ("Q x VSS VSS", "sg13_lv_nmos", "1.00u", "0.13u", "2"),
    "MP7": ("Q x VDD VDD", "sg13_lv_pmos", "1.60u", "0.13u", "2"),
    "MN8": ("s1 CLKB Q VSS", "sg13_lv_nmos", "0.50u", "0.13u", "1"),
    "MP8": ("s1 CLK Q VDD", "sg13_lv_pmos", "0.80u", "0.13u", "1"),
    "MN9": ("dn D VSS VSS", "sg13_lv_nmos", "0.55u", "0.13u", "1"),
    "MP9": ("dn D VDD VDD", "sg13_lv_pmos", "0.88u", "0.13u", "1"),
}


def run_cli(*args, env=None):
    command = [sys.executable, "-m", "belas.netlist", *map(str, args)]
    print(f"  running {' '.join(command[1:])}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=env,
                            timeout=300)
    for line in (result.stdout + result.stderr).strip().splitlines():
        print(f"  | {line}")
    return result


def device_lines(path, prefix):
    lines = [line.split() for line in path.read_text().splitlines()]
    return {words[0][1:]: words for words in lines if words and words[0][0] == prefix}


def expected_words(name):
    nets, model, width, length, fingers = DEVICES[name]
    return [*nets.split(), model, f"w={width}", f"l={length}", f"ng={fingers}", "m=1"]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    print(f"netlisting {CELL} into {out}")
    return netlist.write_netlists(CELL, out_dir=out)


def test_both_netlists_written(written):
    simulation, lvs = written
    print(f"checking {simulation.name} and {lvs.name}")
    assert simulation.name == f"{CELL}.spice" and lvs.name == f"{CELL}.lvs.spice"
    for path in written:
        assert f".subckt {CELL} {PORTS}" in path.read_text().splitlines()


def test_lvs_netlist_has_m_lines(written):
    lines = device_lines(written[1], "M")
    print(f"checking {len(lines)} M lines of the LVS netlist against the device table")
    assert sorted(lines) == sorted(DEVICES)
    for name in DEVICES:
        assert lines[name][1:] == expected_words(name), name
    assert not device_lines(written[1], "X")


def test_simulation_netlist_has_kit_devices(written):
    lines = device_lines(written[0], "X")
    print(f"checking {len(lines)} kit device lines of the simulation netlist")
    assert sorted(lines) == sorted(DEVICES)
    for name in DEVICES:
        assert lines[name][1:] == expected_words(name), name
    print("checking that MN7 carries the total width over two fingers")
    assert "w=1.00u" in lines["MN7"] and "ng=2" in lines["MN7"]


def test_missing_schematic_fails(tmp_path):
    print("netlisting a cell with no schematic")
    result = run_cli(CELL, "--cells-dir", tmp_path / "cells", "--out-dir", tmp_path / "out")
    assert result.returncode != 0
    assert "schematic" in result.stderr and "not found" in result.stderr
    assert not (tmp_path / "out").exists()


def copy_cell(tmp_path):
    folder = tmp_path / "cells" / CELL
    folder.mkdir(parents=True)
    for name in (f"{CELL}.sch", f"{CELL}.sym", "cell.toml"):
        shutil.copy(ROOT / "cells" / CELL / name, folder / name)
    return folder / f"{CELL}.sch"


def test_ignored_device_fails(tmp_path):
    print("netlisting a copy whose MN7 is left out of the netlist (17 of 18 devices)")
    schematic = copy_cell(tmp_path)
    text = schematic.read_text()
    assert "{name=MN7\n" in text
    schematic.write_text(text.replace("{name=MN7\n", "{name=MN7\nspice_ignore=true\n"))
    result = run_cli(CELL, "--cells-dir", tmp_path / "cells", "--out-dir", tmp_path / "out")
    assert result.returncode != 0
    assert "17" in result.stderr and "18 kit devices" in result.stderr
    assert not list((tmp_path / "out").glob("*.spice"))


def test_garbled_schematic_fails(tmp_path):
    print("netlisting a schematic that xschem cannot load")
    schematic = copy_cell(tmp_path)
    schematic.write_text("not a schematic\nC {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1}\n")
    result = run_cli(CELL, "--cells-dir", tmp_path / "cells", "--out-dir", tmp_path / "out")
    assert result.returncode != 0
    assert f"FAIL {CELL}" in result.stderr


def test_missing_symbol_fails(tmp_path):
    print("netlisting a copy whose MN7 names a symbol the kit does not have")
    schematic = copy_cell(tmp_path)
    text = schematic.read_text()
    line = next(line for line in text.splitlines() if line.endswith("{name=MN7"))
    schematic.write_text(text.replace(line, line.replace("sg13_lv_nmos.sym", "nosuch.sym")))
    result = run_cli(CELL, "--cells-dir", tmp_path / "cells", "--out-dir", tmp_path / "out")
    assert result.returncode != 0
    assert "missing a symbol" in result.stderr


def test_broken_rcfile_fails(tmp_path):
    print("netlisting with an xschemrc that stops on a missing file")
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text(f"source {tmp_path / 'nosuch.tcl'}\n")
    schematic = ROOT / "cells" / CELL / f"{CELL}.sch"
    with pytest.raises(netlist.NetlistError) as error:
        netlist.run_xschem(schematic, tmp_path, f"{CELL}.spice", netlist.SIMULATION, rcfile)
    print(f"  {error.value}")
    assert "could not load the kit's xschemrc" in str(error.value)


def test_empty_home_and_foreign_pdk(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    print(f"netlisting with an empty HOME {home} and PDK set to nokit")
    env = dict(os.environ, HOME=str(home), PDK="nokit")
    result = run_cli(CELL, "--out-dir", tmp_path / "out", env=env)
    assert result.returncode == 0
    assert (home / ".xschem").is_dir()
    for suffix in (".spice", ".lvs.spice"):
        assert (tmp_path / "out" / f"{CELL}{suffix}").is_file()
