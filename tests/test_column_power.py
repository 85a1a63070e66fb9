"""Column power tests with D held low."""

import dataclasses
import importlib.util
import math
from dataclasses import dataclass
from pathlib import Path

import pytest

from belas import ROOT, spice
from belas.bench import cells, column

CORNER = "tt_1p20V_27C"
COLUMN = "belas_col8_tgff"
OWN_DECK = ROOT / "tests" / "cases" / "column_power_low.sp"
FREQUENCY = 500e6
PORTS = ["D0", "D1", "D2", "D3", "D4", "D5", "D6", "D7", "CK", "Q0", "Q1", "Q2", "Q3", "Q4", "Q5", "Q6", "Q7",
         "VDD", "VSS"]

PLANTED = """# Deliberate test bug: a copy of belas.bench.column that divides each column's power by 4 bits, not 8.
# tests/test_column_power.py writes it into a temporary folder and expects the check against the
# separate deck to fail on it.
"""


@dataclass(frozen=True)
class Low:
    conditions: column.Conditions
    folder: Path
    found: dict
    pins: float


@pytest.fixture(scope="module")
def low(tmp_path_factory):
    work = tmp_path_factory.mktemp("column_power")
    conditions = column.conditions_of(cells.load(COLUMN), CORNER, work, {})

    # Run the bench's deck with D held low and the bit slice's own power bench
    print(f"running the column power deck with D held low at {CORNER} in {work}")
    folder = column.power_run(conditions, "0000")
    found = column.power_read(conditions, "0000", folder)
    print(f"running the power bench of the bit slice with pattern 0000")
    pins = column.pins_task(column.bit_conditions(conditions))
    return Low(conditions, folder, found, pins)


# hand check of the breakdown

def spine_capacitance(path):
    """Capacitors on CLK and on CLKB of an extracted netlist, read here apart from the bench."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        assert len(words) == 4, f"cannot read the capacitor line {line!r}"
        total += float(words[3]) * sum(node.lower() in ("clk", "clkb") for node in words[1:3])
    return total


def test_breakdown_against_hand_figures(low):
    vdd = low.conditions.vdd
    shares = {"pins": low.pins, "spines": column.spine_power(column.read_netlist(low.conditions.column), vdd)}
    table = column.low_figures(low.found, shares)
    parts = {share: table[f"col_low_{share}_uw"] for share in column.SHARES}
    total = table["col_p_tot_low_uw"]
    print("  " + ", ".join(f"{share} {value:.3f} uW" for share, value in parts.items()) + f", total {total:.3f} uW")

    # Check the spine part against CV2f of the extracted capacitors
    capacitance = spine_capacitance(low.conditions.column)
    expected = capacitance * vdd ** 2 * FREQUENCY / len(column.BITS) * 1e6
    print(f"  spines: {capacitance * 1e15:.2f} fF x {vdd:g} V^2 x 500 MHz / 8 = {expected:.3f} uW, "
          f"bench {parts['spines']:.3f} uW")
    assert abs(parts["spines"] - expected) <= 0.10 * expected

    # Check that the parts are positive and add up to the measured total
    assert all(value > 0 for value in parts.values())
    assert abs(sum(parts.values()) - total) <= 0.02 * total


# second simulation

def own_deck_power(folder, conditions):
    """P_TOT per bit with D held low from the separate deck, in uW."""
    assert spice.netlist(COLUMN) == conditions.column
    assert [port.upper() for port in column.read_netlist(conditions.column).ports] == PORTS
    text = OWN_DECK.read_text().format(header=conditions.header, netlist=conditions.column, cell=COLUMN,
                                       vdd_value=conditions.vdd)
    return spice.run(text, folder, ["p_low_uw"], name="own")["p_low_uw"]


def agrees(bench, own, what):
    print(f"  {what}: col_p_tot_low_uw {bench:.3f} uW, separate deck {own:.3f} uW, "
          f"{(bench - own) / own:+.2%}")
    assert math.isfinite(bench) and abs(bench - own) <= 0.02 * own, f"{what} is more than 2 % off the separate deck"


def planted_copy(folder):
    """belas.bench.column with the column's power divided by 4 bits, loaded from a copy."""
    text = Path(column.__file__).read_text()
    old = "value * 1e6 / len(BITS) for part"
    assert text.count(old) == 1, "the planted change no longer applies"
    path = folder / "column_planted.py"
    path.write_text(PLANTED + text.replace(old, "value * 1e6 / 4 for part"))
    spec = importlib.util.spec_from_file_location("column_planted", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_low_power_against_own_deck(low, tmp_path):
    own = own_deck_power(tmp_path / "own", low.conditions)
    agrees(column.low_figures(low.found)["col_p_tot_low_uw"], own, "bench")

    # Read the same run with the planted copy, which must fail the same check
    planted = planted_copy(tmp_path)
    found = planted.power_read(low.conditions, "0000", low.folder)
    with pytest.raises(AssertionError) as error:
        agrees(planted.low_figures(found)["col_p_tot_low_uw"], own, "planted copy")
    print(f"  | {str(error.value).splitlines()[0]}")


# margins

SPINE = column.Spine({"rise": 5.0, "fall": -6.0}, {pair: 40.0 for pair in column.SLEWS})


def split(total):
    return {"clk": 0.25, "d": 0.5, "int": total - 0.75, "tot": total}


def powers_of(col, kit):
    """Both patterns, with D held low 14 uW below random data for the column and 16 uW for the kit."""
    return {"random": {"col": split(col), "kit": split(kit)}, "0000": {"col": split(col - 14), "kit": split(kit - 16)}}


@pytest.mark.parametrize("col, kit", [(34.5, 31.75), (31.75, 34.5)])
def test_margins_in_both_orders(col, kit):
    print(f"case: column {col} uW, kit column {kit} uW with random data")
    table = column.figures(SPINE, None, powers_of(col, kit), {"pins": 8.0, "spines": 4.5})
    assert table["column_power_margin_random_uw"] == pytest.approx(kit - col)
    assert table["column_power_margin_low_uw"] == pytest.approx(kit - col - 2)
    assert table["col_p_tot_low_uw"] == col - 14 and table["kit_p_tot_low_uw"] == kit - 16
    assert table["col_low_driver_uw"] == pytest.approx(col - 14 - 12.5)
    print(f"  margins {table['column_power_margin_random_uw']:+.2f} and {table['column_power_margin_low_uw']:+.2f} uW")


def garble(powers, pattern, side, value):
    powers[pattern][side]["tot"] = value
    return powers


@pytest.mark.parametrize("case, powers, shares, words", [
    ("no run with D held low", {"random": powers_of(30, 31)["random"]}, None, "'0000'"),
    ("no kit column", {**powers_of(30, 31), "0000": {"col": split(16)}}, None, "'kit'"),
    ("kit P_TOT low is nan", garble(powers_of(30, 31), "0000", "kit", math.nan), None, "kit column with D held low"),
    ("column P_TOT random is text", garble(powers_of(30, 31), "random", "col", "30.1"), None, "P_TOT of the column"),
    ("column P_TOT low is None", garble(powers_of(30, 31), "0000", "col", None), None, "column with D held low"),
    ("no spine part", powers_of(30, 31), {"pins": 8.0}, "'spines'"),
    ("pin part infinite", powers_of(30, 31), {"pins": math.inf, "spines": 4.0}, "clock pins"),
])
def test_missing_or_garbled_power_figure_fails(case, powers, shares, words):
    print(f"case: {case}")
    with pytest.raises(spice.SimError) as error:
        column.figures(SPINE, None, powers, shares)
    print(f"  | {error.value}")
    assert words in str(error.value)


@pytest.mark.parametrize("case, slices, words", [
    ("seven bits", ("belas_endcap_20", *["belas_tgff_1"] * 7, "belas_clkdrv_20"), "holds belas_tgff_1, belas_tgff_1"),
    ("no bits", ("belas_endcap_20", "belas_clkdrv_20"), "holds none"),
    ("unknown slice", ("belas_tgff_1", "belas_nothing_20"), "belas_nothing_20 has no cell.toml"),
])
def test_breakdown_needs_eight_bits_of_one_slice(tmp_path, case, slices, words):
    print(f"case: {case}")
    conditions = dataclasses.replace(column.conditions_of(cells.load(COLUMN), CORNER, tmp_path, {}), slices=slices)
    with pytest.raises(spice.SimError) as error:
        column.bit_conditions(conditions)
    print(f"  | {error.value}")
    assert words in str(error.value)
