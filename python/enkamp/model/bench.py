"""The model bench: block runs, the fit, the behavioural model's sweeps and the whole amplifier.

signoff runs this once a corner with the corner's header and cells. It prints the figures as
'name = value' lines and exits non-zero when a simulation, the fit or a bracket fails.
"""

import csv
import os
from pathlib import Path

import numpy as np

from enkamp import MeasurementError
from enkamp.model import behaviour
from enkamp.model.fit import fit_model
from enkamp.model.runs import run_blocks, run_chain
from enkamp.post.common import emit, main, run_dir, write_figures, write_rows
from enkamp.spectrum import write_spectrum
from enkamp.waveform import compression_db, interpolate_at

TARGET_DBM = 14.0
# available input power per level: small signal, 1.5 dB steps through the AM-PM knee and the 14 dBm
# drive of every corner (-17 dBm at ff_cold to -10.6 dBm at ss_hot), then into saturation for the
# limit
BLOCK_LEVELS_DBM = (-30.0, -27.0, -24.0, -21.0, -19.5, -18.0, -16.5, -15.0, -13.5, -12.0, -9.5,
                    -7.0, -3.5, 0.0)
SMALL_SIGNAL_DBM = -30.0
# the whole amplifier runs at small signal and at three levels about the model's 14 dBm drive
CHAIN_STEP_DB = 1.5
CHAIN_EXTRA_LEVELS = 2
MODEL_LEVELS_DBM = tuple(np.round(np.arange(-30.0, 5.01, 0.5), 2))
OSDI = "build/model/enkamp_model.osdi"

# make model-bursts sets MODEL_BURSTS, which adds long bursts at three levels of the knee
BURST_CYCLES = 200
BURST_LEVELS_DBM = (-18.0, -16.5, -15.0)


def block_data(rows):
    """Per level: the matched port's input amplitude, the output-stage gate and load amplitudes
    (V), and the phase from the port to the load (rad)."""
    source = np.array([row["source"] for row in rows])
    gate = np.array([row["gate"] for row in rows])
    load = np.array([row["load"] for row in rows])
    a_in = np.abs(source) / 2
    phase = np.unwrap(np.angle(load / (source / 2)))
    return a_in, np.abs(gate), np.abs(load), phase


def compression_error(model_db, transistors_db):
    """The model's error in gain compression, as a size: either sign of error fails the row."""
    return abs(model_db - transistors_db)


def amam_rows(pav_dbm, pout_dbm, phase_deg):
    gain = np.asarray(pout_dbm) - np.asarray(pav_dbm)
    return [(p, o, g, f) for p, o, g, f in zip(pav_dbm, pout_dbm, gain, phase_deg)]


def write_amam(path, tables):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["kind", "pin_dbm", "pout_dbm", "gain_db", "phase_deg"])
        for kind, rows in tables.items():
            # each kind's phase is taken from its own small-signal level
            if rows[0][3] != 0:
                raise MeasurementError(f"model_amam.csv: the {kind} phase does not start at 0")
            for row in rows:
                writer.writerow([kind] + [f"{value:.6g}" for value in row])


def burst_changes(short_rows, long_rows):
    """Gain (dB) and phase (deg) of the long bursts less the short ones', per long level.

    Each run's phase is taken from its own small-signal level, the first of the long run.
    Returns rows (pin_dbm, gain change, phase change) and the largest change of each, with its
    sign.
    """
    short = {row["pav_dbm"]: row for row in short_rows}
    if long_rows[0]["pav_dbm"] not in short:
        raise MeasurementError(f"bursts: no short burst at {long_rows[0]['pav_dbm']} dBm")

    def gain_phase(row, reference):
        ratio = row["load"] / row["source"]
        return (20 * np.log10(abs(ratio)),
                np.degrees(np.angle(ratio / (reference["load"] / reference["source"]))))

    changes = []
    for row in long_rows[1:]:
        level = row["pav_dbm"]
        if level not in short:
            raise MeasurementError(f"bursts: no short burst at {level} dBm")
        gain_long, phase_long = gain_phase(row, long_rows[0])
        gain_short, phase_short = gain_phase(short[level], short[long_rows[0]["pav_dbm"]])
        changes.append((level, gain_long - gain_short, phase_long - phase_short))
    if not changes:
        raise MeasurementError("bursts: no long burst above small signal")
    changes = np.array(changes)
    worst = {name: float(changes[np.argmax(np.abs(changes[:, column])), column])
             for name, column in (("burst_gain_change_db", 1), ("burst_phase_change_deg", 2))}
    return changes, worst


def chain_about(folder, root, drive14, run=run_chain):
    """The whole amplifier at small signal and at the model's 14 dBm drive and a step either side.

    A whole amplifier that compresses harder than the model stops short of 14 dBm there, so a level
    one step higher is run on its own, up to CHAIN_EXTRA_LEVELS of them; the compression at 14 dBm
    still fails when even the last one falls short.
    """
    for stale in Path(folder).glob("chain*.data"):
        stale.unlink()
    levels = [SMALL_SIGNAL_DBM, drive14 - CHAIN_STEP_DB, drive14, drive14 + CHAIN_STEP_DB]
    chain = run(folder, root, levels, "chain")
    for extra in range(1, CHAIN_EXTRA_LEVELS + 1):
        if max(row["pout_dbm"] for row in chain) >= TARGET_DBM:
            break
        levels.append(levels[-1] + CHAIN_STEP_DB)
        chain += run(folder, root, levels[-1:], f"chain_more{extra}")
    return levels, chain


def fitted_model(folder, root):
    """The corner's block runs and the model fitted to them: parameters, rows, rms errors."""
    blocks = run_blocks(folder, root, BLOCK_LEVELS_DBM)
    a_in, _, a_load, phase = block_data(blocks)
    params, amam_rms, ampm_rms = fit_model(a_in, a_load, phase - phase[0], phase[0])
    return params, blocks, amam_rms, ampm_rms


def compiled_model(root):
    osdi = root / OSDI
    if not osdi.is_file():
        raise MeasurementError(f"{OSDI}: not built (make model-osdi)")
    return osdi


def measure():
    folder = run_dir()
    root = Path.cwd()
    osdi = compiled_model(root)
    figures = {}

    # block run and fit
    params, blocks, amam_rms, ampm_rms = fitted_model(folder, root)
    a_in, a_gate, a_load, phase = block_data(blocks)
    figures["fit_amam_rms_db"] = amam_rms
    figures["fit_ampm_rms_deg"] = ampm_rms
    block_pout = 10 * np.log10(a_load ** 2 / 200 / 1e-3)
    block_gain = block_pout - np.array(BLOCK_LEVELS_DBM)
    figures["blocks_compression_db"] = compression_db(block_pout, block_gain, TARGET_DBM)

    # The driver's gate swing first rises as the output gates retune its tank and then sags,
    # which the limiter can't follow (see the design notes), so the model is fitted from port
    # to load. The output stage alone against its gate swing shows where the limit sits.
    stage, stage_rms, _ = fit_model(a_gate, a_load, np.zeros(len(a_gate)))
    figures["output_stage_vsat_v"] = stage.vsat
    figures["output_stage_fit_rms_db"] = stage_rms
    for name, swing in (("driver", a_gate / a_in), ("output_stage", a_load / a_gate)):
        gain = 20 * np.log10(swing)
        figures[f"{name}_compression_db"] = float(
            gain[0] - interpolate_at(block_pout, gain, TARGET_DBM))

    # the model's own sweep
    sweep = behaviour.run_sweep(params, folder / "model_sweep", MODEL_LEVELS_DBM, osdi)
    model_pin, model_pout = sweep[:, 0], sweep[:, 1]
    model_gain = model_pout - model_pin
    figures["compression_model_db"] = compression_db(model_pout, model_gain, TARGET_DBM)
    figures["p1db_dbm"] = behaviour.p1db(sweep)
    gain14, phase14 = behaviour.at_output(sweep, TARGET_DBM)
    figures["ampm_deg"] = phase14
    drive14 = interpolate_at(model_pout, model_pin, TARGET_DBM)

    # the whole amplifier at small signal and about the model's 14 dBm drive
    levels, chain = chain_about(folder, root, drive14)
    chain_pout = np.array([row["pout_dbm"] for row in chain])
    chain_gain = np.array([row["gain_db"] for row in chain])
    figures["compression_chain_db"] = compression_db(chain_pout, chain_gain, TARGET_DBM)
    figures["compression_error_db"] = compression_error(figures["compression_model_db"],
                                                       figures["compression_chain_db"])
    chain_phase = np.degrees(np.unwrap([np.angle(row["load"] / row["source"]) for row in chain]))
    chain_phase -= chain_phase[0]
    figures["ampm_chain_deg"] = interpolate_at(chain_pout, chain_phase, TARGET_DBM)

    if os.environ.get("MODEL_BURSTS"):
        long_rows = run_blocks(folder, root, (SMALL_SIGNAL_DBM,) + BURST_LEVELS_DBM,
                               cycles=BURST_CYCLES, name="bursts")
        changes, worst = burst_changes(blocks, long_rows)
        figures.update(worst)
        write_rows(folder / "model_bursts.csv", ["pin_dbm", "gain_change_db", "phase_change_deg"],
                   changes)

    # two tones at 6 dB output back-off from the model's P1dB
    spectrum, twotone = behaviour.im3_at_backoff(params, folder / "model_twotone", osdi)
    figures["im3_dbc"] = twotone["im3_dbc"]
    figures["twotone_pout_dbm"] = twotone["pout_dbm_total"]

    # records for the datasheet
    block_phase = np.degrees(phase - phase[0])
    write_amam(folder / "model_amam.csv", {
        "blocks": amam_rows(BLOCK_LEVELS_DBM, block_pout, block_phase),
        "chain": amam_rows(levels, chain_pout, chain_phase),
        "model": amam_rows(model_pin, model_pout, sweep[:, 3] - sweep[0, 3]),
    })
    write_spectrum(folder / "model_twotone.csv", spectrum)
    write_figures(folder / "figures.txt", figures)
    for name in ("g", "vsat", "p", "a", "b", "ampm", "a2_knee", "rise", "sharpness", "fold",
                 "phi0"):
        emit(f"model_{name}", getattr(params, name))
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main(measure)
