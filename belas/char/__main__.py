"""Characteriser command line"""

import argparse
import os
import sys
from pathlib import Path

from belas import ROOT
from belas.cell import CellError
from belas.char.cells import TIMED
from belas.char.deck import CharError
from belas.char.engine import characterise
from belas.kit import KitError
from belas.spice import SimError
from belas.template import TemplateError

COMMITTED = ("lib", "cells")


def processors():
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m belas.char",
                                     description="Characterise cells into build/lib/belas_CORNER.lib.")
    parser.add_argument("--corner", action="append", required=True, help="a corner of the locked limits files")
    parser.add_argument("--cell", action="append", help=f"default: {', '.join(TIMED)}")
    parser.add_argument("--out", default="build/lib", type=Path)
    parser.add_argument("--work", default="build/char", type=Path)
    parser.add_argument("--jobs", type=int, default=processors(), help="default: the processors this process may use")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        if options.jobs < 1:
            raise CharError(f"--jobs {options.jobs} is no number of workers")
        out = options.out.resolve()
        for folder in COMMITTED:
            if out.is_relative_to(ROOT / folder):
                raise CharError(f"{options.out} lies under {folder}/, which make views fills; write under build/")
        characterise(list(dict.fromkeys(options.corner)), list(dict.fromkeys(options.cell or TIMED)),
                     options.out, options.work, options.jobs)
    except (CharError, SimError, CellError, TemplateError, KitError) as error:
        print(f"char: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
