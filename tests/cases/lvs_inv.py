"""Inverter layout for LVS development."""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from belas import ROOT, kit  # noqa: E402

DEFAULT = ROOT / "build" / "cases" / "lvs_inv.gds"


def box(cell, layout, name, left, bottom, right, top):
    cell.shapes(layout.layer(*kit.layer(name))).insert(db.Box(left, bottom, right, top))


def label(cell, layout, text, x, y):
    cell.shapes(layout.layer(*kit.layer("Metal1.text"))).insert(db.Text(text, x, y))


def contacts(cell, layout, left, bottom, count):
    for index in range(count):
        x = left + index * 340
        box(cell, layout, "Cont", x, bottom, x + 160, bottom + 160)


def build(path):
    kit.load_pcells()
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("lvs_inv")

    # place the two transistors, pmos 1.5 um above the nmos
    nmos = layout.create_cell("nmos", "SG13_dev", {"w": "0.5u", "l": "0.13u", "ng": 1})
    pmos = layout.create_cell("pmos", "SG13_dev", {"w": "0.8u", "l": "0.13u", "ng": 1})
    top.insert(db.CellInstArray(nmos.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(pmos.cell_index(), db.Trans(0, 1500)))

    # join the gates and bring A out on a poly pad
    box(top, layout, "GatPoly", 340, 680, 470, 1320)
    box(top, layout, "GatPoly", -520, 880, 470, 1120)
    box(top, layout, "Cont", -460, 920, -300, 1080)
    box(top, layout, "Metal1", -520, 860, -240, 1140)
    label(top, layout, "A", -380, 1000)

    # join the drains into Y
    box(top, layout, "Metal1", 580, 0, 740, 2300)
    label(top, layout, "Y", 660, 1000)

    # VSS rail over a p+ tie
    box(top, layout, "Metal1", -600, -900, 1400, -460)
    box(top, layout, "Metal1", 70, -460, 230, 0)
    box(top, layout, "Activ", -500, -830, 1300, -530)
    box(top, layout, "pSD", -600, -930, 1400, -430)
    contacts(top, layout, -420, -760, 5)
    label(top, layout, "VSS", 400, -680)

    # VDD rail over an n+ tie in the pmos well
    box(top, layout, "Metal1", -600, 2760, 1400, 3200)
    box(top, layout, "Metal1", 70, 2300, 230, 2760)
    box(top, layout, "NWell", -700, 1190, 1500, 3400)
    box(top, layout, "Activ", -500, 2830, 1300, 3130)
    contacts(top, layout, -420, 2900, 5)
    label(top, layout, "VDD", 400, 2980)

    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT
    print(f"lvs_inv: wrote {build(target)}")
