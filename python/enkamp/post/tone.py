"""Figure of the tone bench: transducer gain of the whole amplifier."""

import numpy as np

from enkamp.post.common import check_op, emit, main, run_dir
from enkamp.post.power import PINS
from enkamp.waveform import Level, dbm
from enkamp.wrdata import column, read_table

F0 = 2.44e9
CYCLES = 20


def measure():
    folder = run_dir()
    check_op(folder / "tone_op.data", "op")

    path = folder / "tone.data"
    table = read_table(path)
    waves = {key: np.real(column(table, name, path)) for key, name in PINS.items()}
    waves["time"] = column(table, "time", path)
    level = Level(waves, F0, CYCLES)

    emit("pin_avail_dbm", float(dbm(level.available)))
    emit("pout_dbm", level.pout_dbm)
    emit("gain_db", level.gain_db)


if __name__ == "__main__":
    main(measure)
