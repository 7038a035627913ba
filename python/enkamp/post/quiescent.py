"""Figures of the quiescent bench: idle supply power and output-stage current."""

import numpy as np

from enkamp.post.common import emit, main, run_dir, single
from enkamp.waveform import window_mean
from enkamp.wrdata import column, read_table

WINDOW = 2e-6


def measure():
    path = run_dir() / "quiescent.data"
    table = read_table(path)
    t = column(table, "time", path)
    stop = t[-1]
    start = stop - WINDOW

    supply = np.real(column(table, "vsupply", path) * column(table, "isupply", path))
    current = window_mean(t, column(table, "iout", path), start, stop)
    nominal = single(table, "inom", path)

    emit("power_mw", 1e3 * window_mean(t, supply, start, stop))
    emit("iout_ma", 1e3 * current)
    emit("iout_error_pct", 100 * (current / nominal - 1))


if __name__ == "__main__":
    main(measure)
