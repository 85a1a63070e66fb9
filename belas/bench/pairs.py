"""Pair bench: sensitive pairs of a hardened cell"""

import argparse
import itertools
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from belas import ROOT, spice
from belas.bench import cells as bench_cells, common, conditions as bench_conditions, upset
from belas.kit import KitError

SimError = spice.SimError
FILE = "pairs.toml"
KEYS = {"cell", "charge_fc", "corners", "pair"}
PAIR_KEYS = {"nodes", "stored"}
MEASURES = ("stored", "opened", "judged")
NODE_MEASURES = ("level", "charge")


@dataclass(frozen=True)
class Pair:
    latch: str
    nodes: tuple
    value: int


@dataclass(frozen=True)
class Sensitive:
    nodes: tuple
    stored: tuple


# cases

def pairs_of(struck):
    """Every pair of nodes within each latch of a cell, at both stored values.

    Nodes of different latches hold in opposite phases, so a strike on both at once is no double upset.
    """
    return [Pair(latch.name, nodes, value) for value in (1, 0) for latch in struck.latches
            for nodes in itertools.combinations(latch.nodes, 2)]


def label(struck, pair):
    return re.sub(r"\W", "_", f"{struck.prefix or 'dut'}{pair.nodes[0]}_{pair.nodes[1]}_{pair.value}").lower()


# deck

def instance(struck, ports, pair, charge, levels, timing, pulse, load):
    """Lines of one instance with both nodes of a pair struck at the same moment."""
    latch = struck.latch(pair.latch)
    name = label(struck, pair)
    strike, judge = timing.strike(latch.holds), timing.judge(latch.holds)
    output = upset.net(struck, ports, latch.output, name)
    lines = [f"* {struck.cell}, {' and '.join(pair.nodes)} struck together with D = {pair.value}",
             f"vd_{name} data_{name} 0 {'{vdd}' if pair.value else '0'}",
             *upset.loaded(struck, name, upset.connections(struck, ports, name), load)]
    for index, node in enumerate(pair.nodes):
        target, source = upset.net(struck, ports, node, name), f"{name}_{index}"
        lines += [upset.strike_source(source, target, charge, levels.get((pair, index), 1), strike, pulse),
                  f".save @istrike_{source}[current]",
                  f".meas tran level_{source} find v({target}) at={strike:.6e}",
                  f".meas tran charge_{source} integ @istrike_{source}[current] from={strike:.6e} to={judge:.6e}"]
    lines += [f".meas tran stored_{name} find v(q_{name}) at={strike:.6e}",
              f".meas tran opened_{name} find v({output}) at={strike:.6e}",
              f".meas tran judged_{name} find v({output}) at={judge:.6e}",
              ""]
    return lines


def strike_file(template, struck, netlists, cases, charge_fc, levels, pulse):
    timing, load = upset.Timing.of(template), upset.bench_load(netlists)
    ports = upset.ports_of(struck, netlists)
    lines = [".save all"]
    for pair in cases:
        lines += instance(struck, ports, pair, charge_fc * 1e-15, levels, timing, pulse, load)
    return "\n".join(lines) + "\n"


def read(text, struck, cases, charge_fc, vdd):
    """({Pair: flipped}, {(Pair, index): level}) of one run; a value off both rails fails the run."""
    expected = []
    for pair in cases:
        name = label(struck, pair)
        expected += [f"{measure}_{name}" for measure in MEASURES]
        expected += [f"{measure}_{name}_{index}" for measure in NODE_MEASURES for index in (0, 1)]
    values = spice.parse(text, expected)

    def rail(voltage):
        if abs(voltage) <= upset.RAIL * vdd:
            return 0
        if abs(voltage - vdd) <= upset.RAIL * vdd:
            return 1
        return None

    flipped, levels = {}, {}
    for pair in cases:
        name = label(struck, pair)
        output = struck.latch(pair.latch).output
        where = f"{struck.cell} {' and '.join(pair.nodes)} with D = {pair.value} at {charge_fc:g} fC each"
        if rail(values[f"stored_{name}"]) != pair.value:
            raise SimError(f"{where}: Q is at {values[f'stored_{name}']:.3f} V at the strike, so D = {pair.value} "
                           f"did not load")
        for index, node in enumerate(pair.nodes):
            level = rail(values[f"level_{name}_{index}"])
            if level is None:
                raise SimError(f"{where}: {node} is at {values[f'level_{name}_{index}']:.3f} V at the strike, "
                               f"on neither rail")
            levels[(pair, index)] = level
            injected = values[f"charge_{name}_{index}"] * 1e15
            if charge_fc > 0 and abs(injected - charge_fc) > upset.CHARGE * charge_fc:
                raise SimError(f"{where}: the source on {node} injected {injected:.3f} fC")
            if charge_fc == 0 and abs(injected) > upset.NO_CHARGE_FC:
                raise SimError(f"{where}: the source on {node} injected {injected:.3f} fC with no strike")
        opened, judged = rail(values[f"opened_{name}"]), rail(values[f"judged_{name}"])
        if opened is None:
            raise SimError(f"{where}: the output {output} is at {values[f'opened_{name}']:.3f} V at the strike, "
                           f"on neither rail")
        if judged is None:
            raise SimError(f"{where}: the output {output} is at {values[f'judged_{name}']:.3f} V before the edge, "
                           f"undecided")
        flipped[pair] = opened != judged
    return flipped, levels


# runs

def search(conditions, struck, charge_fc=upset.CAP):
    """{Pair: flipped} of every pair of a cell at one corner: a run with no charge for the levels, then the strike."""
    template = conditions.template.read_text()
    cases = pairs_of(struck)
    if not cases:
        raise SimError(f"{struck.cell}: no latch holds two storage nodes, so there is no pair to strike")
    folder = conditions.folder / f"{struck.cell}_pairs"
    folder.mkdir(parents=True, exist_ok=True)
    levels = {}

    # Check the deck with the strike file of the cap before the first run
    written = strike_file(template, struck, conditions.netlists, cases, charge_fc, {}, conditions.pulse)
    bench_conditions.check(conditions.template, [{upset.STRIKES: (written, upset.STRIKES)}],
                           f" with every pair struck at {charge_fc:g} fC in {upset.STRIKES}", folders=conditions.folders)

    for name, charge in (("quiet", 0.0), ("struck", charge_fc)):
        (folder / upset.STRIKES).write_text(strike_file(template, struck, conditions.netlists, cases, charge, levels,
                                                        conditions.pulse))
        spice.run(upset.deck(template, conditions.header, conditions.netlists), folder, name=name)
        flipped, found = read((folder / f"{name}.log").read_text(), struck, cases, charge, conditions.vdd)
        if charge == 0:
            quiet = [pair for pair, turned in flipped.items() if turned]
            if quiet:
                raise SimError(f"{struck.cell}: {' and '.join(quiet[0].nodes)} with D = {quiet[0].value} flips with "
                               f"no strike")
            levels = found
    for pair, turned in flipped.items():
        print(f"  {conditions.corner} {struck.cell} {' and '.join(pair.nodes)} with D = {pair.value}: "
              f"{'flips' if turned else 'holds'}", flush=True)
    return flipped


def union(results):
    """[Sensitive] of the pairs that flipped in any of results, in the order of the first, with their values."""
    found = {}
    for flipped in results:
        for pair, turned in flipped.items():
            values = found.setdefault(pair.nodes, set())
            if turned:
                values.add(pair.value)
    return [Sensitive(nodes, tuple(sorted(values))) for nodes, values in found.items() if values]


# pairs.toml

def command_of(cell, corners):
    return f"python3 -m belas.bench.pairs --cell {cell} {' '.join(f'--corner {corner}' for corner in corners)} --write"


def text_of(cell, corners, pairs, title):
    """Text of cells/CELL/pairs.toml."""
    lines = [f"# Sensitive pairs of {cell}, the pairs of storage nodes that flip Q when both are struck at",
             f"# once with {upset.CAP:g} fC each, with the stored values at which they flip, at any of the corners.",
             f"# Generated by `make pairs` ({command_of(cell, corners)}); do not edit.",
             f"# Netlist struck: {title}",
             "",
             f'cell = "{cell}"',
             f"charge_fc = {upset.CAP:g}",
             f"corners = [{', '.join(f'{chr(34)}{corner}{chr(34)}' for corner in corners)}]",
             ""]
    for pair in pairs:
        lines += ["[[pair]]",
                  f"nodes = [{', '.join(f'{chr(34)}{node}{chr(34)}' for node in pair.nodes)}]",
                  f"stored = [{', '.join(str(value) for value in pair.stored)}]",
                  ""]
    return "\n".join(lines)


def load(path, cell=None, nodes=None):
    """[Sensitive] of a pairs.toml; cell and nodes, where given, are the cell it must name and its storage nodes."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise SimError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"{path}: {error}") from None
    unknown = sorted(set(table) - KEYS)
    if unknown:
        raise SimError(f"{path}: unknown keys {', '.join(unknown)}")
    named = table.get("cell")
    if not isinstance(named, str) or not named:
        raise SimError(f"{path} names no cell")
    if cell is not None and named != cell:
        raise SimError(f"{path} names cell {named!r}, not {cell}")
    entries = table.get("pair")
    if not isinstance(entries, list) or not entries:
        raise SimError(f"{path}: no [[pair]]")

    found, seen = [], set()
    for number, entry in enumerate(entries, 1):
        where = f"{path}: pair {number}"
        if not isinstance(entry, dict) or set(entry) != PAIR_KEYS:
            raise SimError(f"{where} must hold exactly nodes and stored")
        pair, stored = entry["nodes"], entry["stored"]
        if (not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(node, str) and node for node in pair)
                or pair[0] == pair[1]):
            raise SimError(f"{where}: nodes = {pair!r} is not two different node names")
        if nodes is not None:
            for node in pair:
                if node not in nodes:
                    raise SimError(f"{where}: {node} is no storage node of {named}")
        if (not isinstance(stored, list) or not stored or len(set(stored)) != len(stored)
                or not all(value in (0, 1) and not isinstance(value, bool) for value in stored)):
            raise SimError(f"{where}: stored = {stored!r} is not a list of the values 0 and 1")
        if frozenset(pair) in seen:
            raise SimError(f"{where}: {pair[0]} and {pair[1]} are listed twice")
        seen.add(frozenset(pair))
        found.append(Sensitive(tuple(pair), tuple(stored)))
    return found


def write(path, cell, corners, pairs, title, storage):
    """Write pairs.toml and read it back, so that a file the reader refuses is never left in place."""
    if not pairs:
        raise SimError(f"{cell}: no pair flipped at {upset.CAP:g} fC, so no sensitive pair was found; a DICE cell "
                       f"always has some, so the strikes are suspect")
    text = text_of(cell, corners, pairs, title)
    staged = Path(path).with_suffix(".toml.new")
    staged.write_text(text)
    try:
        if load(staged, cell, storage) != pairs:
            raise SimError(f"{staged}: reads back other pairs than were written")
    except SimError:
        staged.unlink()
        raise
    staged.replace(path)


# command line

def title_of(netlist):
    try:
        first = Path(netlist).read_text().splitlines()[:1]
    except OSError as error:
        raise SimError(f"cannot read {netlist}: {error}") from None
    return first[0].lstrip("* ").strip() if first else str(netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belas.bench.pairs", description=__doc__)
    parser.add_argument("--cell", help="a hardened own cell; every hardened cell marked for the upset bench if left out")
    parser.add_argument("--cells", type=Path, default=bench_cells.CELLS, metavar="FOLDER",
                        help="folder of the own cells' CELL/cell.toml, cells/ by default")
    parser.add_argument("--corner", action="append", required=True, help="a corner of the limits files; repeat it")
    parser.add_argument("--work", default=str(ROOT / "build" / "pairs"), help="folder for the runs")
    parser.add_argument("--write", action="store_true", help="write cells/CELL/pairs.toml, the union over the corners")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        chosen = [benched for benched in common.selected("upset", args, os.environ) if benched.hardened]
        if not chosen:
            raise SimError("no hardened cell chosen; the pair bench strikes hardened cells")
        for benched in chosen:
            struck = upset.own(benched.name, benched.folder)
            results, title = [], None
            for corner in args.corner:
                conditions = upset.conditions_of(benched, corner, args.work, os.environ, [struck],
                                                 upset.Conditions.pulse)
                title = title_of(conditions.netlists[benched.name])
                print(f"pairs: {benched.name} at {conditions.corner}, every pair at {upset.CAP:g} fC, in "
                      f"{conditions.folder}", flush=True)
                flipped = search(conditions, struck)
                print(f"pairs: {conditions.corner} {benched.name} {sum(flipped.values())} of {len(flipped)} strikes "
                      f"flip Q, {time.monotonic() - start:.1f} s", flush=True)
                results.append(flipped)
            found = union(results)
            for pair in found:
                print(f"pairs: {benched.name} sensitive pair {' '.join(pair.nodes)} flips with "
                      f"{' and '.join(f'D = {value}' for value in pair.stored)}", flush=True)
            if args.write:
                path = Path(benched.folder) / benched.name / FILE
                write(path, benched.name, args.corner, found, title, benched.described.storage)
                print(f"pairs: wrote {path} with {len(found)} pairs", flush=True)
    except (SimError, KitError, OSError) as error:
        print(f"pairs: FAIL {error}", file=sys.stderr)
        return 1
    print(f"pairs: done in {time.monotonic() - start:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
