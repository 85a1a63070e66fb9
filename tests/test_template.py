"""Slice template reader tests."""

import pytest

from belas import template
from belas.template import TemplateError

COMMITTED = template.DEFAULT.read_text()


def edited(tmp_path, section, key, value=None, source=None):
    """Copy of the committed template, or of source, with one key of one table replaced, or
    removed."""
    lines, current, hits = [], None, 0
    for line in (COMMITTED if source is None else source.read_text()).splitlines():
        stripped = line.strip()
        if stripped.startswith("["):
            current = stripped.split("]")[0].strip("[")
        elif current == section and stripped.split("=")[0].strip() == key:
            hits += 1
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    assert hits == 1, f"{section}.{key} found {hits} times"
    path = tmp_path / "slice.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def expect(path, message):
    """Load a template that must pass (message None) or fail with message."""
    if message is None:
        return template.load(path)
    with pytest.raises(TemplateError) as caught:
        template.load(path)
    print(f"  {caught.value}")
    assert message in str(caught.value)


def test_committed_template():
    print(f"loading {template.DEFAULT}")
    slice_template = template.load()
    spines = slice_template.spines(20)
    print(f"  spines for 20 sites: {spines}, pin y {slice_template.pin_y_um} um")
    assert spines["CLK"] == pytest.approx(0.24, abs=1e-9)
    assert spines["CLKB"] == pytest.approx(9.36, abs=1e-9)
    straps = slice_template.straps(20)
    print(f"  straps for 20 sites: {straps}")
    assert straps["VDD"] == pytest.approx(0.72, abs=1e-9)
    assert straps["VSS"] == pytest.approx(8.88, abs=1e-9)
    assert slice_template.pin_y_um == pytest.approx(1.68, abs=1e-9)
    assert slice_template.pitch_um == pytest.approx(7 * 0.48, abs=1e-9)


@pytest.mark.parametrize("sites, spines, straps", [
    (20, {"CLK0": 0.24, "CLKB0": 9.36, "CLK1": 4.56, "CLKB1": 5.04}, {"VSS": 8.88, "VDD": 0.72}),
    (32, {"CLK0": 0.24, "CLKB0": 15.12, "CLK1": 13.68, "CLKB1": 1.68}, {"VSS": 14.64, "VDD": 0.72}),
])
def test_committed_dice_spines(sites, spines, straps):
    print(f"case: committed DICE spines for {sites} sites")
    slice_template = template.load()
    loaded = slice_template.dice_spines(sites)
    width = slice_template.spine_width_um
    print(f"  spines {loaded}, straps {slice_template.straps(sites)}, copies "
          f"{abs(loaded['CLK1'] - loaded['CLK0']) - width:.2f} and "
          f"{abs(loaded['CLKB1'] - loaded['CLKB0']) - width:.2f} um apart edge to edge")
    assert list(loaded) == ["CLK0", "CLKB0", "CLK1", "CLKB1"]
    assert loaded == pytest.approx(spines, abs=1e-9)
    assert slice_template.straps(sites) == pytest.approx(straps, abs=1e-9)
    assert slice_template.dice_copy_spacing_um == pytest.approx(2.0, abs=1e-9)


def test_unchanged_copy_loads(tmp_path):
    print("loading an unedited copy")
    path = edited(tmp_path, "bit", "pitch_um", "3.36")
    assert template.load(path) == template.load()


MISSING = ["grid.manufacturing_um", "grid.site_um", "bit.pitch_um", "bit.sites", "rails.width_um",
           "rails.layer", "nwell.from_vss_um", "spine.track_origin_um", "spine.tracks.20",
           "pins.y_um", "pins.track", "straps.tracks.20", "straps.pad_layers", "straps.pad_width_um",
           "straps.pad_height_um", "clock_rows.VSS", "clock_rows.VDD", "heights.endcap_um",
           "dice_spine.copy_spacing_um", "dice_spine.tracks.32", "straps.tracks.32"]


@pytest.mark.parametrize("dotted", MISSING)
def test_missing_key_fails(tmp_path, dotted):
    section, key = dotted.rsplit(".", 1)
    print(f"case: {dotted} removed")
    with pytest.raises(TemplateError) as caught:
        template.load(edited(tmp_path, section, key))
    print(f"  {caught.value}")


GARBLED = {
    "string for a number": ("bit", "pitch_um", '"3.36"', "not a number"),
    "number with a unit": ("bit", "pitch_um", "3.36 um", "at line"),
    "unclosed array": ("spine.tracks", "20", "[9, 10", "at line"),
    "negative width": ("rails", "width_um", "-0.44", "must be positive"),
    "zero width": ("spine", "width_um", "0", "must be positive"),
    "boolean width": ("pins", "width_um", "true", "not a number"),
    "boolean count": ("bit", "sites", "true", "not a whole number"),
    "fraction for a count": ("bit", "sites", "7.0", "not a whole number"),
    "infinite width": ("straps", "width_um", "inf", "not a number"),
    "number for a layer": ("spine", "layer", "2", "no layer of the kit's layer map"),
    "unknown layer": ("spine", "layer", '"Metal9"', "no layer of the kit's layer map"),
    "unknown inside layer": ("routing", "inside", '["GatPoly", "Metal11"]', "no layer of the kit's layer map"),
    "zero driver height": ("heights", "driver_pitches", "[0, 2]", "not a list of pitch counts"),
    "missing tap heights": ("heights", "tap_pitches", "[]", "not a list of pitch counts"),
    "single spine track": ("spine.tracks", "20", "[9]", "must be 2 tracks"),
    "three DICE spine tracks": ("dice_spine.tracks", "20", "[0, 19, 9]", "must be 4 tracks"),
    "five DICE spine tracks": ("dice_spine.tracks", "32", "[0, 31, 15, 16, 8]", "must be 4 tracks"),
    "DICE spine tracks as a word": ("dice_spine.tracks", "20", '"0, 19, 9, 10"', "must be 4 tracks"),
    "fraction for a DICE track": ("dice_spine.tracks", "20", "[0, 19, 9.0, 10]", "must be 4 tracks"),
    "string for the copy spacing": ("dice_spine", "copy_spacing_um", '"2.0"', "not a number"),
    "zero copy spacing": ("dice_spine", "copy_spacing_um", "0", "must be positive"),
    "copy spacing off the grid": ("dice_spine", "copy_spacing_um", "2.001", "off the 0.005 um grid"),
    "unknown pad layer": ("straps", "pad_layers", '["Metal2", "Metal33"]', "no layer of the kit's layer map"),
    "empty pad layers": ("straps", "pad_layers", "[]", "not a list of layers"),
    "pad layers as a word": ("straps", "pad_layers", '"Metal2"', "not a list of layers"),
    "zero pad height": ("straps", "pad_height_um", "0", "must be positive"),
    "one clock for both rails": ("clock_rows", "VDD", '"CLK"', "one clock, CLK or CLKB"),
    "unknown clock": ("clock_rows", "VSS", '"CK"', "one clock, CLK or CLKB"),
    "number for a clock": ("clock_rows", "VSS", "1", "one clock, CLK or CLKB"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_value_fails(tmp_path, name):
    section, key, value, message = GARBLED[name]
    print(f"case: {name}, {section}.{key} = {value}")
    with pytest.raises(TemplateError) as caught:
        template.load(edited(tmp_path, section, key, value))
    print(f"  {caught.value}")
    assert message in str(caught.value)


@pytest.mark.parametrize("line", ["20 = [0, 19]", "20 = [0, 19, 9, 10]", "32 = [30, 1]"])
def test_track_table_key_fails(tmp_path, line):
    print(f"case: {line} keyed by a word, not a width in sites")
    path = tmp_path / "slice.toml"
    word = line.replace("20", "twenty").replace("32", "thirty-two")
    path.write_text(COMMITTED.replace(line, word))
    with pytest.raises(TemplateError, match="is not a width in sites") as caught:
        template.load(path)
    print(f"  {caught.value}")


def test_unreadable_files_fail(tmp_path):
    print("case: file not found")
    with pytest.raises(TemplateError, match="not found"):
        template.load(tmp_path / "absent.toml")

    print("case: bytes that are no UTF-8")
    binary = tmp_path / "binary.toml"
    binary.write_bytes(b"\xff\xfe[grid]\n")
    with pytest.raises(TemplateError, match="utf-8"):
        template.load(binary)

    print("case: a folder")
    with pytest.raises(TemplateError):
        template.load(tmp_path)


@pytest.mark.parametrize("pitch, good", [("3.36", True), ("3.38", False)])
def test_pitch_in_whole_sites(tmp_path, pitch, good):
    print(f"case: bit pitch {pitch} um")
    loaded = expect(edited(tmp_path, "bit", "pitch_um", pitch),
                    None if good else "no whole number of 0.48 um sites")
    if good:
        assert loaded.pitch_um == float(pitch)


@pytest.mark.parametrize("section, key, value, good", [
    ("rails", "width_um", "0.44", True),
    ("rails", "width_um", "0.442", False),
    ("psd", "short_of_ntie_um", "0.185", True),
    ("psd", "short_of_ntie_um", "0.184", False),
    ("pins", "length_um", "0.801", False),
])
def test_grid(tmp_path, section, key, value, good):
    print(f"case: {section}.{key} = {value}")
    expect(edited(tmp_path, section, key, value), None if good else "off the 0.005 um grid")


@pytest.mark.parametrize("section, key, value, good", [
    ("rails", "width_um", "0.45", True),
    ("rails", "width_um", "0.445", False),
    ("spine", "width_um", "0.205", False),
    ("pins", "width_um", "0.215", False),
    ("straps", "width_um", "0.195", False),
    ("straps", "pad_height_um", "0.73", True),
    ("straps", "pad_height_um", "0.725", False),
    ("straps", "pad_width_um", "0.205", False),
    ("ties", "activ_height_um", "0.305", False),
])
def test_centred_edges_on_grid(tmp_path, section, key, value, good):
    print(f"case: centred {section}.{key} = {value}")
    expect(edited(tmp_path, section, key, value),
           None if good else "edges fall off the 0.005 um grid")


@pytest.mark.parametrize("key, value", [("y_um", "1.685"), ("y_um", "1.26"), ("track", "3")])
def test_pin_off_track_fails(tmp_path, key, value):
    print(f"case: pins.{key} = {value}")
    with pytest.raises(TemplateError, match="is not on track"):
        template.load(edited(tmp_path, "pins", key, value))


def test_pin_track_outside_bit_fails(tmp_path):
    print("case: pin on track 8 of an 8-track bit")
    path = edited(tmp_path, "pins", "track", "8")
    path.write_text(path.read_text().replace("y_um = 1.68", "y_um = 3.36"))
    with pytest.raises(TemplateError, match="outside the bit"):
        template.load(path)


# At 20 sites the spines are on tracks 0 (CLK) and 19 (CLKB), the DICE spines on 0 (CLK0),
# 19 (CLKB0), 9 (CLK1) and 10 (CLKB1), and the strap lists are [VSS, VDD].
TRACK_CASES = [
    ("spine.tracks", "[9, 19]", None),
    ("spine.tracks", "[9, 20]", "lies outside 20 sites"),
    ("spine.tracks", "[-1, 10]", "lies outside 20 sites"),
    ("spine.tracks", "[9, 9]", "puts CLK and CLKB on track 9"),
    ("straps.tracks", "[17, 2]", None),
    ("straps.tracks", "[20, 1]", "lies outside 20 sites"),
    ("straps.tracks", "[18, -1]", "lies outside 20 sites"),
    ("straps.tracks", "[19, 1]", "VSS strap on track 19 lies on the CLKB spine"),
    ("straps.tracks", "[18, 0]", "VDD strap on track 0 lies on the CLK spine"),
    ("straps.tracks", "[1, 18]", "VSS strap on track 1 is on the CLK side"),
    ("straps.tracks", "[18, 17]", "VDD strap on track 17 is on the CLKB side"),
    ("straps.tracks", "[18, 18]", "puts VSS and VDD on track 18"),
    ("straps.tracks", "[11, 8]", None),
    ("straps.tracks", "[10, 9]", "VSS strap on track 10 lies on the CLKB1 spine of a 20-site"),
    ("straps.tracks", "[9, 8]", "VSS strap on track 9 is on the CLK side"),
    ("straps.tracks", "[11, 10]", "VDD strap on track 10 is on the CLKB side"),
]


@pytest.mark.parametrize("section, tracks, message", TRACK_CASES)
def test_tracks(tmp_path, section, tracks, message):
    print(f"case: {section} for 20 sites = {tracks}")
    loaded = expect(edited(tmp_path, section, "20", tracks), message)
    if loaded:
        print(f"  spines {loaded.spines(20)}, DICE spines {loaded.dice_spines(20)}, "
              f"straps {loaded.straps(20)}")


# The straps are on tracks 18 (VSS) and 1 (VDD) at 20 sites, 30 and 1 at 32 sites.
DICE_CASES = [
    (20, "[0, 19, 9, 10]", None),
    (20, "[0, 19, 5, 10]", None),
    (20, "[0, 19, 8, 11]", None),
    (32, "[0, 31, 15, 3]", None),
    (20, "[0, 19, 18, 10]", "VSS strap on track 18 lies on the CLK1 spine of a 20-site DICE"),
    (20, "[0, 19, 9, 1]", "VDD strap on track 1 lies on the CLKB1 spine of a 20-site DICE"),
    (32, "[0, 30, 15, 16]", "VSS strap on track 30 lies on the CLKB0 spine of a 32-site DICE"),
    (20, "[0, 19, 9, 9]", "puts CLK1 and CLKB1 on track 9"),
    (20, "[0, 0, 9, 10]", "puts CLK0 and CLKB0 on track 0"),
    (32, "[0, 31, 15, 0]", "puts CLK0 and CLKB1 on track 0"),
    (20, "[0, 19, 4, 10]", "CLK0 on track 0 and CLK1 on track 4 of a 20-site DICE slice are "
                           "1.72 um apart edge to edge"),
    (20, "[0, 19, 9, 15]", "CLKB0 on track 19 and CLKB1 on track 15 of a 20-site DICE slice are "
                           "1.72 um apart edge to edge"),
    (32, "[15, 31, 14, 16]", "CLK0 on track 15 and CLK1 on track 14 of a 32-site DICE slice are "
                             "0.28 um apart edge to edge"),
    (20, "[19, 0, 10, 9]", "VSS strap on track 18 is on the CLK side of a 20-site DICE slice, "
                           "where the CLK row runs over the VSS rail (CLK0 on track 19"),
    (20, "[0, 19, 17, 10]", "VSS strap on track 18 is on the CLK side of a 20-site DICE slice"),
    (20, "[0, 19, 9, 2]", "VDD strap on track 1 is on the CLKB side of a 20-site DICE slice"),
    (32, "[31, 0, 16, 15]", "VSS strap on track 30 is on the CLK side of a 32-site DICE slice"),
    (32, "[0, 31, 15, 2]", "VDD strap on track 1 is on the CLKB side of a 32-site DICE slice"),
    (20, "[0, 19, 9, 20]", "lies outside 20 sites"),
    (32, "[-1, 31, 15, 16]", "lies outside 32 sites"),
]


@pytest.mark.parametrize("sites, tracks, message", DICE_CASES)
def test_dice_tracks(tmp_path, sites, tracks, message):
    print(f"case: DICE spines for {sites} sites = {tracks}")
    loaded = expect(edited(tmp_path, "dice_spine.tracks", str(sites), tracks), message)
    if loaded:
        print(f"  DICE spines {loaded.dice_spines(sites)}, straps {loaded.straps(sites)}")


# Copies five tracks apart have centres 2.40 um apart.
@pytest.mark.parametrize("tracks, section, key, value, message", [
    ("[0, 19, 5, 10]", "spine", "width_um", "0.41",
     "CLK0 on track 0 and CLK1 on track 5 of a 20-site DICE slice are 1.99 um apart edge to edge, "
     "closer than the 2 um"),
    ("[0, 19, 5, 10]", "spine", "width_um", "0.40", None),
    ("[0, 19, 9, 14]", "spine", "width_um", "0.41",
     "CLKB0 on track 19 and CLKB1 on track 14 of a 20-site DICE slice are 1.99 um apart edge to "
     "edge"),
    ("[0, 19, 9, 14]", "spine", "width_um", "0.40", None),
    ("[0, 19, 5, 10]", "dice_spine", "copy_spacing_um", "2.205",
     "CLK0 on track 0 and CLK1 on track 5 of a 20-site DICE slice are 2.2 um apart edge to edge, "
     "closer than the 2.205 um"),
    ("[0, 19, 5, 10]", "dice_spine", "copy_spacing_um", "2.20", None),
])
def test_dice_copy_spacing(tmp_path, tracks, section, key, value, message):
    print(f"case: DICE spines for 20 sites = {tracks}, {section}.{key} = {value}")
    path = edited(tmp_path, "dice_spine.tracks", "20", tracks)
    loaded = expect(edited(tmp_path, section, key, value, source=path), message)
    if loaded:
        spines = loaded.dice_spines(20)
        for first, second in (("CLK0", "CLK1"), ("CLKB0", "CLKB1")):
            edge = abs(spines[first] - spines[second]) - loaded.spine_width_um
            print(f"  {first} and {second} {edge:.3f} um apart edge to edge")
            assert edge > loaded.dice_copy_spacing_um - 1e-9


def test_unknown_width_fails():
    print("case: spines asked for a 21-site slice")
    with pytest.raises(TemplateError, match="no spine tracks for a 21-site slice"):
        template.load().spines(21)
    with pytest.raises(TemplateError, match="no strap tracks for a 21-site slice"):
        template.load().straps(21)
    with pytest.raises(TemplateError, match="no DICE spine tracks for a 21-site slice"):
        template.load().dice_spines(21)

    print("case: unhardened spines asked for the DICE-only 32-site slice")
    with pytest.raises(TemplateError, match="no spine tracks for a 32-site slice"):
        template.load().spines(32)


def test_swapped_clock_rows_move_the_straps(tmp_path):
    print("case: CLK row over VDD and CLKB row over VSS, straps unchanged")
    path = edited(tmp_path, "clock_rows", "VSS", '"CLKB"')
    path.write_text(path.read_text().replace('VDD = "CLKB"', 'VDD = "CLK"'))
    with pytest.raises(TemplateError, match="VSS strap on track 18 is on the CLKB side"):
        template.load(path)

    print("case: the same rows with the 20-site strap tracks swapped")
    path.write_text(path.read_text().replace("20 = [18, 1]", "20 = [1, 18]"))
    with pytest.raises(TemplateError,
                       match="VSS strap on track 30 is on the CLKB side of a 32-site DICE slice"):
        template.load(path)

    print("case: the same rows with the 32-site strap tracks swapped as well")
    path.write_text(path.read_text().replace("32 = [30, 1]", "32 = [1, 30]"))
    loaded = template.load(path)
    print(f"  straps {loaded.straps(20)} and {loaded.straps(32)}")


@pytest.mark.parametrize("tracks", ["[18]", "[18, 1, 9]", "[]"])
def test_strap_list_length_fails(tmp_path, tracks):
    print(f"case: straps for 20 sites = {tracks}")
    with pytest.raises(TemplateError, match="must be 2 tracks"):
        template.load(edited(tmp_path, "straps.tracks", "20", tracks))


@pytest.mark.parametrize("line, added, message", [
    ("20 = [18, 1]", "24 = [22, 1]", "strap tracks for 24 sites have no spine tracks of either kind"),
    ("20 = [0, 19]", "24 = [0, 23]", "template: spine tracks for 24 sites have no strap tracks"),
    ("20 = [0, 19, 9, 10]", "24 = [0, 23, 11, 12]",
     "template: DICE spine tracks for 24 sites have no strap tracks"),
])
def test_widths_without_straps_or_spines_fail(tmp_path, line, added, message):
    print(f"case: {added} added after {line}")
    path = tmp_path / "slice.toml"
    path.write_text(COMMITTED.replace(line, f"{line}\n{added}", 1))
    assert path.read_text().count(added) == 1
    with pytest.raises(TemplateError) as caught:
        template.load(path)
    print(f"  {caught.value}")
    assert message in str(caught.value)


def test_dice_only_width_loads(tmp_path):
    print("case: straps and DICE spines for a 24-site slice, no unhardened spines")
    path = tmp_path / "slice.toml"
    text = COMMITTED.replace("20 = [18, 1]", "20 = [18, 1]\n24 = [22, 1]")
    text = text.replace("20 = [0, 19, 9, 10]", "20 = [0, 19, 9, 10]\n24 = [0, 23, 11, 12]")
    path.write_text(text)
    loaded = template.load(path)
    print(f"  DICE spines {loaded.dice_spines(24)}, straps {loaded.straps(24)}")
    assert loaded.dice_spines(24)["CLK1"] == pytest.approx(0.24 + 11 * 0.48, abs=1e-9)
