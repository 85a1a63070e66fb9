# This is a deliberate test bug, planted by signoff's faults check in a copy of the project.
# It copies the cell_rise values of belas_tgff_1 from the committed tt_1p20V_27C Liberty into its
# ss_1p08V_125C Liberty, as a characteriser run at the wrong corner would. The arcs check must fail.
# The values are read from the copy at the time of the run, so the fault survives every
# re-characterisation. A table that is not found stops the script with an error.

import re
import sys
from pathlib import Path

CELL, PIN, TABLE = "belas_tgff_1", "Q", "cell_rise"
SOURCE, TARGET = Path("lib/belas_tt_1p20V_27C.lib"), Path("lib/belas_ss_1p08V_125C.lib")


def values(text, path):
    """Span and text of the values of the table in the cell's output pin."""
    cell = text.find(f"cell ({CELL})")
    pin = text.find(f"pin ({PIN})", cell)
    table = text.find(f"{TABLE} (", pin)
    match = re.compile(r"values \((.*?)\);", re.DOTALL).search(text, table) if min(cell, pin, table) >= 0 else None
    if match is None:
        sys.exit(f"lib_125_from_27: no {TABLE} table of {CELL}/{PIN} in {path}")
    return match.span(1), match.group(1)


# copy the typical table over the slow one
typical = SOURCE.read_text()
slow = TARGET.read_text()
_, planted = values(typical, SOURCE)
(start, end), replaced = values(slow, TARGET)
if planted == replaced:
    sys.exit(f"lib_125_from_27: the {TABLE} tables of {SOURCE} and {TARGET} are equal already")
TARGET.write_text(slow[:start] + planted + slow[end:])
print(f"lib_125_from_27: {TABLE} of {CELL}/{PIN} in {TARGET} now holds the values of {SOURCE}")
