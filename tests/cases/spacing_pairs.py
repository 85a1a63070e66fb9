"""Spacing test layout."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from belas import ROOT  # noqa: E402
from belas.layout import PCELL_GATE_UM, PCELL_STRIP_UM, Slice  # noqa: E402

CELL = "spacing_pairs"
SITES = 30
DEFAULT = ROOT / "build" / "cases" / f"{CELL}.gds"

# one nMOS row, each device given as the nets of its left and right diffusion
DEVICES = [("x1", "x1"), ("x2", "x2"), ("x3", "x3"), ("x4", "x4"), ("x1", "VSS")]
GAPS = [2.00, 1.99, 1.50, 3.00]
FIRST_LEFT = 1.00
WIDTH = 0.50
BOTTOM = 0.48
TOP = BOTTOM + WIDTH
HALF_GATE = 0.065
HALF_STRIP = 0.08

# Metal1 levels above the row
GATE_Y = 1.20
BAR = (1.56, 1.76)
GATE_PAD_X = 0.45


def gates():
    """Gate centre of every device, from the Activ gaps between neighbours."""
    centres, left = [], FIRST_LEFT
    for index in range(len(DEVICES)):
        centres.append(round(left + PCELL_GATE_UM, 6))
        if index < len(GAPS):
            left = round(left + 2 * PCELL_GATE_UM + GAPS[index], 6)
    return centres


def source_drain(node):
    """S/D Activ boxes of a node as (x1, y1, x2, y2) in um."""
    boxes = []
    for (left_net, right_net), gate in zip(DEVICES, gates()):
        if left_net == node:
            boxes.append((round(gate - PCELL_GATE_UM, 6), BOTTOM, round(gate - HALF_GATE, 6), TOP))
        if right_net == node:
            boxes.append((round(gate + HALF_GATE, 6), BOTTOM, round(gate + PCELL_GATE_UM, 6), TOP))
    return boxes


def build(path=DEFAULT):
    cell = Slice(CELL, SITES)
    width = cell.width
    centres = gates()

    # draw the VSS rail over its p+ tie
    cell.pin("Metal1", "VSS", 0, -0.22, width, 0.22, (width / 2, 0))
    cell.box("Activ", 0, -0.15, width, 0.15)
    cell.box("pSD", -0.07, -0.18, width + 0.07, 0.18)
    for site in range(SITES):
        cell.contact(cell.template.track_x(site), 0)

    # place the devices
    for gate in centres:
        cell.device("nmos", WIDTH, gate, BOTTOM)

    # tie every gate to G through a GatPoly bar above the row
    cell.box("GatPoly", GATE_PAD_X, GATE_Y - 0.10, centres[-1] + HALF_GATE, GATE_Y + 0.10)
    cell.gate_contact(GATE_PAD_X, GATE_Y)
    cell.box("Metal1", GATE_PAD_X - 0.15, GATE_Y - 0.15, GATE_PAD_X + 0.15, GATE_Y + 0.15)
    cell.label("Metal1", "G", GATE_PAD_X, GATE_Y)

    # lift each node strip to a Metal1 bar, or drop a VSS strip to the rail
    bars = {}
    for (left_net, right_net), gate in zip(DEVICES, centres):
        strips = {}
        for side, net in ((-1, left_net), (+1, right_net)):
            x = round(gate + side * PCELL_STRIP_UM, 6)
            if net == "VSS":
                cell.box("Metal1", x - HALF_STRIP, 0, x + HALF_STRIP, BOTTOM)
            else:
                cell.box("Metal1", x - HALF_STRIP, TOP - 0.10, x + HALF_STRIP, BAR[1])
                strips.setdefault(net, []).append(x)
        for net, xs in strips.items():
            cell.box("Metal1", min(xs) - HALF_STRIP, BAR[0], max(xs) + HALF_STRIP, BAR[1])
            bars.setdefault(net, []).append(round(sum(xs) / len(xs), 6))

    # label each node once and join its bars in Metal2
    middle = (BAR[0] + BAR[1]) / 2
    for net, xs in bars.items():
        cell.label("Metal1", net, xs[0], middle)
        if len(xs) > 1:
            for x in xs:
                cell.via1(x, middle)
            cell.box("Metal2", min(xs) - 0.145, BAR[0], max(xs) + 0.145, BAR[1])

    return cell.write(path)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT
    print(f"{CELL}: wrote {build(target)}")
