"""Cell description reader tests."""

import pytest

from belas import cell

COMMITTED = cell.path_of("belas_tgff_1")


def test_committed_cell():
    print(f"loading {COMMITTED}")
    description = cell.load(COMMITTED, "belas_tgff_1")
    print(f"  {description.width_sites} sites, ports {[port.name for port in description.ports]}")
    assert [port.name for port in description.ports] == ["D", "CLK", "CLKB", "Q", "VDD", "VSS"]
    assert description.width_sites == 20
    assert description.storage == ("m1", "m2", "mf", "s1", "x", "Q")


@pytest.mark.parametrize("old, new, message", [
    ("width_sites = 20", "width_sites = 0", "not a whole number of sites"),
    ("width_sites = 20", 'width_sites = "20"', "not a whole number of sites"),
    ("width_sites = 20", "width_sites = true", "not a whole number of sites"),
    ('nodes = ["m1", "m2", "mf", "s1", "x", "Q"]', 'nodes = "m1"', "must be a list of net names"),
    ('direction = "output"', 'direction = "out"', "has direction 'out'"),
    ('name = "D"', 'name = "CLK"', "port CLK is listed twice"),
])
def test_garbled_cell_fails(tmp_path, old, new, message):
    print(f"case: {old} -> {new}")
    text = COMMITTED.read_text()
    assert old in text
    path = tmp_path / "cell.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(cell.CellError) as caught:
        cell.load(path, "belas_tgff_1")
    print(f"  refused: {caught.value}")
    assert message in str(caught.value)


def test_wrong_name_and_missing_file_fail(tmp_path):
    print("case: cell.toml of another cell, then a missing file")
    with pytest.raises(cell.CellError, match="names cell 'belas_tgff_1', not nokit_cell"):
        cell.load(COMMITTED, "nokit_cell")
    with pytest.raises(cell.CellError, match="not found"):
        cell.load(tmp_path / "cell.toml")
