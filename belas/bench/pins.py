"""Data-pin capacitance of a slice in each clock state"""

import argparse
import sys
from pathlib import Path

from belas import ROOT, spice
from belas.bench import cells, common

SimError = spice.SimError

# D falls in one ramp after the clock has settled, and the charge is taken over the rest of the run
RAMP = "33p"
STATES = ("low", "high")

# D must load the same in both clock states, and one Liberty value must describe both
STATE_SPREAD = 0.20
LIBERTY_SPREAD = 0.10


def misses(found, given=None):
    """Reasons why D's capacitance in the two states, and its Liberty value if given, disagree."""
    values = [found.get(state) for state in STATES]
    if any(not isinstance(value, float) or not value > 0 for value in values):
        return [f"no capacitance in both clock states: {found!r}"]
    low, high = values
    reasons = []
    if abs(low - high) > STATE_SPREAD * min(low, high):
        reasons.append(f"D loads {low * 1e15:.3f} fF with CLK low and {high * 1e15:.3f} fF with CLK high, "
                       f"more than {STATE_SPREAD:.0%} apart")
    if given is not None:
        for state, value in zip(STATES, values):
            if abs(given - value) > LIBERTY_SPREAD * value:
                reasons.append(f"Liberty gives {given * 1e15:.3f} fF, more than {LIBERTY_SPREAD:.0%} from "
                               f"{value * 1e15:.3f} fF with CLK {state}")
    return reasons


def deck(benched, corner, netlist, state):
    """Text of a deck that moves D of one slice from vdd to 0 with CLK held at one level."""
    vdd = corner.vdd
    clock = vdd if state == "high" else 0.0
    nets = {"d": "d", "clk": "clk", "clkb": "clkb", "q": "q", "qn": "qn", "tie": "vdd", "vdd": "vdd", "vss": "0"}
    return "\n".join([
        f"* {benched.name} D charge over swing with CLK {state}",
        spice.header(corner),
        f'.include "{netlist}"',
        common.instance("xdut", benched.name, benched.ports, nets),
        f"vvdd vdd 0 {vdd:g}",
        f"vclk clk 0 {clock:g}",
        f"vclkb clkb 0 {vdd - clock:g}",
        f"vd d 0 pwl(0 {vdd:g} 1n {vdd:g} {{1n+{RAMP}}} 0)",
        ".tran 1p 3n",
        ".meas tran charge integ i(vd) from=0.5n to=3n",
        ".end",
        "",
    ])


def capacitance(benched, corner, folder, netlist=None):
    """{state: F} of D, the charge that the source takes as D falls over vdd."""
    netlist = Path(netlist) if netlist else spice.netlist(benched.name)
    if not netlist.is_file():
        raise SimError(f"{netlist} not found")
    common.checked_ports(benched.name, benched.ports, netlist)
    found = {}
    for state in STATES:
        values = spice.run(deck(benched, corner, netlist, state), Path(folder) / state, ["charge"], name="charge")
        # ngspice counts the current into the source's plus node, which a falling D's charge enters
        charge = values["charge"]
        if not charge > 0:
            raise SimError(f"{benched.name}: D gave no charge to its source with CLK {state} ({charge:.3g} C)")
        found[state] = charge / corner.vdd
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m belas.bench.pins", description=__doc__)
    parser.add_argument("--cell", default="belas_tgff_1", help="a storage slice of cell.toml")
    parser.add_argument("--corner", default="tt_1p20V_27C")
    parser.add_argument("--netlist", help="extracted netlist, build/extracted/CELL.spice by default")
    parser.add_argument("--work", default=str(ROOT / "build" / "pins"))
    args = parser.parse_args(argv)
    try:
        benched = cells.load(args.cell)
        if benched.kind not in ("flip-flop", "latch"):
            raise SimError(f"{args.cell}: a {benched.kind} has no single D pin")
        corner = spice.corner(args.corner)
        found = capacitance(benched, corner, Path(args.work) / corner.name / args.cell, args.netlist)
    except (SimError, OSError) as error:
        print(f"pins: FAIL {error}", file=sys.stderr)
        return 1
    for state, value in found.items():
        print(f"d_cap_clk_{state}_ff = {value * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
