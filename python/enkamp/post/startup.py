"""Figure of the startup bench: settling of the output-stage current after enable.

The time is counted from the 50 % crossing of the bench's enable source.
"""

import numpy as np

from enkamp.post.common import emit, main, run_dir, single
from enkamp.waveform import first_rise, settling_time
from enkamp.wrdata import column, read_table

TOLERANCE = 0.10


def measure():
    path = run_dir() / "startup.data"
    table = read_table(path)
    t = column(table, "time", path)
    enable = column(table, "v(en_src)", path)
    edge = first_rise(t, enable, 0.5 * np.max(enable))
    nominal = single(table, "inom", path)

    emit("settle_us", 1e6 * settling_time(t, column(table, "iout", path), nominal, edge, TOLERANCE))


if __name__ == "__main__":
    main(measure)
