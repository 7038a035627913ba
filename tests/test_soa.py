"""The safe operating area's staircase: the last step within the ratings and what limits it."""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from enkamp import MeasurementError
from enkamp.post import soa
from enkamp.post.power import DEVICE_STRESS

F0 = 2.44e9
W = 2 * np.pi * F0
CASES = Path(__file__).parent / "cases" / "soa"
START = 0.08
STEP_DB = 0.5


def amplitudes(steps):
    return START * 10 ** (np.arange(steps) * STEP_DB / 20)


def write_staircase(folder, steps=6, planned=None, first=20, each=16, settle=0.0):
    """A made-up amplifier on a drive staircase, 64 points a cycle.

    The output cascode's drain swings 20 times the leg's drive about 3.3 V, so its drain-to-body
    peak passes 5.3 V at 0.1 V of drive, between the fourth step (0.0951 V) and the fifth
    (0.1007 V). Every other figure stays well within its rating. settle makes each step's swing
    start that fraction high and decay over 10 cycles.
    """
    cycles = first + each * (steps - 1)
    t = np.arange(cycles * 64 + 1) / (64 * F0)
    ends = (first + each * np.arange(steps)) / F0
    index = np.minimum(np.searchsorted(ends, t, side="left"), steps - 1)
    starts = np.concatenate(([0.0], ends[:-1]))[index]
    amp = amplitudes(steps)[index] * (1 + settle * np.exp(-(t - starts) * F0 / 10))
    sine = np.sin(W * t)
    columns = {
        "iout": np.full_like(t, 12e-3), "idrv": np.full_like(t, 6e-3),
        "v(sp)": amp * sine, "v(sn)": -amp * sine,
        "v(rfin_p)": 0.5 * amp * sine, "v(rfin_n)": -0.5 * amp * sine,
        "v(rfout_p)": 8 * amp * sine, "v(rfout_n)": -8 * amp * sine,
        "v(vsup)": np.full_like(t, 3.6), "i(vsup)": np.full_like(t, -0.04),
        "v(vss_pin)": np.zeros_like(t),
        "v(xdut.xcore.xout.cg)": np.full_like(t, 3.6),
        "v(xdut.xcore.vcas_d)": np.full_like(t, 2.0),
    }
    for side, sign in (("p", 1), ("n", -1)):
        columns[f"v(xdut.xcore.d{side})"] = 3.3 + sign * 20 * amp * sine
        columns[f"v(xdut.xcore.g{side})"] = 0.8 + sign * amp * sine
        columns[f"v(xdut.xcore.xout.m{side})"] = 2.0 - sign * amp * sine
        columns[f"v(xdut.xcore.dd{side})"] = 3.3 - sign * 5 * amp * sine
        columns[f"v(xdut.xcore.gd{side})"] = 0.9 + sign * amp * sine
        columns[f"v(xdut.xcore.xdrv.s{side})"] = 1.0 - sign * amp * sine
    names = ["time"] + list(columns)
    with (folder / "soa.data").open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([t] + [columns[name] for name in names[1:]]),
                   fmt="%.10e")
    (folder / "soa.param").write_text(
        f"f0 = {F0}\namp_start = {START}\nstep_db = {STEP_DB}\n"
        f"steps_planned = {planned or steps}\ncycles_first = {first}\ncycles_step = {each}\n"
        f"iout_nominal = 0.012\nsteps = {steps}\n")


def pav_dbm(amp):
    return 10 * np.log10(amp ** 2 / 200 / 1e-3)


def test_staircase_known_limit(tmp_path):
    write_staircase(tmp_path)
    steps, stopped_early = soa.read_staircase(tmp_path)
    assert not stopped_early
    assert [step["pav_dbm"] for step in steps] == pytest.approx(pav_dbm(amplitudes(6)), abs=0.01)
    row = soa.summary(steps)
    assert row["pav_dbm"] == pytest.approx(pav_dbm(amplitudes(6)[3]), abs=0.01)
    # 8 times the drive a leg is 16 times differential, 24.1 dB of gain
    assert row["pout_dbm"] == pytest.approx(row["pav_dbm"] + 20 * np.log10(16), abs=0.01)
    assert row["next_pav_dbm"] == pytest.approx(pav_dbm(amplitudes(6)[4]), abs=0.01)
    assert (row["limiting_device"], row["limiting_quantity"]) == ("output_cascode", "vdb")
    assert row["limiting_v"] == pytest.approx(3.3 + 20 * amplitudes(6)[4], rel=2e-3)
    assert row["rating_v"] == 5.3


def test_staircase_within_to_the_top(tmp_path):
    write_staircase(tmp_path, steps=4)
    row = soa.summary(*soa.read_staircase(tmp_path))
    assert row["pav_dbm"] == pytest.approx(pav_dbm(amplitudes(4)[3]), abs=0.01)
    assert row["next_pav_dbm"] is None
    # a staircase that the deck stopped early must end beyond the ratings
    write_staircase(tmp_path, steps=4, planned=8)
    with pytest.raises(MeasurementError, match="early"):
        soa.summary(*soa.read_staircase(tmp_path))


def stress_steps(first, second):
    """Three steps; the third takes two figures past their ratings by first and second volts."""
    steps = []
    for number in range(3):
        stress = {name: 1.0 for name in DEVICE_STRESS}
        if number == 2:
            stress["driver_cascode_vgd_v"] = 3.3 + first
            stress["output_cascode_vdb_v"] = 5.3 + second
        steps.append({"pav_dbm": -15.0 + 0.5 * number, "pout_dbm": 10.0 + 0.5 * number,
                      "stress": stress, "pout_change_db": 0.0, "stress_change_v": 0.0})
    return steps


@pytest.mark.parametrize("first, second, expected", [
    (0.3, 0.2, ("driver_cascode", "vgd")),
    (0.2, 0.6, ("output_cascode", "vdb")),
])
def test_limiting_device_furthest_past_its_rating(first, second, expected):
    # 0.3 V past 3.3 V is further than 0.2 V past 5.3 V, and 0.6 V past 5.3 V further than 0.2 V
    within, beyond, (device, quantity, _) = soa.limit(stress_steps(first, second))
    assert (within, beyond) == (1, 2)
    assert (device, quantity) == expected


def test_unsettled_step_fails(tmp_path):
    steps = stress_steps(0.3, 0.2)
    steps[1]["stress_change_v"] = 0.05
    with pytest.raises(MeasurementError, match="not settled"):
        soa.limit(steps)
    # a swing 10 % high at each step's start, decaying over 10 cycles, has not settled in 16
    write_staircase(tmp_path, first=16, each=16, settle=0.1)
    with pytest.raises(MeasurementError, match="not settled"):
        soa.summary(*soa.read_staircase(tmp_path))


def test_first_step_beyond_fails():
    steps = stress_steps(0.3, 0.2)[2:] + stress_steps(0.3, 0.2)
    with pytest.raises(MeasurementError, match="first step"):
        soa.limit(steps)


def test_missing_and_garbled_inputs_fail(tmp_path):
    write_staircase(tmp_path)
    (tmp_path / "soa.data").unlink()
    with pytest.raises(MeasurementError):
        soa.read_staircase(tmp_path)
    shutil.copy(CASES / "soa_garbled.data", tmp_path / "soa.data")
    with pytest.raises(MeasurementError):
        soa.read_staircase(tmp_path)
    write_staircase(tmp_path)
    shutil.copy(CASES / "soa_no_steps.param", tmp_path / "soa.param")
    with pytest.raises(MeasurementError, match="steps"):
        soa.read_staircase(tmp_path)


def test_record_short_of_its_steps_fails(tmp_path):
    write_staircase(tmp_path, steps=5)
    text = (tmp_path / "soa.param").read_text().replace("steps = 5", "steps = 6")
    (tmp_path / "soa.param").write_text(text)
    with pytest.raises(MeasurementError, match="record ends"):
        soa.read_staircase(tmp_path)


def test_table(tmp_path):
    rows = []
    for corner, limit in (("ff_cold", -13.5), ("ss_hot", None)):
        folder = tmp_path / corner / "spec" / "soa" / corner
        folder.mkdir(parents=True)
        row = {name: None for name in soa.TABLE_HEADER}
        row.update(corner=corner, vdd_v=3.6, temp_c=-40.0, pav_dbm=-14.0, pout_dbm=16.6,
                   next_pav_dbm=limit, limiting_device="output_cascode" if limit else "none")
        (folder / soa.SUMMARY).write_text(json.dumps(row))
        rows.append(row)
    out = tmp_path / "soa.csv"
    soa.write_table(out, [tmp_path / "ff_cold", tmp_path / "ss_hot"])
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by python -m enkamp.post.soa --table")
    assert lines[1].split(",") == list(soa.TABLE_HEADER)
    assert lines[2].split(",")[:6] == ["ff_cold", "3.60", "-40.00", "-14.00", "16.60", "-13.50"]
    assert lines[3].split(",")[5] == ""
    # a folder without its summary fails
    (tmp_path / "empty").mkdir()
    with pytest.raises(MeasurementError):
        soa.write_table(out, [tmp_path / "empty"])


def test_pause_times_rounded_by_ngspice(tmp_path):
    # the deck's pauses come up to 0.5 ps early, which passes; 5 ps short does not
    for shift, passes in ((0.44e-12, True), (5e-12, False)):
        write_staircase(tmp_path)
        text = (tmp_path / "soa.param").read_text()
        text = text.replace("cycles_first = 20", f"cycles_first = {20 + shift * F0!r}")
        (tmp_path / "soa.param").write_text(text)
        if passes:
            assert soa.summary(*soa.read_staircase(tmp_path))["next_pav_dbm"] is not None
        else:
            with pytest.raises(MeasurementError, match="record ends"):
                soa.read_staircase(tmp_path)
