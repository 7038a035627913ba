"""Figure of the startup bench: settling of the output-stage current after enable.

The time is counted from the 50 % crossing of the bench's enable source.
"""

import numpy as np

from enkamp.post.common import emit, main, run_dir
from enkamp.waveform import first_rise, settling_time
from enkamp.wrdata import column, read_params, read_table


def measure():
    folder = run_dir()
    path = folder / "startup.data"
    table = read_table(path)
    nominal = read_params(folder / "startup.param")["iout_nominal"]
    time = column(table, "time", path)
    enable = np.real(column(table, "v(en_src)", path))
    edge = first_rise(time, enable, 0.5 * np.max(enable))
    emit("settle_us", 1e6 * settling_time(time, np.real(column(table, "iout", path)), nominal, edge))


if __name__ == "__main__":
    main(measure)
