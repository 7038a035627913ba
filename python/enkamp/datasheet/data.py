"""The benches' data files, read with the post scripts' own code and checked against their logs."""

import csv
from dataclasses import dataclass

import numpy as np

from enkamp import MeasurementError
from enkamp.datasheet import DatasheetError
from enkamp.datasheet.inputs import close, number, printed, printed_figures
from enkamp.post import power
from enkamp.post.linearity import CODES, TABLE_HEADER as LINEARITY_TABLE_HEADER
from enkamp.post.code_change import UNITS as CODE_CHANGE_UNITS
from enkamp.post.steps_pae import CODES as STEP_CODES, TABLE_HEADER as STEPS_PAE_HEADER
from enkamp.post.soa import TABLE_HEADER as SOA_TABLE_HEADER
from enkamp.sparam import band_figures, db, merge_sweeps, mixed_mode, mu, read_sp, stability_figures
from enkamp.waveform import harmonic
from enkamp.wrdata import column, read_params, read_table

AMAM_HEADER = ["kind", "pin_dbm", "pout_dbm", "gain_db", "phase_deg"]
AMAM_KINDS = ("blocks", "chain", "model")
TWOTONE_HEADER = ["frequency_hz", "pout_dbm"]
MODEL_FIGURES = ("compression_error_db", "im3_dbc", "p1db_dbm", "ampm_deg", "twotone_pout_dbm")

SPARAM_FIGURES = ("s21_db_min", "s11_db_max", "mu_dd_min", "mu_cc_min")
TWOTONE_FIGURES = ("pin_dbm_total", "pout_dbm_total", "im3_low_dbc", "im3_high_dbc", "im3_dbc",
                   "im5_low_dbc", "im5_high_dbc", "im5_dbc", "floor_dbc", "pae_pct",
                   "model_pout_dbm", "model_im3_dbc", "model_im5_dbc", "im3_error_db")
TWOTONE_SWEEP_HEADER = ["pin_dbm_total", "pout_dbm_total", "im3_low_dbc", "im3_high_dbc",
                        "im5_low_dbc", "im5_high_dbc"]


def checked_against_log(folder, figures):
    """Fail unless every figure read again from the data files was printed with the same value."""
    lines = printed_figures(folder)
    for name in figures:
        value = printed(lines, name, folder)
        # the post scripts print six digits
        if not close(value, figures[name], rel=6e-6, abs_=1e-9):
            raise DatasheetError(f"{folder}: {name} reads {figures[name]:.6g} from the data files "
                                 f"against {value:.6g} printed, so they are not of one run")


@dataclass
class Sweep:
    corner: str
    levels: list
    figures: dict
    nominal_a: float
    cycles: int


def power_sweep(folder, corner):
    """Every level of a power bench folder, sorted by drive, with the sweep's figures."""
    try:
        params, levels = power.read_folder(folder, driver=True)
        figures = power.sweep_figures(levels, driver=True)
    except MeasurementError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    checked_against_log(folder, figures)
    levels = sorted(levels, key=lambda level: level["pav_dbm"])
    return Sweep(corner, levels, figures, params["iout_nominal"], int(round(params["cycles"])))


@dataclass
class Response:
    corner: str
    frequency: np.ndarray
    sdd21_db: np.ndarray
    sdd11_db: np.ndarray
    mu_dd: np.ndarray
    mu_cc: np.ndarray
    figures: dict


def sparam_response(folder, corner):
    """Mixed-mode gain, match and mu over the merged sweeps of a sparam bench folder."""
    try:
        band = read_sp(folder / "sparam_band.data")
        wide = merge_sweeps(read_sp(folder / "sparam_wide.data"), band)
        figures = band_figures(*band) | stability_figures(*wide)
        modes = mixed_mode(*wide)
    except MeasurementError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    checked_against_log(folder, figures)
    return Response(corner, wide[0], db(modes[:, 1, 0]), db(modes[:, 0, 0]),
                    mu(modes[:, 0:2, 0:2]), mu(modes[:, 2:4, 2:4]), figures)


def read_csv(path, header, words=()):
    """Rows of a CSV file with exactly this header, each field a number but those named in words."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as stream:
        lines = [line for line in csv.reader(stream) if line]
    if not lines or [field.strip() for field in lines[0]] != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    rows = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, "
                                 f"{len(header)} expected")
        rows.append([field.strip() if name in words else number(field, f"{path}:{line_number}")
                     for name, field in zip(header, fields)])
    if not rows:
        raise DatasheetError(f"{path}: no data rows")
    return rows


def read_figures(path, names):
    """{name: value} from 'name = value' lines, every line parsed and every name present."""
    try:
        figures = read_params(path)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return figures


@dataclass
class ModelRun:
    corner: str
    amam: dict
    spectrum: np.ndarray
    figures: dict


def model_run(folder, corner):
    """AM-AM and AM-PM by kind, the two-tone spectrum and the figures of a model bench folder."""
    path = folder / "model_amam.csv"
    amam = {}
    for kind, *numbers in read_csv(path, AMAM_HEADER, words=("kind",)):
        if kind not in AMAM_KINDS:
            raise DatasheetError(f"{path}: kind {kind!r} is none of {', '.join(AMAM_KINDS)}")
        amam.setdefault(kind, []).append(numbers)
    missing = [kind for kind in AMAM_KINDS if kind not in amam]
    if missing:
        raise DatasheetError(f"{path}: no rows of kind {', '.join(missing)}")
    amam = {kind: np.array(sorted(rows)) for kind, rows in amam.items()}
    if np.any(np.diff(amam["model"][:, 0]) <= 0):
        raise DatasheetError(f"{path}: two model rows at one input power")

    spectrum = spectrum_rows(folder / "model_twotone.csv")
    return ModelRun(corner, amam, spectrum, read_figures(folder / "figures.txt", MODEL_FIGURES))


@dataclass
class TwoTone:
    corner: str
    figures: dict
    sweep: np.ndarray
    transistors: np.ndarray
    model: np.ndarray


def spectrum_rows(path):
    spectrum = np.array(read_csv(path, TWOTONE_HEADER))
    if len(spectrum) < 8 or np.any(np.diff(spectrum[:, 0]) <= 0):
        raise DatasheetError(f"{path}: fewer than 8 bins, or frequencies that do not rise")
    return spectrum


def twotone_run(folder, corner):
    """The twotone bench's figures, the model's sweep and both output spectra of one corner."""
    figures = read_figures(folder / "figures.txt", TWOTONE_FIGURES)
    path = folder / "twotone_model_sweep.csv"
    sweep = np.array(read_csv(path, TWOTONE_SWEEP_HEADER))
    if len(sweep) < 2 or np.any(np.diff(sweep[:, 0]) <= 0):
        raise DatasheetError(f"{path}: fewer than two levels, or drives that do not rise")
    return TwoTone(corner, figures, sweep, spectrum_rows(folder / "twotone_transistors.csv"),
                   spectrum_rows(folder / "twotone_model.csv"))


def two_tones(spectrum):
    """Frequencies of the two strongest bins, lower first."""
    strongest = np.argsort(spectrum[:, 1], kind="stable")[-2:]
    low, high = sorted(float(frequency) for frequency in spectrum[strongest, 0])
    return low, high


@dataclass
class ContinuousWave:
    corner: str
    levels: list
    figures: dict
    spectrum_pout_dbm: float
    spectrum: np.ndarray


SPECTRUM_ORDERS = 5


def continuous_wave(folder, corner):
    """The power_cw levels and figures, and the output spectrum of the level nearest 14 dBm.

    Each spectrum row is a harmonic order, the differential power into 100 ohm and the
    common-mode power in the two 50 ohm legs, both in dBm.
    """
    try:
        params, levels = power.read_folder(folder, power.LEVELS_MIN_CONTINUOUS, continuous=True)
        figures = power.sweep_figures(levels, continuous=True)
    except MeasurementError as error:
        raise DatasheetError(f"{folder}: {error}") from None
    checked_against_log(folder, figures)

    # the level nearest the target, among the two continuous-wave levels above the small signal
    files = power.level_files(folder, int(round(params["levels"])), power.LEVELS_MIN_CONTINUOUS)
    named = sorted(zip(levels, files), key=lambda pair: pair[0]["pav_dbm"])[1:]
    level, path = min(named, key=lambda pair: abs(pair[0]["pout_dbm"] - power.TARGET_DBM))
    try:
        spectrum = output_spectrum(path, params["f0"])
    except MeasurementError as error:
        raise DatasheetError(f"{path}: {error}") from None
    levels = sorted(levels, key=lambda level: level["pav_dbm"])
    return ContinuousWave(corner, levels, figures, level["pout_dbm"], spectrum)


def output_spectrum(path, frequency, orders=SPECTRUM_ORDERS, leg_ohm=50.0):
    """Harmonics 1 to orders of the differential and common-mode output over the last cycles."""
    table = read_table(path)
    time = np.real(column(table, power.WAVES["time"], path))
    vp = np.real(column(table, power.WAVES["rfout_p"], path))
    vn = np.real(column(table, power.WAVES["rfout_n"], path))
    rows = []
    for order in range(1, orders + 1):
        differential = harmonic(time, vp - vn, frequency, power.CYCLES, order)
        common = harmonic(time, (vp + vn) / 2, frequency, power.CYCLES, order)
        rows.append([order, watts_dbm(differential ** 2 / (2 * 2 * leg_ohm)),
                     watts_dbm(2 * common ** 2 / (2 * leg_ohm))])
    return np.array(rows)


def watts_dbm(watts, floor_dbm=-200.0):
    return max(10 * np.log10(max(watts, 1e-300) / 1e-3), floor_dbm)


SOA_WORDS = ("corner", "limiting_device", "limiting_quantity")
WITHIN_TO_THE_TOP = "none in the sweep"
# empty where the staircase stayed within the ratings to its top step
SOA_OPTIONAL = ("next_pav_dbm", "next_pout_dbm", "limiting_quantity", "limiting_v", "rating_v")


def generated_table(path, header, generator):
    """(where, {column: text}) for each row of a table that a make target writes under its
    generator line and header."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file ({generator} writes it)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise DatasheetError(f"{path}: no generator line")
    rows = list(csv.reader(line for line in lines[1:] if line.strip()))
    if not rows or [field.strip() for field in rows[0]] != list(header):
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    entries = []
    for line_number, fields in enumerate(rows[1:], start=3):
        where = f"{path}:{line_number}"
        if len(fields) != len(header):
            raise DatasheetError(f"{where}: {len(fields)} fields, {len(header)} expected")
        entries.append((where, dict(zip(header, (field.strip() for field in fields)))))
    return entries


def soa_table(path):
    """The safe-operating-area table that make soa writes, its generator line first."""
    entries = []
    for where, entry in generated_table(path, SOA_TABLE_HEADER, "make soa"):
        within = entry["limiting_device"] == WITHIN_TO_THE_TOP
        for name, text in entry.items():
            if name in SOA_WORDS and not (name == "limiting_quantity" and within):
                if not text:
                    raise DatasheetError(f"{where}: no {name}")
            elif name in SOA_OPTIONAL and within:
                if text:
                    raise DatasheetError(f"{where}: {name} given for a staircase within the "
                                         f"ratings to its top")
                entry[name] = None
            else:
                entry[name] = number(text, where)
        entries.append(entry)
    if not entries:
        raise DatasheetError(f"{path}: no data rows")
    return entries


LINEARITY_TWOTONE = ("pin_dbm_total", "drive_db", "pout_dbm_total", "im3_low_dbc", "im3_high_dbc",
                     "im5_low_dbc", "im5_high_dbc", "floor_dbc", "pae_pct", "isup_ma")
LINEARITY_CW = ("cw_pae_pct", "cw_compression_db")
LINEARITY_BENCHES = ("twotone", "twotone_drive", "power_cw")


def linearity_table(path):
    """The rows that make linearity writes: two-tone runs by code and drive, and a continuous
    wave at every code, each with its own columns filled and the others empty."""
    twotones, waves = [], {}
    for where, entry in generated_table(path, LINEARITY_TABLE_HEADER, "make linearity"):
        if entry["bench"] not in LINEARITY_BENCHES or entry["code"] not in CODES:
            raise DatasheetError(f"{where}: bench {entry['bench']!r} at code {entry['code']!r}")
        filled, empty = ((LINEARITY_CW, LINEARITY_TWOTONE) if entry["bench"] == "power_cw" else
                         (LINEARITY_TWOTONE, LINEARITY_CW))
        if any(entry[name] for name in empty):
            raise DatasheetError(f"{where}: a {entry['bench']} row with {', '.join(empty)} given")
        for name in filled:
            entry[name] = number(entry[name], f"{where}: {name}")
        if entry["bench"] == "power_cw":
            waves[entry["code"]] = entry
        else:
            twotones.append(entry)
    missing = [code for code in CODES
               if code not in waves or not any(row["code"] == code and row["drive_db"] == 0
                                               for row in twotones)]
    if missing:
        raise DatasheetError(f"{path}: no two-tone at the back-off drive or no continuous wave "
                             f"at code {', '.join(missing)}")
    return twotones, waves


STEPS_PAE_NUMBERS = ("pav_dbm", "pout_dbm", "gain_db", "pae_pct")


def steps_pae_table(path):
    """The rows that make steps-pae writes, each code with at least two levels."""
    rows = []
    for where, entry in generated_table(path, STEPS_PAE_HEADER, "make steps-pae"):
        if entry["code"] not in STEP_CODES:
            raise DatasheetError(f"{where}: code {entry['code']!r}")
        for name in STEPS_PAE_NUMBERS:
            entry[name] = number(entry[name], f"{where}: {name}")
        rows.append(entry)
    if len({row["corner"] for row in rows}) != 1:
        raise DatasheetError(f"{path}: more than one corner")
    short = [code for code in STEP_CODES if sum(row["code"] == code for row in rows) < 2]
    if short:
        raise DatasheetError(f"{path}: fewer than two levels at code {', '.join(short)}")
    return rows


CODE_CHANGE_HEADER = ("corner", "figure", "value", "unit")
CODE_CHANGE_FIGURES = ("pout_top_dbm", "pout_code0_dbm", "pout_final_dbm", "step_db",
                       "settle_down_ns", "settle_up_ns", "lower_vgd_max_v", "cascode_vgd_max_v",
                       "cascode_vds_max_v", "spur_code0_dbc", "spur_code0_ghz", "spur_top_dbc",
                       "spur_top_ghz")


def code_change_table(path):
    """The corner and {figure: value} that make code-change writes, every figure once."""
    corners, figures = set(), {}
    for where, entry in generated_table(path, CODE_CHANGE_HEADER, "make code-change"):
        name = entry["figure"]
        if name not in CODE_CHANGE_FIGURES or name in figures:
            raise DatasheetError(f"{where}: figure {name!r} unknown or given twice")
        if entry["unit"] != CODE_CHANGE_UNITS[name.rsplit("_", 1)[1]]:
            raise DatasheetError(f"{where}: {name} in {entry['unit']!r}")
        figures[name] = number(entry["value"], f"{where}: {name}")
        corners.add(entry["corner"])
    missing = [name for name in CODE_CHANGE_FIGURES if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    if len(corners) != 1:
        raise DatasheetError(f"{path}: more than one corner")
    return corners.pop(), figures
