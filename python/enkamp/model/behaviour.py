"""The behavioural model's equations in Python, and its power sweeps and two-tone runs in ngspice."""

from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from enkamp import MeasurementError
from enkamp import spectrum as spectra
from enkamp.ngspice import run_batch
from enkamp.spectrum import twotone_figures
from enkamp.waveform import interpolate_at, phasor
from enkamp.wrdata import column, read_table

SOURCE_OHM = 50.0
LOAD_OHM = 100.0

# single tone: 20 cycles a level, the last 8 read, about 100 steps a cycle
SWEEP_CYCLES = 20
CYCLES = 8
STEPS_PER_CYCLE = 100

# two tones 20 MHz apart, as the transistor two-tone: 3 us with 10 ps steps, the last 2 us on
# exact bins
TWOTONE_SPACING = 20e6
TWOTONE_STOP = 3e-6
TWOTONE_WINDOW = 2e-6
TWOTONE_STEP = 10e-12

# ngspice keeps its first point a little after the start of saving, so saving starts early
TWOTONE_SAVE = 0.99e-6

NGSPICE_TIMEOUT_S = 120


# output-stage cells a half that each segment code turns on, pc2:0 as a thermometer
CELLS_ON = {0: 8, 1: 10, 2: 14, 3: 20}


@dataclass
class Params:
    """Gain g into rout, limit vsat, knee p, expansion a and b; AM-PM scale ampm (rad), its knee
    a2_knee (V^2), rise, sharpness and fold; small-signal phase phi0; the share of output-stage
    cells on, fraction."""

    g: float = 1.0
    vsat: float = 1.0
    p: float = 2.0
    a: float = 0.0
    b: float = 0.0
    ampm: float = 0.0
    a2_knee: float = 1.0
    rise: float = 1.0
    sharpness: float = 0.5
    fold: float = 1.0
    phi0: float = 0.0
    fraction: float = 1.0
    f0: float = 2.44e9
    rin: float = 100.0
    rout: float = 100.0
    floor: float = 1e-18

    def card_values(self):
        """{model parameter: value} as the Verilog-A module names them."""
        values = {item.name: getattr(self, item.name) for item in fields(self)}
        # floor is a Verilog-A keyword, so the module calls it a2_floor
        values["a2_floor"] = values.pop("floor")
        return values

    def model_line(self, name="enkamp"):
        pairs = " ".join(f"{key}={float(value)!r}" for key, value in self.card_values().items())
        return f".model {name} enkamp_model {pairs}"


# equations

def segment_fraction(code):
    """Share of the output stage's cells that segment code 0 to 3 turns on."""
    if code not in CELLS_ON:
        raise MeasurementError(f"segment code {code!r}, 0 to 3 expected")
    return CELLS_ON[code] / CELLS_ON[3]


def ratio(params, a2):
    """Output over input amplitude at a squared input amplitude a2.

    A fraction f of the output stage on a fixed load line scales gm and the peak current alike,
    so g and vsat both become f times larger: the knee stays at the same drive and the output
    is f times the whole stage's.
    """
    if not 0 < params.fraction <= 1:
        raise MeasurementError(f"segment fraction {params.fraction}, above 0 and at most 1 "
                               f"expected")
    a2 = np.asarray(a2, dtype=float)
    expand = (1 + params.a * a2) / (1 + params.b * a2)
    u2 = params.g ** 2 * a2 * expand ** 2 / params.vsat ** 2

    # (1 + u2^p)^(1/(2p)) in logs, so a large p can't overflow
    with np.errstate(divide="ignore"):
        limit = np.exp(np.logaddexp(0.0, params.p * np.log(u2)) / (2 * params.p))
    return params.fraction * params.g * expand / limit


def phase(params, a2):
    """AM-PM in radians at a squared input amplitude a2, less the small-signal phase.

    ampm s^rise / (1 + s^(2 sharpness rise))^(fold / (2 sharpness)) with s = a2 / a2_knee. It
    rises as s^rise, knees at s near 1 and then falls as s^(rise (1 - fold)), so it never exceeds
    ampm for fold >= 1. With rise 1, sharpness 0.5 and fold 1 it is Saleh's ampm s / (1 + s).
    """
    a2 = np.asarray(a2, dtype=float)
    with np.errstate(divide="ignore"):
        log_s = np.log(a2 / params.a2_knee)
    z = 2 * params.sharpness * params.rise * log_s
    return params.ampm * np.exp(params.rise * log_s
                                - params.fold * np.logaddexp(0.0, z) / (2 * params.sharpness))


def amam(params, amplitude):
    """Output amplitude into a load of rout and phase (radians) for differential input amplitudes."""
    amplitude = np.asarray(amplitude, dtype=float)
    a2 = amplitude ** 2 + params.floor
    return ratio(params, a2) * amplitude, params.phi0 + phase(params, a2)


def leg_amplitude(pin_dbm):
    """Open-circuit amplitude per leg of an anti-phase 50 ohm pair with pin_dbm available.

    The pair is 2 A behind 100 ohm differential, which makes A^2 / 200 available.
    """
    return np.sqrt(4 * SOURCE_OHM * 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10))


def tone_amplitude(pin_dbm_total):
    """Open-circuit amplitude per tone and leg for pin_dbm_total available from two equal tones."""
    return float(leg_amplitude(pin_dbm_total - 10 * np.log10(2)))


def dbm_of(amplitude, ohm=LOAD_OHM):
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * ohm) / 1e-3)


def mirror_sweep(params, pin_dbm):
    """The rows that run_sweep should give, from the equations."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    source = 2 * leg_amplitude(pin_dbm)
    x = source * params.rin / (params.rin + 2 * SOURCE_OHM)
    y, phase = amam(params, x)
    load = 2 * y * LOAD_OHM / (params.rout + LOAD_OHM)
    pout = dbm_of(load)
    return np.column_stack([pin_dbm, pout, pout - pin_dbm, np.degrees(phase)])


# ngspice

def run_ngspice(folder, deck, osdi, outputs):
    """Run a model deck in batch mode in its folder and fail unless it ran cleanly and wrote outputs."""
    osdi = Path(osdi).resolve()
    if not osdi.is_file():
        raise MeasurementError(f"{osdi}: no compiled model (make model-osdi)")
    run_batch(folder, Path(deck["name"]).stem, deck["text"].replace("@OSDI@", str(osdi)), outputs,
              NGSPICE_TIMEOUT_S)


def circuit(params, sources):
    return "\n".join([
        *sources,
        f"Rsp sp inp {SOURCE_OHM:g}",
        f"Rsn sn inn {SOURCE_OHM:g}",
        "N1 inp inn outp outn enkamp",
        f"Rlp outp 0 {LOAD_OHM / 2:g}",
        f"Rln outn 0 {LOAD_OHM / 2:g}",
        params.model_line("enkamp"),

        # With the default reltol of 1e-3 the output settles up to 2e-4 of its swing off its
        # equation, which moves an IM3 near -55 dBc by 0.2 dB. trtol holds the step at its
        # maximum, which the tighter reltol would otherwise shrink.
        ".options reltol=1e-5 vntol=1e-9 trtol=100",
    ])


def sweep_file(index):
    return f"sweep_{index:03d}.data"


def sweep_deck(params, pin_dbm):
    f0 = params.f0
    step = 1 / (f0 * STEPS_PER_CYCLE)
    stop = SWEEP_CYCLES / f0
    lines = [
        "* enkamp_model: single-tone drive sweep",
        circuit(params, [f"Vinp sp 0 dc 0 sin(0 10m {f0!r} 0 0 0)",
                         f"Vinn sn 0 dc 0 sin(0 10m {f0!r} 0 0 180)"]),
        ".control",
        "pre_osdi @OSDI@",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    # reset before each alter, so every level starts from the same operating point
    for index, level in enumerate(pin_dbm):
        amplitude = float(leg_amplitude(level))
        lines += [
            "reset",
            f"alter @vinp[sin] = [ 0 {amplitude!r} {f0!r} 0 0 0 ]",
            f"alter @vinn[sin] = [ 0 {amplitude!r} {f0!r} 0 0 180 ]",
            f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
            f"wrdata {sweep_file(index)} v(sp) v(sn) v(outp) v(outn)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return {"name": "sweep.sp", "text": "\n".join(lines)}


def read_level(path, frequency, stop):
    """Available input power, output power into the load (dBm) and phase (deg) of one level."""
    table = read_table(path)
    time = np.real(column(table, "time", path))
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {time[-1]:.4g} s, before {stop:.4g} s")
    source = np.real(column(table, "v(sp)", path) - column(table, "v(sn)", path))
    output = np.real(column(table, "v(outp)", path) - column(table, "v(outn)", path))
    source = phasor(time, source, frequency, CYCLES)
    output = phasor(time, output, frequency, CYCLES)
    if source == 0 or output == 0:
        raise MeasurementError(f"{path}: no signal at {frequency:.6g} Hz")

    # the pair makes |Vd|^2 / (16 * 50 ohm) available
    pav = abs(source) ** 2 / (16 * SOURCE_OHM)
    pout = abs(output) ** 2 / (2 * LOAD_OHM)
    return (10 * np.log10(pav / 1e-3), 10 * np.log10(pout / 1e-3),
            np.degrees(np.angle(output / source)))


def read_sweep(folder, pin_dbm, frequency):
    """Rows (pin_dbm, pout_dbm, gain_db, phase_deg) from a sweep's level files."""
    folder = Path(folder)
    stop = SWEEP_CYCLES / frequency
    rows = []
    for index, level in enumerate(pin_dbm):
        pav, pout, phase = read_level(folder / sweep_file(index), frequency, stop)
        if abs(pav - level) > 0.01:
            raise MeasurementError(f"{sweep_file(index)}: the source makes {pav:.3f} dBm "
                                   f"available, {level:.3f} dBm was asked for")
        rows.append((level, pout, pout - level, phase))
    rows = np.array(rows, dtype=float).reshape(-1, 4)

    # phase follows the sweep across +-180 deg
    rows[:, 3] = np.unwrap(rows[:, 3], period=360.0)
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{folder}: values that are not finite")
    return rows


def run_sweep(params, folder, pin_dbm, osdi):
    """Single-tone sweep of the compiled model, rows (pin_dbm, pout_dbm, gain_db, phase_deg).

    Every level is its own transient from 50 ohm a leg into 50 ohm a leg. Power is the
    fundamental into the 100 ohm load against the available input power, and phase is the
    output's fundamental against the source's.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float).ravel()
    if len(pin_dbm) == 0:
        raise MeasurementError("no drive levels")
    if np.any(np.diff(pin_dbm) <= 0):
        raise MeasurementError("drive levels must rise")
    outputs = [sweep_file(index) for index in range(len(pin_dbm))]
    run_ngspice(folder, sweep_deck(params, pin_dbm), osdi, outputs)
    return read_sweep(folder, pin_dbm, params.f0)


# figures of a sweep

def sweep_rows(sweep):
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 2 or sweep.shape[1] != 4 or len(sweep) < 2:
        raise MeasurementError("a sweep is two or more rows of (pin_dbm, pout_dbm, gain_db, "
                               "phase_deg)")
    if np.any(np.diff(sweep[:, 0]) <= 0):
        raise MeasurementError("the sweep's drive levels do not rise")
    return sweep


def p1db(sweep):
    """Output power (dBm) where the gain first falls 1 dB under the lowest level's."""
    sweep = sweep_rows(sweep)
    pout, gain = sweep[:, 1], sweep[:, 2]
    target = gain[0] - 1.0
    below = np.nonzero(gain <= target)[0]
    if len(below) == 0:
        raise MeasurementError(f"the sweep compresses by {gain[0] - gain.min():.2f} dB at most, "
                               f"never 1 dB")
    index = below[0]
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(pout[index - 1] + fraction * (pout[index] - pout[index - 1]))


def at_output(sweep, pout_dbm):
    """Gain (dB) and phase (deg, against the lowest level's) at an output power."""
    sweep = sweep_rows(sweep)
    pout = sweep[:, 1]
    gain = interpolate_at(pout, sweep[:, 2], pout_dbm)
    phase = interpolate_at(pout, sweep[:, 3] - sweep[0, 3], pout_dbm)
    return gain, phase


def drive_for(sweep, pout_dbm):
    """Available input power (dBm) at which the sweep reaches an output power."""
    sweep = sweep_rows(sweep)
    return interpolate_at(sweep[:, 1], sweep[:, 0], pout_dbm)


# two tones

def twotone_deck(params, pin_dbm_total, spacing):
    low, high = params.f0 - spacing / 2, params.f0 + spacing / 2
    amplitude = tone_amplitude(pin_dbm_total)
    lines = [
        "* enkamp_model: two-tone drive",
        circuit(params, [
            f"Vinp1 sp mp dc 0 sin(0 {amplitude!r} {low!r} 0 0 0)",
            f"Vinp2 mp 0 dc 0 sin(0 {amplitude!r} {high!r} 0 0 0)",
            f"Vinn1 sn mn dc 0 sin(0 {amplitude!r} {low!r} 0 0 180)",
            f"Vinn2 mn 0 dc 0 sin(0 {amplitude!r} {high!r} 0 0 180)",
        ]),
        ".control",
        "pre_osdi @OSDI@",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # time to 12 digits, so the resampling grid sees no rounding of the steps
        "set numdgt=12",
        f"tran {TWOTONE_STEP:.6e} {TWOTONE_STOP:.6e} {TWOTONE_SAVE:.6e} {TWOTONE_STEP:.6e}",
        "let vout = v(outp) - v(outn)",
        "wrdata twotone.data vout",
        ".endc",
        ".end",
        "",
    ]
    return {"name": "twotone.sp", "text": "\n".join(lines)}


def spectrum_of(time, values):
    """The model two-tone's output spectrum over its window, rows (frequency_hz, pout_dbm)."""
    return spectra.spectrum_of(time, values, TWOTONE_WINDOW, TWOTONE_STEP, LOAD_OHM)


def read_twotone(path, f0, spacing):
    table = read_table(path)
    time = np.real(column(table, "time", path))
    if time[-1] < TWOTONE_STOP * (1 - 1e-6):
        raise MeasurementError(f"{path}: ends at {time[-1]:.4g} s, before {TWOTONE_STOP:.4g} s")
    spectrum = spectrum_of(time, np.real(column(table, "vout", path)))
    return spectrum, twotone_figures(spectrum, f0, spacing)


def run_twotone(params, folder, pin_dbm_total, osdi, spacing=TWOTONE_SPACING):
    """Two equal tones at f0 -+ spacing / 2 with pin_dbm_total available between them.

    Returns the output spectrum, rows (frequency_hz, pout_dbm) into the 100 ohm load, and the
    figures of twotone_figures with the drive added.
    """
    beats = TWOTONE_WINDOW * spacing
    if abs(beats - round(beats)) > 1e-9 or round(beats) < 1:
        raise MeasurementError(f"a spacing of {spacing:g} Hz puts no whole number of beats in "
                               f"the {TWOTONE_WINDOW:g} s window")
    run_ngspice(folder, twotone_deck(params, pin_dbm_total, spacing), osdi, ["twotone.data"])
    spectrum, figures = read_twotone(Path(folder) / "twotone.data", params.f0, spacing)
    figures["pin_dbm_total"] = float(pin_dbm_total)
    return spectrum, figures


def compression_levels(params, above_db=4.0, below_db=16.0, step_db=0.5):
    """Drive levels around the equations' 1 dB compression point."""
    coarse = mirror_sweep(params, np.arange(-80.0, 40.0, 0.25))
    pin_1db = drive_for(coarse, p1db(coarse))
    return np.arange(pin_1db - below_db, pin_1db + above_db + step_db / 2, step_db)


def im3_at_backoff(params, folder, osdi, backoff_db=6.0, spacing=TWOTONE_SPACING):
    """Two-tone at a total output power backoff_db under the model's single-tone P1dB.

    The drive comes from the single-tone sweep and is corrected once from the two-tone
    output, since the two tones' peaks compress more than a single tone of the same power.
    """
    folder = Path(folder)
    sweep = run_sweep(params, folder, compression_levels(params), osdi)
    compression = p1db(sweep)
    target = compression - backoff_db
    drive = drive_for(sweep, target)

    _, first = run_twotone(params, folder, drive, osdi, spacing)
    drive += target - first["pout_dbm_total"]
    spectrum, figures = run_twotone(params, folder, drive, osdi, spacing)
    figures.update({"p1db_dbm": compression, "target_dbm": target, "backoff_db": backoff_db})
    return spectrum, figures
