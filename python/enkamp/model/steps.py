"""The model at each output step against the whole amplifier's transistors, at tt.

The model is fitted at the top step as the model bench fits it, and its 14 dBm drive is found
there. At that drive and at small signal, each segment code then runs the transistors and the
model with the code's segment fraction.
"""

from dataclasses import replace
from pathlib import Path

import numpy as np

from enkamp import MeasurementError
from enkamp.model import behaviour
from enkamp.model.bench import (MODEL_LEVELS_DBM, SMALL_SIGNAL_DBM, TARGET_DBM, compiled_model,
                                fitted_model)
from enkamp.model.runs import run_chain
from enkamp.post.common import emit, main, run_dir, write_rows
from enkamp.waveform import interpolate_at

CODES = (3, 2, 1, 0)


def worst(errors):
    """The largest error by size, as a size, so either sign of error counts."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("no finite errors to take the worst of")
    return float(np.max(np.abs(errors)))


def step_figures(code, chain, model):
    """Figures of one code from its transistor rows and its model rows (small signal, 14 dBm drive).

    The step is the output's change from the top code's, which the caller adds.
    """
    if len(chain) != 2 or len(model) != 2:
        raise MeasurementError(f"code {code}: two levels expected, small signal and the drive")
    pout, model_pout = chain[1]["pout_dbm"], float(model[1][1])
    gain, model_gain = chain[0]["gain_db"], float(model[0][2])
    return {
        f"code{code}_pout_dbm": pout,
        f"code{code}_model_pout_dbm": model_pout,
        f"code{code}_pout_error_db": model_pout - pout,
        f"code{code}_gain_db": gain,
        f"code{code}_model_gain_db": model_gain,
        f"code{code}_gain_error_db": model_gain - gain,
    }


def add_steps(figures, codes=CODES):
    """Each lower code's step from the top code's output, for the transistors and the model."""
    missing = [code for code in codes if f"code{code}_pout_dbm" not in figures]
    if missing:
        raise MeasurementError(f"no figures of code {', '.join(map(str, missing))}")
    top = figures[f"code{codes[0]}_pout_dbm"]
    model_top = figures[f"code{codes[0]}_model_pout_dbm"]
    for code in codes[1:]:
        figures[f"code{code}_step_db"] = figures[f"code{code}_pout_dbm"] - top
        figures[f"code{code}_model_step_db"] = figures[f"code{code}_model_pout_dbm"] - model_top
    lower = codes[1:]
    figures["pout_error_db"] = worst([figures[f"code{code}_pout_error_db"] for code in lower])
    figures["gain_error_db"] = worst([figures[f"code{code}_gain_error_db"] for code in lower])
    figures["step_error_db"] = worst([figures[f"code{code}_model_step_db"]
                                      - figures[f"code{code}_step_db"] for code in lower])
    return figures


def measure():
    folder = run_dir()
    root = Path.cwd()
    osdi = compiled_model(root)

    # the model at the top step and its 14 dBm drive
    params, _, _, _ = fitted_model(folder, root)
    sweep = behaviour.run_sweep(params, folder / "model_sweep", MODEL_LEVELS_DBM, osdi)
    drive14 = interpolate_at(sweep[:, 1], sweep[:, 0], TARGET_DBM)
    levels = [SMALL_SIGNAL_DBM, drive14]

    figures = {"drive14_dbm": drive14}
    rows = []
    for code in CODES:
        fraction = behaviour.segment_fraction(code)
        chain = run_chain(folder, root, levels, f"code{code}", code_pc=code)
        model = behaviour.run_sweep(replace(params, fraction=fraction),
                                    folder / f"model_code{code}", levels, osdi)
        figures.update(step_figures(code, chain, model))
        rows.append((code, fraction, chain[1]["pout_dbm"], model[1][1], chain[0]["gain_db"],
                     model[0][2]))
    add_steps(figures)

    write_rows(folder / "model_steps.csv", ["code", "fraction", "pout_dbm", "model_pout_dbm",
                                            "gain_db", "model_gain_db"], rows)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main(measure)
