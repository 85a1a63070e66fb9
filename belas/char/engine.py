"""Runs of the characteriser on a pool of workers"""

import itertools
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from functools import partial
from pathlib import Path

from belas import spice
from belas.char import liberty, measure, pins, search
from belas.char.cells import area, flip_flop
from belas.char.deck import CharError
from belas.char.liberty import Characterised, Grid
from belas.char.measure import EDGES

CI_GRID = Grid(slews=(0.02e-9, 0.06e-9, 0.24e-9), loads=(0.002e-12, 0.01e-12, 0.04e-12),
               constraint_slews=(0.02e-9, 0.24e-9))


class Pool:
    """Threads that each run one ngspice at a time, in a folder of their own for each corner."""

    def __init__(self, jobs, work):
        self.work, self.local, self.numbers = Path(work), threading.local(), itertools.count()
        self.lock = threading.Lock()
        self.executor = ThreadPoolExecutor(max_workers=jobs, initializer=self._claim)

    def _claim(self):
        with self.lock:
            self.local.number = next(self.numbers)

    def submit(self, corner, work):
        return self.executor.submit(lambda: work(self.work / corner.name / f"w{self.local.number}"))

    def close(self, cancel=False):
        self.executor.shutdown(wait=True, cancel_futures=cancel)


def tasks(corner, flop, netlist, grid):
    """(label, kind, key, work) of every independent piece of work; work takes the worker's folder."""
    found = []
    for kind, edge, data, clock in itertools.product(("setup", "hold"), (1, 0), grid.constraint_slews,
                                                      grid.constraint_slews):
        label = f"{kind} {flop.data} {EDGES[edge]}, {flop.data} {data * 1e9:g} ns, {flop.clock} {clock * 1e9:g} ns"
        name = f"{kind}_{EDGES[edge]}_{data * 1e12:.0f}ps_{clock * 1e12:.0f}ps"
        found.append((label, "constraint", (kind, edge, data, clock),
                      partial(search.constraint, corner, flop, netlist, kind, edge, data, clock, name=name,
                              load=min(grid.loads))))
    for slew, load in itertools.product(grid.slews, grid.loads):
        name = f"delay_{slew * 1e12:.0f}ps_{load * 1e15:.0f}fF"
        found.append((f"Clk-Q at {slew * 1e9:g} ns, {load * 1e12:g} pF", "delay", (slew, load),
                      partial(measure.clock_edges, corner, flop, netlist, slew, load, (0, 1), name=name)))
    for slew in grid.slews:
        found.append((f"walk at {slew * 1e9:g} ns", "walk", slew,
                      partial(pins.walk, corner, flop, netlist, slew, name=f"walk_{slew * 1e12:.0f}ps")))
    return found


def shown(label, kind, value):
    if kind == "constraint":
        return f"{label}: {value * 1e12:.1f} ps"
    if kind == "delay":
        return f"{label}: " + ", ".join(f"{EDGES[edge]} {point.delay * 1e12:.1f} ps" for edge, point in value.items())
    return f"{label}: {len(value.leakage)} states"


def store(result, kind, key, value, grid):
    """Put a task's figures into the cell's, taking the greatest where a figure was met more than once."""
    if kind == "constraint":
        result.constraint[key] = value
    elif kind == "delay":
        for edge, point in value.items():
            result.delay[edge, *key] = point
    else:
        for (pin, when, edge), energies in value.energy.items():
            result.energy[pin, when, edge, key] = pins.greatest(energies, f"energy of {pin}")
        if key == grid.slews[1]:
            for (pin, edge), farads in value.capacitance.items():
                result.capacitance[pin, edge] = pins.greatest(farads, f"capacitance of {pin}")
            for state, watts in value.leakage.items():
                result.leakage[state] = pins.greatest(watts, f"leakage in {state}")


def characterise(corner_names, cell_names, out, work, jobs, grid=CI_GRID, say=print):
    """Write out/belas_CORNER.lib for each corner; return their paths."""
    flops = [flip_flop(name) for name in cell_names]
    cells = [(flop, spice.netlist(flop.name), area(flop.name)) for flop in flops]
    return characterise_cells(corner_names, cells, out, work, jobs, grid, say)


def characterise_cells(corner_names, cells, out, work, jobs, grid=CI_GRID, say=print):
    """The same for (flip-flop, netlist, area in um2) of each cell."""
    corners = [spice.corner(name) for name in corner_names]
    flops = [flop for flop, _, _ in cells]
    netlists = {flop.name: Path(netlist) for flop, netlist, _ in cells}
    results = {(corner.name, flop.name): Characterised(flop, size, netlists[flop.name])
               for corner in corners for flop, _, size in cells}
    say(f"char: {', '.join(flop.name for flop in flops)} at {', '.join(corner_names)} on {jobs} workers")

    # submit the searches first, since each is a chain of runs
    pool, pending, started = Pool(jobs, work), {}, time.monotonic()
    for corner, flop in itertools.product(corners, flops):
        for label, kind, key, job in tasks(corner, flop, netlists[flop.name], grid):
            pending[pool.submit(corner, job)] = (corner, flop, label, kind, key)

    # gather in any order; the first failure stops the rest
    try:
        remaining = set(pending)
        while remaining:
            done, remaining = wait(remaining, return_when=FIRST_COMPLETED)
            for future in sorted(done, key=lambda future: pending[future][2]):
                corner, flop, label, kind, key = pending[future]
                if future.exception():
                    raise CharError(f"{corner.name} {flop.name} {label}: {future.exception()}")
                store(results[corner.name, flop.name], kind, key, future.result(), grid)
                say(f"  {time.monotonic() - started:6.1f} s  {corner.name}  {shown(label, kind, future.result())}")
    except BaseException:
        pool.close(cancel=True)
        raise
    pool.close()

    written = []
    for corner in corners:
        path = Path(out) / f"belas_{corner.name}.lib"
        liberty.write(path, corner, [results[corner.name, flop.name] for flop in flops], grid)
        written.append(path)
        say(f"char: wrote {path}")
    say(f"char: done in {time.monotonic() - started:.1f} s")
    return written
