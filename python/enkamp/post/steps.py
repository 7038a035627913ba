"""Figures of the steps bench: a lower output-power step against the top one at one drive."""

from enkamp import MeasurementError
from enkamp.post.common import emit, main, run_dir
from enkamp.post.power import CYCLES, read_level, sweep_figures
from enkamp.wrdata import read_params

PARAMS = ("f0", "cycles", "cycles_small", "iout_nominal", "iout_nominal_top", "step_nominal_db",
          "done")
LEVELS = ("small", "same", "across")
TOP_TARGET_DBM = 14.0

# The lower step runs at the drive the top step found for 14 dBm, which lands within a few
# tenths of it; further off, the small-signal estimate failed and the step means nothing.
TOP_TOLERANCE_DB = 1.0
SAME_DRIVE_DB = 0.01


def step_figures(top, levels, step_nominal_db):
    """The step and the lower step's figures at its nominal output.

    top is the top step's level at its 14 dBm drive. levels are the lower step's small-signal
    level, its level at the top step's drive and one across its nominal output, in any order.
    step_db is the lower step's output less the top step's at the same drive.
    """
    if abs(top["pout_dbm"] - TOP_TARGET_DBM) > TOP_TOLERANCE_DB:
        raise MeasurementError(f"the top step gave {top['pout_dbm']:.2f} dBm at its drive, more "
                               f"than {TOP_TOLERANCE_DB} dB from {TOP_TARGET_DBM} dBm")
    same = [level for level in levels if abs(level["pav_dbm"] - top["pav_dbm"]) < SAME_DRIVE_DB]
    if len(same) != 1:
        raise MeasurementError(f"{len(same)} levels of the lower step at the top step's drive "
                               f"of {top['pav_dbm']:.2f} dBm available, one expected")
    step_db = same[0]["pout_dbm"] - top["pout_dbm"]
    figures = sweep_figures(levels, target_dbm=TOP_TARGET_DBM + step_nominal_db, continuous=True)
    return {
        "pout_top_dbm": top["pout_dbm"],
        "pav_top_dbm": top["pav_dbm"],
        "pout_dbm": same[0]["pout_dbm"],
        "step_db": step_db,
        "step_nominal_db": step_nominal_db,
        "step_error_db": step_db - step_nominal_db,
        "gain_small_db": figures["gain_small_db"],
        "compression_db": figures["compression_db"],
        "pae_pct": figures["pae_pct"],
        "idc_ma": figures["idc_ma_14"],
        "isup_drift_ma": figures["isup_drift_ma"],
        "h2_dbc": figures["h2_dbc"],
        "h3_dbc": figures["h3_dbc"],
    }


def measure_folder(folder):
    params = read_params(folder / "steps.param")
    missing = [name for name in PARAMS if name not in params]
    if missing:
        raise MeasurementError(f"{folder / 'steps.param'}: no {', '.join(missing)}, so the deck "
                               f"did not finish")
    f0 = params["f0"]
    top = read_level(folder / "steps_top.data", f0, CYCLES, params["iout_nominal_top"],
                     continuous=True)
    levels = [read_level(folder / f"steps_{name}.data", f0, CYCLES, params["iout_nominal"],
                         continuous=True) for name in LEVELS]
    return step_figures(top, levels, params["step_nominal_db"])


def measure():
    for name, value in measure_folder(run_dir()).items():
        emit(name, value)


if __name__ == "__main__":
    main(measure)
