"""The tone bench's post script: known gain, and the bias check on the transient's first point."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from enkamp import MeasurementError
from enkamp.post import tone

F0 = 2.44e9
CASES = Path(__file__).parent / "cases"


def write_run(folder, gain_db=23.0, start_ma=12.0, nominal=12e-3, pav_dbm=-25.0):
    """A tone run of a linear amplifier whose output-stage current starts at start_ma."""
    t = np.arange(60 * 64 + 1) / (64 * F0)
    pout_w = 1e-3 * 10 ** ((pav_dbm + gain_db) / 10)
    vout = np.sqrt(2 * 100 * pout_w) * np.sin(2 * np.pi * F0 * t + 0.7)
    # the current drifts after the start, so only the first point may be read
    iout = np.full_like(t, 1e-3 * start_ma)
    iout[1:] = 12e-3
    with (folder / "tone.data").open("w") as handle:
        handle.write("time vout iout\n")
        np.savetxt(handle, np.column_stack([t, vout, iout]), fmt="%.10e")
    (folder / "tone.param").write_text(f"f0 = {F0}\npav_dbm = {pav_dbm}\niout_nominal = {nominal}\n")


def test_known_gain_and_start(tmp_path):
    write_run(tmp_path, gain_db=23.0, start_ma=11.0)
    figures = tone.measure_folder(tmp_path)
    assert figures["gain_db"] == pytest.approx(23.0, abs=0.01)
    assert figures["start_iout_ma"] == pytest.approx(11.0, rel=1e-6)


@pytest.mark.parametrize("start_ma", [6.0, 24.0, -12.0, 0.0])
def test_wrong_starting_bias_fails(tmp_path, start_ma):
    # half, twice, the wrong sign, and a dead loop
    write_run(tmp_path, start_ma=start_ma)
    with pytest.raises(MeasurementError, match="verified bias"):
        tone.measure_folder(tmp_path)


def test_post_script_exits_1_on_bad_bias(tmp_path, failed_post):
    write_run(tmp_path, start_ma=6.0)
    err = failed_post(tone.measure, tmp_path)
    assert "verified bias" in err.err
    assert "gain_db" not in err.out


def test_deck_without_current_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "tone_no_iout.data", tmp_path / "tone.data")
    with pytest.raises(MeasurementError, match="iout"):
        tone.measure_folder(tmp_path)


def test_param_without_nominal_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "tone_no_nominal.param", tmp_path / "tone.param")
    with pytest.raises(MeasurementError, match="iout_nominal"):
        tone.measure_folder(tmp_path)


def test_missing_and_garbled_data_fail(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "power_garbled.data", tmp_path / "tone.data")
    with pytest.raises(MeasurementError):
        tone.measure_folder(tmp_path)
    (tmp_path / "tone.data").unlink()
    with pytest.raises(MeasurementError):
        tone.measure_folder(tmp_path)
