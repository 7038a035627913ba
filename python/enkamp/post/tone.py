"""Transducer gain of the tone bench, after a check of the bias the transient started from."""

import numpy as np

from enkamp import MeasurementError
from enkamp.post.common import check_idle, emit, main, run_dir
from enkamp.waveform import fundamental_power, transducer_gain_db
from enkamp.wrdata import column, read_params, read_table

CYCLES = 20


def measure_folder(folder):
    params = read_params(folder / "tone.param")
    for name in ("f0", "pav_dbm", "iout_nominal"):
        if name not in params:
            raise MeasurementError(f"{folder / 'tone.param'}: no {name}")
    path = folder / "tone.data"
    table = read_table(path)

    # the first point of the transient is its operating point
    start = float(np.real(column(table, "iout", path))[0])
    check_idle("tone run at its start", start, params["iout_nominal"])

    time = np.real(column(table, "time", path))
    pout = fundamental_power(time, np.real(column(table, "vout", path)), params["f0"], cycles=CYCLES)
    return {"start_iout_ma": 1e3 * start, "gain_db": transducer_gain_db(pout, params["pav_dbm"])}


def measure():
    for name, value in measure_folder(run_dir()).items():
        emit(name, value)


if __name__ == "__main__":
    main(measure)
