"""Cell descriptions of the benches"""

import re
import subprocess
import sys

import pytest

from belas import ROOT, spice
from belas.bench import cells, common, dq
from belas.bench.cells import BenchCellError

TGFF = ROOT / "cells" / "belas_tgff_1" / "cell.toml"
CASE = "belas_case_1"


def case(folder, name=CASE, changes=(), text=None):
    """A copy of belas_tgff_1's cell.toml under folder/name, with (pattern, replacement) changes."""
    text = text if text is not None else TGFF.read_text()
    text = text.replace('name = "belas_tgff_1"', f'name = "{name}"', 1)
    for pattern, replacement in changes:
        text, count = re.subn(pattern, replacement, text, count=1, flags=re.MULTILINE)
        assert count == 1, f"{pattern!r} is not in the copy"
    path = folder / name / "cell.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return folder


def refused(folder, name=CASE, *words):
    with pytest.raises(BenchCellError) as error:
        cells.load(name, folder)
    print(f"  | {error.value}")
    assert str(error.value).startswith(f"{name}: ")
    for word in words:
        assert word in str(error.value)


def test_committed_cells():
    print("reading the [bench] tables of the committed cells")
    flop = cells.load("belas_tgff_1")
    column = cells.load("belas_col8_tgff")
    print(f"  {flop.name}: {flop.kind} beside {flop.beside}, benches {flop.benches}")
    print(f"  {column.name}: {column.kind} beside {column.beside}, benches {column.benches}")
    assert (flop.kind, flop.beside, flop.benches, flop.hardened) == ("flip-flop", "sg13g2_dfrbp_1",
                                                                     ("dq", "power", "upset"), False)
    assert flop.ports == ("D", "CLK", "CLKB", "Q", "VDD", "VSS")
    assert (column.kind, column.beside, column.benches) == ("column", "sg13g2_dfrbp_1", ("column",))

    latch = cells.load("belas_dicelat_1")
    print(f"  {latch.name}: {latch.kind} beside {latch.beside}, reference {latch.reference}, benches {latch.benches}")
    assert (latch.kind, latch.beside, latch.benches) == ("latch", "sg13g2_dlhq_1", ("dq", "power", "upset"))
    assert (latch.hardened, latch.reference) == (True, "belas_tgff_1")
    assert latch.ports == ("D", "CLK0", "CLKB0", "CLK1", "CLKB1", "Q", "VDD", "VSS")
    print(f"  roles of its ports: {[common.role(latch.name, port)[0] for port in latch.ports]}")
    assert [common.role(latch.name, port)[0] for port in latch.ports] == ["d", "clk", "clkb", "clk", "clkb", "q",
                                                                        "vdd", "vss"]

    both = ["belas_dicelat_1", "belas_tgff_1"]
    for bench, names in (("dq", both), ("power", both), ("upset", both), ("column", ["belas_col8_tgff"])):
        assert [item.name for item in cells.marked(bench)] == names


@pytest.mark.parametrize("label, changes, words", [
    ("kit cell the kit lacks", [(r'^beside = .*$', 'beside = "nokit"')], ["'nokit' names no cell of the kit"]),
    ("no kit cell", [(r'^beside = .*\n', '')], ["names no kit cell beside it"]),
    ("unknown kind", [(r'^kind = "flip-flop"$', 'kind = "pulsed"')], ["'pulsed' is a kind that no bench knows"]),
    ("column kind on a slice", [(r'^kind = "flip-flop"$', 'kind = "column"')], ["must be of kind column"]),
    ("unknown bench", [(r'^benches = .*$', 'benches = ["dq", "noise"]')], ["'noise'"]),
    ("unknown key", [(r'^benches = .*$', 'benches = ["dq"]\nbeside_too = "x"')], ["unknown keys beside_too"]),
    ("no bench table", [(r'^\[bench\]\n(.*\n){3}', '')], ["has no [bench] table"]),
    ("hardened without reference", [(r'^benches = .*$', 'benches = ["upset"]\nhardened = true')],
     ["names its unhardened reference"]),
    ("kit cell as reference", [(r'^benches = .*$', 'benches = ["upset"]\nhardened = true\nreference = "sg13g2_dfrbp_1"')],
     ["'sg13g2_dfrbp_1' is a kit cell"]),
    ("reference without a cell.toml", [(r'^benches = .*$', 'benches = ["upset"]\nhardened = true\nreference = "belas_none_1"')],
     ["'belas_none_1' has no cell.toml"]),
    ("itself as reference", [(r'^benches = .*$', f'benches = ["upset"]\nhardened = true\nreference = "{CASE}"')],
     ["names itself"]),
    ("reference on an unhardened cell", [(r'^benches = .*$', 'benches = ["upset"]\nreference = "belas_tgff_1"')],
     ["is not marked hardened"]),
    ("hardened not a flag", [(r'^benches = .*$', 'benches = ["upset"]\nhardened = "yes"\nreference = "belas_tgff_1"')],
     ["hardened = 'yes'"]),
])
def test_garbled_bench_table_fails(tmp_path, label, changes, words):
    print(f"case: {label}")
    refused(case(tmp_path, changes=changes), CASE, *words)


def test_hardened_cell_and_its_reference(tmp_path):
    print("case: a hardened cell with belas_tgff_1 as its reference")
    folder = case(tmp_path, changes=[(r'^benches = .*$', 'benches = ["upset"]\nhardened = true\n'
                                                         'reference = "belas_tgff_1"')])
    found = cells.load(CASE, folder)
    assert found.hardened and found.reference == "belas_tgff_1"

    print("case: a hardened cell whose reference is hardened itself")
    case(folder, "belas_hard_1", changes=[(r'^benches = .*$', f'benches = ["upset"]\nhardened = true\n'
                                                              f'reference = "{CASE}"')])
    refused(folder, "belas_hard_1", "is itself hardened")


def renamed(tmp_path, order=None):
    """belas_tgff_1's extracted netlist as belas_case_1, with the ports of its .subckt line in another order."""
    text = spice.netlist("belas_tgff_1").read_text()
    text, count = re.subn(r"(?im)^(\.subckt\s+)belas_tgff_1\b(.*)$",
                          lambda match: match.group(1) + CASE + (" " + " ".join(order) if order else match.group(2)),
                          text)
    assert count == 1
    path = tmp_path / f"{CASE}.spice"
    path.write_text(text)
    return path


def test_port_order_must_match_the_netlist(tmp_path):
    folder = case(tmp_path / "cells")
    benched = cells.load(CASE, folder)
    print("case: the netlist's ports in the order of cell.toml")
    netlist = renamed(tmp_path)
    found = dq.conditions_of(benched, "tt_1p20V_27C", tmp_path / "work", {}, netlist=netlist)
    print(f"  {dq.cells_file(found).strip()}")
    assert dq.cells_file(found).splitlines()[0] == f"xdut d_dut clk clkb q_dut vdd 0 {CASE}"

    print("case: D and CLK swapped on the .subckt line")
    swapped = renamed(tmp_path, ["CLK", "D", "CLKB", "Q", "VDD", "VSS"])
    with pytest.raises(spice.SimError) as error:
        dq.conditions_of(benched, "tt_1p20V_27C", tmp_path / "work", {}, netlist=swapped)
    print(f"  | {error.value}")
    assert str(error.value).startswith(f"{CASE}: cell.toml gives the ports D CLK CLKB Q VDD VSS")

    print("case: a port that the netlist lacks")
    with pytest.raises(spice.SimError, match=f"^{CASE}: "):
        common.checked_ports(CASE, ("D", "CLK", "CLKB", "Q", "QN", "VDD", "VSS"), netlist)


def test_port_without_a_role_fails():
    print("case: a port whose role no bench knows")
    with pytest.raises(spice.SimError) as error:
        common.instance("xdut", CASE, ("D", "SE", "Q"), dq.nets("dut"))
    print(f"  | {error.value}")
    assert str(error.value) == f"{CASE}: the benches know no role for port SE"


@pytest.mark.parametrize("name, kind, words", [
    ("sg13g2_dlhq_1", None, "runs alone with --kind"),
    ("belas_tgff_1", "latch", "takes its kind from its cell.toml"),
    ("nokit_cell_1", None, "neither an own cell"),
    (None, "latch", "--kind goes with a kit cell"),
])
def test_selection_fails(name, kind, words):
    print(f"case: --cell {name} --kind {kind}")
    with pytest.raises(BenchCellError) as error:
        cells.select("dq", name, kind)
    print(f"  | {error.value}")
    assert words in str(error.value)


def test_kit_cell_alone():
    print("case: sg13g2_dlhq_1 run alone as a latch")
    found = cells.select("dq", "sg13g2_dlhq_1", "latch")
    assert [(item.name, item.kind, item.own) for item in found] == [("sg13g2_dlhq_1", "latch", False)]
    assert found[0].ports == ("q", "d", "gate", "vdd", "vss")


@pytest.mark.parametrize("bench", ["dq", "power", "upset", "column"])
def test_command_names_the_unknown_cell(bench):
    print(f"case: python3 -m belas.bench.{bench} --cell nokit_cell_1")
    result = subprocess.run([sys.executable, "-m", f"belas.bench.{bench}", "--cell", "nokit_cell_1", "--corner",
                             "tt_1p20V_27C"], capture_output=True, text=True, cwd=ROOT, timeout=60)
    print(f"  | {result.stderr.strip()}")
    assert result.returncode == 1
    assert "FAIL nokit_cell_1 is neither an own cell" in result.stderr
    assert " = " not in result.stdout
