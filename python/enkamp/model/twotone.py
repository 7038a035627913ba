"""The transistor two-tone against the model's, at the model's 6 dB back-off drive.

signoff runs this once a corner with the corner's header and cells. It fits the model from the
block runs as the model bench does, finds the drive that puts the model's two tones 6 dB under its
P1dB, and drives the whole amplifier's transistors with the same tones. It prints the figures as
'name = value' lines and exits non-zero when a simulation fails or the output has not settled.

With --given-drive it fits nothing and drives the transistors alone at the run's pin_dbm_total
(--at pin_dbm_total=DBM), at the bias code that the run sets (--at code_ib1=0 --at code_ib0=1).
"""

import os
import sys
from pathlib import Path

import numpy as np

from enkamp import MeasurementError
from enkamp.model import behaviour
from enkamp.model.bench import compiled_model, fitted_model
from enkamp.model.runs import CHAIN_COLUMNS, CHAIN_SAVES, CHAIN_WAVES, IOUT, compose, simulate
from enkamp.post.common import check_idle, emit, main, run_dir, write_figures, write_rows
from enkamp.spectrum import bin_at, spectrum_of, twotone_figures, write_spectrum
from enkamp.waveform import pae_pct
from enkamp.wrdata import column, read_params, read_table

F0 = 2.44e9
SPACING = behaviour.TWOTONE_SPACING

# Tones at f0 -+ 10 MHz and every odd-order product lie on whole cycles of 100 ns, two beats. The
# bias settles within the first 100 ns (the tones' power moves by 0.01 dB and IM3 by 0.15 dB over
# the next two windows at tt), so two windows follow it and the last is read.
WINDOW = 100e-9
SETTLE = 100e-9
WINDOWS = 2
STEP = 4e-12
GRID = 1e-12

# between the last two windows
SETTLED_TONE_DB = 0.05
SETTLED_IM3_DB = 0.5
SETTLED_SUPPLY_A = 0.15e-3

# the empty bins must sit this far under the weaker product read
FLOOR_MARGIN_DB = 20.0

# bias code pins, 1 for vdd and 0 for vss; the model is fitted at code 10
CODE_BITS = ("code_ib1", "code_ib0")
FITTED_CODE = {"code_ib1": 1, "code_ib0": 0}

TRANSISTOR_FIGURES = ("pout_dbm_total", "im3_low_dbc", "im3_high_dbc", "im3_dbc", "im5_low_dbc",
                      "im5_high_dbc", "im5_dbc", "floor_dbc", "pae_pct", "settle_tone_db",
                      "settle_im3_db", "settle_supply_ma")

def twotone_control(amplitude, spacing, name):
    stop = SETTLE + WINDOWS * WINDOW
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"echo \"iout_nominal = $&iout_nominal\" > {name}.param",
        f"echo \"balun_rw = $&balun_rw\" >> {name}.param",
        f"alterparam tone_amp={amplitude:.9g}",
        f"alterparam spacing={spacing:.9g}",
        "reset",
        f"save {' '.join(CHAIN_SAVES)}",
        f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
        IOUT,
        f"wrdata {name}.data {' '.join(CHAIN_COLUMNS)}",
        ".endc",
    ]


def window_figures(time, waves, end, spacing, frequency=F0):
    """Spectrum and figures of the window of WINDOW seconds that ends at end."""
    if time[-1] < end * (1 - 1e-6):
        raise MeasurementError(f"the record does not reach {end:.4g} s")
    margin = 20 * STEP
    inside = (time >= end - WINDOW - margin) & (time <= end + margin)
    t = time[inside]
    vout = waves["rfout_p"][inside] - waves["rfout_n"][inside]
    spectrum = spectrum_of(t, vout, WINDOW, GRID, end=end)
    figures = twotone_figures(spectrum, frequency, spacing)

    # means over the window, on the uniform grid
    grid = end - WINDOW + np.arange(int(round(WINDOW / GRID))) * GRID

    def mean(values):
        return float(np.mean(np.interp(grid, t, values[inside])))

    # The pair of sources is Vd behind 100 ohm, |Vd|^2 / 800 available a tone, as power into 400 ohm.
    source = spectrum_of(t, waves["src_p"][inside] - waves["src_n"][inside], WINDOW, GRID, 400.0,
                         end)
    pav_w = sum(1e-3 * 10 ** (bin_at(source, frequency + side * spacing / 2) / 10)
                for side in (-1, 1))
    figures["pav_w"] = pav_w
    figures["pin_w"] = sum(
        mean(waves[f"rfin_{side}"] * (waves[f"src_{side}"] - waves[f"rfin_{side}"]) / 50)
        for side in ("p", "n"))
    figures["isup_a"] = mean(waves["isup"])
    figures["iout_a"] = mean(waves["iout"])
    figures["pdc_w"] = mean(waves["vsup"] * waves["isup"])

    # against the available power, as the power bench takes PAE
    pout_w = 1e-3 * 10 ** (figures["pout_dbm_total"] / 10)
    figures["pae_pct"] = pae_pct(pout_w, pav_w, figures["pdc_w"])
    return spectrum, figures


def check_settled(last, before):
    """Fail unless the last window repeats the one before it within the bounds."""
    changes = {
        "tone power": (max(abs(last[k] - before[k]) for k in ("tone_low_dbm", "tone_high_dbm")),
                       SETTLED_TONE_DB, "dB"),
        "IM3": (max(abs(last[k] - before[k]) for k in ("im3_low_dbc", "im3_high_dbc")),
                SETTLED_IM3_DB, "dB"),
        "supply current": (abs(last["isup_a"] - before["isup_a"]), SETTLED_SUPPLY_A, "A"),
    }
    for what, (change, bound, unit) in changes.items():
        if not change <= bound:
            raise MeasurementError(f"two-tone: the {what} moved by {change:.3g} {unit} between the "
                                   f"last two windows (at most {bound:g} {unit}), so it has not "
                                   f"settled")
    return {"settle_tone_db": changes["tone power"][0], "settle_im3_db": changes["IM3"][0],
            "settle_supply_ma": 1e3 * changes["supply current"][0]}


def check_floor(figures):
    weakest = min(figures["im3_dbc"], figures["im5_dbc"])
    if not figures["floor_dbc"] <= weakest - FLOOR_MARGIN_DB:
        raise MeasurementError(f"two-tone: the empty bins reach {figures['floor_dbc']:.1f} dBc, "
                               f"within {FLOOR_MARGIN_DB:g} dB of the weaker product "
                               f"({weakest:.1f} dBc)")


def read_transistors(path, params_path, spacing):
    """The last window's spectrum and figures, with the settling between the last two."""
    table = read_table(path)
    params = read_params(params_path)
    time = np.real(column(table, "time", path))
    waves = {key: np.real(column(table, node, path))
             for key, node in {**CHAIN_WAVES, "iout": "iout"}.items()}
    waves["isup"] = -np.real(column(table, "i(vsup)", path))
    stop = SETTLE + WINDOWS * WINDOW
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {time[-1]:.4g} s, before {stop:.4g} s")
    check_idle(f"{Path(path).name} at its start", float(waves["iout"][0]), params["iout_nominal"])
    spectrum, last = window_figures(time, waves, stop, spacing)
    _, before = window_figures(time, waves, stop - WINDOW, spacing)
    check_floor(last)
    last.update(check_settled(last, before))
    return spectrum, last


def run_setting(name):
    """A number that the run sets with --at, or None."""
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        return None
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"{name} = {value!r} is not a number") from None


def bias_code():
    """The code bits that the run sets, each 0 or 1; those it leaves keep the deck's code 10."""
    bits = {}
    for name in CODE_BITS:
        level = run_setting(name)
        if level is None:
            continue
        if level not in (0.0, 1.0):
            raise MeasurementError(f"{name} = {level:g}, but a code bit is 0 or 1")
        bits[name] = int(level)
    return bits


def run_transistors(folder, root, pin_dbm_total, spacing=SPACING, name="twotone", code=None):
    """The whole amplifier's transistors with two tones of pin_dbm_total available in all.

    code holds the bits to set over the deck's own (code_ib1, code_ib0).
    """
    folder = Path(folder)
    for stale in (folder / f"{name}.data", folder / f"{name}.param"):
        stale.unlink(missing_ok=True)
    # after the circuit, because the deck's own code comes later than the header's
    control = [f".param {bit}={level}" for bit, level in (code or {}).items()]
    control += twotone_control(behaviour.tone_amplitude(pin_dbm_total), spacing, name)
    deck = compose("transistor two-tone", "benches/twotone.spice", control, root)
    simulate(deck, folder, name)
    return read_transistors(folder / f"{name}.data", folder / f"{name}.param", spacing)


# the spectra kept beside the figures
BAND_HZ = (2.3e9, 2.6e9)


# the model's IM3 and IM5 against output, in drive steps about the back-off drive
SWEEP_OFFSETS_DB = tuple(np.arange(-12.0, 4.01, 1.0))
SWEEP_FIGURES = ("pin_dbm_total", "pout_dbm_total", "im3_low_dbc", "im3_high_dbc", "im5_low_dbc",
                 "im5_high_dbc")


def model_sweep(params, folder, osdi, drive, offsets=SWEEP_OFFSETS_DB):
    """Rows of SWEEP_FIGURES for the model's two tones at drive + each offset."""
    rows = []
    for number, offset in enumerate(offsets):
        _, figures = behaviour.run_twotone(params, Path(folder) / f"level_{number:02d}",
                                           drive + offset, osdi, SPACING)
        rows.append([figures[name] for name in SWEEP_FIGURES])
    return rows


def transistor_figures(transistors):
    figures = {key: transistors[key] for key in TRANSISTOR_FIGURES}
    figures["isup_ma"] = 1e3 * transistors["isup_a"]
    figures["iout_ma"] = 1e3 * transistors["iout_a"]
    return figures


def measure_given_drive():
    """The transistors alone at the run's drive and bias code."""
    folder = run_dir()
    pin_dbm_total = run_setting("pin_dbm_total")
    if pin_dbm_total is None:
        raise MeasurementError("no drive given: run with --at pin_dbm_total=DBM")
    code = bias_code()
    spectrum, transistors = run_transistors(folder, Path.cwd(), pin_dbm_total, code=code)
    figures = {"pin_dbm_total": pin_dbm_total}
    figures.update(transistor_figures(transistors))
    for bit in CODE_BITS:
        figures[bit] = code.get(bit, FITTED_CODE[bit])
    write_spectrum(folder / "twotone_transistors.csv", spectrum, *BAND_HZ)
    for key, value in figures.items():
        emit(key, value)


def measure():
    folder = run_dir()
    root = Path.cwd()
    osdi = compiled_model(root)
    code = bias_code()
    if any(code[bit] != FITTED_CODE[bit] for bit in code):
        raise MeasurementError("the model is fitted at bias code 10, so another code runs with "
                               "--given-drive")

    params, _, _, _ = fitted_model(folder, root)
    model_spectrum, model = behaviour.im3_at_backoff(params, folder / "model_twotone", osdi,
                                                     spacing=SPACING)
    spectrum, transistors = run_transistors(folder, root, model["pin_dbm_total"])

    figures = {"pin_dbm_total": model["pin_dbm_total"], "model_pout_dbm": model["pout_dbm_total"],
               "model_im3_dbc": model["im3_dbc"], "model_im5_dbc": model["im5_dbc"]}
    figures.update(transistor_figures(transistors))
    figures["im3_error_db"] = abs(model["im3_dbc"] - transistors["im3_dbc"])

    write_spectrum(folder / "twotone_transistors.csv", spectrum, *BAND_HZ)
    write_spectrum(folder / "twotone_model.csv", model_spectrum, *BAND_HZ)
    write_rows(folder / "twotone_model_sweep.csv", SWEEP_FIGURES,
               model_sweep(params, folder / "model_sweep", osdi, model["pin_dbm_total"]))
    write_figures(folder / "figures.txt", figures)
    for key, value in figures.items():
        emit(key, value)


if __name__ == "__main__":
    MODES = {(): measure, ("--given-drive",): measure_given_drive}
    if tuple(sys.argv[1:]) not in MODES:
        sys.exit(f"usage: {sys.argv[0]} [--given-drive]")
    main(MODES[tuple(sys.argv[1:])])
