"""Margins of a hardened cell over its reference and over its kit cell"""

import re

import pytest

from belas import ROOT
from belas.bench import cells, upset

TGFF = ROOT / "cells" / "belas_tgff_1" / "cell.toml"
HARDENED = "belas_hard_1"


def hardened(folder):
    """A hardened stand-in with belas_tgff_1's ports and latches and belas_tgff_1 as its reference."""
    text = TGFF.read_text().replace('name = "belas_tgff_1"', f'name = "{HARDENED}"', 1)
    text, count = re.subn(r"(?m)^benches = .*$", 'benches = ["upset"]\nhardened = true\nreference = "belas_tgff_1"',
                          text)
    assert count == 1
    path = folder / HARDENED / "cell.toml"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return cells.load(HARDENED, folder)


@pytest.fixture
def struck(tmp_path):
    benched = hardened(tmp_path)
    found = upset.struck_of(benched)
    return benched, found


def results_of(cells_struck, weakest):
    """Results with every node of a cell at 10 fC above its weakest, and one node at the weakest."""
    results = {}
    for struck in cells_struck:
        keys = struck.keys()
        for index, key in enumerate(keys):
            charge = weakest[struck.cell] + (0.0 if index == len(keys) // 2 else 10.0 + index)
            results[key] = upset.Result(charge, False, 0.1)
    return results


def test_hardened_cell_strikes_three(struck):
    benched, found = struck
    names = [item.cell for item in found]
    print(f"  struck for {HARDENED}: {', '.join(names)}")
    assert names[:2] == [HARDENED, "belas_tgff_1"] and "sg13g2_dfrbp_1" in names
    assert found[1].prefix == upset.REFERENCE_PREFIX
    kit, reference = upset.prefixes(benched, found)
    assert (kit, reference) == ("dfrbp_", upset.REFERENCE_PREFIX)

    print("  the reference struck alone, with no kit cell")
    alone = upset.struck_of(benched, no_kit=True)
    assert [item.cell for item in alone] == [HARDENED, "belas_tgff_1"]
    assert upset.prefixes(benched, alone) == (None, upset.REFERENCE_PREFIX)


@pytest.mark.parametrize("reference, kit", [(40.0, 30.0), (30.0, 40.0)])
@pytest.mark.parametrize("reverse", [False, True], ids=["cell first", "kit cells first"])
def test_each_margin_against_its_own_cell(struck, reference, kit, reverse):
    benched, found = struck
    weakest = {item.cell: 60.0 for item in found} | {HARDENED: 80.0, "belas_tgff_1": reference,
                                                      "sg13g2_dfrbp_1": kit}
    ordered = list(reversed(found)) if reverse else found
    kit_prefix, reference_prefix = upset.prefixes(benched, found)
    table = upset.figures(ordered, results_of(ordered, weakest), kit=kit_prefix, reference=reference_prefix)
    print(f"  reference {reference:g} fC, kit cell {kit:g} fC: qcrit_margin_fc {table['qcrit_margin_fc']:g}, "
          f"qcrit_kit_margin_fc {table['qcrit_kit_margin_fc']:g}")
    assert table["qcrit_min_fc"] == 80.0
    assert table["ref_qcrit_min_fc"] == reference and table["dfrbp_qcrit_min_fc"] == kit
    assert table["qcrit_margin_fc"] == pytest.approx(80.0 - reference)
    assert table["qcrit_kit_margin_fc"] == pytest.approx(80.0 - kit)


def test_no_reference_margin_for_an_unhardened_cell():
    benched = cells.load("belas_tgff_1")
    found = upset.struck_of(benched)
    kit_prefix, reference_prefix = upset.prefixes(benched, found)
    assert reference_prefix is None and kit_prefix == "dfrbp_"
    weakest = {item.cell: 50.0 for item in found} | {"belas_tgff_1": 45.0}
    table = upset.figures(found, results_of(found, weakest), kit=kit_prefix, reference=reference_prefix)
    assert "qcrit_margin_fc" not in table
    assert table["qcrit_kit_margin_fc"] == pytest.approx(-5.0)


def test_missing_reference_node_fails(struck):
    benched, found = struck
    weakest = {item.cell: 60.0 for item in found}
    results = results_of(found, weakest)
    del results[found[1].keys()[0]]
    print("  figures with one node of the reference left out")
    with pytest.raises(upset.SimError) as error:
        upset.figures(found, results, *upset.prefixes(benched, found))
    print(f"  | {error.value}")
    assert "belas_tgff_1" in str(error.value)
