"""Column tiler tests."""

import pytest

from belas import tiler
from belas.layout import rail_net
from belas.tiler import Piece, Placed, TilerError

SITES = 20
BIT = Piece("belas_tgff_1", "storage", SITES, 1, ("D", "CLK", "CLKB", "Q", "VDD", "VSS"))
CAP = Piece("belas_endcap_20", "endcap", SITES, 0, ("VSS",))
TAP = Piece("belas_tap_20", "tap", SITES, 1, ("CLK", "CLKB", "VDD", "VSS"))


def driver(pitches):
    return Piece(f"driver_{pitches}", "driver", SITES, pitches, ("CK", "CLK", "CLKB", "VDD", "VSS"))


def column(middle):
    return [CAP, *middle, CAP]


def junctions(placed):
    """(pitch boundary, net below, net above) of every junction between two slices."""
    return [(upper.slot, lower.top, upper.bottom) for lower, upper in zip(placed, placed[1:])]


@pytest.mark.parametrize("pitches", [1, 2])
@pytest.mark.parametrize("slot", range(9))
def test_driver_in_every_slot(slot, pitches):
    bits = [BIT] * 8
    middle = bits[:slot] + [driver(pitches)] + bits[slot:]
    # A one-pitch driver leaves the column an odd number of pitches, so a one-pitch tap closes it.
    if pitches == 1:
        middle.append(TAP)

    # A two-pitch driver has VSS at both ends, and an odd slot starts on VDD.
    if pitches == 2 and slot % 2:
        with pytest.raises(TilerError, match=f"ends on VDD at slot {slot}, where driver_2 .MX. starts on VSS; "
                                             "driver_2 has VSS at both ends, so it fits only an even slot"):
            tiler.orient(column(middle), SITES)
        print(f"  driver of 2 pitches before bit {slot}: refused, the slot starts on VDD")
        return
    placed = tiler.orient(column(middle), SITES)
    print(f"  driver of {pitches} pitches before bit {slot}: "
          + " ".join(f"{item.piece.name}@{item.slot}{item.orientation}" for item in placed[1:-1]))
    for boundary, below, above in junctions(placed):
        assert below == above == rail_net(boundary), (boundary, below, above)
    assert placed[1].bottom == "VSS" and placed[-2].top == "VSS"
    for item in placed[1:-1]:
        assert item.mirrored == (item.slot % 2 == 1)


def test_odd_column_leaves_an_end_cap_on_vdd():
    middle = [BIT] * 4 + [driver(1)] + [BIT] * 4
    with pytest.raises(TilerError, match="end-cap belas_endcap_20 at slot 9 meets VDD, not VSS, at the top of "
                                         "belas_tgff_1"):
        tiler.orient(column(middle), SITES)


def test_orientation_by_bit_index_shorts_the_rails():
    # R1: bits oriented by their index and the driver as drawn put VDD on VSS after bit 3.
    middle = [BIT] * 4 + [driver(1)] + [BIT] * 4
    placed, slot, bit = [Placed(CAP, 0, True)], 0, 0
    for item in middle:
        mirrored = item.kind == "storage" and bit % 2 == 1
        placed.append(Placed(item, slot, mirrored))
        bit += item.kind == "storage"
        slot += item.pitches
    placed.append(Placed(CAP, slot, False))
    with pytest.raises(TilerError, match=r"driver_1 \(R0\) ends on VDD at slot 5, where belas_tgff_1 \(R0\) "
                                         r"starts on VSS"):
        tiler.check(placed)


def test_missing_end_cap():
    with pytest.raises(TilerError, match="starts and ends with an end-cap"):
        tiler.orient([CAP, BIT, driver(2), BIT], SITES)
    with pytest.raises(TilerError, match="starts and ends with an end-cap"):
        tiler.orient([BIT, driver(2), BIT, CAP], SITES)


def test_end_cap_inside():
    with pytest.raises(TilerError, match="slice 2 .belas_endcap_20. is an end-cap inside the column"):
        tiler.orient([CAP, BIT, CAP, BIT, CAP], SITES)


def test_unknown_slice():
    with pytest.raises(TilerError, match="unknown slice belas_nothing_20"):
        tiler.piece("belas_nothing_20")


def test_width_differs():
    narrow = Piece("belas_tgff_narrow", "storage", 16, 1, BIT.ports)
    with pytest.raises(TilerError, match="slice 2 .belas_tgff_narrow. is 16 sites wide, the column 20"):
        tiler.orient(column([BIT, narrow, driver(2), BIT]), SITES)


def test_empty_list():
    with pytest.raises(TilerError, match="empty"):
        tiler.orient([], SITES)


def test_connections_number_the_bits():
    placed = tiler.orient(column([BIT, BIT, driver(2), BIT, BIT]), SITES)
    found = tiler.connections(placed)
    names = [name for name, _, _ in found]
    print(f"  instances {names}")
    assert names == ["xendcap0", "xbit0", "xbit1", "xdriver3", "xbit2", "xbit3", "xendcap6"]
    assert found[4][1] == {"D": "D2", "CLK": "CLK", "CLKB": "CLKB", "Q": "Q2", "VDD": "VDD", "VSS": "VSS"}


def test_port_without_a_net():
    odd = Piece("belas_odd_20", "driver", SITES, 2, ("CK", "EN", "CLK", "CLKB", "VDD", "VSS"))
    placed = tiler.orient(column([odd, BIT, BIT]), SITES)
    with pytest.raises(TilerError, match="port EN of belas_odd_20 has no net"):
        tiler.connections(placed)


# the built column

COLUMN = "belas_col8_tgff"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    import klayout.db as db
    from belas import ROOT, kit, template

    described, placed = tiler.plan(COLUMN)
    column = tiler.Column(described, placed, template.load()).draw()
    path = column.write(tmp_path_factory.mktemp("column") / f"{COLUMN}.gds")
    print(f"  built {path.name}, {column.width:.2f} x {column.total:.2f} um")
    layout = db.Layout()
    layout.read(str(path))

    def texts(name):
        index = layout.layer(*kit.layer(name))
        return [(text.string, text.x * layout.dbu, text.y * layout.dbu)
                for text in db.Texts(layout.cell(COLUMN).begin_shapes_rec(index)).each()]

    def boxes(name):
        index = layout.layer(*kit.layer(name))
        return [shape.box for shape in layout.cell(COLUMN).shapes(index).each() if shape.is_box()]

    return column, texts, boxes, layout.dbu, ROOT


def test_column_rails_carry_one_net_each(built):
    column, texts, _, _, _ = built
    rails = column.rails()
    print(f"  {len(rails)} rails: {' '.join(net for _, net in rails)}")
    assert [net for _, net in rails] == ["VSS", "VDD"] * 5 + ["VSS"]
    labels = texts("Metal1.text")
    for y, net in rails:
        names = {name for name, _, at in labels if abs(at - y) < 1e-6 and name in ("VDD", "VSS")}
        assert names == {net}, f"rail at {y} um carries {names}"


def test_column_straps_reach_every_rail(built):
    column, _, boxes, dbu, _ = built
    straps = column.template.straps(column.described.width_sites)
    for via in tiler.VIAS:
        centres = {(round(box.center().x * dbu, 3), round(box.center().y * dbu, 3)) for box in boxes(via)}
        for y, net in column.rails():
            assert (round(straps[net], 3), round(y, 3)) in centres, f"{via} missing at {net} rail {y}"
    metal4 = boxes("Metal4")
    assert len(metal4) == 2 and all(box.height() * dbu == pytest.approx(column.total) for box in metal4)


def test_column_pins(built):
    _, texts, _, _, _ = built
    names = sorted(name for name, _, _ in texts("Metal3.text") if name[0] in "DQC")
    print(f"  Metal3 labels of the column: {names}")
    assert {f"D{bit}" for bit in range(8)} | {f"Q{bit}" for bit in range(8)} | {"CK"} <= set(names)
    data = {name: y for name, _, y in texts("Metal3.text") if name.startswith("D") and name[1:].isdigit()}
    assert [data[f"D{bit}"] for bit in range(8)] == sorted(data.values())
