"""Second measurement of one pair's spacing."""

import argparse
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

DBU_UM = 0.001
REACH_UM = 1000.0


def load_generator(path):
    path = Path(path).resolve()
    spec = importlib.util.spec_from_file_location(f"generator_{path.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, "source_drain"):
        raise SystemExit(f"spacing_second: {path} has no source_drain(node)")
    return module


def region(boxes):
    shapes = db.Region()
    for x1, y1, x2, y2 in boxes:
        shapes.insert(db.DBox(x1, y1, x2, y2).to_itype(DBU_UM))
    return shapes.merged()


def distance_um(first, second):
    """Least edge-to-edge distance through a Euclidian separation check of the two regions."""
    if not (first & second).is_empty():
        return 0.0
    pairs = first.separation_check(second, int(REACH_UM / DBU_UM), metrics=db.Metrics.Euclidian,
                                   shielded=False)
    if pairs.is_empty():
        raise SystemExit("spacing_second: the separation check found no edges")
    return min(pair.distance() for pair in pairs.each()) * DBU_UM


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure one pair from its generator's boxes.")
    parser.add_argument("generator", type=Path, help="layout generator with source_drain(node)")
    parser.add_argument("first")
    parser.add_argument("second")
    args = parser.parse_args(argv)

    # read both nodes' boxes from the generator
    generator = load_generator(args.generator)
    regions = {}
    for node in (args.first, args.second):
        boxes = list(generator.source_drain(node))
        if not boxes:
            raise SystemExit(f"spacing_second: {args.generator.name} gives {node} no S/D boxes")
        print(f"spacing_second: {node} has {len(boxes)} S/D boxes in {args.generator.name}")
        regions[node] = region(boxes)

    # measure them
    distance = distance_um(regions[args.first], regions[args.second])
    print(f"spacing_second: {args.first}/{args.second} {distance:.4f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
