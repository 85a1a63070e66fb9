"""Bench conditions of every deck under benches/"""

import argparse
import dataclasses
import sys
from pathlib import Path

from belas import ROOT
from belas.bench import cells, column, conditions, dq, power, upset
from belas.kit import KitError
from belas.spice import SimError

BENCHES = ROOT / "benches"

# The conditions check reads no bench, so each bench's decks and written files are handed to it here.
CORNER = "tt_1p20V_27C"


def dq_runs(benched, work, folder):
    found = dataclasses.replace(dq.conditions_of(benched, CORNER, work, {}), template=folder / dq.DECK.name)
    return [(found.template, *dq.written(found), found.folders)]


def power_runs(benched, work, folder):
    found = dataclasses.replace(dq.conditions_of(benched, CORNER, work, {}), template=folder / power.DECK.name)
    return [(found.template, *power.written(found), found.folders)]


def upset_runs(benched, work, folder):
    struck = upset.struck_of(benched)
    found = dataclasses.replace(upset.conditions_of(benched, CORNER, work, {}, struck, upset.Conditions.pulse),
                                template=folder / upset.DECK.name)
    note, runs = upset.written(found, struck)
    return [(found.template, note, runs, found.folders)]


def column_runs(benched, work, folder):
    found = column.conditions_of(benched, CORNER, work, {})
    decks = (folder / column.DQ_DECK.name, folder / column.POWER_DECK.name)
    return [(deck, *column.written(found, deck), found.folders) for deck in decks]


RUNS = {"dq": dq_runs, "power": power_runs, "upset": upset_runs, "column": column_runs}


def checks(folder=BENCHES, work=ROOT / "build" / "decks"):
    """(label, deck, note, runs, folders) of every deck: each bench's decks for every cell marked for it,
    with the files that the bench writes from the deck in FOLDER, then the decks of no bench, alone."""
    folder = Path(folder)
    found, claimed = [], set()
    for bench, runs_of in RUNS.items():
        for benched in cells.marked(bench):
            for deck, note, runs, folders in runs_of(benched, work, folder):
                if not deck.is_file():
                    raise SimError(f"{deck} not found, which the {bench} bench runs")
                claimed.add(deck.name)
                found.append((f"{benched.name} on the {bench} bench", deck, note, runs, folders))
    for path in sorted(folder.glob("*.sp")):
        if path.name not in claimed:
            found.append(("alone", path, "", None, (cells.CELLS,)))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belas.bench.decks", description=__doc__)
    parser.add_argument("--spec", default=str(conditions.SPEC), help="the specification with the Bench conditions table")
    parser.add_argument("--benches", default=str(BENCHES), help="the folder of the decks")
    args = parser.parse_args(argv)

    try:
        required = conditions.required(args.spec)
    except conditions.ConditionError as error:
        print(f"bench conditions: FAIL {error}", flush=True)
        return 1
    print(f"bench conditions: {conditions.shown(args.spec)} asks for {required.loads} {required.load_cell} on every "
          f"Q and ramps of {required.ramp * 1e12:g} ps", flush=True)

    if not sorted(Path(args.benches).glob("*.sp")):
        print(f"bench conditions: FAIL no deck *.sp in {conditions.shown(args.benches)}", flush=True)
        return 1
    try:
        found = checks(args.benches)
    except (SimError, KitError, OSError) as error:
        print(f"bench conditions: FAIL {error}", flush=True)
        return 1
    failed = 0
    for label, deck, note, runs, folders in found:
        try:
            summary = conditions.check(deck, runs, note, required, folders)
        except conditions.ConditionError as error:
            print(f"bench conditions: FAIL {error} ({label})", flush=True)
            failed += 1
        else:
            print(f"bench conditions: PASS {conditions.shown(deck)} ({label}): {summary}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
