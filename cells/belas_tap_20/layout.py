"""belas_tap_20 layout."""

import sys
from pathlib import Path

# Put the repository first on the path, so the generator runs under any Python with klayout.
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from belas import template as slice_template  # noqa: E402
from belas.cell import load as load_cell  # noqa: E402
from belas.layout import (CONT_UM, PSD_OVERHANG_UM, VIA_UM, LayoutError, Slice,  # noqa: E402
                          output_path)

CELL = "belas_tap_20"

# tie bands from their rail, each 0.24 um (NW.e, NW.f) from the NWell edge
WELL_MARGIN = 0.24
ROW_PITCH = 0.36            # 0.20 um between rows, as Cnt.b1 asks of large contact arrays
ACTIV_ENCLOSURE = 0.07
PSD_ENCLOSURE = 0.03
END = 0.05                  # endcap enclosure of Cont and Via1
# Metal1 stays 0.13 um inside the sides, because a wide plate needs 0.22 um (M1.e) to the
# Metal1 of the next column, which may come within 0.09 um of its own edge.
METAL1_SIDE = 0.13
METAL2_HALF = 0.10
# The VSS vias sit on the tie plates, well inside the cell, so that the Metal2 between them
# stays clear of the clock rows that the neighbours run over the shared rails.
VSS_VIA_FROM_RAIL = 0.54


def description():
    return load_cell(HERE / "cell.toml", CELL)


def bands(cell):
    """(rail y, net, bottom, top) of the tie Activ around every rail, inside the cell."""
    t = cell.template
    pitch, tie = t.pitch_um, t.tie_height_um / 2
    found = []
    for y, net in cell.rails():
        if net == "VSS":
            reach = t.nwell_from_vss_um - WELL_MARGIN
        else:
            reach = pitch - t.nwell_from_vss_um - WELL_MARGIN
        bottom = max(y - reach, -tie)
        top = min(y + reach, cell.height + tie)
        found.append((y, net, round(bottom, 6), round(top, 6)))
    return found


def contact_rows(y, bottom, top):
    """Rows at ROW_PITCH from the rail's own row, as far as the Activ encloses them."""
    reach = ACTIV_ENCLOSURE + CONT_UM / 2
    rows = []
    for direction in (-1, 1):
        step = 1
        while bottom + reach <= y + direction * step * ROW_PITCH <= top - reach:
            rows.append(round(y + direction * step * ROW_PITCH, 6))
            step += 1
    return sorted(rows)


def draw(sites=20, pitches=2):
    t = slice_template.load()
    if pitches not in t.tap_pitches:
        raise LayoutError(f"{CELL}: a tap is {' or '.join(map(str, t.tap_pitches))} pitches "
                          f"high, not {pitches}")
    cell = Slice(CELL, sites, t, pitches)
    cell.frame()
    width = cell.width

    # Clear the frame's pSD, whose pMOS bands would cover the well ties, and cover the
    # substrate ties alone.
    cell.cell.shapes(cell.layer("pSD")).clear()

    # widen every rail's tie into a band of contact rows, joined to the rail in Metal1
    ties = bands(cell)
    for y, net, bottom, top in ties:
        cell.box("Activ", 0, bottom, width, top)
        if net == "VSS":
            cell.box("pSD", -PSD_OVERHANG_UM, bottom - PSD_ENCLOSURE, width + PSD_OVERHANG_UM,
                     top + PSD_ENCLOSURE)
        rows = contact_rows(y, bottom, top)
        for row in rows:
            for site in range(sites):
                cell.contact(t.track_x(site), row)
        reach = CONT_UM / 2 + END
        cell.box("Metal1", METAL1_SIDE, min(rows + [y]) - reach, width - METAL1_SIDE,
                 max(rows + [y]) + reach)

    # draw the clock spines through the cell
    cell.spines()

    # join the VSS rails in Metal2 on the track beside the VSS strap
    vss = [y for y, net in cell.rails() if net == "VSS"]
    if len(vss) > 1:
        track = t.strap_tracks[sites]["VSS"] - 1
        x = t.track_x(track)
        taken = set(t.spine_tracks[sites].values()) | set(t.strap_tracks[sites].values())
        if track in taken:
            raise LayoutError(f"{CELL}: track {track} of a {sites}-site slice is taken")
        low, high = vss[0] + VSS_VIA_FROM_RAIL, vss[-1] - VSS_VIA_FROM_RAIL
        for y in (low, high):
            cell.via1(x, y)
        reach = VIA_UM / 2 + END
        cell.box("Metal2", x - METAL2_HALF, low - reach, x + METAL2_HALF, high + reach)
    return cell


def main(argv=None):
    path = output_path(CELL, argv, description=f"Draw {CELL} into a GDS file.")
    described = description()
    cell = draw(described.width_sites, described.height_pitches)
    cell.write(path)
    print(f"{CELL}: wrote {path} ({cell.sites} sites, {cell.width:.2f} x {cell.height:.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
