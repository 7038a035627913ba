"""Mixed-mode S-parameters, gain, match and stability from a 4-port ngspice .sp result."""

import numpy as np
import skrf

from enkamp import MeasurementError
from enkamp.wrdata import column, read_table

BAND = (2.400e9, 2.4835e9)
STABILITY_RANGE = (10e6, 10e9)
Z0 = 50.0

# float slack on sweep ends written by ngspice with eight digits
EDGE_TOLERANCE = 1e-6


def read_sp(path):
    """Frequencies and the 4x4 single-ended S matrix from a wrdata file of S_i_j."""
    table = read_table(path)
    frequency = np.real(column(table, "frequency", path))
    s = np.zeros((len(frequency), 4, 4), dtype=complex)
    for row in range(4):
        for col in range(4):
            s[:, row, col] = column(table, f"S_{row + 1}_{col + 1}", path)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies are not increasing")
    return frequency, s


def merge_sweeps(*sweeps):
    """Join several (frequency, s) sweeps into one sorted sweep, dropping repeated points."""
    frequency = np.concatenate([sweep[0] for sweep in sweeps])
    s = np.concatenate([sweep[1] for sweep in sweeps])
    order = np.argsort(frequency, kind="stable")
    frequency, s = frequency[order], s[order]
    keep = np.concatenate([[True], np.diff(frequency) > frequency[1:] * 1e-9])
    return frequency[keep], s[keep]


def mixed_mode(frequency, s):
    """Generalized mixed-mode S, ordered d1 d2 c1 c2, for ports rfin_p rfin_n rfout_p rfout_n.

    scikit-rf's se2gmm pairs ports (1, 2) and (3, 4) in that order, which is
    already the order of the bench's ports.
    """
    network = skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"),
        s=np.array(s, dtype=complex),
        z0=Z0,
    )
    network.se2gmm(p=2)
    return network.s


def mu(s2):
    """Edwards-Sinsky mu of a two-port, per frequency, for an array (n, 2, 2)."""
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def db(x):
    return 20 * np.log10(np.abs(x))


def _check_covers(frequency, low, high, what):
    if len(frequency) < 2:
        raise MeasurementError(f"{what}: fewer than two frequencies")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise MeasurementError(
            f"{what}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
            f"{low:.4g} to {high:.4g} Hz")


def _over_band(frequency, values, low, high, what, minimum_points=3):
    """Values inside [low, high] plus linear interpolation at both edges."""
    _check_covers(frequency, low, high, what)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < minimum_points:
        raise MeasurementError(f"{what}: only {np.count_nonzero(inside)} points in "
                               f"{low:.4g} to {high:.4g} Hz")
    edges = np.interp([low, high], frequency, values)
    return np.concatenate([values[inside], edges])


def band_figures(frequency, s, band=BAND):
    """Sdd21 minimum and Sdd11 maximum in dB over the band."""
    mm = mixed_mode(frequency, s)
    s21 = _over_band(frequency, db(mm[:, 1, 0]), *band, "Sdd21")
    s11 = _over_band(frequency, db(mm[:, 0, 0]), *band, "Sdd11")
    return {"s21_db_min": float(np.min(s21)), "s11_db_max": float(np.max(s11))}


def stability_figures(frequency, s, span=STABILITY_RANGE):
    """Minimum differential-mode and common-mode mu over the span."""
    _check_covers(frequency, *span, "mu")
    mm = mixed_mode(frequency, s)
    inside = (frequency >= span[0] * (1 - EDGE_TOLERANCE)) & (frequency <= span[1] * (1 + EDGE_TOLERANCE))
    mu_dd = mu(mm[inside][:, 0:2, 0:2])
    mu_cc = mu(mm[inside][:, 2:4, 2:4])
    if not (np.all(np.isfinite(mu_dd)) and np.all(np.isfinite(mu_cc))):
        raise MeasurementError("mu: not finite at some frequency")
    return {"mu_dd_min": float(np.min(mu_dd)), "mu_cc_min": float(np.min(mu_cc))}
