"""Transducer gain of the tone bench."""

import os
import sys
from pathlib import Path

from enkamp import MeasurementError
from enkamp.wrdata import column, read_table, read_params
from enkamp.waveform import fundamental_power, transducer_gain_db


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    params = read_params(folder / "tone.param")
    table = read_table(folder / "tone.data")
    pout = fundamental_power(column(table, "time"), column(table, "vout"), params["f0"], cycles=20)
    print(f"gain_db = {transducer_gain_db(pout, params['pav_dbm']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"tone: {error}")
