"""Runs of the characteriser on a pool of workers"""

import itertools
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from functools import partial
from pathlib import Path

from belas import cell, spice
from belas.char import driver, liberty, measure, pins, search
from belas.char.cells import area, check, lookup, with_nodes
from belas.char.deck import CharError
from belas.char.liberty import Characterised, Grid
from belas.char.measure import EDGES

CI_GRID = Grid(slews=(0.02e-9, 0.06e-9, 0.24e-9), loads=(0.002e-12, 0.01e-12, 0.04e-12),
               constraint_slews=(0.02e-9, 0.24e-9))

# A column deck runs several times longer than a slice deck, so the column takes the corners of the
# slice's grid. Its pins are read at the slew nearer the slice's 0.06 ns.
COLUMN_GRID = Grid(slews=(0.02e-9, 0.24e-9), loads=(0.002e-12, 0.04e-12), constraint_slews=(0.02e-9, 0.24e-9),
                   name="column", pin_slew=0.02e-9)

# Each output of the driver carries a spine of eight bits, about 0.07 pF.
DRIVER_GRID = Grid(slews=CI_GRID.slews, loads=(0.035e-12, 0.07e-12, 0.14e-12), constraint_slews=(), name="driver")

GRIDS = {"storage": CI_GRID, "latch": CI_GRID, "column": COLUMN_GRID, "driver": DRIVER_GRID, "tap": CI_GRID,
         "endcap": CI_GRID}

# Chains of runs go to the pool first, the longest first.
ORDER = ("constraints", "constraint", "delays", "delay", "transparent", "walk", "driver", "through")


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
    if flop.kind == "driver":
        return driver_tasks(corner, flop, netlist, grid)
    if flop.kind in ("tap", "endcap"):
        return [("feed-through pins", "through", None,
                 partial(driver.feedthrough, corner, flop, netlist, grid.capacitance_slew))] if flop.through else []
    column = flop.kind == "column"
    data = liberty.pins_text(flop.data_pins)
    found = []
    for kind, edge, data_slew, clock in itertools.product(("setup", "hold"), (1, 0), grid.constraint_slews,
                                                           grid.constraint_slews):
        label = f"{kind} {data} {EDGES[edge]}, {data} {data_slew * 1e9:g} ns, {flop.clock} {clock * 1e9:g} ns"
        name = f"{kind}_{EDGES[edge]}_{data_slew * 1e12:.0f}ps_{clock * 1e12:.0f}ps"
        found.append((label, "constraints" if column else "constraint", (kind, edge, data_slew, clock),
                      partial(search.constraints if column else search.constraint, corner, flop, netlist, kind,
                              edge, data_slew, clock, name=name, load=min(grid.loads))))
    for slew, load in itertools.product(grid.slews, grid.loads):
        name = f"delay_{slew * 1e12:.0f}ps_{load * 1e15:.0f}fF"
        found.append((f"Clk-Q at {slew * 1e9:g} ns, {load * 1e12:g} pF", "delays" if column else "delay", (slew, load),
                      partial(measure.clock_points if column else measure.clock_edges, corner, flop, netlist, slew,
                              load, (0, 1), name=name)))
    if flop.kind == "latch":
        for slew, load in itertools.product(grid.slews, grid.loads):
            name = f"open_{slew * 1e12:.0f}ps_{load * 1e15:.0f}fF"
            found.append((f"{flop.data}-{flop.output} at {slew * 1e9:g} ns, {load * 1e12:g} pF", "transparent",
                          (slew, load), partial(measure.data_points, corner, flop, netlist, slew, load, (0, 1),
                                                name=name)))
    for slew in grid.slews:
        found.append((f"walk at {slew * 1e9:g} ns", "walk", slew,
                      partial(pins.walk, corner, flop, netlist, slew, name=f"walk_{slew * 1e12:.0f}ps")))
    return found


def driver_tasks(corner, cell_driven, netlist, grid):
    found = []
    for slew, load in itertools.product(grid.slews, grid.loads):
        name = f"driver_{slew * 1e12:.0f}ps_{load * 1e15:.0f}fF"
        found.append((f"{cell_driven.input} to {liberty.listed(cell_driven.output_pins)} at {slew * 1e9:g} ns, "
                      f"{load * 1e12:g} pF", "driver", (slew, load),
                      partial(driver.run, corner, cell_driven, netlist, slew, load, name=name)))
    return found


def spread(values, unit, scale):
    low, high = min(values), max(values)
    return f"{low * scale:.1f} {unit}" if f"{low * scale:.1f}" == f"{high * scale:.1f}" else \
        f"{low * scale:.1f} to {high * scale:.1f} {unit}"


def shown(label, kind, value):
    if kind == "constraint":
        return f"{label}: {value * 1e12:.1f} ps"
    if kind == "constraints":
        return f"{label}: {spread(value.values(), 'ps', 1e12)}"
    if kind in ("delay", "transparent"):
        return f"{label}: " + ", ".join(f"{EDGES[edge]} {point.delay * 1e12:.1f} ps" for edge, point in value.items())
    if kind == "delays":
        return f"{label}: " + ", ".join(
            f"{EDGES[edge]} {spread([point.delay for (_, moved), point in value.items() if moved == edge], 'ps', 1e12)}"
            for edge in (1, 0))
    if kind == "driver":
        return f"{label}: " + ", ".join(f"{pin} {EDGES[edge]} {point.delay * 1e12:.1f} ps"
                                        for (pin, edge), point in value.points.items())
    if kind == "through":
        return f"{label}: " + ", ".join(f"{pin} {EDGES[edge]} {farads * 1e15:.3f} fF"
                                        for (pin, edge), farads in value.items())
    return f"{label}: {len(value.leakage)} states"


def greater(table, key, value):
    table[key] = max(table.get(key, value), value)


def store(result, kind, key, value, grid):
    """Put a task's figures into the cell's, taking the greatest where a figure was met more than once."""
    if kind == "constraint":
        result.constraint[key] = value
    elif kind == "constraints":
        for pin, limit in value.items():
            result.constraint[pin, *key] = limit
    elif kind == "delay":
        for edge, point in value.items():
            result.delay[edge, *key] = point
    elif kind == "transparent":
        for edge, point in value.items():
            result.transparent[edge, *key] = point
    elif kind == "delays":
        for (output, edge), point in value.items():
            result.delay[output, edge, *key] = point
    elif kind == "driver":
        for (output, edge), point in value.points.items():
            result.delay[output, edge, *key] = point
        if key[0] == grid.capacitance_slew:
            for pin_edge, farads in value.capacitance.items():
                greater(result.capacitance, pin_edge, farads)
            for state, watts in value.leakage.items():
                greater(result.leakage, state, pins.greatest(watts, f"leakage in {state}"))
    elif kind == "through":
        result.capacitance.update(value)
    else:
        for (pin, when, edge), energies in value.energy.items():
            result.energy[pin, when, edge, key] = pins.greatest(energies, f"energy of {pin}")
        if key == grid.capacitance_slew:
            for (pin, edge), farads in value.capacitance.items():
                result.capacitance[pin, edge] = pins.greatest(farads, f"capacitance of {pin}")
            for state, watts in value.leakage.items():
                result.leakage[state] = pins.greatest(watts, f"leakage in {state}")


def characterise(corner_names, cell_names, out, work, jobs, grids=None, say=print):
    """Write out/belas_CORNER.lib for each corner; return their paths."""
    for name in corner_names:
        spice.corner(name)
    cells = []
    for name in cell_names:
        known = lookup(name)
        netlist = spice.netlist(name) if known.kind not in ("tap", "endcap") or known.through else None
        check(known, cell.load(cell.path_of(name), name))
        if known.kind == "latch":
            known = with_nodes(known)
        cells.append((known, netlist, area(name)))
    return characterise_cells(corner_names, cells, out, work, jobs, grids, say)


def characterise_cells(corner_names, cells, out, work, jobs, grids=None, say=print):
    """The same for (cell, netlist, area in um2) of each cell; grids is {kind: grid} or one grid for all."""
    grids = grids or GRIDS
    corners = [spice.corner(name) for name in corner_names]
    flops = [flop for flop, _, _ in cells]
    netlists = {flop.name: netlist and Path(netlist) for flop, netlist, _ in cells}
    results = {(corner.name, flop.name): Characterised(flop, size, netlists[flop.name])
               for corner in corners for flop, _, size in cells}
    say(f"char: {', '.join(flop.name for flop in flops)} at {', '.join(corner_names)} on {jobs} workers")

    # submit the searches first, since each is a chain of runs
    pool, pending, started = Pool(jobs, work), {}, time.monotonic()
    work_list = [(corner, flop, *task) for corner, flop in itertools.product(corners, flops)
                 for task in tasks(corner, flop, netlists[flop.name], liberty.grid_of(grids, flop))]
    for corner, flop, label, kind, key, job in sorted(work_list, key=lambda entry: ORDER.index(entry[3])):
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
                store(results[corner.name, flop.name], kind, key, future.result(), liberty.grid_of(grids, flop))
                say(f"  {time.monotonic() - started:6.1f} s  {corner.name}  {flop.name}  "
                    f"{shown(label, kind, future.result())}")
    except BaseException:
        pool.close(cancel=True)
        raise
    pool.close()

    written = []
    for corner in corners:
        path = Path(out) / f"belas_{corner.name}.lib"
        liberty.write(path, corner, [results[corner.name, flop.name] for flop in flops], grids)
        written.append(path)
        say(f"char: wrote {path}")
    say(f"char: done in {time.monotonic() - started:.1f} s")
    return written
