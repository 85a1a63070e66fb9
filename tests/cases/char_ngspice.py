"""Stand-in for ngspice in batch mode"""

# CHAR_NGSPICE picks the behaviour: "measures" prints 1e-09 for every .meas of the deck, except
# those named in CHAR_NGSPICE_FAIL, which fail as ngspice reports it, and those given a value in
# CHAR_NGSPICE_SET (name=value,...); "timestep" stops the run as a transient that does not converge
# does; "exit" does the same and exits with status 1.

import os
import re
import sys

deck = open(sys.argv[-1]).read()
mode = os.environ.get("CHAR_NGSPICE", "measures")
if mode in ("timestep", "exit"):
    print("Error: Transient op failed, timestep too small")
    print("doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.")
    sys.exit(1 if mode == "exit" else 0)
failing = os.environ.get("CHAR_NGSPICE_FAIL", "").split(",")
values = dict(pair.split("=") for pair in os.environ.get("CHAR_NGSPICE_SET", "").split(",") if pair)
for line in deck.splitlines():
    match = re.match(r"\.meas tran (\w+) ", line)
    if match and match.group(1) in failing:
        print(f"Error: measure  {match.group(1)}  when(WHEN) : out of interval")
        print(f" {line} failed!")
    elif match:
        print(f"{match.group(1)} = {values.get(match.group(1), '1.000000e-09')}")
