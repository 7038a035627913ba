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
