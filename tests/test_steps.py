"""The steps bench's measurement: a known step, either order of levels, and its failures."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from enkamp import MeasurementError
from enkamp.post import steps

F0 = 2.44e9
W = 2 * np.pi * F0
CASES = Path(__file__).parent / "cases"
POINTS = 64


def write_level(path, pav_dbm, gain_db, idle, cycles=120, vsat=None, idc=0.03):
    """A made-up amplifier of gain_db from pav_dbm available, soft-limited at vsat volts
    differential when given, with a steady supply current idc at 3.3 V."""
    t = np.arange(cycles * POINTS + 1) / (POINTS * F0)
    amp = np.sqrt(200e-3 * 10 ** (pav_dbm / 10))
    vd = np.sqrt(2 * 100 * 10 ** ((pav_dbm + gain_db) / 10) * 1e-3)
    if vsat is not None:
        vd = vsat * np.tanh(vd / vsat)
    sine = np.sin(W * t)
    out = 0.5 * vd * np.sin(W * t + 0.7)
    columns = {
        "iout": np.full_like(t, idle),
        "v(sp)": amp * sine, "v(sn)": -amp * sine,
        "v(rfin_p)": 0.5 * amp * sine, "v(rfin_n)": -0.5 * amp * sine,
        "v(rfout_p)": out, "v(rfout_n)": -out,
        "v(vsup)": np.full_like(t, 3.3), "i(vsup)": np.full_like(t, -idc),
        "v(vss_pin)": np.zeros_like(t),
    }
    for side, sign in (("p", 1), ("n", -1)):
        columns[f"v(xdut.xcore.d{side})"] = 3.3 + sign * 1.6 * out
        columns[f"v(xdut.xcore.g{side})"] = 0.77 + sign * 0.1 * vd * sine
        columns[f"v(xdut.xcore.xout.m{side})"] = 2.1 + 0.1 * np.abs(sine) * vd
    columns["v(xdut.xcore.xout.cg)"] = np.full_like(t, 3.3)
    names = ["time"] + list(columns)
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([t] + [columns[name] for name in names[1:]]),
                   fmt="%.10e")


def write_bench(folder, lower_gain_db=20.2, step_nominal_db=-3.0, vsat=None, done=True):
    """The top step at 23 dB and -9 dBm available, the lower step at lower_gain_db: small
    signal at -30 dBm, the same drive, and 0.5 dB across its nominal output."""
    with (folder / "steps.param").open("w") as handle:
        handle.write(f"f0 = {F0}\ncycles = 120\ncycles_small = 20\niout_nominal = 8.4e-3\n"
                     f"iout_nominal_top = 12e-3\nstep_nominal_db = {step_nominal_db}\n")
        if done:
            handle.write("done = 1\n")
    write_level(folder / "steps_top.data", -9.0, 23.0, 12e-3, vsat=vsat)
    write_level(folder / "steps_small.data", -30.0, lower_gain_db, 8.4e-3, cycles=20, vsat=vsat)
    write_level(folder / "steps_same.data", -9.0, lower_gain_db, 8.4e-3, vsat=vsat)
    # the deck places the third level from the second's output, as read
    vd = np.sqrt(2 * 100 * 10 ** ((-9.0 + lower_gain_db) / 10) * 1e-3)
    if vsat is not None:
        vd = vsat * np.tanh(vd / vsat)
    pout_same = 10 * np.log10(vd ** 2 / 200 / 1e-3)
    nominal = 14.0 + step_nominal_db
    across = nominal - pout_same + (0.5 if pout_same < nominal else -0.5)
    write_level(folder / "steps_across.data", -9.0 + across, lower_gain_db, 8.4e-3, vsat=vsat)


def test_known_step(tmp_path):
    write_bench(tmp_path, lower_gain_db=20.2)
    figures = steps.measure_folder(tmp_path)
    assert figures["pout_top_dbm"] == pytest.approx(14.0, abs=0.01)
    # 20.2 dB against 23 dB: the lower step is 2.8 dB down, 0.2 dB above its nominal -3 dB
    assert figures["step_db"] == pytest.approx(-2.8, abs=0.01)
    assert figures["step_error_db"] == pytest.approx(0.2, abs=0.01)
    assert figures["compression_db"] == pytest.approx(0.0, abs=0.01)
    # PAE at 11 dBm out from 30 mA at 3.3 V, against -9.2 dBm available
    pout, pav = 10 ** (11.0 / 10) * 1e-3, 10 ** (-9.2 / 10) * 1e-3
    assert figures["pae_pct"] == pytest.approx(100 * (pout - pav) / 0.099, rel=2e-3)


def test_step_below_nominal_and_a_doubled_step(tmp_path):
    write_bench(tmp_path, lower_gain_db=16.5, step_nominal_db=-6.0)
    figures = steps.measure_folder(tmp_path)
    assert figures["step_db"] == pytest.approx(-6.5, abs=0.01)
    assert figures["step_error_db"] == pytest.approx(-0.5, abs=0.01)


def test_compression_at_the_nominal_output(tmp_path):
    # a soft limit at 4 V differential compresses 11 dBm (1.59 V peak differential) by 0.49 dB
    write_bench(tmp_path, lower_gain_db=20.2, vsat=4.0)
    figures = steps.measure_folder(tmp_path)
    assert figures["compression_db"] == pytest.approx(0.49, abs=0.03)


def test_levels_in_either_order(tmp_path):
    write_bench(tmp_path, vsat=4.0)
    params = {"f0": F0, "iout_nominal": 8.4e-3}
    top = steps.read_level(tmp_path / "steps_top.data", F0, steps.CYCLES, 12e-3, continuous=True)
    levels = [steps.read_level(tmp_path / f"steps_{name}.data", F0, steps.CYCLES,
                               params["iout_nominal"], continuous=True) for name in steps.LEVELS]
    forward = steps.step_figures(top, levels, -3.0)
    backward = steps.step_figures(top, levels[::-1], -3.0)
    assert forward == pytest.approx(backward)


def test_top_step_far_from_14_dbm_fails(tmp_path):
    write_bench(tmp_path)
    write_level(tmp_path / "steps_top.data", -12.0, 23.0, 12e-3)
    with pytest.raises(MeasurementError, match="top step"):
        steps.measure_folder(tmp_path)


@pytest.mark.parametrize("name", ["steps_top.data", "steps_same.data", "steps_across.data"])
def test_missing_level_fails(tmp_path, name):
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        steps.measure_folder(tmp_path)


def test_garbled_level_fails(tmp_path):
    write_bench(tmp_path)
    shutil.copy(CASES / "power_garbled.data", tmp_path / "steps_same.data")
    with pytest.raises(MeasurementError):
        steps.measure_folder(tmp_path)


def test_unfinished_deck_fails(tmp_path, failed_post):
    write_bench(tmp_path)
    shutil.copy(CASES / "steps" / "unfinished.param", tmp_path / "steps.param")
    with pytest.raises(MeasurementError, match="did not finish"):
        steps.measure_folder(tmp_path)
    assert "did not finish" in failed_post(steps.measure, tmp_path).err


def test_wrong_idle_current_fails(tmp_path):
    # the lower step started at the top step's current, so its pins were not at its code
    write_bench(tmp_path)
    write_level(tmp_path / "steps_same.data", -9.0, 20.2, 12e-3)
    with pytest.raises(MeasurementError, match="verified bias"):
        steps.measure_folder(tmp_path)
