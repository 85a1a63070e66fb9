"""belas_tgff_1 layout generator tests."""

import importlib.util
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from belas import ROOT, kit, template

CELL = "belas_tgff_1"
GENERATOR = ROOT / "cells" / CELL / "layout.py"
CELL_TOML = ROOT / "cells" / CELL / "cell.toml"


def generate(out):
    if out.exists():
        shutil.rmtree(out)
    print(f"running {GENERATOR.relative_to(ROOT)} --out {out.relative_to(ROOT)}")
    result = subprocess.run([sys.executable, str(GENERATOR), "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = out / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} was not written"
    print(f"  wrote {gds.relative_to(ROOT)} ({gds.stat().st_size} bytes)")
    return gds


@pytest.fixture(scope="module")
def runs():
    base = ROOT / "build" / "test_layout"
    return generate(base / "first"), generate(base / "second")


@pytest.fixture(scope="module")
def layout(runs):
    loaded = db.Layout()
    loaded.read(str(runs[0]))
    return loaded


def text_layer(layout, metal):
    return layout.find_layer(db.LayerInfo(*kit.layer(f"{metal}.text")))


def labels(layout, metal):
    index = text_layer(layout, metal)
    if index is None:
        return []
    top = layout.cell(CELL)
    return list(db.Texts(top.begin_shapes_rec(index)).each())


def drawn(layout, metal):
    index = layout.find_layer(db.LayerInfo(*kit.layer(metal)))
    assert index is not None, f"no {metal} in the layout"
    return db.Region(layout.cell(CELL).begin_shapes_rec(index)).merged()


def test_deterministic(runs):
    first, second = runs
    print(f"comparing {first.relative_to(ROOT)} and {second.relative_to(ROOT)}")
    assert first.read_bytes() == second.read_bytes(), "two runs wrote different GDS files"


def test_top_cell(layout):
    print(f"checking the top cell of {CELL}")
    top = layout.cell(CELL)
    assert top is not None, f"no cell {CELL}"
    assert [cell.name for cell in layout.top_cells()] == [CELL]
    assert layout.dbu == pytest.approx(0.001)


def test_technology():
    # Load the generator in this process, because GDS does not carry the technology name.
    print(f"checking the technology of the layout {GENERATOR.name} draws")
    spec = importlib.util.spec_from_file_location("tgff_layout", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    drawn_layout = generator.draw().layout
    assert drawn_layout.technology_name == "sg13g2"
    assert drawn_layout.dbu == pytest.approx(0.001)


def test_boundary(layout):
    slice_template = template.load()
    with open(CELL_TOML, "rb") as handle:
        sites = tomllib.load(handle)["width_sites"]
    width, height = sites * slice_template.site_um, slice_template.pitch_um
    print(f"checking prBoundary against {sites} sites by {height} um")

    index = layout.find_layer(db.LayerInfo(*kit.layer("prBoundary.boundary")))
    assert index is not None, "no prBoundary layer"
    shapes = list(layout.cell(CELL).shapes(index).each())
    assert len(shapes) == 1, f"{len(shapes)} prBoundary shapes in the top cell"
    box = shapes[0].dbox
    print(f"  prBoundary {box}")
    assert (box.left, box.bottom) == pytest.approx((0, 0), abs=1e-6)
    assert (box.width(), box.height()) == pytest.approx((width, height), abs=1e-6)


def test_on_grid(layout):
    grid = round(template.load().grid_um / layout.dbu)
    print(f"checking every shape of {CELL} against the {grid} dbu grid")
    for index in layout.layer_indexes():
        region = db.Region(layout.cell(CELL).begin_shapes_rec(index))
        off_grid = region.grid_check(grid, grid)
        assert off_grid.is_empty(), f"{layout.get_info(index)} has shapes off the grid"


@pytest.mark.parametrize("metal, names", [
    ("Metal1", ["VDD", "VSS"]),
    ("Metal2", ["CLK", "CLKB"]),
    ("Metal3", ["D", "Q"]),
])
def test_port_labels(layout, metal, names):
    print(f"checking {', '.join(names)} on {metal}.text and {metal}.pin")
    texts = labels(layout, metal)
    metal_region = drawn(layout, metal)
    pin_region = drawn(layout, f"{metal}.pin")
    for name in names:
        found = [text for text in texts if text.string == name]
        assert found, f"no {metal}.text label {name}"
        for text in found:
            point = db.Point(text.x, text.y)
            assert metal_region.interacting(db.Region(db.Box(point, point).enlarged(1))), \
                f"label {name} does not lie on {metal}"
            assert pin_region.interacting(db.Region(db.Box(point, point).enlarged(1))), \
                f"label {name} does not lie on a {metal}.pin shape"


def test_storage_labels(layout):
    with open(CELL_TOML, "rb") as handle:
        nodes = tomllib.load(handle)["storage"]["nodes"]
    print(f"checking storage labels {', '.join(nodes)} on Metal1.text")
    texts = labels(layout, "Metal1")
    metal1 = drawn(layout, "Metal1")
    for node in nodes:
        found = [text for text in texts if text.string == node]
        assert found, f"no Metal1.text label {node}"
        point = db.Point(found[0].x, found[0].y)
        assert metal1.interacting(db.Region(db.Box(point, point).enlarged(1))), \
            f"label {node} does not lie on Metal1"
