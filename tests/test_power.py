"""The power bench's measurements: known tones, a known compression curve, and its failures."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from enkamp import MeasurementError
from enkamp.post import power
from enkamp.waveform import (available_power, common_mode_2f0, cycle_mean, delivered_power,
                             drive_level, interpolate_at)

F0 = 2.44e9
W = 2 * np.pi * F0
CASES = Path(__file__).parent / "cases"


def uneven_time(cycles=30, points=12000):
    # uneven steps, as ngspice writes them, ending on the record's last sample
    rng = np.random.default_rng(2)
    time = np.sort(rng.uniform(0, cycles / F0, points))
    return np.concatenate(([0.0], time, [cycles / F0]))


def amplifier_waves(a=0.1, b=1.2, r_in=150.0, i_dc=0.05, vdd=3.3, time=None):
    """An anti-phase source of a volts per leg from 50 ohm into a resistive input of r_in per
    leg, an output of b volts per leg in anti-phase across 50 ohm per leg, and a supply."""
    t = uneven_time() if time is None else time
    sine = np.sin(W * t + 0.4)
    src_p, src_n = a * sine, -a * sine
    share = r_in / (r_in + 50.0)
    out = b * np.sin(W * t + 1.1)
    # a 2 f0 common mode on the outputs and supply ripple at 2 f0 carry no fundamental power
    common = 0.3 * np.cos(2 * W * t)
    return {
        "time": t, "src_p": src_p, "src_n": src_n,
        "rfin_p": share * src_p, "rfin_n": share * src_n,
        "rfout_p": out + common + 0.01, "rfout_n": -out + common + 0.01,
        "vsup": np.full_like(t, vdd), "isup": i_dc + 0.02 * np.sin(2 * W * t + 0.2),
    }


def test_available_and_delivered_power_known_tone():
    waves = amplifier_waves(a=0.1, r_in=150.0)
    t = waves["time"]
    # 0.1 V per leg from 50 ohm makes 0.1^2 / 200 = 50 uW available into 100 ohm differential
    available = available_power(t, waves["src_p"], waves["src_n"], F0, 20)
    assert available == pytest.approx(5e-5, rel=2e-3)
    # 150 ohm per leg against 50 reflects 0.5 in voltage, so 0.75 of it is delivered
    delivered = (delivered_power(t, waves["src_p"], waves["rfin_p"], F0, 20)
                 + delivered_power(t, waves["src_n"], waves["rfin_n"], F0, 20))
    assert delivered == pytest.approx(0.75 * 5e-5, rel=2e-3)
    # a matched input takes it all
    matched = amplifier_waves(a=0.1, r_in=50.0)
    assert delivered_power(t, matched["src_p"], matched["rfin_p"], F0, 20) == pytest.approx(
        2.5e-5, rel=2e-3)


def test_drive_level_known_amplifier():
    level = drive_level(amplifier_waves(a=0.1, b=0.3, i_dc=0.05), F0, 20)
    # 0.3 V per leg is 0.6 V differential, 0.6^2 / 200 = 1.8 mW into 100 ohm
    assert level["pout_w"] == pytest.approx(1.8e-3, rel=2e-3)
    assert level["pav_dbm"] == pytest.approx(10 * np.log10(5e-5 / 1e-3), abs=0.01)
    assert level["gain_db"] == pytest.approx(10 * np.log10(1.8e-3 / 5e-5), abs=0.01)
    # the 2 f0 supply ripple averages out: 3.3 V times 50 mA
    assert level["idc_a"] == pytest.approx(0.05, rel=1e-3)
    assert level["pdc_w"] == pytest.approx(0.165, rel=1e-3)
    # PAE against the available input power (50 uW), not the delivered 37.5 uW: the input is
    # 2.8 % of the output here, so a swapped sign or the delivered power shows
    assert level["pin_w"] == pytest.approx(3.75e-5, rel=2e-3)
    assert level["pae_pct"] == pytest.approx(100 * (1.8e-3 - 5e-5) / 0.165, rel=2e-3)


def test_drive_level_wrong_sign_of_supply_fails():
    waves = amplifier_waves()
    waves["isup"] = -waves["isup"]
    with pytest.raises(MeasurementError):
        drive_level(waves, F0, 20)


def test_cycle_mean_whole_cycles():
    t = uneven_time()
    # a sine over a window that is not whole cycles would not average to its DC part
    assert cycle_mean(t, 2.0 + np.sin(W * t + 0.7), F0, 7) == pytest.approx(2.0, abs=1e-4)
    with pytest.raises(MeasurementError):
        cycle_mean(t, np.sin(W * t), F0, 40)


def test_common_mode_2f0_known_waveform():
    t = uneven_time()
    # 0.25 V of 2 f0 in both drains is common mode; a differential 2 f0 and the fundamental are not
    vp = 3.3 + 1.5 * np.sin(W * t) + 0.25 * np.cos(2 * W * t + 0.3) + 0.1 * np.sin(2 * W * t)
    vn = 3.3 - 1.5 * np.sin(W * t) + 0.25 * np.cos(2 * W * t + 0.3) - 0.1 * np.sin(2 * W * t)
    assert common_mode_2f0(t, vp, vn, F0, 20) == pytest.approx(0.25, rel=2e-3)
    # in anti-phase, the 2 f0 cancels in the common mode
    assert common_mode_2f0(t, vp, 6.6 - vp, F0, 20) < 1e-3


def curve_levels():
    """Levels in order of drive: small signal, then a gain of 20 dB that falls by 1 dB at 14 dBm."""
    pout = np.array([-10.0, 10.0, 13.0, 15.0, 17.0, 18.0])
    gain = np.array([20.0, 20.0, 19.5, 18.5, 17.0, 15.5])
    levels = []
    for number, (p, g) in enumerate(zip(pout, gain)):
        # supply power that rises as the output amplitude, 100 mW at 14 dBm out
        pdc = 0.1 * 10 ** ((p - 14.0) / 20)
        level = {"pout_dbm": p, "gain_db": g, "pav_dbm": p - g, "pae_pct": 2.0 * p,
                 "idc_a": pdc / 3.3, "pdc_w": pdc, "pin_dbm": p - g - 0.1, "idle_a": 7e-3}
        level.update({name: 1.0 + number for name in power.STRESS})
        levels.append(level)
    return levels


def test_compression_known_curve_either_order():
    levels = curve_levels()
    for order in (levels, levels[::-1], levels[2:] + levels[:2]):
        figures = power.sweep_figures(list(order))
        assert figures["gain_small_db"] == pytest.approx(20.0)
        assert figures["compression_db"] == pytest.approx(1.0)
        # 14 dBm lies halfway between the levels at 13 and 15 dBm out, -6.5 and -3.5 dBm in
        assert figures["pdc_mw_14"] == pytest.approx(100.0)
        assert figures["idc_ma_14"] == pytest.approx(100.0 / 3.3)
        assert figures["pav_dbm_14"] == pytest.approx(-5.0)
        assert figures["pae_pct"] == pytest.approx(100 * (10 ** 1.4 - 10 ** -0.5) / 100.0)
        assert figures["vdb_v_14"] == pytest.approx(3.5)
        assert figures["vdb_v_top"] == pytest.approx(6.0)
        assert figures["psat_dbm"] == pytest.approx(18.0)
        assert figures["level1_gain_db"] == pytest.approx(20.0)


def test_expansion_is_negative():
    levels = curve_levels()[:5]
    for level, pav, gain in zip(levels, [-30.0, -10.0, -7.5, -6.5, -5.0], [20, 20, 20.5, 21.5, 22]):
        level.update(pav_dbm=pav, gain_db=gain, pout_dbm=pav + gain)
    assert power.sweep_figures(levels)["compression_db"] == pytest.approx(-1.0)


def test_interpolation_takes_the_rising_bracket():
    # past saturation the output falls back through 14 dBm; the rising crossing counts
    pout = [-10.0, 12.0, 16.0, 13.0]
    assert interpolate_at(pout, [0.0, 1.0, 2.0, 3.0], 14.0) == pytest.approx(1.5)
    levels = curve_levels()[:4]
    levels.append(dict(levels[-1], pout_dbm=13.5, pav_dbm=0.0, gain_db=13.5))
    assert power.sweep_figures(levels[::-1])["compression_db"] == pytest.approx(1.0)
    # in falling order and unsorted, interpolate_at finds no rising bracket: sweep_figures sorts
    with pytest.raises(MeasurementError):
        interpolate_at([15.0, 13.0, 10.0], [0.0, 1.0, 2.0], 14.0)


def test_sweep_that_misses_14_dbm_fails():
    levels = curve_levels()
    with pytest.raises(MeasurementError):
        power.sweep_figures(levels[:3])          # tops out at 13 dBm
    with pytest.raises(MeasurementError):
        power.sweep_figures(levels[2:])          # no small-signal level
    # a bracket wider than MAX_BRACKET_DB in drive is too coarse to interpolate
    with pytest.raises(MeasurementError):
        power.sweep_figures([levels[0], levels[1], levels[4], levels[5]])


# bench folders as the deck writes them

LEVELS_DBM = (-30.0, -14.75, -12.5, -10.25, -8.0, -5.75, 0.0)


def write_level(folder, pav_dbm, idle=7e-3, cycles=None, driver=True, harmonics=(-90, -90, -90),
                drift=0.0):
    """A level file of a made-up amplifier: 23 dB, soft limit near 20 dBm, 64 points a cycle.

    The driver draws 6 mA, and its nodes swing as its input, with driver=False left out as in
    power_cw's files. harmonics gives the loads' differential H2 and H3 and their common-mode
    2 f0 in dBc, and drift a supply current rising by that many amperes a cycle.
    """
    cycles = cycles or power.SETTLE_CYCLES + power.CYCLES
    t = np.arange(cycles * 64 + 1) / (64 * F0)
    amp = np.sqrt(200e-3 * 10 ** (pav_dbm / 10))
    vd_linear = np.sqrt(2 * 100 * 10 ** ((pav_dbm + 23.0) / 10) * 1e-3)
    vsat = np.sqrt(2 * 100 * 0.1)
    vd = vsat * np.tanh(vd_linear / vsat)
    sine = np.sin(W * t)
    h2, h3, cm = (0.5 * vd * 10 ** (dbc / 20) for dbc in harmonics)
    out = 0.5 * vd * np.sin(W * t + 0.9) + h2 * np.sin(2 * W * t + 0.4) + h3 * np.cos(3 * W * t)
    common = cm * np.cos(2 * W * t - 1.3)
    columns = {
        "iout": np.full_like(t, idle),
        "v(sp)": amp * sine, "v(sn)": -amp * sine,
        "v(rfin_p)": 0.5 * amp * sine, "v(rfin_n)": -0.5 * amp * sine,
        "v(rfout_p)": common + out, "v(rfout_n)": common - out,
        "v(vsup)": np.full_like(t, 3.3),
        "i(vsup)": -(0.02 + 0.3 * vd / vsat + drift * t * F0),
        "v(vss_pin)": np.zeros_like(t),
    }
    for side, sign in (("p", 1), ("n", -1)):
        columns[f"v(xdut.xcore.d{side})"] = 3.3 + sign * 1.6 * out + 0.05 * vd * np.cos(2 * W * t)
        columns[f"v(xdut.xcore.g{side})"] = 0.77 + sign * 0.1 * vd * sine
        columns[f"v(xdut.xcore.xout.m{side})"] = 2.1 + 0.1 * np.abs(sine) * vd
    columns["v(xdut.xcore.xout.cg)"] = np.full_like(t, 3.3)
    if driver:
        columns["idrv"] = np.full_like(t, 6e-3)
        columns["v(xdut.xcore.vcas_d)"] = np.full_like(t, 2.0)
        for side, sign in (("p", 1), ("n", -1)):
            columns[f"v(xdut.xcore.dd{side})"] = 3.3 - sign * 20 * amp * sine
            columns[f"v(xdut.xcore.gd{side})"] = 0.87 + sign * 0.5 * amp * sine
            columns[f"v(xdut.xcore.xdrv.s{side})"] = 1.0 - sign * 0.2 * amp * sine
    names = ["time"] + list(columns)
    data = np.column_stack([t] + [columns[name] for name in names[1:]])
    path = folder / f"power_{amp:.6f}.data"
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.10e")
    return path


def write_bench(folder, levels=LEVELS_DBM, nominal=7e-3, driver=True):
    cycles = power.SETTLE_CYCLES + power.CYCLES
    with (folder / "power.param").open("w") as handle:
        handle.write(f"f0 = {F0}\ncycles = {cycles}\nlevels = {len(levels)}\n"
                     f"iout_nominal = {nominal}\n")
    return [write_level(folder, level, driver=driver) for level in levels]


def test_bench_folder_reads(tmp_path):
    write_bench(tmp_path)
    figures = power.measure_folder(tmp_path)
    assert figures["gain_small_db"] == pytest.approx(23.0, abs=0.01)
    # tanh compression: the gain at 14 dBm out is below small signal
    assert 0 < figures["compression_db"] < 1.5
    assert figures["level1_idle_ma"] == pytest.approx(7.0)
    assert figures["level7_pav_dbm"] == pytest.approx(0.0, abs=0.01)
    # the top level's drains carry 0.05 of the differential output amplitude at 2 f0
    vsat = np.sqrt(20.0)
    vd_top = vsat * np.tanh(np.sqrt(200 * 10 ** 2.3 * 1e-3) / vsat)
    assert figures["cm2f0_v_top"] == pytest.approx(0.05 * vd_top, rel=2e-3)


def test_missing_level_fails(tmp_path):
    paths = write_bench(tmp_path)
    paths[3].unlink()
    with pytest.raises(MeasurementError, match="expected"):
        power.measure_folder(tmp_path)


def test_garbled_level_fails(tmp_path):
    paths = write_bench(tmp_path)
    shutil.copy(CASES / "power_garbled.data", paths[2])
    with pytest.raises(MeasurementError):
        power.measure_folder(tmp_path)


def test_wrong_starting_idle_current_fails(tmp_path, failed_post):
    write_bench(tmp_path)
    # one level started from a failed operating point: half the idle current
    write_level(tmp_path, LEVELS_DBM[4], idle=3.5e-3)
    with pytest.raises(MeasurementError, match="verified bias"):
        power.measure_folder(tmp_path)
    assert "verified bias" in failed_post(power.measure, tmp_path).err


def test_continuous_wave_three_levels(tmp_path):
    write_bench(tmp_path, levels=[-30.0, -11.0, -8.0], driver=False)
    figures = power.measure_folder(tmp_path, power.LEVELS_MIN_CONTINUOUS)
    assert figures["gain_small_db"] == pytest.approx(23.0, abs=0.01)
    assert 0 < figures["compression_db"] < 1.5
    # the full sweep's minimum still holds without the flag
    with pytest.raises(MeasurementError, match="expected"):
        power.measure_folder(tmp_path)


def test_continuous_wave_missing_level_fails(tmp_path):
    paths = write_bench(tmp_path, levels=[-30.0, -11.0, -8.0], driver=False)
    paths[1].unlink()
    with pytest.raises(MeasurementError, match="expected"):
        power.measure_folder(tmp_path, power.LEVELS_MIN_CONTINUOUS)


# the driver's devices and the branch currents

def device_waves(scale_p=1.0, scale_n=0.8, vss=0.01):
    """Nodes of both halves in anti-phase, each half's swing scaled; the peaks of a half at scale 1
    are in STRESS_AT_ONE."""
    t = uneven_time()
    sine = np.sin(W * t + 0.2)
    waves = {"time": t, "vss": np.full_like(t, vss), "xout.cg": np.full_like(t, 3.3),
             "vcas_d": np.full_like(t, 2.04)}
    for side, scale, sign in (("p", scale_p, 1), ("n", scale_n, -1)):
        swing = scale * sign * sine
        waves[f"d{side}"] = 3.3 + 2.0 * swing
        waves[f"xout.m{side}"] = 1.5 + 0.5 * swing
        waves[f"g{side}"] = 0.8 - 0.4 * swing
        waves[f"dd{side}"] = 3.3 - 1.2 * swing
        waves[f"gd{side}"] = 0.87 + 0.2 * swing
        waves[f"xdrv.s{side}"] = 1.0 - 0.1 * swing
    return waves


# worked by hand from device_waves with vss at 10 mV
STRESS_AT_ONE = {
    "output_cascode": {"vds": 3.3, "vgs": 2.3, "vgd": 2.0, "vdb": 5.29},
    "output_lower": {"vds": 1.99, "vgs": 1.19, "vgd": 1.6, "vdb": 1.99},
    "driver_cascode": {"vds": 3.4, "vgs": 1.14, "vgd": 2.46, "vdb": 4.49},
    "driver_input": {"vds": 1.09, "vgs": 1.06, "vgd": 0.43, "vdb": 1.09},
}


@pytest.mark.parametrize("scales", [(1.0, 0.8), (0.8, 1.0)])
def test_device_stress_known_peaks_either_half(scales):
    figures = power.device_stress(device_waves(*scales), F0, 20)
    assert set(figures) == set(power.DEVICE_STRESS)
    for device, peaks in STRESS_AT_ONE.items():
        for quantity, value in peaks.items():
            # 64 points a cycle read a sine's crest about 0.1 % low
            assert figures[f"{device}_{quantity}_v"] == pytest.approx(value, rel=3e-3), \
                (device, quantity)


def test_device_stress_reads_the_body_at_vss():
    # raising vss by 0.5 V lowers every drain-to-body peak by as much
    low, high = (power.device_stress(device_waves(vss=vss), F0, 20) for vss in (0.0, 0.5))
    for device in power.DEVICES:
        assert low[f"{device}_vdb_v"] - high[f"{device}_vdb_v"] == pytest.approx(0.5, abs=1e-9)
    # and leaves the cascodes' drain-to-source and gate peaks alone
    assert low["output_cascode_vgd_v"] == pytest.approx(high["output_cascode_vgd_v"])


def current_waves():
    t = uneven_time()
    ripple = np.cos(2 * W * t + 0.3)
    waves = {"time": t, "isup": 0.040 + 0.01 * ripple, "iout": 0.028 + 0.008 * ripple,
             "idrv": 0.006 + 0.001 * ripple}
    # the first point is the idle bias before the drive
    for name, idle in (("isup", 0.0195), ("iout", 0.012), ("idrv", 0.0065)):
        waves[name][0] = idle
    return waves


def test_branch_currents_known_answer():
    currents = power.branch_currents(current_waves(), F0, 20)
    assert currents["iout_idle"] == pytest.approx(0.012)
    assert currents["idrv_idle"] == pytest.approx(0.0065)
    assert currents["ibias_idle"] == pytest.approx(0.001)
    # the 2 f0 ripple averages out over whole cycles
    assert currents["isup_a"] == pytest.approx(0.040, rel=1e-4)
    assert currents["iout_a"] == pytest.approx(0.028, rel=1e-4)
    assert currents["ibias_a"] == pytest.approx(0.006, rel=2e-3)


@pytest.mark.parametrize("change", ["driver_reversed", "more_than_supply"])
def test_branch_currents_that_do_not_add_up_fail(change):
    waves = current_waves()
    if change == "driver_reversed":
        waves["idrv"] = -waves["idrv"]
    else:
        waves["iout"] = waves["iout"] + 0.010
    with pytest.raises(MeasurementError, match="branch currents"):
        power.branch_currents(waves, F0, 20)


def test_bench_folder_with_driver(tmp_path):
    write_bench(tmp_path)
    figures = power.measure_folder(tmp_path, driver=True)
    assert figures["idrv_idle_ma"] == pytest.approx(6.0)
    assert figures["iout_idle_ma"] == pytest.approx(7.0)
    # the made-up supply draws 20 mA plus 0.3 A times the lowest level's vd / vsat
    vsat = np.sqrt(20.0)
    vd_low = vsat * np.tanh(np.sqrt(200 * 10 ** -0.7 * 1e-3) / vsat)
    assert figures["ibias_idle_ma"] == pytest.approx(20.0 + 300 * vd_low / vsat - 13.0, rel=1e-6)
    assert figures["iout_ma_14"] + figures["idrv_ma_14"] + figures["ibias_ma_14"] == pytest.approx(
        figures["idc_ma_14"])
    # the top level's driver drain swings 20 times the 0 dBm source amplitude about 3.3 V
    amp = np.sqrt(200e-3)
    assert figures["driver_cascode_vdb_v_top"] == pytest.approx(3.3 + 20 * amp, rel=2e-3)
    assert figures["driver_input_vgs_v_top"] == pytest.approx(0.87 + 0.5 * amp, rel=2e-3)
    # the figures without the driver are those of a plain read
    plain = power.measure_folder(tmp_path)
    assert all(figures[name] == plain[name] for name in plain)


def test_driver_columns_missing_fail(tmp_path):
    write_bench(tmp_path, driver=False)
    with pytest.raises(MeasurementError, match="no column"):
        power.measure_folder(tmp_path, driver=True)
    # levels read without the driver can't give its figures
    levels = power.read_folder(tmp_path)[1]
    with pytest.raises(MeasurementError, match="driver"):
        power.sweep_figures(levels, driver=True)


# the continuous wave's harmonics and settling

CW_LEVELS = (-30.0, -11.0, -8.0)
CW_HARMONICS = {-30.0: (-70.0, -60.0, -50.0), -11.0: (-50.0, -30.0, -22.0),
                -8.0: (-44.0, -26.0, -18.0)}


def write_continuous(folder, drifts=(0.0, 1e-6, 2e-6), cycles=(20, 120, 120)):
    with (folder / "power.param").open("w") as handle:
        handle.write(f"f0 = {F0}\ncycles = {max(cycles)}\nlevels = {len(CW_LEVELS)}\n"
                     f"iout_nominal = 7e-3\n")
    return [write_level(folder, level, cycles=count, driver=False, drift=drift,
                        harmonics=CW_HARMONICS[level])
            for level, drift, count in zip(CW_LEVELS, drifts, cycles)]


def test_continuous_wave_harmonics_at_14_dbm(tmp_path):
    write_continuous(tmp_path)
    figures = power.measure_folder(tmp_path, power.LEVELS_MIN_CONTINUOUS, continuous=True)
    low, high = figures["level2_pout_dbm"], figures["level3_pout_dbm"]
    assert low < 14 < high
    fraction = (14 - low) / (high - low)
    for index, name in enumerate(power.HARMONICS):
        for number, level in enumerate(CW_LEVELS, start=1):
            assert figures[f"level{number}_{name}"] == pytest.approx(CW_HARMONICS[level][index],
                                                                     abs=0.05)
        below, above = CW_HARMONICS[-11.0][index], CW_HARMONICS[-8.0][index]
        assert figures[name] == pytest.approx(below + fraction * (above - below), abs=0.05)
    # 2 uA a cycle is 0.1 mA over 50 cycles
    assert figures["isup_drift_ma"] == pytest.approx(0.1, abs=2e-3)


@pytest.mark.parametrize("drifts", [(0.0, 1e-6, -2e-6), (0.0, -2e-6, 1e-6)])
def test_continuous_wave_worst_drift_either_order(drifts):
    levels = [{"pav_dbm": pav, "isup_drift_a": drift * 50}
              for pav, drift in zip(CW_LEVELS, drifts)]
    for order in (levels, levels[::-1]):
        assert power.settled_drift(order) == pytest.approx(-1e-4)


@pytest.mark.parametrize("drifts", [(0.0, 1e-6, 4e-6), (0.0, -4e-6, 1e-6)])
def test_continuous_wave_not_settled_fails(tmp_path, drifts):
    # 4 uA a cycle is 0.2 mA over 50 cycles, beyond the bound of 0.15 mA
    write_continuous(tmp_path, drifts=drifts)
    with pytest.raises(MeasurementError, match="not settled"):
        power.measure_folder(tmp_path, power.LEVELS_MIN_CONTINUOUS, continuous=True)


def test_continuous_wave_short_level_fails(tmp_path):
    # the small-signal level may be short, a continuous-wave level may not
    write_continuous(tmp_path, cycles=(20, 120, 60))
    with pytest.raises(MeasurementError, match="shorter"):
        power.measure_folder(tmp_path, power.LEVELS_MIN_CONTINUOUS, continuous=True)


def test_continuous_wave_levels_that_miss_14_dbm_fail(tmp_path):
    # both continuous-wave levels under 14 dBm out
    write_continuous(tmp_path)
    (tmp_path / "power.param").write_text(f"f0 = {F0}\ncycles = 120\nlevels = 3\n"
                                          f"iout_nominal = 7e-3\n")
    for path in tmp_path.glob("power_*.data"):
        path.unlink()
    for level, count in zip((-30.0, -14.0, -12.0), (20, 120, 120)):
        write_level(tmp_path, level, cycles=count, driver=False)
    with pytest.raises(MeasurementError, match="bracket"):
        power.measure_folder(tmp_path, power.LEVELS_MIN_CONTINUOUS, continuous=True)


@pytest.mark.parametrize("case", ["power_cw_no_rfout_n.data", "power_garbled.data"])
def test_continuous_wave_garbled_level_fails(tmp_path, case):
    paths = write_continuous(tmp_path)
    shutil.copy(CASES / case, paths[2])
    with pytest.raises(MeasurementError):
        power.measure_folder(tmp_path, power.LEVELS_MIN_CONTINUOUS, continuous=True)


def test_continuous_wave_levels_without_harmonics_fail():
    levels = curve_levels()
    with pytest.raises(MeasurementError, match="continuous"):
        power.sweep_figures(levels, continuous=True)
