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


# belas_dicelat_1 against its reference netlist

DICE = "belas_dicelat_1"
DICE_PORTS = ["D", "CLK0", "CLKB0", "CLK1", "CLKB1", "Q", "VDD", "VSS"]
REFERENCE = ROOT / "tests" / "fixtures" / "belas_dicelat_1.reference.spice"
SIZES = ("w", "l", "ng")


def size(word, name):
    value = word.lower().removesuffix("u")
    try:
        return float(value)
    except ValueError:
        raise AssertionError(f"{name}: cannot read the size {word!r}") from None


def kit_devices(text, cell, prefix):
    """{name: (drain gate source bulk, model, w, l, ng)} of a subcircuit's lines that begin with prefix."""
    ports, elements = netlist.subcircuit(text, cell)
    assert ports is not None, f"no .subckt {cell}"
    found = {}
    for line in elements:
        words = line.split()
        assert words[0][0].upper() == prefix, f"unexpected element {line!r}"
        settings = dict(word.split("=", 1) for word in words[6:])
        assert set(SIZES) <= set(settings), f"{words[0]}: no {', '.join(SIZES)} in {line!r}"
        found[words[0][1:]] = (" ".join(words[1:5]), words[5],
                               *(size(settings[key], words[0]) for key in SIZES))
    return ports, found


def differences(found, reference):
    """Every device that is missing, extra or different between two device tables."""
    misses = [f"{name} missing" for name in sorted(set(reference) - set(found))]
    misses += [f"{name} extra" for name in sorted(set(found) - set(reference))]
    for name in sorted(set(found) & set(reference)):
        have, want = found[name], reference[name]
        if have[:2] != want[:2] or any(abs(a - b) > 1e-9 for a, b in zip(have[2:], want[2:])):
            misses.append(f"{name} is {have}, the reference {want}")
    return misses


@pytest.fixture(scope="module")
def dice_written(tmp_path_factory):
    out = tmp_path_factory.mktemp("dice")
    print(f"netlisting {DICE} into {out}")
    return netlist.write_netlists(DICE, out_dir=out)


@pytest.fixture(scope="module")
def reference():
    ports, found = kit_devices(REFERENCE.read_text(), DICE, "X")
    print(f"reference: {len(found)} devices on ports {' '.join(ports)}")
    return ports, found


@pytest.mark.parametrize("flavour, prefix", [(0, "X"), (1, "M")])
def test_dice_matches_reference(dice_written, reference, flavour, prefix):
    path = dice_written[flavour]
    print(f"comparing {path.name} with {REFERENCE.name} device for device")
    ports, found = kit_devices(path.read_text(), DICE, prefix)
    assert ports == DICE_PORTS == reference[0]
    misses = differences(found, reference[1])
    for miss in misses:
        print(f"  {miss}")
    assert not misses
    assert len(found) == 26


def test_dice_bar_clocks_reach_no_device(dice_written):
    _, found = kit_devices(dice_written[0].read_text(), DICE, "X")
    print("checking that CLKB0 and CLKB1 are ports that gate no device")
    used = {net for nets, *_ in found.values() for net in nets.split()}
    assert not {"CLKB0", "CLKB1"} & used
    assert {"CLK0", "CLK1"} <= used


def test_dice_comparison_sees_each_change(reference):
    _, want = reference
    print("checking that the comparison reports a missing device, a moved net and a width 0.01 um off")
    dropped = {name: value for name, value in want.items() if name != "MN14"}
    assert differences(dropped, want) == ["MN14 missing"]
    moved = dict(want, MN11=("a1 CLK0 dp VSS", *want["MN11"][1:]))
    assert [miss.split()[0] for miss in differences(moved, want)] == ["MN11"]
    wider = dict(want, MP17=(*want["MP17"][:2], want["MP17"][2] + 0.01, *want["MP17"][3:]))
    assert [miss.split()[0] for miss in differences(wider, want)] == ["MP17"]
    extra = dict(want, MN99=want["MN1"])
    assert differences(extra, want) == ["MN99 extra"]


def test_dice_garbled_size_fails():
    print("reading a device line whose width is no number")
    text = f".subckt {DICE} A B\nXMN1 a b c d sg13_lv_nmos w=wide l=0.13u ng=1\n.ends\n"
    with pytest.raises(AssertionError, match="cannot read the size"):
        kit_devices(text, DICE, "X")
