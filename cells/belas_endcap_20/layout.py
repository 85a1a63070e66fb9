"""belas_endcap_20 layout."""

import sys
from pathlib import Path

# Put the repository first on the path, so the generator runs under any Python with klayout.
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from belas.cell import load as load_cell  # noqa: E402
from belas.layout import CONT_UM, PSD_OVERHANG_UM, Slice, output_path  # noqa: E402

CELL = "belas_endcap_20"

# The tie stops 0.24 um (NW.f) short of the outer edge, so that whatever lies past the column
# may bring its NWell up to that edge.
OUTER_CLEARANCE = 0.24
ROW_PITCH = 0.36
ACTIV_ENCLOSURE = 0.07
END = 0.05                  # endcap enclosure of Cont
# Metal1 stays 0.13 um inside the sides, because a wide plate needs 0.22 um (M1.e) to the
# Metal1 of the next column, which may come within 0.09 um of its own edge.
METAL1_SIDE = 0.13


def width_sites():
    return load_cell(HERE / "cell.toml", CELL).width_sites


def draw(sites=20):
    cell = Slice(CELL, sites, pitches=0)
    cell.frame()
    t, width, height = cell.template, cell.width, cell.height

    # extend the rail's p+ tie to the outer edge less the clearance
    tie_top = round(height - OUTER_CLEARANCE, 6)
    cell.box("Activ", 0, 0, width, tie_top)
    cell.box("pSD", -PSD_OVERHANG_UM, 0, width + PSD_OVERHANG_UM, height)

    # fill the band with rows of contacts above the rail's own row
    reach = tie_top - ACTIV_ENCLOSURE - CONT_UM / 2
    rows = [round(index * ROW_PITCH, 6) for index in range(1, int(reach / ROW_PITCH + 1e-6) + 1)]
    for y in rows:
        for site in range(sites):
            cell.contact(t.track_x(site), y)

    # join the rows to the rail
    cell.box("Metal1", METAL1_SIDE, 0, width - METAL1_SIDE, rows[-1] + CONT_UM / 2 + END)
    return cell


def main(argv=None):
    path = output_path(CELL, argv, description=f"Draw {CELL} into a GDS file.")
    cell = draw(width_sites())
    cell.write(path)
    print(f"{CELL}: wrote {path} ({cell.sites} sites, {cell.width:.2f} x {cell.height:.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
