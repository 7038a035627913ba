"""make datasheet: doc/datasheet.md and its plots from the last signoff run."""

import argparse
import sys

from enkamp import MeasurementError
from enkamp.datasheet import DatasheetError
from enkamp.datasheet.document import DOCUMENT, PLOTS, Datasheet


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m enkamp.datasheet")
    parser.add_argument("--root", default=".", help="the project's folder (default: here)")
    args = parser.parse_args(argv)
    try:
        Datasheet(args.root).write()
    except (DatasheetError, MeasurementError) as error:
        print(f"make datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DOCUMENT} and its plots in {PLOTS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
