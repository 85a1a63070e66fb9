"""Slice template reader tests."""

import pytest

from belas import template
from belas.template import TemplateError

COMMITTED = template.DEFAULT.read_text()


def edited(tmp_path, section, key, value=None):
    """Copy of the committed template with one key of one table replaced, or removed."""
    lines, current, hits = [], None, 0
    for line in COMMITTED.splitlines():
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


def test_unchanged_copy_loads(tmp_path):
    print("loading an unedited copy")
    path = edited(tmp_path, "bit", "pitch_um", "3.36")
    assert template.load(path) == template.load()


MISSING = ["grid.manufacturing_um", "grid.site_um", "bit.pitch_um", "bit.sites", "rails.width_um",
           "rails.layer", "nwell.from_vss_um", "spine.track_origin_um", "spine.tracks.20",
           "pins.y_um", "pins.track", "straps.tracks.20", "straps.pad_layers", "straps.pad_width_um",
           "straps.pad_height_um", "clock_rows.VSS", "clock_rows.VDD", "heights.endcap_um"]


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


def test_track_table_key_fails(tmp_path):
    print("case: spine tracks keyed by a word, not a width in sites")
    path = tmp_path / "slice.toml"
    path.write_text(COMMITTED.replace("20 = [0, 19]", "twenty = [0, 19]"))
    with pytest.raises(TemplateError, match="is not a width in sites"):
        template.load(path)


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


# Spines are on tracks 0 (CLK) and 19 (CLKB), and the strap lists are [VSS, VDD].
TRACK_CASES = [
    ("spine.tracks", "[9, 19]", None),
    ("spine.tracks", "[9, 20]", "lies outside 20 sites"),
    ("spine.tracks", "[-1, 10]", "lies outside 20 sites"),
    ("spine.tracks", "[9, 9]", "lies outside 20 sites"),
    ("straps.tracks", "[17, 2]", None),
    ("straps.tracks", "[20, 1]", "lies outside 20 sites"),
    ("straps.tracks", "[18, -1]", "lies outside 20 sites"),
    ("straps.tracks", "[19, 1]", "VSS strap on track 19 lies on the CLKB spine"),
    ("straps.tracks", "[18, 0]", "VDD strap on track 0 lies on the CLK spine"),
    ("straps.tracks", "[1, 18]", "VSS strap on track 1 is on the CLK side"),
    ("straps.tracks", "[18, 17]", "VDD strap on track 17 is on the CLKB side"),
    ("straps.tracks", "[10, 9]", None),
    ("straps.tracks", "[9, 8]", "VSS strap on track 9 is on the CLK side"),
    ("straps.tracks", "[11, 10]", "VDD strap on track 10 is on the CLKB side"),
]


@pytest.mark.parametrize("section, tracks, message", TRACK_CASES)
def test_tracks(tmp_path, section, tracks, message):
    print(f"case: {section} for 20 sites = {tracks}")
    loaded = expect(edited(tmp_path, section, "20", tracks), message)
    if loaded:
        print(f"  spines {loaded.spines(20)}, straps {loaded.straps(20)}")


def test_unknown_width_fails():
    print("case: spines asked for a 21-site slice")
    with pytest.raises(TemplateError, match="no spine tracks for a 21-site slice"):
        template.load().spines(21)
    with pytest.raises(TemplateError, match="no strap tracks for a 21-site slice"):
        template.load().straps(21)


def test_swapped_clock_rows_move_the_straps(tmp_path):
    print("case: CLK row over VDD and CLKB row over VSS, straps unchanged")
    path = edited(tmp_path, "clock_rows", "VSS", '"CLKB"')
    path.write_text(path.read_text().replace('VDD = "CLKB"', 'VDD = "CLK"'))
    with pytest.raises(TemplateError, match="VSS strap on track 18 is on the CLKB side"):
        template.load(path)

    print("case: the same rows with the strap tracks swapped")
    path.write_text(path.read_text().replace("20 = [18, 1]", "20 = [1, 18]"))
    print(f"  straps {template.load(path).straps(20)}")


@pytest.mark.parametrize("tracks", ["[18]", "[18, 1, 9]", "[]"])
def test_strap_list_length_fails(tmp_path, tracks):
    print(f"case: straps for 20 sites = {tracks}")
    with pytest.raises(TemplateError, match="must be 2 tracks"):
        template.load(edited(tmp_path, "straps.tracks", "20", tracks))


def test_straps_without_spines_fail(tmp_path):
    print("case: strap tracks for a 24-site slice, spine tracks for 20 sites only")
    path = tmp_path / "slice.toml"
    path.write_text(COMMITTED.replace("20 = [18, 1]", "20 = [18, 1]\n24 = [22, 1]"))
    with pytest.raises(TemplateError, match="strap tracks for 24 sites have no spine tracks"):
        template.load(path)
