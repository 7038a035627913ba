"""Loop gain by Tian's double injection, and its stability margins."""

import numpy as np

from enkamp import MeasurementError


class MarginUndefined(MeasurementError):
    """The phase never reaches -180 degrees inside the sweep."""


def tian(voltage_run, current_run):
    """Return ratio T from the two probe runs at a break between a driver and its load.

    The probe is a 0 V source from the load node (+) to the driver node (-),
    and a 0 A source pushing current into the load node.
    voltage_run: (v_load, v_driver) with the voltage source at AC 1.
    current_run: i_probe, the current into the + terminal of the voltage
    source (load to driver), with the current source at AC 1.
    T = (Tv Ti - 1) / (Tv + Ti + 2), where Tv = -v_driver / v_load and
    Ti = i_probe / (1 - i_probe).
    """
    v_load, v_driver = (np.asarray(x, dtype=complex) for x in voltage_run)
    i_probe = np.asarray(current_run, dtype=complex)
    with np.errstate(divide="raise", invalid="raise"):
        try:
            tv = -v_driver / v_load
            ti = i_probe / (1 - i_probe)
            t = (tv * ti - 1) / (tv + ti + 2)
        except FloatingPointError:
            raise MeasurementError("probe data give a division by zero") from None
    if not np.all(np.isfinite(t)):
        raise MeasurementError("loop gain is not finite")
    return t


def _phase_deg(t):
    """Unwrapped phase, shifted by whole turns so the first point lies in (-180, 180]."""
    phase = np.degrees(np.unwrap(np.angle(t)))
    turns = np.round(phase[0] / 360)
    return phase - 360 * turns


def _crossings(x, level):
    """Fractional indices where x passes through level, either way."""
    result = []
    for index in range(len(x) - 1):
        a, b = x[index] - level, x[index + 1] - level
        if a == 0:
            result.append(float(index))
        elif a * b < 0:
            result.append(index + a / (a - b))
    if len(x) and x[-1] == level:
        result.append(float(len(x) - 1))
    return result


def _at(values, position):
    """Value at a fractional index, linear between neighbouring points."""
    index = int(np.floor(position))
    fraction = position - index
    if fraction == 0:
        return values[index]
    return values[index] + fraction * (values[index + 1] - values[index])


def _checked(frequency, t):
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t, dtype=complex)
    if len(frequency) < 2 or len(t) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("loop gain sweep is empty, uneven in length or not increasing")
    magnitude_db = 20 * np.log10(np.abs(t))
    phase = _phase_deg(t)
    if abs(phase[0]) > 120:
        raise MeasurementError(f"low-frequency phase {phase[0]:.1f} deg: the loop is not negative feedback")
    return frequency, magnitude_db, phase


def phase_margin(frequency, t):
    """Phase margin (deg) of a negative-feedback return ratio T, positive at low frequency.

    Every unity-gain crossing in the sweep counts and the smallest margin is
    returned. No crossing is an error.
    """
    frequency, magnitude_db, phase = _checked(frequency, t)
    unity = _crossings(magnitude_db, 0.0)
    if not unity:
        raise MeasurementError(
            f"no unity-gain crossing: |T| from {magnitude_db[0]:.1f} to {magnitude_db[-1]:.1f} dB")
    return float(min(180 + _at(phase, position) for position in unity))


def gain_margin(frequency, t):
    """Gain margin (dB) where the phase of T crosses -180 degrees (or -540 and so on).

    The smallest margin over every crossing is returned. A phase that never
    reaches -180 degrees inside the sweep raises MarginUndefined, because no
    gain margin can be read from the sweep then.
    """
    frequency, magnitude_db, phase = _checked(frequency, t)
    turns = [-180 - 360 * k for k in range(int(np.ceil((-phase.min() - 180) / 360)) + 1)]
    inverted = [position for level in turns for position in _crossings(phase, level)]
    if not inverted:
        raise MarginUndefined(f"phase stays above -180 deg up to {frequency[-1]:.4g} Hz "
                              f"(lowest {phase.min():.1f} deg)")
    return float(min(-_at(magnitude_db, position) for position in inverted))
