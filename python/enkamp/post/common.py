"""Shared plumbing of the bench post scripts."""

import os
import sys
import traceback
from pathlib import Path

import numpy as np

from enkamp import MeasurementError
from enkamp.wrdata import column, read_table

# A bias point further than this from the nominal means the .op landed in a
# wrong state, so the small-signal runs built on it are void.
OP_TOLERANCE = 0.25


def run_dir():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = Path(value)
    if not path.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {path} is not a folder")
    return path


def emit(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}", flush=True)


def single(table, name, path):
    """A value that the deck wrote as a constant column."""
    values = np.real(column(table, name, path))
    if np.ptp(values) > 1e-9 * max(abs(values[0]), 1e-30):
        raise MeasurementError(f"{path}: {name} is not constant")
    return float(values[0])


def check_idle(what, current, nominal):
    """Fail when the output-stage current a run started from is far from nominal."""
    error = current / nominal - 1
    if not abs(error) <= OP_TOLERANCE:
        raise MeasurementError(
            f"{what} carries {current * 1e3:.3f} mA in the output stage against "
            f"{nominal * 1e3:.3f} mA nominal ({100 * error:+.1f} %), so it did not start from "
            f"the verified bias")


def check_op(path, prefix):
    """Print the output-stage current of the .op and fail when it is far from nominal."""
    table = read_table(path)
    current = single(table, "iout", path)
    emit(f"{prefix}_iout_ma", current * 1e3)
    check_idle("operating point", current, single(table, "inom", path))


def main(measure):
    """Run a measurement, turning any failure into a message and exit code 1."""
    try:
        measure()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    except Exception:
        traceback.print_exc()
        sys.exit(1)
