"""Output spectra of two-tone runs, and their intermodulation figures."""

import csv

import numpy as np

from enkamp import MeasurementError

LOAD_OHM = 100.0

# the floor's bins reach out to the seventh-order products
FLOOR_ORDERS = 7


def spectrum_of(time, values, window, step, load_ohm=LOAD_OHM, end=None):
    """Rows (frequency_hz, pout_dbm) into the load over the window that ends at end (by default
    the record's last sample).

    The record is resampled onto a uniform grid, so with tones on whole cycles of the window a
    rectangular window puts each on one bin.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    count = int(round(window / step))
    end = time[-1] if end is None and len(time) else end
    if (len(time) < 2 or time[0] > end - window * (1 - 1e-9)
            or time[-1] < end - step * 1e-3):
        raise MeasurementError(f"the record does not cover a window of {window:.3g} s")
    grid = end - window + np.arange(count) * step
    uniform = np.interp(grid, time, values)
    amplitude = 2 * np.abs(np.fft.rfft(uniform)) / count
    amplitude[0] /= 2
    watts = amplitude ** 2 / (2 * load_ohm)
    pout = 10 * np.log10(np.maximum(watts, 1e-30) / 1e-3)
    return np.column_stack([np.arange(len(amplitude)) / window, pout])


def bin_at(spectrum, frequency):
    """pout_dbm of the bin that lies exactly on frequency."""
    frequency_hz = spectrum[:, 0]
    spacing = frequency_hz[1] - frequency_hz[0]
    index = int(round((frequency - frequency_hz[0]) / spacing))
    if not 0 <= index < len(frequency_hz) or abs(frequency_hz[index] - frequency) > 1e-6 * spacing:
        raise MeasurementError(f"{frequency:.9g} Hz lies on no bin of the spectrum")
    return float(spectrum[index, 1])


def twotone_figures(spectrum, f0, spacing):
    """Tone powers, IM3 and IM5 of a two-tone spectrum with tones at f0 -+ spacing / 2.

    pout_dbm_total is the two tones' power together. Each product is given against the mean power
    of the two tones, and im3_dbc and im5_dbc are the worse sides. floor_dbc is the strongest bin
    that a periodic two-tone output leaves empty, the even multiples of spacing / 2 from f0 out to
    the seventh-order products, so it shows the leakage of the window and what has not settled.
    """
    spectrum = np.asarray(spectrum, dtype=float)
    if spectrum.ndim != 2 or spectrum.shape[1] != 2 or len(spectrum) < 2:
        raise MeasurementError("a spectrum is rows of (frequency_hz, pout_dbm)")
    tones = [bin_at(spectrum, f0 - spacing / 2), bin_at(spectrum, f0 + spacing / 2)]
    watts = 10 ** (np.array(tones) / 10)
    mean_dbm = 10 * np.log10(watts.mean())
    figures = {
        "tone_low_dbm": tones[0],
        "tone_high_dbm": tones[1],
        "pout_dbm_total": float(10 * np.log10(watts.sum())),
    }
    for order in (3, 5):
        offset = order / 2 * spacing
        figures[f"im{order}_low_dbc"] = bin_at(spectrum, f0 - offset) - mean_dbm
        figures[f"im{order}_high_dbc"] = bin_at(spectrum, f0 + offset) - mean_dbm
        figures[f"im{order}_dbc"] = max(figures[f"im{order}_low_dbc"],
                                        figures[f"im{order}_high_dbc"])
    empty = [bin_at(spectrum, f0 + k * spacing / 2)
             for k in range(1 - FLOOR_ORDERS, FLOOR_ORDERS, 2)]
    figures["floor_dbc"] = max(empty) - mean_dbm
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasurementError(f"two-tone {name} is not finite")
    return figures


def write_spectrum(path, spectrum, low=0.0, high=np.inf):
    """A spectrum's rows from low to high as a CSV file of frequency_hz, pout_dbm."""
    band = (spectrum[:, 0] >= low) & (spectrum[:, 0] <= high)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "pout_dbm"])
        for frequency, power in spectrum[band]:
            writer.writerow([f"{frequency:.9g}", f"{power:.6g}"])
