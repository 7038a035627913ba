"""The transistor two-tone's reading: known tones and products, settling, the floor, bad records."""

import csv
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from enkamp import MeasurementError
from enkamp import spectrum as spectra
from enkamp.model import behaviour, twotone
from enkamp.model.behaviour import Params

F0 = 2.44e9
SPACING = 20e6
CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
STOP = twotone.SETTLE + twotone.WINDOWS * twotone.WINDOW


def tone_time(stop=STOP):
    # uneven steps of 2 to 4 ps, as ngspice writes them, ending on the record's last sample
    rng = np.random.default_rng(5)
    time = np.cumsum(rng.uniform(2e-12, 4e-12, int(stop / 3e-12)))
    return np.concatenate(([0.0], time[time < stop], [stop]))


def products(time, lines):
    """A differential voltage of {offset in half spacings: (amplitude V, phase rad)}."""
    return sum(a * np.cos(2 * np.pi * (F0 + k * SPACING / 2) * time + phase)
               for k, (a, phase) in lines.items())


def twotone_waves(time, lines, isup=0.03, vdd=3.3, drift=0.0):
    out = products(time, lines)
    source = products(time, {-1: (0.05, 0.0), 1: (0.05, 0.0)})
    return {
        "src_p": source, "src_n": -source,
        # a resistive input of 50 ohm per leg takes half of each source
        "rfin_p": source / 2, "rfin_n": -source / 2,
        "rfout_p": out / 2 + 0.01, "rfout_n": -out / 2 + 0.01,
        "vsup": np.full(len(time), vdd),
        "isup": isup + drift * time / STOP,
        "iout": np.full(len(time), 0.012),
    }


# tones of 1 V (5 mW) and 0.5 V into 100 ohm, IM3 -30 and -40 dBc, IM5 -45 and -50 dBc of the
# tones' mean power (3.125 mW, 0.790569 V)
MEAN_V = np.sqrt(2 * 100 * 3.125e-3)
LINES = {-1: (1.0, 0.3), 1: (0.5, 1.0),
         -3: (MEAN_V * 10 ** (-30 / 20), 2.0), 3: (MEAN_V * 10 ** (-40 / 20), 0.1),
         -5: (MEAN_V * 10 ** (-45 / 20), 0.5), 5: (MEAN_V * 10 ** (-50 / 20), 1.5)}


def mirrored(lines):
    return {-k: value for k, value in lines.items()}


@pytest.mark.parametrize("lines, im3_side, im5_side", [(LINES, "low", "low"),
                                                        (mirrored(LINES), "high", "high")])
def test_known_products_either_side(lines, im3_side, im5_side):
    time = tone_time()
    spectrum, figures = twotone.window_figures(time, twotone_waves(time, lines), STOP, SPACING)
    assert figures["pout_dbm_total"] == pytest.approx(10 * np.log10(6.25), abs=0.02)
    assert figures["im3_dbc"] == pytest.approx(-30.0, abs=0.05)
    assert figures[f"im3_{im3_side}_dbc"] == pytest.approx(-30.0, abs=0.05)
    assert figures["im5_dbc"] == pytest.approx(-45.0, abs=0.05)
    assert figures[f"im5_{im5_side}_dbc"] == pytest.approx(-45.0, abs=0.05)
    other = "high" if im3_side == "low" else "low"
    assert figures[f"im3_{other}_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["floor_dbc"] < -80
    assert spectrum[1, 0] - spectrum[0, 0] == pytest.approx(10e6)


def test_supply_and_efficiency():
    # 6.25 mW out and 99 mW from the supply. Each tone of 0.05 V a leg from 50 ohm makes
    # 0.1^2 / 800 = 12.5 uW available, and the 50 ohm input takes all of it.
    time = tone_time()
    _, figures = twotone.window_figures(time, twotone_waves(time, LINES), STOP, SPACING)
    assert figures["pdc_w"] == pytest.approx(0.099, rel=1e-3)
    assert figures["pav_w"] == pytest.approx(25e-6, rel=1e-3)
    assert figures["pin_w"] == pytest.approx(25e-6, rel=1e-2)
    assert figures["pae_pct"] == pytest.approx(100 * (6.25e-3 - 25e-6) / 0.099, rel=1e-3)


def test_floor_shows_an_unsettled_tone():
    # a tone at f0 itself lies on an empty bin
    lines = dict(LINES)
    lines[0] = (MEAN_V * 10 ** (-50 / 20), 0.0)
    time = tone_time()
    _, figures = twotone.window_figures(time, twotone_waves(time, lines), STOP, SPACING)
    assert figures["floor_dbc"] == pytest.approx(-50.0, abs=0.05)
    with pytest.raises(MeasurementError, match="empty bins"):
        twotone.check_floor(figures)


def settled_pair(change):
    before = {"tone_low_dbm": 3.0, "tone_high_dbm": 0.0, "im3_low_dbc": -30.0,
              "im3_high_dbc": -40.0, "isup_a": 0.030}
    last = dict(before)
    for key, value in change.items():
        last[key] += value
    return last, before


@pytest.mark.parametrize("change", [{"tone_high_dbm": 0.1}, {"tone_low_dbm": -0.1},
                                    {"im3_high_dbc": 0.7}, {"im3_low_dbc": -0.7},
                                    {"isup_a": 0.3e-3}, {"isup_a": -0.3e-3}])
def test_unsettled_windows_fail(change):
    last, before = settled_pair(change)
    with pytest.raises(MeasurementError, match="not settled"):
        twotone.check_settled(last, before)
    with pytest.raises(MeasurementError, match="not settled"):
        twotone.check_settled(before, last)


def test_settled_windows_pass():
    last, before = settled_pair({"tone_low_dbm": 0.02, "im3_high_dbc": -0.3, "isup_a": 0.1e-3})
    settled = twotone.check_settled(last, before)
    assert settled["settle_im3_db"] == pytest.approx(0.3)
    assert settled["settle_supply_ma"] == pytest.approx(0.1)


def write_record(path, time, waves):
    names = ["time", "iout", "v(sp)", "v(sn)", "v(rfin_p)", "v(rfin_n)", "v(rfout_p)",
             "v(rfout_n)", "v(vsup)", "i(vsup)"]
    keys = ["iout", "src_p", "src_n", "rfin_p", "rfin_n", "rfout_p", "rfout_n", "vsup"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([time] + [waves[k] for k in keys] + [-waves["isup"]]))


def test_record_read_and_settled(tmp_path):
    time = tone_time()
    write_record(tmp_path / "twotone.data", time, twotone_waves(time, LINES))
    (tmp_path / "twotone.param").write_text("iout_nominal = 0.012\nbalun_rw = 4.6\n")
    _, figures = twotone.read_transistors(tmp_path / "twotone.data", tmp_path / "twotone.param",
                                          SPACING)
    assert figures["im3_dbc"] == pytest.approx(-30.0, abs=0.05)
    assert figures["settle_supply_ma"] < 1e-6


def test_drifting_supply_fails(tmp_path):
    time = tone_time()
    write_record(tmp_path / "twotone.data", time, twotone_waves(time, LINES, drift=1e-3))
    (tmp_path / "twotone.param").write_text("iout_nominal = 0.012\n")
    with pytest.raises(MeasurementError, match="supply current"):
        twotone.read_transistors(tmp_path / "twotone.data", tmp_path / "twotone.param", SPACING)


def test_short_record_fails(tmp_path):
    time = tone_time()
    keep = time <= 0.8 * STOP
    waves = {key: value[keep] for key, value in twotone_waves(time, LINES).items()}
    write_record(tmp_path / "twotone.data", time[keep], waves)
    (tmp_path / "twotone.param").write_text("iout_nominal = 0.012\n")
    with pytest.raises(MeasurementError, match="before"):
        twotone.read_transistors(tmp_path / "twotone.data", tmp_path / "twotone.param", SPACING)


def test_bad_or_missing_records_fail(tmp_path):
    shutil.copy(CASES / "model" / "twotone_garbled.data", tmp_path / "twotone.data")
    (tmp_path / "twotone.param").write_text("iout_nominal = 0.012\n")
    with pytest.raises(MeasurementError, match="fields"):
        twotone.read_transistors(tmp_path / "twotone.data", tmp_path / "twotone.param", SPACING)
    with pytest.raises(MeasurementError, match="no such file"):
        twotone.read_transistors(tmp_path / "none.data", tmp_path / "twotone.param", SPACING)
    time = tone_time(0.5 * STOP)
    write_record(tmp_path / "short.data", time, twotone_waves(time, LINES))
    with pytest.raises(MeasurementError, match="no such file"):
        twotone.read_transistors(tmp_path / "short.data", tmp_path / "none.param", SPACING)


def test_tones_off_the_window_fail():
    time = tone_time()
    with pytest.raises(MeasurementError, match="no bin"):
        twotone.window_figures(time, twotone_waves(time, LINES), STOP, 30e6)


def test_floor_bins_are_even_offsets():
    frequency = F0 + 10e6 * np.arange(-20, 21)
    pout = np.full(len(frequency), -150.0)
    for k, value in ((-1, 0.0), (1, 0.0), (-3, -30.0), (3, -31.0), (-5, -40.0), (5, -41.0),
                     (6, -90.0)):
        pout[np.argmin(np.abs(frequency - F0 - k * 10e6))] = value
    figures = spectra.twotone_figures(np.column_stack([frequency, pout]), F0, SPACING)
    assert figures["floor_dbc"] == pytest.approx(-90.0)
    assert figures["im5_low_dbc"] == pytest.approx(-40.0)
    assert figures["im5_high_dbc"] == pytest.approx(-41.0)


def test_model_sweep_of_a_cubic_compression(tmp_path):
    # a Rapp limiter of p = 1 well below its limit: IM3 and IM5 rise 2 and 4 dB a dB of drive
    result = subprocess.run(["make", "--no-print-directory", "model-osdi"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    params = Params(g=10.0, vsat=3.0, p=1.0)
    rows = twotone.model_sweep(params, tmp_path, ROOT / "build/model/enkamp_model.osdi", -20.0,
                               offsets=(-3.0, 0.0))
    twotone.write_rows(tmp_path / "sweep.csv", twotone.SWEEP_FIGURES, rows)
    with open(tmp_path / "sweep.csv") as handle:
        read = [[float(value) for value in row.values()] for row in csv.DictReader(handle)]
    low, high = (dict(zip(twotone.SWEEP_FIGURES, row)) for row in read)
    assert high["pin_dbm_total"] - low["pin_dbm_total"] == pytest.approx(3.0)
    # the tones compress by 0.07 dB more at the higher drive
    assert high["pout_dbm_total"] - low["pout_dbm_total"] == pytest.approx(2.93, abs=0.03)
    assert high["im3_low_dbc"] - low["im3_low_dbc"] == pytest.approx(6.0, abs=0.2)
    assert high["im5_high_dbc"] - low["im5_high_dbc"] == pytest.approx(12.0, abs=0.5)


@pytest.mark.parametrize("settings, code", [({}, {}),
                                            ({"SIGNOFF_CODE_IB1": "0.0"}, {"code_ib1": 0}),
                                            ({"SIGNOFF_CODE_IB1": "0", "SIGNOFF_CODE_IB0": "1.0"},
                                             {"code_ib1": 0, "code_ib0": 1})])
def test_bias_code_from_the_run(monkeypatch, settings, code):
    for name in ("SIGNOFF_CODE_IB1", "SIGNOFF_CODE_IB0"):
        monkeypatch.delenv(name, raising=False)
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    assert twotone.bias_code() == code


@pytest.mark.parametrize("value", ["0.5", "2", "high"])
def test_bias_code_bit_not_0_or_1(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_CODE_IB0", value)
    with pytest.raises(MeasurementError, match="code_ib0"):
        twotone.bias_code()


def fake_run(monkeypatch, tmp_path, settings):
    """A run folder and header for the twotone command, with the simulation left out."""
    (tmp_path / "header.spice").write_text("* header\n.param code_ib1=0.0\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    for name in ("SIGNOFF_PIN_DBM_TOTAL", "SIGNOFF_CODE_IB1", "SIGNOFF_CODE_IB0"):
        monkeypatch.delenv(name, raising=False)
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    decks = []

    def simulate(deck, folder, name):
        decks.append(deck)
        raise MeasurementError("not simulated")

    monkeypatch.setattr(twotone, "simulate", simulate)
    monkeypatch.chdir(Path(__file__).parent.parent)
    return decks


def test_given_drive_sets_the_code_after_the_deck(monkeypatch, tmp_path):
    decks = fake_run(monkeypatch, tmp_path, {"SIGNOFF_PIN_DBM_TOTAL": "-20.3",
                                             "SIGNOFF_CODE_IB1": "0.0", "SIGNOFF_CODE_IB0": "1"})
    with pytest.raises(MeasurementError, match="not simulated"):
        twotone.measure_given_drive()
    lines = decks[0].splitlines()
    # the deck's own code 10, then the run's code 01 over it, before the control block
    own = lines.index(".param code_ib1=1 code_ib0=0")
    assert lines.index(".param code_ib1=0") > own
    assert lines.index(".param code_ib0=1") > own
    assert lines.index(".param code_ib0=1") < lines.index(".control")
    amplitude = behaviour.tone_amplitude(-20.3)
    assert f"alterparam tone_amp={amplitude:.9g}" in lines
    assert behaviour.tone_amplitude(-17.3) == pytest.approx(amplitude * 10 ** (3 / 20))


def test_given_drive_needs_a_drive(monkeypatch, tmp_path):
    decks = fake_run(monkeypatch, tmp_path, {"SIGNOFF_CODE_IB1": "0"})
    with pytest.raises(MeasurementError, match="no drive given"):
        twotone.measure_given_drive()
    assert not decks


def test_fitted_run_keeps_code_10(monkeypatch, tmp_path):
    fake_run(monkeypatch, tmp_path, {"SIGNOFF_CODE_IB1": "0"})
    monkeypatch.setattr(twotone, "compiled_model", lambda root: Path(__file__))
    with pytest.raises(MeasurementError, match="fitted at bias code 10"):
        twotone.measure()
