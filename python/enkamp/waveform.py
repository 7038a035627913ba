"""Fundamental power, gain and efficiency from transient waveforms."""

import numpy as np

from enkamp import MeasurementError


def _record(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasurementError("waveform: time and values must be one-dimensional and of equal length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("waveform: time is not increasing")
    return time, values


def last_cycles(time, values, frequency, cycles):
    """The last whole cycles of a record, resampled onto a uniform grid of 64 points a cycle."""
    time, values = _record(time, values)
    period = 1.0 / frequency
    if time[-1] - time[0] < cycles * period * (1 - 1e-9):
        raise MeasurementError(f"waveform: record shorter than {cycles} cycles")
    grid = time[-1] - cycles * period + np.arange(cycles * 64) * period / 64
    return grid, np.interp(grid, time, values)


def phasor(time, values, frequency, cycles, order=1):
    """Complex amplitude of one harmonic over the last whole cycles, A cos(w t + phi) as A e^(j phi)."""
    grid, uniform = last_cycles(time, values, frequency, cycles)
    phase = 2 * np.pi * order * frequency * grid
    return complex(2 * np.mean(uniform * np.exp(-1j * phase)))


def harmonic(time, values, frequency, cycles, order=1):
    """Peak amplitude of one harmonic over the last whole cycles."""
    return abs(phasor(time, values, frequency, cycles, order))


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


def rising_bracket(pout_dbm, target_dbm):
    """Index of the first level whose output and the next one's bracket the target."""
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    for index in range(len(pout_dbm) - 1):
        if pout_dbm[index] <= target_dbm <= pout_dbm[index + 1]:
            return index
    raise MeasurementError(f"the sweep ({pout_dbm.min():.2f} to {pout_dbm.max():.2f} dBm out) "
                           f"does not bracket {target_dbm} dBm rising")


def interpolate_at(pout_dbm, values, target_dbm):
    """A figure at a target output power, linear between the two levels that bracket it."""
    pout_dbm = np.asarray(pout_dbm, dtype=float)
    values = np.asarray(values, dtype=float)
    index = rising_bracket(pout_dbm, target_dbm)
    low, high = pout_dbm[index], pout_dbm[index + 1]
    if high == low:
        return float(values[index])
    fraction = (target_dbm - low) / (high - low)
    return float(values[index] + fraction * (values[index + 1] - values[index]))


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


def cycle_mean(time, values, frequency, cycles, before=0):
    """Mean over the last whole cycles, by the trapezoidal rule on the samples as written.

    The window starts exactly `cycles` periods before the last sample, so a steady waveform
    averages to its DC part whatever its harmonics. With before, the window ends that many
    whole periods before the last sample instead.
    """
    time, values = _record(time, values)
    span = cycles / frequency
    end = time[-1] - before / frequency
    start = end - span
    if start < time[0] - 1e-9 * span:
        raise MeasurementError(f"waveform: record shorter than {cycles + before} cycles")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(end, time, values)]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / span)


def mean_drift(time, values, frequency, cycles):
    """Mean over the last whole cycles less the mean over as many cycles just before them."""
    return (cycle_mean(time, values, frequency, cycles)
            - cycle_mean(time, values, frequency, cycles, before=cycles))


def available_power(time, source_p, source_n, frequency, cycles, source_ohm=50.0):
    """Available power in watts at the fundamental of an anti-phase pair of sources.

    Each leg is an open-circuit voltage behind source_ohm. The pair is a differential source of
    amplitude Vd behind 2 * source_ohm, which makes Vd^2 / (16 * source_ohm) available (A^2 / 200
    for A volts a leg from 50 ohm).
    """
    source = np.asarray(source_p, dtype=float) - np.asarray(source_n, dtype=float)
    amplitude = harmonic(time, source, frequency, cycles)
    return amplitude ** 2 / (8 * 2 * source_ohm)


def delivered_power(time, source, pin, frequency, cycles, source_ohm=50.0):
    """Average power in watts into a pin fed from a source voltage through source_ohm.

    The current comes from the voltages either side of the source resistor. Harmonics that the
    pin sends back into the resistor count against the power.
    """
    source = np.asarray(source, dtype=float)
    pin = np.asarray(pin, dtype=float)
    return cycle_mean(time, pin * (source - pin) / source_ohm, frequency, cycles)


def common_mode_2f0(time, vp, vn, frequency, cycles):
    """Peak amplitude at 2 f0 of the common-mode voltage (vp + vn) / 2.

    That is half the 2 f0 amplitude of vp + vn, the second-harmonic swing both drains share.
    """
    common = (np.asarray(vp, dtype=float) + np.asarray(vn, dtype=float)) / 2
    return harmonic(time, common, frequency, cycles, order=2)


def drive_level(waves, frequency, cycles, source_ohm=50.0, load_ohm=100.0):
    """Power figures of one drive level, over the last whole cycles.

    waves holds time, the open-circuit sources (src_p, src_n), the input pins behind their
    source resistors (rfin_p, rfin_n), the output pins across load_ohm differential (rfout_p,
    rfout_n), and the supply's voltage and the current it delivers (vsup, isup).

    Gain is transducer gain. PAE is taken against the available input power, which is never
    less than the delivered power (pin_w), so the input match can't flatter it.
    """
    t = waves["time"]
    pav = available_power(t, waves["src_p"], waves["src_n"], frequency, cycles, source_ohm)
    pin = (delivered_power(t, waves["src_p"], waves["rfin_p"], frequency, cycles, source_ohm)
           + delivered_power(t, waves["src_n"], waves["rfin_n"], frequency, cycles, source_ohm))
    pout = fundamental_power(t, np.asarray(waves["rfout_p"]) - np.asarray(waves["rfout_n"]),
                             frequency, cycles, load_ohm)
    idc = cycle_mean(t, waves["isup"], frequency, cycles)
    pdc = cycle_mean(t, np.asarray(waves["vsup"]) * np.asarray(waves["isup"]), frequency, cycles)
    return {
        "pav_w": pav,
        "pav_dbm": dbm(pav),
        "pin_w": pin,
        "pout_w": pout,
        "pout_dbm": dbm(pout),
        "gain_db": transducer_gain_db(pout, dbm(pav)),
        "idc_a": idc,
        "pdc_w": pdc,
        "pae_pct": pae_pct(pout, pav, pdc),
    }


def harmonic_dbc(time, vp, vn, frequency, cycles, order):
    """Harmonic `order` of the differential voltage vp - vn against its fundamental, in dBc."""
    differential = np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)
    fundamental = harmonic(time, differential, frequency, cycles)
    if fundamental <= 0:
        raise MeasurementError("harmonics: no fundamental in the differential output")
    return 20 * np.log10(max(harmonic(time, differential, frequency, cycles, order), 1e-300)
                         / fundamental)


def common_mode_2f0_dbc(time, vp, vn, frequency, cycles, leg_ohm=50.0):
    """Common-mode 2 f0 power in two loads of leg_ohm against the differential fundamental, dBc.

    The common-mode voltage (vp + vn) / 2 drives both legs alike, 2 |Vc2|^2 / (2 leg_ohm) in all,
    while the differential fundamental sees the two legs in series, |Vd1|^2 / (2 * 2 leg_ohm).
    """
    differential = np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)
    fundamental_w = fundamental_power(time, differential, frequency, cycles, 2 * leg_ohm)
    if fundamental_w <= 0:
        raise MeasurementError("harmonics: no fundamental in the differential output")
    common_w = 2 * common_mode_2f0(time, vp, vn, frequency, cycles) ** 2 / (2 * leg_ohm)
    return 10 * np.log10(max(common_w, 1e-300) / fundamental_w)
