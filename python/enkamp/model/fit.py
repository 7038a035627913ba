"""Fit of the behavioural model to the block runs of one corner."""

import numpy as np
from scipy.optimize import least_squares

from enkamp import MeasurementError
from enkamp.model import behaviour
from enkamp.model.behaviour import Params, ratio

# A stage fitted worse than this follows its transistors too loosely to carry 0.5 dB rows.
AMAM_RMS_MAX_DB = 0.15
AMPM_RMS_MAX_DEG = 0.5
POINTS_MIN = 6
AMPM_POINTS_MIN = 6
P_MAX = 20.0
RISE_MAX = 3.0
SHARPNESS_MAX = 10.0
FOLD_MAX = 3.0
ANCHOR = 10.0


def check_sweep(a_in, a_out, phase):
    """Arrays of a sweep, rising in drive, finite and positive, or a MeasurementError."""
    a_in, a_out, phase = (np.asarray(x, dtype=float) for x in (a_in, a_out, phase))
    if not (a_in.ndim == 1 and a_in.shape == a_out.shape == phase.shape):
        raise MeasurementError("fit: input, output and phase must be one-dimensional, of one length")
    if len(a_in) < POINTS_MIN:
        raise MeasurementError(f"fit: {len(a_in)} levels, {POINTS_MIN} needed")
    if not (np.all(np.isfinite(a_in)) and np.all(np.isfinite(a_out)) and np.all(np.isfinite(phase))):
        raise MeasurementError("fit: values that are not finite")
    if np.any(a_in <= 0) or np.any(a_out <= 0):
        raise MeasurementError("fit: amplitudes must be positive")
    if np.any(np.diff(a_in) <= 0):
        raise MeasurementError("fit: input amplitudes must rise")
    return a_in, a_out, phase


def _params(x):
    # b = 3 a s with 0 <= s <= 1 keeps the curve monotonic
    gain, vsat, p, a, s = x
    return Params(g=gain, vsat=vsat, p=p, a=a, b=3 * a * s)


def fit_amam(a_in, a_out):
    """Stage gain, limit and expansion from amplitudes in and out; rms error in dB."""
    # The lowest level is small signal, so the gain is held flat below it by one more point
    # a tenth of its amplitude. Without it a fit can put an expansion knee under the sweep and
    # a small-signal gain many dB below the transistors'.
    a2 = np.append(a_in ** 2, (a_in[0] / ANCHOR) ** 2)
    target = np.append(20 * np.log10(a_out / a_in), 20 * np.log10(a_out[0] / a_in[0]))

    def residual(x):
        return 20 * np.log10(ratio(_params(x), a2)) - target

    small = a_out[0] / a_in[0]
    top = a_out.max()
    best = None
    # starts from plain Rapp to expansion with its knee across the sweep; the best one is kept
    for p0 in (1.0, 1.5, 2.5, 5.0):
        for knee in (0.0, 0.1, 0.3, 1.0):
            for s0 in (0.34, 0.6):
                a0 = 0.0 if knee == 0 else 1 / (knee * a_in[-1]) ** 2
                x0 = [small, 1.2 * top, p0, a0, s0]
                result = least_squares(residual, x0,
                                       bounds=([small / 3, top / 2, 1.0, 0.0, 0.0],
                                               [small * 3, top * 20, P_MAX, np.inf, 1.0]),
                                       x_scale="jac", max_nfev=4000)
                if result.success and (best is None or result.cost < best.cost):
                    best = result
    if best is None:
        raise MeasurementError("fit: the AM-AM fit did not converge from any start")
    rms = float(np.sqrt(np.mean(best.fun[:-1] ** 2)))
    return _params(best.x), rms


def _phase_params(x):
    scale, log_knee, rise, sharpness, fold = x
    return Params(ampm=scale, a2_knee=float(np.exp(log_knee)), rise=rise, sharpness=sharpness,
                  fold=fold)


def fit_ampm(a_in, phase_rad):
    """AM-PM with its knee and fold-back from phases relative to small signal (rad).

    Returns the parameters (ampm, a2_knee, rise, sharpness, fold set) and the rms error in deg.
    """
    a2 = np.append(a_in ** 2, (a_in[0] / ANCHOR) ** 2)
    target = np.append(phase_rad, phase_rad[0])

    def residual(x):
        return behaviour.phase(_phase_params(x), a2) - target

    # the knee is started at the largest phase, with either sign
    peak = int(np.argmax(np.abs(phase_rad)))
    scale = phase_rad[peak] if phase_rad[peak] != 0 else 1e-3
    best = None
    for rise in (1.2, 1.6):
        for sharpness in (1.0, 3.0):
            for fold in (1.0, 1.3):
                x0 = [scale, np.log(a2[peak]), rise, sharpness, fold]
                result = least_squares(residual, x0,
                                       bounds=([-np.inf, np.log(a2.min()) - 5, 1.0, 0.5, 1.0],
                                               [np.inf, np.log(a2.max()) + 5, RISE_MAX,
                                                SHARPNESS_MAX, FOLD_MAX]),
                                       x_scale="jac", max_nfev=4000)
                if result.success and (best is None or result.cost < best.cost):
                    best = result
    if best is None:
        raise MeasurementError("fit: the AM-PM fit did not converge from any start")
    rms = float(np.degrees(np.sqrt(np.mean(best.fun[:-1] ** 2))))
    return _phase_params(best.x), rms


def fit_model(a_in, a_out, phase, phi0=0.0):
    """The model from a sweep: amplitudes in and out (V), the phase (rad) relative to small
    signal, and the small-signal phase. Returns the parameters and the rms errors (dB, deg);
    fails when either fit is loose."""
    a_in, a_out, phase = check_sweep(a_in, a_out, phase)
    params, amam_rms = fit_amam(a_in, a_out)
    if amam_rms > AMAM_RMS_MAX_DB:
        raise MeasurementError(f"fit: AM-AM rms error {amam_rms:.3f} dB, over "
                               f"{AMAM_RMS_MAX_DB} dB")
    # The transistors' phase folds back and then rises again deep in saturation, so AM-PM is
    # fitted up to the first level 1 dB into compression, where the model is used.
    gain_db = 20 * np.log10(a_out / a_in)
    compressed = np.nonzero(gain_db <= gain_db[0] - 1.0)[0]
    count = compressed[0] + 1 if len(compressed) else len(a_in)
    if count < AMPM_POINTS_MIN:
        raise MeasurementError(f"fit: {count} levels up to 1 dB compression, "
                               f"{AMPM_POINTS_MIN} needed for AM-PM")
    shape, ampm_rms = fit_ampm(a_in[:count], phase[:count])
    if ampm_rms > AMPM_RMS_MAX_DEG:
        raise MeasurementError(f"fit: AM-PM rms error {ampm_rms:.2f} deg, over "
                               f"{AMPM_RMS_MAX_DEG} deg")
    for name in ("ampm", "a2_knee", "rise", "sharpness", "fold"):
        setattr(params, name, float(getattr(shape, name)))
    params.phi0 = float(phi0)
    return params, amam_rms, ampm_rms
