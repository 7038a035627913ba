"""The behavioural model through ngspice against its equations and known answers, and its figures."""

import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from enkamp import MeasurementError
from enkamp import spectrum as spectra
from enkamp.model import behaviour
from enkamp.model.behaviour import Params
from enkamp.model.bench import BLOCK_LEVELS_DBM

ROOT = Path(__file__).parent.parent
OSDI = ROOT / "build" / "model" / "enkamp_model.osdi"
CASES = Path(__file__).parent / "cases" / "model"
F0 = 2.44e9

# expansion, an AM-PM knee near -6 dBm that folds back, and a small-signal phase
EXPANDING = Params(g=15.0, vsat=5.0, p=2.5, a=10.0, b=4.0, ampm=0.4, a2_knee=0.05, rise=1.5,
                   sharpness=1.0, fold=1.3, phi0=0.6)

# a sharp knee, whose softplus in the module takes its large-argument branch above it
SHARP = Params(g=15.0, vsat=5.0, p=2.5, a=10.0, b=4.0, ampm=-0.4, a2_knee=0.03, rise=2.0,
               sharpness=6.0, fold=1.4, phi0=0.2)

# 28 dB small-signal gain, a little expansion, a 1 dB compression point near 17 dBm and an AM-PM
# knee near -17 dBm, much as the block runs give at tt
PLAUSIBLE = Params(g=25.0, vsat=4.1, p=1.2, a=130.0, b=95.0, ampm=0.36, a2_knee=0.0038,
                   rise=1.67, sharpness=0.79, fold=1.23, phi0=-1.8)

# the same without expansion, with a harder knee and Saleh's AM-PM 0.5 A^2 / (1 + 3 A^2), whose
# IM3 at 6 dB back-off is near -40 dBc
LIMITER = Params(g=25.0, vsat=4.1, p=2.0, ampm=0.5 / 3, a2_knee=1 / 3, phi0=-1.8)


@pytest.fixture(scope="module")
def osdi():
    # make rebuilds the model when its source is newer, so no test runs a stale build
    result = subprocess.run(["make", "--no-print-directory", "model-osdi"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"make model-osdi failed\n{result.stdout}{result.stderr}")
    return OSDI


def envelope_twotone(params, amplitude):
    """Tone and IM3 amplitudes from the equations on the complex envelope of two tones.

    Each tone has amplitude volts at the model's input, and two beats are sampled.
    """
    theta = 4 * np.pi * np.arange(8192) / 8192
    envelope = amplitude * (np.exp(-0.5j * theta) + np.exp(0.5j * theta))
    output, phase = behaviour.amam(params, np.abs(envelope))
    lines = np.fft.fft(output * np.exp(1j * (np.angle(envelope) + phase))) / len(theta)
    return abs(lines[-1]), abs(lines[-3])


# model against its equations

def test_card_names_every_parameter():
    line = PLAUSIBLE.model_line("amp")
    assert line.startswith(".model amp enkamp_model ")
    names = [pair.split("=")[0] for pair in line.split()[3:]]
    expected = ["g", "vsat", "p", "a", "b", "ampm", "a2_knee", "rise", "sharpness", "fold",
                "phi0", "fraction", "f0", "rin", "rout", "a2_floor"]
    assert sorted(names) == sorted(expected)
    assert "vsat=4.1" in line


@pytest.mark.parametrize("params", [EXPANDING, replace(EXPANDING, rin=60.0, rout=150.0), SHARP])
def test_model_matches_equations(tmp_path, params, osdi):
    levels = np.array([-30.0, -15.0, -8.0, -4.0, 0.0, 5.0])
    sweep = behaviour.run_sweep(params, tmp_path, levels, osdi)
    mirror = behaviour.mirror_sweep(params, levels)

    # the set must reach past expansion into compression to test anything
    assert mirror[:, 2].max() > mirror[0, 2] + 1
    assert mirror[-1, 2] < mirror[0, 2] - 5
    assert np.ptp(mirror[:, 3]) > 10
    np.testing.assert_allclose(sweep[:, 0], levels)
    np.testing.assert_allclose(sweep[:, 2], mirror[:, 2], atol=0.05)
    np.testing.assert_allclose(sweep[:, 3], mirror[:, 3], atol=0.5)


@pytest.mark.parametrize("fraction", [0.35, 0.5, 0.7])
def test_fraction_moves_gain_and_compression_by_20_log_f(tmp_path, fraction, osdi):
    levels = np.array([-30.0, -15.0, -8.0, -4.0, 0.0, 5.0])
    whole = behaviour.mirror_sweep(PLAUSIBLE, levels)
    part = replace(PLAUSIBLE, fraction=fraction)
    sweep = behaviour.run_sweep(part, tmp_path, levels, osdi)
    step = 20 * np.log10(fraction)
    np.testing.assert_allclose(sweep[:, 1] - whole[:, 1], step, atol=0.05)

    # the compression point moves in output only, so the drive that reaches it is the same
    fine = np.arange(-30.0, 10.0, 0.25)
    whole_fine = behaviour.mirror_sweep(PLAUSIBLE, fine)
    part_fine = behaviour.mirror_sweep(part, fine)
    assert behaviour.p1db(part_fine) - behaviour.p1db(whole_fine) == pytest.approx(step, abs=0.01)
    assert behaviour.drive_for(part_fine, behaviour.p1db(part_fine)) == pytest.approx(
        behaviour.drive_for(whole_fine, behaviour.p1db(whole_fine)), abs=0.01)


def test_segment_fraction_per_code():
    assert [behaviour.segment_fraction(code) for code in (3, 2, 1, 0)] == pytest.approx(
        [1.0, 0.7, 0.5, 0.4])


@pytest.mark.parametrize("code", [4, -1, 1.5, None])
def test_segment_code_out_of_range_fails(code):
    with pytest.raises(MeasurementError, match="segment code"):
        behaviour.segment_fraction(code)


@pytest.mark.parametrize("fraction", [0.0, -0.5, 1.2])
def test_fraction_out_of_range_fails(fraction):
    with pytest.raises(MeasurementError, match="segment fraction"):
        behaviour.mirror_sweep(replace(PLAUSIBLE, fraction=fraction), [-30.0])


def test_fraction_out_of_range_stops_the_model(tmp_path, osdi):
    with pytest.raises(MeasurementError):
        behaviour.run_sweep(replace(PLAUSIBLE, fraction=1.5), tmp_path, [-30.0, -20.0], osdi)


def test_floor_reaches_the_model(tmp_path, osdi):
    # a floor of 0.01 V^2 drives a 0.1 V limit of gain 10 hard at any level, about -20 dB
    params = Params(g=10.0, vsat=0.1, p=1.0, floor=1e-2)
    sweep = behaviour.run_sweep(params, tmp_path, [-60.0], osdi)
    mirror = behaviour.mirror_sweep(params, [-60.0])
    assert mirror[0, 2] < 20.0 - 15.0
    assert sweep[0, 2] == pytest.approx(mirror[0, 2], abs=0.05)


def test_small_signal_gain_is_g(tmp_path, osdi):
    params = Params(g=15.0, vsat=10.0, p=50.0)
    sweep = behaviour.run_sweep(params, tmp_path, [-40.0, -35.0], osdi)
    np.testing.assert_allclose(sweep[:, 2], 20 * np.log10(15.0), atol=0.05)
    np.testing.assert_allclose(sweep[:, 3], 0.0, atol=0.5)


@pytest.mark.parametrize("slope", [2.0, -2.0])
def test_positive_ampm_leads(tmp_path, slope, osdi):
    # a knee far above the drive leaves slope A^2 within 0.2 %
    params = Params(g=15.0, vsat=10.0, ampm=100 * slope, a2_knee=100.0, phi0=0.3)
    sweep = behaviour.run_sweep(params, tmp_path, [-40.0, 0.0], osdi)

    # 0 dBm puts 0.447 V on the matched input, about 23 deg
    expected = np.degrees(slope * behaviour.leg_amplitude(0.0) ** 2)
    assert abs(expected) > 15
    assert sweep[0, 3] == pytest.approx(np.degrees(0.3), abs=0.5)
    assert sweep[1, 3] - sweep[0, 3] == pytest.approx(expected, rel=0.02)


# the fit of the block run at ff_cold (signoff run, bench model), the corner with the most
# expansion, and the plausible set
FF_COLD = Params(g=34.842, vsat=5.2363, p=1.1775, a=591.2, b=508.94, ampm=0.58734,
                 a2_knee=0.0021011, rise=2.0307, sharpness=0.5, fold=1.4642, phi0=-2.8734)


@pytest.mark.parametrize("params", [PLAUSIBLE, FF_COLD])
def test_output_monotonic_and_below_vsat(tmp_path, params, osdi):
    # up to 10 dB past the block run's top level
    top = BLOCK_LEVELS_DBM[-1]
    levels = np.arange(-30.0, top + 10.25, 0.5)
    sweep = behaviour.run_sweep(params, tmp_path, levels, osdi)
    assert np.all(np.diff(sweep[:, 1]) > 0)
    load_amplitude = np.sqrt(2 * 100 * 1e-3 * 10 ** (sweep[:, 1] / 10))
    assert load_amplitude.max() < params.vsat
    assert load_amplitude.max() > 0.9 * params.vsat
    mirror = behaviour.mirror_sweep(params, levels)
    assert behaviour.p1db(sweep) == pytest.approx(behaviour.p1db(mirror), abs=0.05)


# the AM-PM law

# rise 1.5, sharpness 1, fold 1.25: 1 / 2^0.625 at s = 1, 8 / 65^0.625 at s = 4
KNEE = Params(ampm=0.2, a2_knee=0.01, rise=1.5, sharpness=1.0, fold=1.25)


def test_phase_law_known_values():
    np.testing.assert_allclose(behaviour.phase(KNEE, [0.01, 0.04]), [0.129684, 0.117774],
                               rtol=1e-5)
    lag = replace(KNEE, ampm=-0.2)
    np.testing.assert_allclose(behaviour.phase(lag, [0.01, 0.04]), [-0.129684, -0.117774],
                               rtol=1e-5)


def test_phase_law_is_saleh_at_its_defaults():
    # ampm x / (1 + x) is alpha A^2 / (1 + beta A^2) with alpha = ampm / a2_knee, beta = 1 / a2_knee
    a2 = np.array([1e-4, 0.02, 0.3, 5.0])
    saleh = Params(ampm=0.5 / 3, a2_knee=1 / 3)
    np.testing.assert_allclose(behaviour.phase(saleh, a2), 0.5 * a2 / (1 + 3 * a2), rtol=1e-9)


def test_phase_law_rises_knees_and_folds():
    a2 = np.geomspace(1e-6, 1e4, 2001)
    phi = behaviour.phase(KNEE, a2)

    # s^1.5 far below the knee, s^(1.5 * (1 - 1.25)) far above it, never past ampm
    assert phi[0] == pytest.approx(0.2 * (1e-6 / 0.01) ** 1.5, rel=1e-4)
    assert phi[-1] == pytest.approx(0.2 * (1e4 / 0.01) ** -0.375, rel=1e-3)
    assert np.all(phi > 0) and phi.max() < 0.2

    # the peak is at s^3 = 1 / (fold - 1), s = 4^(1/3)
    assert a2[np.argmax(phi)] == pytest.approx(0.01 * 4 ** (1 / 3), rel=0.01)


def test_phase_law_overflows_nowhere():
    steep = Params(ampm=0.3, a2_knee=1e-6, rise=3.0, sharpness=10.0, fold=3.0)
    phi = behaviour.phase(steep, [1e-18, 1e-6, 1e4])
    assert np.all(np.isfinite(phi))
    assert phi[0] == 0.0 or phi[0] < 1e-30


# two tones

def test_twotone_of_a_cubic_compression(tmp_path, osdi):
    # a Rapp limiter of p = 1, whose gain falls as 1 - k at first, so the textbook IM3 is
    # k / (1 - 3 k) with k = (G A)^2 / (2 Vsat^2) for A per tone at the input
    params = Params(g=10.0, vsat=3.0, p=1.0)
    spectrum, figures = behaviour.run_twotone(params, tmp_path, -25.0, osdi)

    tone = float(behaviour.leg_amplitude(-25.0 - 10 * np.log10(2)))
    k = (10.0 * tone) ** 2 / (2 * 3.0 ** 2)
    assert figures["im3_low_dbc"] == pytest.approx(20 * np.log10(k / (1 - 3 * k)), abs=0.25)
    assert figures["im3_high_dbc"] == pytest.approx(figures["im3_low_dbc"], abs=0.05)
    tone_out = 10.0 * tone * (1 - 3 * k)
    assert figures["pout_dbm_total"] == pytest.approx(
        10 * np.log10(2 * tone_out ** 2 / 200 / 1e-3), abs=0.05)

    # the equations on the envelope, to the fifth order and past
    lines = envelope_twotone(params, tone)
    assert figures["im3_dbc"] == pytest.approx(20 * np.log10(lines[1] / lines[0]), abs=0.05)

    # 0.5 MHz bins, a clean floor
    assert spectrum[1, 0] - spectrum[0, 0] == pytest.approx(0.5e6)
    assert figures["floor_dbc"] < -100


def test_im3_at_six_db_backoff(tmp_path, osdi):
    spectrum, figures = behaviour.im3_at_backoff(LIMITER, tmp_path, osdi)
    assert figures["p1db_dbm"] == pytest.approx(17.0, abs=0.5)
    assert figures["pout_dbm_total"] == pytest.approx(figures["p1db_dbm"] - 6.0, abs=0.2)

    tone = float(behaviour.leg_amplitude(figures["pin_dbm_total"] - 10 * np.log10(2)))
    lines = envelope_twotone(LIMITER, tone)
    assert figures["im3_dbc"] == pytest.approx(20 * np.log10(lines[1] / lines[0]), abs=0.2)
    assert figures["im3_dbc"] == pytest.approx(max(figures["im3_low_dbc"],
                                                   figures["im3_high_dbc"]))


def synthetic_spectrum(tones_dbm, products_dbm):
    frequency = F0 + 0.5e6 * np.arange(-40, 41)
    pout = np.full(len(frequency), -150.0)
    for offset, value in zip((-0.5e6, 0.5e6, -1.5e6, 1.5e6), (*tones_dbm, *products_dbm)):
        pout[np.argmin(np.abs(frequency - F0 - offset))] = value
    return np.column_stack([frequency, pout])


@pytest.mark.parametrize("products, worst", [((-31.25, -41.25), "low"),
                                              ((-41.25, -31.25), "high")])
def test_worse_im3_side_either_order(products, worst):
    # tones of 1 and 0.5 mW have a mean of -1.25 dBm
    figures = spectra.twotone_figures(synthetic_spectrum((0.0, -3.0103), products), F0, 1e6)
    assert figures["im3_dbc"] == pytest.approx(-30.0, abs=1e-3)
    assert figures[f"im3_{worst}_dbc"] == pytest.approx(-30.0, abs=1e-3)
    assert figures["pout_dbm_total"] == pytest.approx(10 * np.log10(1.5), abs=1e-3)


def test_tone_off_the_bins_fails():
    with pytest.raises(MeasurementError, match="no bin"):
        spectra.twotone_figures(synthetic_spectrum((0.0, 0.0), (-40.0, -40.0)), F0 + 0.2e6, 1e6)


def test_spectrum_of_a_known_tone():
    # 1 V at f0 across 100 ohm is 5 mW, read from 10 ps steps off the grid as ngspice writes them
    time = np.append(0.99e-6 + 2.8e-12 + 1e-11 * np.arange(201000), 3e-6)
    spectrum = behaviour.spectrum_of(time, np.cos(2 * np.pi * F0 * time + 0.4))
    assert spectra.bin_at(spectrum, F0) == pytest.approx(10 * np.log10(5.0), abs=0.03)
    assert spectra.bin_at(spectrum, F0 + 0.5e6) < -100


# figures of a sweep

def synthetic_sweep(pout, gain, phase=None):
    pout = np.asarray(pout, dtype=float)
    gain = np.asarray(gain, dtype=float)
    phase = np.zeros(len(pout)) if phase is None else np.asarray(phase, dtype=float)
    return np.column_stack([pout - gain, pout, gain, phase])


def test_p1db_of_a_synthetic_sweep():
    # gain expands, then falls through 19 dB halfway between 14 and 16 dBm out
    sweep = synthetic_sweep([0, 5, 10, 14, 16, 18], [20.0, 20.3, 20.1, 19.5, 18.5, 17.0])
    assert behaviour.p1db(sweep) == 15.0

    # a level on the point itself, and a later recovery that must not count
    sweep = synthetic_sweep([0, 5, 10, 12, 14], [20.0, 19.6, 19.0, 18.5, 19.4])
    assert behaviour.p1db(sweep) == 10.0


def test_p1db_not_reached_fails():
    sweep = synthetic_sweep([0, 5, 10, 14], [20.0, 19.8, 19.5, 19.1])
    with pytest.raises(MeasurementError, match="never 1 dB"):
        behaviour.p1db(sweep)


def test_at_output_of_a_synthetic_sweep():
    sweep = synthetic_sweep([0, 10, 14, 16], [20.0, 19.8, 19.2, 18.0], [40.0, 41.0, 44.0, 50.0])
    gain, phase = behaviour.at_output(sweep, 15.0)
    assert gain == pytest.approx(18.6)
    assert phase == pytest.approx(7.0)


@pytest.mark.parametrize("pout", [-1.0, 16.5])
def test_at_output_outside_the_sweep_fails(pout):
    sweep = synthetic_sweep([0, 10, 14, 16], [20.0, 19.8, 19.2, 18.0])
    with pytest.raises(MeasurementError, match="bracket"):
        behaviour.at_output(sweep, pout)


def test_falling_drive_fails():
    sweep = synthetic_sweep([0, 10, 14], [20.0, 19.8, 19.2])[::-1]
    with pytest.raises(MeasurementError, match="rise"):
        behaviour.p1db(sweep)


# failures of a run

def test_missing_model_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no compiled model"):
        behaviour.run_sweep(PLAUSIBLE, tmp_path, [-30.0], tmp_path / "none.osdi")


def test_model_that_does_not_load_fails(tmp_path):
    with pytest.raises(MeasurementError, match="osdi"):
        behaviour.run_sweep(PLAUSIBLE, tmp_path, [-30.0], ROOT / "model" / "enkamp_model.va")


def test_unknown_model_parameter_fails(tmp_path, monkeypatch, osdi):
    # ngspice only warns about a parameter it does not know and runs on the default
    values = PLAUSIBLE.card_values()
    monkeypatch.setattr(Params, "card_values", lambda self: {**values, "floor": 1e-3})
    with pytest.raises(MeasurementError, match="unrecognized parameter"):
        behaviour.run_sweep(PLAUSIBLE, tmp_path, [-30.0], osdi)


@pytest.mark.parametrize("case, message", [("sweep_garbled.data", "fields"),
                                           ("sweep_nan.data", "not finite")])
def test_bad_sweep_file_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "sweep_000.data")
    with pytest.raises(MeasurementError, match=message):
        behaviour.read_sweep(tmp_path, [-30.0], F0)


def test_missing_level_fails(tmp_path, osdi):
    behaviour.run_sweep(PLAUSIBLE, tmp_path, [-30.0, -20.0], osdi)
    (tmp_path / "sweep_001.data").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        behaviour.read_sweep(tmp_path, [-30.0, -20.0], F0)


def test_short_sweep_record_fails(tmp_path):
    time = np.linspace(0, 10 / F0, 1001)
    wave = np.sin(2 * np.pi * F0 * time)
    with (tmp_path / "sweep_000.data").open("w") as handle:
        handle.write("time v(sp) v(sn) v(outp) v(outn)\n")
        np.savetxt(handle, np.column_stack([time, wave, -wave, wave, -wave]))
    with pytest.raises(MeasurementError, match="before"):
        behaviour.read_sweep(tmp_path, [-30.0], F0)


def test_bad_twotone_file_fails(tmp_path):
    shutil.copy(CASES / "twotone_garbled.data", tmp_path / "twotone.data")
    with pytest.raises(MeasurementError, match="fields"):
        behaviour.read_twotone(tmp_path / "twotone.data", F0, 1e6)
    with pytest.raises(MeasurementError, match="no such file"):
        behaviour.read_twotone(tmp_path / "none.data", F0, 1e6)


def test_stale_output_is_removed(tmp_path):
    # a level left by an earlier run must not stand in for one that failed
    (tmp_path / "sweep_000.data").write_text("stale\n")
    with pytest.raises(MeasurementError):
        behaviour.run_sweep(PLAUSIBLE, tmp_path, [-30.0], ROOT / "model" / "enkamp_model.va")
    assert not (tmp_path / "sweep_000.data").exists()
