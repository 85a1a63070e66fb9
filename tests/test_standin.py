"""A stand-in slice through the D-Q and upset benches"""

import dataclasses
import re

import pytest

from belas import ROOT, spice
from belas.bench import cells, common, dq, upset

CORNER = "tt_1p20V_27C"
FOLDER = ROOT / "tests" / "cases" / "bench_cells"
STANDIN = "belas_standin_1"
ORIGINAL = "belas_tgff_1"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """belas_tgff_1's extracted netlist renamed to the stand-in; nothing of it is kept."""
    text = spice.netlist(ORIGINAL).read_text()
    text, count = re.subn(rf"(?im)^(\.subckt\s+){ORIGINAL}\b", rf"\g<1>{STANDIN}", text)
    assert count == 1
    text, count = re.subn(rf"(?im)^(\.ends\s+){ORIGINAL}\b", rf"\g<1>{STANDIN}", text)
    path = tmp_path_factory.mktemp("netlist") / f"{STANDIN}.spice"
    path.write_text(text)
    print(f"renamed {ORIGINAL} to {STANDIN} in {path}")
    return path


def test_standin_min_dq(netlist, tmp_path):
    benched = cells.load(STANDIN, FOLDER)
    assert benched.benches == ("dq", "upset")
    conditions = dq.conditions_of(benched, CORNER, tmp_path, {}, netlist=netlist)
    assert [side.cell for side in conditions.sides] == [STANDIN, "sg13g2_dfrbp_1"]

    # Put belas_tgff_1 itself in the ref slot, so that one run serves both cells
    original = dq.Side("ref", ORIGINAL, "tgff_", spice.netlist(ORIGINAL), benched.ports)
    conditions = dataclasses.replace(conditions, sides=(conditions.sides[0], original))
    dq.check(conditions)
    print(f"searching the least D-Q of {STANDIN} beside {ORIGINAL} at {CORNER}, both data edges")
    done = common.run_all(dq.task, conditions, [("setup", edge) for edge in dq.EDGES], 2)
    worst = {slot: max(found[slot]["min_dq"] for _, found, _ in done) for slot in dq.SLOTS}
    print(f"  {STANDIN} {worst['dut']:.3f} ps, {ORIGINAL} {worst['ref']:.3f} ps")
    assert abs(worst["dut"] - worst["ref"]) <= 0.5


def test_standin_qcrit(netlist, tmp_path):
    benched = cells.load(STANDIN, FOLDER)
    struck = [upset.own(STANDIN, FOLDER), upset.own(ORIGINAL, prefix="tgff_")]
    conditions = upset.conditions_of(benched, CORNER, tmp_path, {}, struck, upset.Conditions.pulse, netlist=netlist)
    note, runs = upset.written(conditions, struck)
    keys = [(name, "slave", "s1", value) for value in (1, 0) for name in (STANDIN, ORIGINAL)]
    print(f"searching Qcrit of s1 of {STANDIN} and {ORIGINAL} at {CORNER}, both stored values, in one deck")
    results = upset.group_task(conditions, struck, keys, "s1")
    for value in (1, 0):
        standin, original = results[(STANDIN, "slave", "s1", value)], results[(ORIGINAL, "slave", "s1", value)]
        print(f"  D = {value}: {STANDIN} {standin.qcrit:g} fC, {ORIGINAL} {original.qcrit:g} fC")
        assert not standin.capped and not original.capped
        assert abs(standin.qcrit - original.qcrit) <= upset.RESOLUTION
