import numpy as np
import pytest

from enkamp import MeasurementError
from enkamp import sparam, waveform
from enkamp.waveform import (compression_db, first_rise, fundamental_power, pae_pct, settling_time,
                             transducer_gain_db)
from enkamp.wrdata import read_params, read_table

F0 = 2.44e9


def tone(amplitude, cycles=30, points=4000):
    # uneven steps, as ngspice writes them
    time = np.sort(np.random.default_rng(1).uniform(0, cycles / F0, points))
    return time, amplitude * np.sin(2 * np.pi * F0 * time + 0.3)


def test_fundamental_power_known_tone():
    # 1 V peak across 100 ohm is 5 mW
    time, volts = tone(1.0)
    assert fundamental_power(time, volts, F0, cycles=20) == pytest.approx(5e-3, rel=1e-2)


def test_gain_and_pae_signs():
    # 10 mW out for -20 dBm available is 30 dB
    assert transducer_gain_db(10e-3, -20.0) == pytest.approx(30.0)
    assert pae_pct(25e-3, 1e-3, 120e-3) == pytest.approx(20.0)
    assert pae_pct(1e-3, 25e-3, 120e-3) < 0


def test_short_record_fails():
    time, volts = tone(1.0, cycles=5)
    with pytest.raises(MeasurementError):
        fundamental_power(time, volts, F0, cycles=20)


def unilateral(s11, s22, s21=3.0):
    s = np.zeros((1, 2, 2), dtype=complex)
    s[0, 0, 0], s[0, 1, 1], s[0, 1, 0] = s11, s22, s21
    return s


def test_mu_unilateral():
    # with S12 = 0, mu = (1 - |S11|^2) / (|S22| (1 - |S11|^2)) = 1 / |S22|
    assert sparam.mu(unilateral(0.3, 0.8))[0] == pytest.approx(1.25)
    assert sparam.mu(unilateral(0.5j, -0.5))[0] == pytest.approx(2.0)


def test_mixed_mode_port_order():
    # p to p and n to n through lines of gain 2 give Sdd21 = Scc21 = 2 and no conversion
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 2, 0] = s[0, 3, 1] = 2.0
    mm = sparam.mixed_mode(np.array([F0]), s)
    assert mm[0, 1, 0] == pytest.approx(2.0)
    assert mm[0, 3, 2] == pytest.approx(2.0)
    assert abs(mm[0, 3, 0]) < 1e-12
    # a crossed pair is differential gain of -2
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 3, 0] = s[0, 2, 1] = 2.0
    assert sparam.mixed_mode(np.array([F0]), s)[0, 1, 0] == pytest.approx(-2.0)


def test_band_worst_either_order():
    frequency = np.linspace(2.3e9, 2.6e9, 31)
    for gains in (np.linspace(10, 5, 31), np.linspace(5, 10, 31)):
        s = np.zeros((31, 4, 4), dtype=complex)
        s[:, 2, 0] = s[:, 3, 1] = gains
        s[:, 0, 0] = s[:, 1, 1] = 0.1
        figures = sparam.band_figures(frequency, s)
        # the worst lies on a band edge
        edges = np.interp([2.4e9, 2.4835e9], frequency, gains)
        assert figures["s21_db_min"] == pytest.approx(20 * np.log10(edges.min()), abs=0.02)
        assert figures["s11_db_max"] == pytest.approx(-20.0, abs=1e-6)


def test_band_not_covered_fails():
    frequency = np.linspace(2.41e9, 2.6e9, 31)
    with pytest.raises(MeasurementError):
        sparam.band_figures(frequency, np.zeros((31, 4, 4), dtype=complex))


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.data")
    garbled = tmp_path / "garbled.data"
    garbled.write_text(" time vout\n 1.0 2.0\n 2.0 abc\n")
    with pytest.raises(MeasurementError):
        read_table(garbled)
    params = tmp_path / "bad.param"
    params.write_text("f0 2.44e9\n")
    with pytest.raises(MeasurementError):
        read_params(params)


def test_settling_known_answer():
    # a current that steps to 0.5 of nominal, then reaches nominal 3 us after the edge at 1 us
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 4e-6, 0.5e-3, 1.0e-3)
    assert settling_time(time, current, 1e-3, 1e-6) == pytest.approx(3e-6, abs=2e-8)
    # overshoot that leaves the band late is counted
    current = current.copy()
    current[(time > 6e-6) & (time < 7e-6)] = 1.2e-3
    assert settling_time(time, current, 1e-3, 1e-6) == pytest.approx(6e-6, abs=2e-8)


def test_settling_never_settles_fails():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasurementError):
        settling_time(time, np.full_like(time, 0.5e-3), 1e-3, 1e-6)
    with pytest.raises(MeasurementError):
        settling_time(time, np.full_like(time, 1e-3), 0.0, 1e-6)


def test_first_rise():
    time = np.linspace(0, 2e-6, 201)
    enable = np.clip((time - 1e-6) / 10e-9, 0, 1) * 3.3
    assert first_rise(time, enable, 1.65) == pytest.approx(1.005e-6, abs=1e-9)
    with pytest.raises(MeasurementError):
        first_rise(time, np.zeros_like(time), 1.65)


def test_compression_known_curve():
    # gain 20 dB, falling by 1 dB at exactly 14 dBm out
    pout = np.array([0.0, 10.0, 13.0, 15.0, 17.0])
    gain = np.array([20.0, 20.0, 19.5, 18.5, 17.0])
    assert compression_db(pout, gain, 14.0) == pytest.approx(1.0)
    # an expanding stage gives a negative figure, not its magnitude
    assert compression_db(pout, 40 - gain, 14.0) == pytest.approx(-1.0)
    with pytest.raises(MeasurementError):
        compression_db(pout[:3], gain[:3], 14.0)


def test_phasor_known_phase():
    t = np.linspace(0, 20 / F0, 20 * 200 + 1)
    lead = waveform.phasor(t, 0.8 * np.cos(2 * np.pi * F0 * t + 0.5), F0, 8)
    lag = waveform.phasor(t, 0.8 * np.cos(2 * np.pi * F0 * t - 0.5), F0, 8)
    assert abs(lead) == pytest.approx(0.8, rel=1e-3)
    assert np.angle(lead) == pytest.approx(0.5, abs=1e-3)
    assert np.angle(lag) == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("text, message", [("f0 = 2.44e9\nf0 = 2.4e9\n", "twice"),
                                           ("iout_nominal = nan\n", "not finite"),
                                           ("cycles 20\n", "no '='")])
def test_params_garbled_fail(tmp_path, text, message):
    path = tmp_path / "bench.param"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_params(path)


def output_pair(fundamental=1.1, h2_dbc=-45.0, h3_dbc=-27.0, cm_dbc=-20.0, cycles=30):
    """Output legs with known differential H2 and H3 and a known common-mode 2 f0.

    The legs carry +-fundamental, so the difference has 2 * fundamental; the common mode c
    drives both 50 ohm legs, c^2 / 50 in all against (2 * fundamental)^2 / 200 differential,
    so cm_dbc is 20 log(c / fundamental).
    """
    time = np.sort(np.random.default_rng(3).uniform(0, cycles / F0, 9000))
    phase = 2 * np.pi * F0 * time
    a2 = fundamental * 10 ** (h2_dbc / 20)
    a3 = fundamental * 10 ** (h3_dbc / 20)
    common = fundamental * 10 ** (cm_dbc / 20)
    differential = (fundamental * np.cos(phase + 0.3) + a2 * np.cos(2 * phase - 1.0)
                    + a3 * np.cos(3 * phase + 2.0))
    cm = common * np.cos(2 * phase + 0.7) + 0.02
    return time, cm + differential, cm - differential


def test_harmonics_known_answer():
    time, vp, vn = output_pair()
    assert waveform.harmonic_dbc(time, vp, vn, F0, 8, 2) == pytest.approx(-45.0, abs=0.05)
    assert waveform.harmonic_dbc(time, vp, vn, F0, 8, 3) == pytest.approx(-27.0, abs=0.05)
    # a factor of 2 in the common mode's amplitude or its power would show as 6 or 3 dB
    assert waveform.common_mode_2f0_dbc(time, vp, vn, F0, 8) == pytest.approx(-20.0, abs=0.05)


def test_harmonics_common_mode_and_differential_kept_apart():
    # a large common mode leaves the differential H2 alone, and the other way round
    time, vp, vn = output_pair(h2_dbc=-20.0, cm_dbc=-50.0)
    assert waveform.harmonic_dbc(time, vp, vn, F0, 8, 2) == pytest.approx(-20.0, abs=0.05)
    assert waveform.common_mode_2f0_dbc(time, vp, vn, F0, 8) == pytest.approx(-50.0, abs=0.1)
    time, vp, vn = output_pair(h2_dbc=-50.0, cm_dbc=-20.0)
    assert waveform.harmonic_dbc(time, vp, vn, F0, 8, 2) == pytest.approx(-50.0, abs=0.1)


def test_harmonics_legs_swapped():
    # swapping the legs flips the differential signal, not its harmonics against the fundamental
    time, vp, vn = output_pair()
    for order, expected in ((2, -45.0), (3, -27.0)):
        assert waveform.harmonic_dbc(time, vn, vp, F0, 8, order) == pytest.approx(expected, abs=0.05)
    assert waveform.common_mode_2f0_dbc(time, vn, vp, F0, 8) == pytest.approx(-20.0, abs=0.05)
    # both legs in phase are all common mode, with no differential fundamental to refer to
    with pytest.raises(MeasurementError):
        waveform.harmonic_dbc(time, vp, vp, F0, 8, 3)
    with pytest.raises(MeasurementError):
        waveform.common_mode_2f0_dbc(time, vp, vp, F0, 8)


def test_harmonics_short_record_fails():
    time, vp, vn = output_pair(cycles=5)
    with pytest.raises(MeasurementError):
        waveform.harmonic_dbc(time, vp, vn, F0, 8, 3)


def test_mean_drift_known_ramp():
    # 1 mA per 100 cycles moves the mean of each 50-cycle window by 0.5 mA
    time = np.sort(np.random.default_rng(4).uniform(0, 300 / F0, 30000))
    current = 0.04 + 1e-3 * time * F0 / 100 + 5e-3 * np.sin(2 * np.pi * 2 * F0 * time)
    assert waveform.mean_drift(time, current, F0, 50) == pytest.approx(0.5e-3, abs=5e-6)
    assert waveform.mean_drift(time, -current, F0, 50) == pytest.approx(-0.5e-3, abs=5e-6)
    with pytest.raises(MeasurementError):
        waveform.mean_drift(time, current, F0, 160)
