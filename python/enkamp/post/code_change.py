"""Figures of the code_change bench: output settling, peak stress and spectrum across a code change."""

import sys
from pathlib import Path

import numpy as np

from enkamp import MeasurementError
from enkamp.post.common import check_idle, emit, main, run_dir, write_generated_table
from enkamp.waveform import last_cycles, settling_time
from enkamp.wrdata import column, read_params, read_table

PARAMS = ("f0", "t_down", "t_up", "iout_nominal", "amp", "done")
LOAD_OHM = 100.0

# the output counts as settled once every later cycle is within this of its final level
SETTLE_DB = 0.1
FINAL_CYCLES = 50
SPECTRUM_CYCLES = 256
SPUR_BAND_HZ = (0.1e9, 10e9)
HARMONIC_GUARD_BINS = 2

LOWER_GATES = ("gp", "gp1", "gp2", "gp3")


def before(t, wave, end):
    """The part of a record up to end."""
    keep = t <= end * (1 + 1e-12)
    return t[keep], wave[keep]


def cycle_power(t, vout, f0):
    """Centre time and output power in watts of each whole cycle, from its fundamental."""
    cycles = int(np.floor((t[-1] - t[0]) * f0 * (1 + 1e-9)))
    if cycles < 1:
        raise MeasurementError("the run is shorter than one cycle")
    grid, samples = last_cycles(t, vout, f0, cycles)
    rotation = np.exp(-2j * np.pi * f0 * grid).reshape(cycles, -1)
    amplitude = 2 * np.abs(np.mean(samples.reshape(cycles, -1) * rotation, axis=1))
    centres = grid.reshape(cycles, -1)[:, 0] + 0.5 / f0
    return centres, amplitude ** 2 / (2 * LOAD_OHM)


def dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.asarray(watts) / 1e-3)


def settled_level(centres, power, end, f0):
    """Mean power over the FINAL_CYCLES cycles before end; fails when they are not settled."""
    window = (centres < end) & (centres > end - FINAL_CYCLES / f0)
    if np.count_nonzero(window) < FINAL_CYCLES - 1:
        raise MeasurementError(f"fewer than {FINAL_CYCLES} cycles before {end * 1e9:.2f} ns")
    spread = float(np.ptp(dbm(power[window])))
    if spread > SETTLE_DB:
        raise MeasurementError(f"the output still moves {spread:.3f} dB over the {FINAL_CYCLES} "
                               f"cycles before {end * 1e9:.2f} ns, more than {SETTLE_DB} dB")
    return float(np.mean(power[window]))


def settling(centres, power, event, end, level):
    """Time from event until every cycle up to end stays within SETTLE_DB of level."""
    within = centres < end
    return settling_time(centres[within], power[within], level, event,
                         tolerance=10 ** (SETTLE_DB / 10) - 1)


def largest_spur(t, vout, f0, end):
    """Largest component off the harmonics of f0, in dBc, over the SPECTRUM_CYCLES before end."""
    grid, samples = last_cycles(*before(t, vout, end), f0, SPECTRUM_CYCLES)
    spectrum = np.abs(np.fft.rfft(samples)) / len(samples)
    frequency = np.fft.rfftfreq(len(samples), grid[1] - grid[0])
    carrier = spectrum[SPECTRUM_CYCLES]
    bins = np.arange(len(spectrum))
    offset = np.abs((bins + SPECTRUM_CYCLES // 2) % SPECTRUM_CYCLES - SPECTRUM_CYCLES // 2)
    off_harmonic = ((offset > HARMONIC_GUARD_BINS) & (frequency >= SPUR_BAND_HZ[0])
                    & (frequency <= SPUR_BAND_HZ[1]))
    index = np.flatnonzero(off_harmonic)[np.argmax(spectrum[off_harmonic])]
    return 20 * np.log10(spectrum[index] / carrier), float(frequency[index]), frequency, spectrum


def peak_stress(table, path):
    """Largest gate-to-drain of the lower devices and of the cascodes, and cascode drain-to-source."""
    def wave(name):
        return np.real(column(table, f"v(xdut.xcore.{name})", path))

    lower = max(float(np.max(np.abs(wave(f"xout.m{side}") - wave(gate.replace("gp", f"g{side}")))))
                for side in "pn" for gate in LOWER_GATES)
    cascode_gd = max(float(np.max(np.abs(wave(f"d{side}") - wave("xout.cg")))) for side in "pn")
    cascode_ds = max(float(np.max(np.abs(wave(f"d{side}") - wave(f"xout.m{side}"))))
                     for side in "pn")
    return lower, cascode_gd, cascode_ds


def analyse(folder):
    """The figures, and the traces that the datasheet's plot shows."""
    folder = Path(folder)
    params = read_params(folder / "code_change.param")
    missing = [name for name in PARAMS if name not in params]
    if missing:
        raise MeasurementError(f"{folder / 'code_change.param'}: no {', '.join(missing)}, so the "
                               f"deck did not finish")
    f0, t_down, t_up = params["f0"], params["t_down"], params["t_up"]
    path = folder / "code_change.data"
    table = read_table(path)
    t = np.real(column(table, "time", path))
    check_idle("the code change run", float(np.real(column(table, "iout", path))[0]),
               params["iout_nominal"])
    if not 0 < t_down < t_up < t[-1]:
        raise MeasurementError(f"the pins move at {t_down * 1e9:.2f} and {t_up * 1e9:.2f} ns, not "
                               f"in order within the run's {t[-1] * 1e9:.2f} ns")
    vout = np.real(column(table, "v(rfout_p)", path) - column(table, "v(rfout_n)", path))

    centres, power = cycle_power(t, vout, f0)
    top = settled_level(centres, power, t_down, f0)
    low = settled_level(centres, power, t_up, f0)
    final = settled_level(centres, power, t[-1], f0)
    lower, cascode_gd, cascode_ds = peak_stress(table, path)
    spur_low, spur_low_hz, frequency, spectrum_low = largest_spur(t, vout, f0, t_up)
    spur_top, spur_top_hz, _, spectrum_top = largest_spur(t, vout, f0, t[-1])
    figures = {
        "pout_top_dbm": float(dbm(top)),
        "pout_code0_dbm": float(dbm(low)),
        "pout_final_dbm": float(dbm(final)),
        "step_db": float(dbm(low) - dbm(top)),
        "settle_down_ns": settling(centres, power, t_down, t_up, low) * 1e9,
        "settle_up_ns": settling(centres, power, t_up, t[-1] + 1 / f0, final) * 1e9,
        "lower_vgd_max_v": lower,
        "cascode_vgd_max_v": cascode_gd,
        "cascode_vds_max_v": cascode_ds,
        "spur_code0_dbc": spur_low,
        "spur_code0_ghz": spur_low_hz / 1e9,
        "spur_top_dbc": spur_top,
        "spur_top_ghz": spur_top_hz / 1e9,
    }
    traces = {"time": centres, "pout_dbm": dbm(power), "frequency": frequency,
              "spectrum_code0": spectrum_low, "spectrum_top": spectrum_top,
              "t_down": t_down, "t_up": t_up}
    return figures, traces


def measure_folder(folder):
    return analyse(folder)[0]


def measure():
    for name, value in measure_folder(run_dir()).items():
        emit(name, value)


UNITS = {"dbm": "dBm", "db": "dB", "ns": "ns", "v": "V", "dbc": "dBc", "ghz": "GHz"}


def write_table(csv_path, plot_path, corner, out):
    """The figures of one run under a signoff sim output folder as CSV, and its plot."""
    from enkamp.datasheet.plots import code_change_plot

    runs = [path for path in (Path(out) / "spec" / "code_change").glob("*") if path.is_dir()]
    if len(runs) != 1:
        raise MeasurementError(f"{out}: {len(runs)} code_change runs, one expected")
    figures, traces = analyse(runs[0])
    rows = [{"corner": corner, "figure": name, "value": value,
             "unit": UNITS[name.rsplit("_", 1)[1]]} for name, value in figures.items()]
    write_generated_table(csv_path, f"python -m enkamp.post.code_change (make code-change) from "
                          f"the code_change bench at {corner}, extracted core",
                          ("corner", "figure", "value", "unit"), rows)
    code_change_plot(plot_path, traces, f"make code-change, bench code_change at {corner}, "
                     f"extracted core")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--table"] and len(sys.argv) == 6:
        main(lambda: write_table(*sys.argv[2:6]))
    elif len(sys.argv) == 1:
        main(measure)
    else:
        print("usage: python -m enkamp.post.code_change [--table CSV PNG CORNER RUN]",
              file=sys.stderr)
        sys.exit(2)
