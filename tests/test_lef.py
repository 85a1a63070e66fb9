"""LEF writer tests."""

import subprocess
import sys
from dataclasses import dataclass, field

import klayout.db as db
import pytest

from belas import ROOT, kit

CELL = "belas_lefcase"
NUMBERS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50}
PIN, TEXT = 2, 25

# port: (layer, box in um, label purpose, label position)
PINS = {
    "D": ("Metal3", (0.0, 1.58, 0.80, 1.78), PIN, (0.40, 1.68)),
    "CLK": ("Metal2", (4.46, 0.0, 4.66, 3.36), PIN, (4.46, 1.00)),
    "CLKB": ("Metal2", (4.94, 0.0, 5.14, 3.36), TEXT, (5.04, 2.00)),
    "Q": ("Metal3", (8.80, 1.58, 9.60, 1.78), TEXT, (9.20, 1.68)),
    "VDD": ("Metal1", (0.0, 3.14, 9.60, 3.58), TEXT, (4.80, 3.36)),
    "VSS": ("Metal1", (0.0, -0.22, 9.60, 0.22), PIN, (4.80, 0.0)),
}
DIRECTIONS = {"D": "INPUT", "CLK": "INPUT", "CLKB": "INPUT", "Q": "OUTPUT",
              "VDD": "INOUT", "VSS": "INOUT"}
USES = {"D": "SIGNAL", "CLK": "SIGNAL", "CLKB": "SIGNAL", "Q": "SIGNAL",
        "VDD": "POWER", "VSS": "GROUND"}

CELL_TOML = f"""name = "{CELL}"
width_sites = 20
height_pitches = 1

[[port]]
name = "D"
direction = "input"
layer = "Metal3"

[[port]]
name = "CLK"
direction = "input"
layer = "Metal2"

[[port]]
name = "CLKB"
direction = "input"
layer = "Metal2"

[[port]]
name = "Q"
direction = "output"
layer = "Metal3"

[[port]]
name = "VDD"
direction = "inout"
use = "power"
layer = "Metal1"

[[port]]
name = "VSS"
direction = "inout"
use = "ground"
layer = "Metal1"

[storage]
nodes = ["m1", "s1", "Q"]
"""


def um(value):
    return round(value * 1000)


def box(coordinates):
    return db.Box(*(um(value) for value in coordinates))


def polygon(points):
    return db.Polygon([db.Point(um(x), um(y)) for x, y in points])


@dataclass
class Case:
    # (layer, datatype) -> shapes of the top cell, and of a subcell placed at SUB_AT
    shapes: dict = field(default_factory=dict)
    sub_shapes: dict = field(default_factory=dict)
    texts: list = field(default_factory=list)
    cell_toml: str = CELL_TOML

    def add(self, layer, shape):
        self.shapes.setdefault(layer, []).append(shape)

    def remove(self, layer, shape):
        self.shapes[layer].remove(shape)

    def write(self, folder, reverse=False):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(CELL)
        sub = layout.create_cell("belas_lefcase_sub")
        top.insert(db.CellInstArray(sub.cell_index(), db.Trans(um(7.0), um(1.5))))
        order = reversed if reverse else list
        for cell, table in ((top, self.shapes), (sub, self.sub_shapes)):
            for (number, datatype) in order(sorted(table)):
                for shape in order(table[(number, datatype)]):
                    cell.shapes(layout.layer(number, datatype)).insert(shape)
        for (number, datatype), string, (x, y) in order(self.texts):
            top.shapes(layout.layer(number, datatype)).insert(db.Text(string, um(x), um(y)))
        folder.mkdir(parents=True, exist_ok=True)
        gds = folder / f"{CELL}.gds"
        layout.write(str(gds))
        cell_toml = folder / "cell.toml"
        cell_toml.write_text(self.cell_toml)
        return gds, cell_toml


def base_case():
    case = Case()
    case.add((189, 4), box((0.0, 0.0, 9.60, 3.36)))

    # add ports on drawing and pin purposes
    for name, (metal, coordinates, purpose, position) in PINS.items():
        case.add((NUMBERS[metal], 0), box(coordinates))
        case.add((NUMBERS[metal], PIN), box(coordinates))
        case.texts.append(((NUMBERS[metal], purpose), name, position))

    # add wiring, one wire touching VSS and one extending D
    case.add((8, 0), box((1.00, 1.00, 3.00, 1.20)))
    case.add((8, 0), box((1.00, 1.00, 1.20, 2.50)))
    case.add((8, 0), box((2.00, 0.00, 2.20, 1.00)))
    case.add((10, 0), box((6.00, 0.50, 6.20, 2.50)))
    case.add((10, 0), polygon(((7.0, 0.5), (7.6, 0.5), (7.6, 1.0), (7.5, 1.0))))
    case.add((30, 0), box((0.60, 1.58, 2.00, 1.78)))
    case.add((50, 0), box((3.00, 0.50, 3.20, 2.50)))
    case.add((19, 0), box((1.03, 1.03, 1.17, 1.17)))
    case.sub_shapes[(8, 0)] = [box((0.0, 0.0, 0.20, 0.60))]

    # add storage labels, Q among them on a wire
    case.texts.append(((8, TEXT), "m1", (1.10, 1.10)))
    case.texts.append(((8, TEXT), "s1", (7.10, 1.80)))
    case.texts.append(((8, TEXT), "Q", (2.10, 0.50)))
    return case


def run_writer(gds, cell_toml, out, cell=CELL):
    command = [sys.executable, "-m", "belas.lef", cell, "--gds", str(gds),
               "--cell-toml", str(cell_toml), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(f"  writer exit {result.returncode}: {(result.stdout + result.stderr).strip()}")
    return result


def parse(text):
    """Header statements, pins and OBS of a one-macro LEF."""
    header, pins, obstructions = [], {}, {}
    pin = target = layer = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = pins.setdefault(words[1], {"layers": {}})
            target = pin["layers"]
        elif words[0] in ("DIRECTION", "USE") and pin is not None:
            pin[words[0]] = words[1]
        elif words[0] == "OBS":
            target = obstructions
        elif words[0] == "LAYER":
            layer = target.setdefault(words[1], [])
        elif words[0] in ("RECT", "POLYGON"):
            assert words[-1] == ";", line
            layer.append((words[0], tuple(float(value) for value in words[1:-1])))
        elif words[0] == "END" and len(words) == 2 and words[1] in pins:
            pin = target = None
        elif words not in (["PORT"], ["END"]):
            header.append(" ".join(words))
    return header, pins, obstructions


def region_of(pieces):
    region = db.Region()
    for kind, values in pieces:
        if kind == "RECT":
            region.insert(box(values))
        else:
            region.insert(polygon(zip(values[0::2], values[1::2])))
    return region


def flat(gds, number, datatype):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(db.LayerInfo(number, datatype))
    if index is None:
        return db.Region()
    return db.Region(layout.cell(CELL).begin_shapes_rec(index)).merged()


@pytest.fixture
def built(tmp_path):
    gds, cell_toml = base_case().write(tmp_path / "base")
    out = tmp_path / "base.lef"
    result = run_writer(gds, cell_toml, out)
    assert result.returncode == 0, result.stderr
    return gds, out.read_text()


def test_kit_layer_numbers():
    print("checking the kit's layer map against the numbers drawn here")
    for metal, number in NUMBERS.items():
        assert kit.layer(metal) == (number, 0)
        assert kit.layer(f"{metal}.pin") == (number, PIN)
        assert kit.layer(f"{metal}.text") == (number, TEXT)
    assert kit.layer("prBoundary.boundary") == (189, 4)


def test_header(built):
    _, text = built
    header, _, _ = parse(text)
    print("checking the macro header")
    assert header[:5] == ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
                          f"MACRO {CELL}", "CLASS BLOCK ;"]
    assert header[5:9] == [f"FOREIGN {CELL} 0 0 ;", "ORIGIN 0 0 ;", "SIZE 9.6 BY 3.36 ;",
                           "SYMMETRY X Y ;"]
    assert header[-2:] == [f"END {CELL}", "END LIBRARY"]


def test_six_pins(built):
    _, text = built
    _, pins, _ = parse(text)
    print(f"checking pins {', '.join(pins)}")
    assert list(pins) == list(PINS)
    for name, (metal, coordinates, _, _) in PINS.items():
        print(f"  {name}: {pins[name]['DIRECTION']} {pins[name]['USE']} {pins[name]['layers']}")
        assert pins[name]["DIRECTION"] == DIRECTIONS[name]
        assert pins[name]["USE"] == USES[name]
        assert pins[name]["layers"] == {metal: [("RECT", coordinates)]}


def test_obs_covers_other_metal(built):
    gds, text = built
    _, pins, obstructions = parse(text)
    for metal, number in NUMBERS.items():
        print(f"checking that PIN and OBS on {metal} cover the drawn metal")
        drawing = flat(gds, number, 0)
        pin_shapes = flat(gds, number, PIN)
        in_pins = db.Region()
        for pin in pins.values():
            in_pins += region_of(pin["layers"].get(metal, []))
        in_obs = region_of(obstructions.get(metal, []))
        assert not in_obs.is_empty()
        assert (in_pins.merged() ^ pin_shapes).is_empty()
        assert ((in_pins + in_obs).merged() ^ (drawing + pin_shapes).merged()).is_empty()
        assert (in_pins & in_obs).is_empty()

    print("checking the angled Metal2 wire and the subcell's Metal1 shape")
    assert ("POLYGON", (7.0, 0.5, 7.5, 1.0, 7.6, 1.0, 7.6, 0.5)) in obstructions["Metal2"]
    assert ("RECT", (7.0, 1.5, 7.2, 2.1)) in obstructions["Metal1"]


def test_storage_labels_are_no_pins(built):
    _, text = built
    _, pins, obstructions = parse(text)
    print("checking that m1, s1 and the Metal1 label Q make no pin shapes")
    assert "m1" not in pins and "s1" not in pins
    assert pins["Q"]["layers"].keys() == {"Metal3"}
    assert ("RECT", (2.0, 0.22, 2.2, 1.0)) in obstructions["Metal1"]


def test_two_runs_identical(tmp_path):
    gds, cell_toml = base_case().write(tmp_path / "forward")
    reversed_gds, _ = base_case().write(tmp_path / "reversed", reverse=True)
    outputs = []
    for number, source in enumerate((gds, gds, reversed_gds)):
        print(f"run {number + 1} on {source.parent.name}")
        out = tmp_path / f"run{number}.lef"
        assert run_writer(source, cell_toml, out).returncode == 0
        outputs.append(out.read_bytes())
    assert outputs[0] == outputs[1] == outputs[2]


def test_pcell_metal_is_obstruction(tmp_path):
    print("drawing an SG13_dev nmos in a subcell, with a storage label on its drain")
    kit.load_pcells()
    gds, cell_toml = base_case().write(tmp_path / "pcell")
    layout = db.Layout()
    layout.read(str(gds))
    layout.technology_name = "sg13g2"
    device = layout.create_cell("nmos", "SG13_dev", {"w": "0.74u", "l": "0.13u", "ng": 1})
    top = layout.cell(CELL)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(um(3.6), um(1.4))))
    placed = db.Trans(um(3.6), um(1.4))
    device_metal = db.Region(device.begin_shapes_rec(layout.layer(8, 0))).transformed(placed)
    device_pins = db.Region(device.begin_shapes_rec(layout.layer(8, PIN))).transformed(placed)
    assert not device_metal.is_empty() and not device_pins.is_empty()
    drain = device_pins[0].bbox().center()
    top.shapes(layout.layer(8, TEXT)).insert(db.Text("m2", drain.x, drain.y))
    layout.write(str(gds))

    out = tmp_path / "pcell.lef"
    assert run_writer(gds, cell_toml, out).returncode == 0
    _, pins, obstructions = parse(out.read_text())
    print("checking that the nmos Metal1 lies under OBS and makes no pin")
    assert (device_metal - region_of(obstructions["Metal1"])).is_empty()
    assert list(pins) == list(PINS)
    assert pins["VSS"]["layers"] == {"Metal1": [("RECT", PINS["VSS"][1])]}


def drop_pin_shape(case):
    case.remove((10, PIN), box(PINS["CLKB"][1]))


def unknown_label(case):
    case.add((10, 0), box((7.90, 0.50, 8.10, 2.50)))
    case.add((10, PIN), box((7.90, 0.50, 8.10, 2.50)))
    case.texts.append(((10, PIN), "CK", (8.00, 1.00)))


def storage_on_pin(case):
    case.add((8, PIN), box((1.00, 1.00, 3.00, 1.20)))


def unlabelled_pin(case):
    case.add((8, PIN), box((1.00, 2.00, 1.20, 2.50)))


def label_just_off(case):
    case.texts[1] = ((10, PIN), "CLK", (4.455, 1.00))


def two_labels(case):
    case.texts.append(((10, TEXT), "CLKB", (4.56, 2.00)))


def pin_without_drawing(case):
    case.remove((30, 0), box(PINS["Q"][1]))


def wrong_layer(case):
    case.remove((30, 0), box(PINS["D"][1]))
    case.remove((30, PIN), box(PINS["D"][1]))
    case.texts[0] = ((10, PIN), "D", (0.40, 1.68))
    case.add((10, 0), box(PINS["D"][1]))
    case.add((10, PIN), box(PINS["D"][1]))


def off_grid(case):
    case.add((10, 0), box((6.501, 0.50, 6.70, 2.50)))


def upper_metal(case):
    case.add((67, 0), box((1.00, 1.00, 2.00, 1.20)))


def no_boundary(case):
    case.shapes.pop((189, 4))


def boundary_moved(case):
    case.shapes[(189, 4)] = [box((0.0, -1.68, 9.60, 1.68))]


FAILURES = {
    "port with no pin shape": (drop_pin_shape, "port CLKB"),
    "pin shape labelled with an unknown name": (unknown_label, "labelled CK"),
    "storage node labelling a pin shape": (storage_on_pin, "labelled m1"),
    "pin shape with no label": (unlabelled_pin, "carries no label"),
    "label 0.005 um off its pin shape": (label_just_off, "carries no label"),
    "pin shape with two names": (two_labels, "CLK and CLKB"),
    "pin shape over no drawing": (pin_without_drawing, "not covered by Metal3"),
    "port on the wrong layer": (wrong_layer, "port D has no Metal3.pin"),
    "shape 0.001 um off the grid": (off_grid, "off the 0.005 um grid"),
    "shape on Metal5": (upper_metal, "Metal5.drawing"),
    "missing prBoundary": (no_boundary, "no prBoundary"),
    "prBoundary away from the origin": (boundary_moved, "not at the origin"),
}


@pytest.mark.parametrize("name", FAILURES)
def test_layout_fault_fails(tmp_path, name):
    change, message = FAILURES[name]
    print(f"case: {name}")
    case = base_case()
    change(case)
    gds, cell_toml = case.write(tmp_path)
    out = tmp_path / "fault.lef"
    result = run_writer(gds, cell_toml, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


GARBLED = {
    "broken line": ('layer = "Metal3"', 'layer = Metal3"', "Invalid"),
    "unknown direction": ('direction = "output"', 'direction = "sideways"', "sideways"),
    "unknown use": ('use = "ground"', 'use = "earth"', "earth"),
    "layer missing": ('layer = "Metal2"\n\n[[port]]\nname = "CLKB"',
                      '\n[[port]]\nname = "CLKB"', "port CLK has layer None"),
    "port listed twice": ('name = "CLKB"', 'name = "CLK"', "port CLK is listed twice"),
    "other cell": (f'name = "{CELL}"', 'name = "belas_other"', "belas_other"),
    "no ports": ("[[port]]", "[[portal]]", "no [[port]]"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_cell_toml_fails(tmp_path, name):
    old, new, message = GARBLED[name]
    print(f"case: cell.toml with {name}")
    case = base_case()
    assert old in case.cell_toml
    case.cell_toml = case.cell_toml.replace(old, new)
    gds, cell_toml = case.write(tmp_path)
    result = run_writer(gds, cell_toml, tmp_path / "garbled.lef")
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_inputs_fail(tmp_path):
    gds, cell_toml = base_case().write(tmp_path)
    out = tmp_path / "missing.lef"

    print("case: missing GDS")
    result = run_writer(tmp_path / "absent.gds", cell_toml, out)
    assert result.returncode != 0 and "absent.gds not found" in result.stderr

    print("case: missing cell.toml")
    result = run_writer(gds, tmp_path / "absent.toml", out)
    assert result.returncode != 0 and "absent.toml not found" in result.stderr

    print("case: GDS that is not GDS")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    result = run_writer(garbled, cell_toml, out)
    assert result.returncode != 0 and "garbled.gds" in result.stderr

    print("case: missing top cell")
    other_toml = tmp_path / "other.toml"
    other_toml.write_text(CELL_TOML.replace(f'name = "{CELL}"', 'name = "belas_other"'))
    result = run_writer(gds, other_toml, out, cell="belas_other")
    assert result.returncode != 0 and "has no cell belas_other" in result.stderr
    assert not out.exists()


def test_kit_reads_lef(built):
    _, text = built
    tech_lef = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    tech_layers = {line.split()[1] for line in tech_lef.read_text().splitlines()
                   if line.startswith("LAYER ")}
    _, pins, obstructions = parse(text)
    used = set(obstructions).union(*(pin["layers"] for pin in pins.values()))
    print(f"checking layers {', '.join(sorted(used))} against {tech_lef.name}")
    assert used <= tech_layers

    print("reading the LEF with KLayout's LEF reader and the kit's tech LEF")
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(tech_lef)]
    options.lefdef_config = config
    lef = built[0].with_suffix(".lef")
    lef.write_text(text)
    layout = db.Layout()
    layout.read(str(lef), options)
    macro = layout.cell(CELL)
    assert macro is not None
    assert macro.bbox() == db.Box(0, um(-0.22), um(9.60), um(3.58))


def test_column_pins_are_its_ports():
    # R36: the slices' labels inside a column must not become pins of the column.
    lef = ROOT / "build" / "lef" / "belas_col8_tgff.lef"
    if not lef.is_file():
        pytest.fail(f"{lef} not found; run make lef")
    _, pins, _ = parse(lef.read_text())
    ports = [f"D{bit}" for bit in range(8)] + ["CK"] + [f"Q{bit}" for bit in range(8)] + ["VDD", "VSS"]
    print(f"  pins of belas_col8_tgff: {' '.join(pins)}")
    assert sorted(pins) == sorted(ports)
    assert pins["VDD"]["USE"] == "POWER" and set(pins["VDD"]["layers"]) == {"Metal4"}
    assert all(set(pins[name]["layers"]) == {"Metal3"} for name in ports[:17])
