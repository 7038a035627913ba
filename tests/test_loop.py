import numpy as np
import pytest

from enkamp import MeasurementError
from enkamp.loop import MarginUndefined, gain_margin, phase_margin, tian

FREQUENCY = np.logspace(3, 9, 2401)


def three_poles(gain, pole=1e6):
    return gain / (1 + 1j * FREQUENCY / pole) ** 3


def test_margins_known_answer():
    # three equal poles: the phase reaches -180 deg at sqrt(3) times the pole, where |T| = gain / 8
    t = three_poles(4.0)
    assert gain_margin(FREQUENCY, t) == pytest.approx(20 * np.log10(2.0), abs=0.02)
    # |T| = 1 where (1 + x^2)^1.5 = 4
    x = np.sqrt(4 ** (2 / 3) - 1)
    assert phase_margin(FREQUENCY, t) == pytest.approx(180 - 3 * np.degrees(np.arctan(x)), abs=0.1)


def test_unstable_loop_gives_negative_margins():
    t = three_poles(16.0)
    assert gain_margin(FREQUENCY, t) == pytest.approx(-20 * np.log10(2.0), abs=0.02)
    assert phase_margin(FREQUENCY, t) < 0


def test_no_crossing_fails():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, three_poles(0.5))
    # one pole never reaches -180 deg
    with pytest.raises(MarginUndefined):
        gain_margin(FREQUENCY, 100 / (1 + 1j * FREQUENCY / 1e4))


def test_positive_feedback_and_bad_sweep_fail():
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY, -three_poles(4.0))
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY[::-1], three_poles(4.0)[::-1])
    with pytest.raises(MeasurementError):
        phase_margin(FREQUENCY[:10], three_poles(4.0))


def probe_runs(gain, r_out, r_load):
    """Both probe runs on an inverting driver (gain, output resistance) into a resistive load.

    Unknowns are v(load), v(driver) and the probe current from load to driver.
    """
    def solve(v_probe, i_inject):
        a = np.array([[1.0, -1.0, 0.0],
                      [-1.0 / r_load, 0.0, -1.0],
                      [-gain / r_out, -1.0 / r_out, 1.0]])
        b = np.array([v_probe, -i_inject, 0.0])
        return np.linalg.solve(a, b)

    v_load, v_driver, _ = solve(1.0, 0.0)
    _, _, i_probe = solve(0.0, 1.0)
    return (np.array([v_load]), np.array([v_driver])), np.array([i_probe])


def test_tian_resistive_divider():
    # the return ratio of an inverting gain of 50 through 1k into 3k is 37.5
    voltage, current = probe_runs(50.0, 1e3, 3e3)
    assert tian(voltage, current)[0].real == pytest.approx(37.5, rel=1e-9)
    # the loaded ratio changes with the divider, so swapping the resistors must show
    voltage, current = probe_runs(50.0, 3e3, 1e3)
    assert tian(voltage, current)[0].real == pytest.approx(12.5, rel=1e-9)


def test_tian_degenerate_probe_fails():
    with pytest.raises(MeasurementError):
        tian((np.array([0.0]), np.array([1.0])), np.array([0.5]))
