"""Fundamental power, gain and efficiency from transient waveforms."""

import numpy as np

from enkamp import MeasurementError


def last_cycles(time, values, frequency, cycles):
    """The last whole cycles of a record, resampled onto a uniform grid of 64 points a cycle."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasurementError("waveform: time and values must be one-dimensional and of equal length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform: time is not increasing")
    period = 1.0 / frequency
    if time[-1] - time[0] < cycles * period * (1 - 1e-9):
        raise MeasurementError(f"waveform: record shorter than {cycles} cycles")
    grid = time[-1] - cycles * period + np.arange(cycles * 64) * period / 64
    return grid, np.interp(grid, time, values)


def harmonic(time, values, frequency, cycles, order=1):
    """Peak amplitude of one harmonic over the last whole cycles."""
    grid, uniform = last_cycles(time, values, frequency, cycles)
    phase = 2 * np.pi * order * frequency * grid
    return 2 * abs(np.mean(uniform * np.exp(-1j * phase)))


def fundamental_power(time, vout, frequency, cycles, load_ohm=100.0):
    """Fundamental power in watts into a load, from the voltage across it."""
    amplitude = harmonic(time, vout, frequency, cycles)
    return amplitude ** 2 / (2 * load_ohm)


def dbm(watts):
    if watts <= 0:
        raise MeasurementError("power: not positive")
    return 10 * np.log10(watts / 1e-3)


def transducer_gain_db(pout_w, pav_dbm):
    return dbm(pout_w) - pav_dbm


def pae_pct(pout_w, pin_w, pdc_w):
    """Power-added efficiency from output, delivered input and total supply power."""
    if pdc_w <= 0:
        raise MeasurementError("PAE: supply power not positive")
    return 100.0 * (pout_w - pin_w) / pdc_w


def peak(time, values, frequency, cycles):
    """Largest value over the last whole cycles."""
    return float(np.max(last_cycles(time, values, frequency, cycles)[1]))


def interpolate_at(pout_dbm, values, target_dbm):
    """A figure at a target output power, linear between the two levels that bracket it."""
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    for index in range(len(pout_dbm) - 1):
        low, high = pout_dbm[index], pout_dbm[index + 1]
        if low <= target_dbm <= high:
            if high == low:
                return float(values[index])
            fraction = (target_dbm - low) / (high - low)
            return float(values[index] + fraction * (values[index + 1] - values[index]))
    raise MeasurementError(f"the sweep ({pout_dbm.min():.2f} to {pout_dbm.max():.2f} dBm out) "
                           f"does not bracket {target_dbm} dBm rising")


def compression_db(pout_dbm, gain_db, target_dbm):
    """Small-signal gain (the lowest drive) less the gain at a target output power."""
    return float(gain_db[0]) - interpolate_at(pout_dbm, gain_db, target_dbm)


def settling_time(time, values, nominal, start, tolerance=0.10):
    """Time after start until values stay within tolerance of nominal for the rest of the record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if nominal == 0 or len(time) != len(values) or len(time) < 2:
        raise MeasurementError("settling: empty record or zero nominal")
    outside = np.abs(values / nominal - 1) > tolerance
    if outside[-1]:
        raise MeasurementError(f"settling: still {100 * (values[-1] / nominal - 1):+.1f} % off "
                               f"nominal at the end of the record")
    after = time > start
    late = np.nonzero(outside & after)[0]
    settled = time[late[-1] + 1] if len(late) else start
    return float(settled - start)


def first_rise(time, values, level):
    """First time values rise through level."""
    values = np.asarray(values, dtype=float)
    above = np.nonzero(values >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasurementError("enable edge not found in the record")
    k = above[0]
    return float(np.interp(level, [values[k - 1], values[k]], [time[k - 1], time[k]]))
