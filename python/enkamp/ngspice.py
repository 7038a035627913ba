"""Batch ngspice runs for the project's own scripts, failing on any sign of a void run."""

import re
import subprocess
from pathlib import Path

from enkamp import MeasurementError

# lines of an ngspice log that void its results; ngspice only warns about an unknown model
# parameter and runs on its default
VOID = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|\berror:|interrupted due to error|"
                  r"simulation\(s\) aborted|timestep too small|no such command|"
                  r"unable to open input file|^undefined parameter|"
                  r"too (few|many) parameters for subcircuit|unrecognized parameter", re.IGNORECASE)


def run_batch(folder, name, text, outputs=(), timeout_s=1800):
    """Write deck NAME.sp into folder, run it there, keep NAME.log, and check every output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT, timeout=timeout_s)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{deck}: ngspice ran past {timeout_s} s") from None

    failures = [line.strip() for line in log.read_text(errors="replace").splitlines()
                if VOID.search(line)]
    if done.returncode != 0 or failures:
        first = failures[0] if failures else "no error message"
        raise MeasurementError(f"{deck}: ngspice exited with {done.returncode}, {first} "
                               f"(see {log})")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise MeasurementError(f"{deck}: ngspice wrote no {', '.join(missing)} (see {log})")
