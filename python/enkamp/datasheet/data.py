"""The benches' data files, read with the post scripts' own code and checked against their logs."""

import csv
from dataclasses import dataclass

import numpy as np

from enkamp import MeasurementError
from enkamp.datasheet import DatasheetError
from enkamp.datasheet.inputs import close, number, printed, printed_figures
from enkamp.post import power
from enkamp.sparam import band_figures, db, merge_sweeps, mixed_mode, mu, read_sp, stability_figures
from enkamp.wrdata import read_params

AMAM_HEADER = ["kind", "pin_dbm", "pout_dbm", "gain_db", "phase_deg"]
AMAM_KINDS = ("blocks", "chain", "model")
TWOTONE_HEADER = ["frequency_hz", "pout_dbm"]
MODEL_FIGURES = ("compression_error_db", "im3_dbc", "p1db_dbm", "ampm_deg", "twotone_pout_dbm")

SPARAM_FIGURES = ("s21_db_min", "s11_db_max", "mu_dd_min", "mu_cc_min")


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

    path = folder / "model_twotone.csv"
    spectrum = np.array(read_csv(path, TWOTONE_HEADER))
    if len(spectrum) < 8 or np.any(np.diff(spectrum[:, 0]) <= 0):
        raise DatasheetError(f"{path}: fewer than 8 bins, or frequencies that do not rise")
    return ModelRun(corner, amam, spectrum, read_figures(folder / "figures.txt", MODEL_FIGURES))


def two_tones(spectrum):
    """Frequencies of the two strongest bins, lower first."""
    strongest = np.argsort(spectrum[:, 1], kind="stable")[-2:]
    low, high = sorted(float(frequency) for frequency in spectrum[strongest, 0])
    return low, high
