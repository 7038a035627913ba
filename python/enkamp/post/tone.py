"""Transducer gain of the tone bench."""

from enkamp.post.common import emit, main, run_dir
from enkamp.waveform import fundamental_power, transducer_gain_db
from enkamp.wrdata import column, read_params, read_table


def measure():
    folder = run_dir()
    params = read_params(folder / "tone.param")
    path = folder / "tone.data"
    table = read_table(path)
    pout = fundamental_power(column(table, "time", path), column(table, "vout", path), params["f0"],
                             cycles=20)
    emit("gain_db", transducer_gain_db(pout, params["pav_dbm"]))


if __name__ == "__main__":
    main(measure)
