"""Figures of the power bench's drive sweep: compression, PAE, Psat, currents and device stress."""

import re
import sys

import numpy as np

from enkamp import MeasurementError
from enkamp.post.common import check_idle, emit, main, run_dir
from enkamp.waveform import (common_mode_2f0, common_mode_2f0_dbc, compression_db, cycle_mean, dbm,
                             drive_level, harmonic_dbc, interpolate_at, mean_drift, pae_pct, peak,
                             rising_bracket)
from enkamp.wrdata import column, read_params, read_table

# We read the last 8 cycles of each level. In the power bench that is cycles 12 to 20, once the
# Q7 tanks have settled, and in power_cw the end of a 300-cycle continuous wave.
SETTLE_CYCLES = 12
CYCLES = 8
TARGET_DBM = 14.0
LEVELS_MIN = 6
LEVELS_MIN_CONTINUOUS = 3
SMALL_SIGNAL_BACKOFF_DB = 10.0
MAX_BRACKET_DB = 3.0

WAVES = {"time": "time", "src_p": "v(sp)", "src_n": "v(sn)", "rfin_p": "v(rfin_p)",
         "rfin_n": "v(rfin_n)", "rfout_p": "v(rfout_p)", "rfout_n": "v(rfout_n)",
         "vsup": "v(vsup)", "isup_into": "i(vsup)", "iout": "iout", "vss": "v(vss_pin)"}
CORE = "v(xdut.xcore.{})"
CORE_NODES = ("dp", "dn", "gp", "gn", "xout.mp", "xout.mn", "xout.cg")
STRESS = ("cm2f0_v", "vds_cascode_v", "vds_lower_v", "vgd_v", "vdb_v")

# the driver's nodes and its load current, which power.sp writes and power_cw.sp does not
DRIVER_NODES = ("ddp", "ddn", "gdp", "gdn", "vcas_d", "xdrv.sp", "xdrv.sn")

# drain, gate and source of each half's device, {} standing for p or n; the body is vss
DEVICES = {
    "output_cascode": ("d{}", "xout.cg", "xout.m{}"),
    "output_lower": ("xout.m{}", "g{}", None),
    "driver_cascode": ("dd{}", "vcas_d", "xdrv.s{}"),
    "driver_input": ("xdrv.s{}", "gd{}", None),
}
QUANTITIES = ("vds", "vgs", "vgd", "vdb")

# sg13_hv_nmos ratings that every output and driver device is held to, SG13G2 Process
# Specification, section 2.4 (HV-NMOS): the 3.3 V gate figure for abs(Vgs) and abs(Vgd), the
# minimum BVDSS for abs(Vds) and Vdb
GATE_RATING_V = 3.3
BVDSS_MIN_V = 5.3
RATINGS = {"vds": BVDSS_MIN_V, "vgs": GATE_RATING_V, "vgd": GATE_RATING_V, "vdb": BVDSS_MIN_V}
DEVICE_STRESS = tuple(f"{device}_{quantity}_v" for device in DEVICES for quantity in QUANTITIES)

# harmonics at the 50 ohm loads, read on a continuous wave
HARMONICS = ("h2_dbc", "h3_dbc", "cm2f0_dbc")

# A continuous-wave level counts as settled when the mean supply current of its last 50 cycles is
# within SETTLE_DRIFT_MA of the 50 cycles before them. The bias recovers from the drive's onset
# with a time constant of about 150 cycles, so 0.15 mA leaves about 0.45 mA still to come, 1 % of
# the current at 14 dBm.
SETTLE_WINDOW_CYCLES = 50
SETTLE_DRIFT_MA = 0.15

# supply current by branch: the total, the output stage, the driver, and the bias cell with the
# replica and the op-amp
BRANCHES = ("isup", "iout", "idrv", "ibias")
LEVEL_CURRENTS = tuple(f"{branch}_{suffix}" for branch in BRANCHES for suffix in ("idle", "a"))


def stress(waves, frequency, cycles):
    """Peak voltages of the output devices and the drains' 2 f0 common mode.

    cm2f0_v is the 2 f0 peak amplitude of (v(dp) + v(dn)) / 2. vds_cascode_v is the peak of
    dp - mp, vds_lower_v of mp - vss_pin, vgd_v of |drain - gate| of either device (cascode
    gate cg, lower gate gp), and vdb_v of dp - vss_pin, the body being the cell's vss. Each is
    the larger of the two halves.
    """
    t, body, cascode_gate = waves["time"], waves["vss"], waves["xout.cg"]
    cascode_vds, lower_vds, vgd, vdb = [], [], [], []
    for side in "pn":
        drain, middle, gate = waves[f"d{side}"], waves[f"xout.m{side}"], waves[f"g{side}"]
        cascode_vds.append(peak(t, drain - middle, frequency, cycles))
        lower_vds.append(peak(t, middle - body, frequency, cycles))
        vgd.append(max(peak(t, np.abs(drain - cascode_gate), frequency, cycles),
                       peak(t, np.abs(middle - gate), frequency, cycles)))
        vdb.append(peak(t, drain - body, frequency, cycles))
    return {
        "cm2f0_v": common_mode_2f0(t, waves["dp"], waves["dn"], frequency, cycles),
        "vds_cascode_v": max(cascode_vds),
        "vds_lower_v": max(lower_vds),
        "vgd_v": max(vgd),
        "vdb_v": max(vdb),
    }


def device_stress(waves, frequency, cycles):
    """Peak |Vds|, |Vgs|, |Vgd| and Vdb of each output and driver device, the larger of two halves.

    The body of every device is vss, and a lower device's source is vss too. Vds, Vgs and Vgd
    are taken as magnitudes, since a device conducts either way and its oxide sees either sign.
    Vdb is signed, the drain junction's reverse voltage.
    """
    t, body = waves["time"], waves["vss"]
    figures = {}
    for device, (drain, gate, source) in DEVICES.items():
        peaks = {quantity: [] for quantity in QUANTITIES}
        for side in "pn":
            vd, vg = waves[drain.format(side)], waves[gate.format(side)]
            vs = body if source is None else waves[source.format(side)]
            peaks["vds"].append(peak(t, np.abs(vd - vs), frequency, cycles))
            peaks["vgs"].append(peak(t, np.abs(vg - vs), frequency, cycles))
            peaks["vgd"].append(peak(t, np.abs(vg - vd), frequency, cycles))
            peaks["vdb"].append(peak(t, vd - body, frequency, cycles))
        for quantity, values in peaks.items():
            figures[f"{device}_{quantity}_v"] = max(values)
    return figures


def output_harmonics(waves, frequency, cycles):
    """Differential H2 and H3 and the common-mode 2 f0 at the loads, each in dBc."""
    t, vp, vn = waves["time"], waves["rfout_p"], waves["rfout_n"]
    return {"h2_dbc": harmonic_dbc(t, vp, vn, frequency, cycles, 2),
            "h3_dbc": harmonic_dbc(t, vp, vn, frequency, cycles, 3),
            "cm2f0_dbc": common_mode_2f0_dbc(t, vp, vn, frequency, cycles)}


def supply_drift(waves, frequency):
    """Change of the mean supply current over the last two settling windows, or None when the
    record is shorter than both."""
    t = waves["time"]
    if (t[-1] - t[0]) * frequency < 2 * SETTLE_WINDOW_CYCLES * (1 - 1e-9):
        return None
    return mean_drift(t, waves["isup"], frequency, SETTLE_WINDOW_CYCLES)


def read_level(path, frequency, cycles, nominal, driver=False, continuous=False):
    """One level's figures from its file, once its starting idle current has been checked.

    With driver, the file must also hold the driver's nodes and load current (power.sp), and
    the level gains the branch currents and the stress of every device. With continuous, the
    level gains its harmonics at the loads and the drift of its supply current (isup_drift_a,
    None for a record too short to show it).
    """
    table = read_table(path)
    waves = {key: np.real(column(table, name, path)) for key, name in WAVES.items()}
    check_idle(f"{path.name} at its start", float(waves["iout"][0]), nominal)
    for node in CORE_NODES + (DRIVER_NODES if driver else ()):
        waves[node] = np.real(column(table, CORE.format(node), path))

    # ngspice's i(vsup) flows into the source's positive terminal
    waves["isup"] = -waves["isup_into"]
    level = drive_level(waves, frequency, cycles)
    level.update(stress(waves, frequency, cycles))
    level["pin_dbm"] = dbm(level["pin_w"])
    level["idle_a"] = float(waves["iout"][0])
    if continuous:
        level.update(output_harmonics(waves, frequency, cycles))
        level["isup_drift_a"] = supply_drift(waves, frequency)
    if driver:
        waves["idrv"] = np.real(column(table, "idrv", path))
        level.update(device_stress(waves, frequency, cycles))
        level.update(branch_currents(waves, frequency, cycles))
    return level


def branch_currents(waves, frequency, cycles):
    """Supply current by branch, at the first point (the idle bias) and over the last cycles.

    The output stage and the driver are read from their windings' drops. The rest of the supply
    current is the bias cell's, the replica's and the op-amp's, and must not be negative.
    """
    t = waves["time"]
    currents = {}
    for suffix in ("idle", "a"):
        def read(name):
            if suffix == "idle":
                return float(waves[name][0])
            return cycle_mean(t, waves[name], frequency, cycles)

        total, output, driver = read("isup"), read("iout"), read("idrv")
        if not (output > 0 and driver > 0 and total >= output + driver):
            raise MeasurementError(
                f"branch currents ({suffix}): output stage {output * 1e3:.3f} mA and driver "
                f"{driver * 1e3:.3f} mA must be positive and within the supply's "
                f"{total * 1e3:.3f} mA")
        currents.update({f"isup_{suffix}": total, f"iout_{suffix}": output,
                         f"idrv_{suffix}": driver, f"ibias_{suffix}": total - output - driver})
    return currents


def settled_drift(levels):
    """The largest supply-current drift of the levels above the lowest, which must all have
    settled; the lowest is the short small-signal level."""
    worst = None
    for level in sorted(levels, key=lambda level: level["pav_dbm"])[1:]:
        drift = level.get("isup_drift_a")
        if drift is None:
            raise MeasurementError(
                f"the level at {level['pav_dbm']:.2f} dBm available is shorter than the "
                f"{2 * SETTLE_WINDOW_CYCLES} cycles that show its settling")
        if abs(drift) * 1e3 > SETTLE_DRIFT_MA:
            raise MeasurementError(
                f"the level at {level['pav_dbm']:.2f} dBm available has not settled: its mean "
                f"supply current moved {drift * 1e3:+.3f} mA over the last "
                f"{SETTLE_WINDOW_CYCLES} cycles, more than {SETTLE_DRIFT_MA} mA")
        if worst is None or abs(drift) > abs(worst):
            worst = drift
    if worst is None:
        raise MeasurementError("no continuous-wave level above the small-signal one")
    return worst


def sweep_figures(levels, target_dbm=TARGET_DBM, driver=False, continuous=False):
    """Figures of a sweep, from its levels in any order.

    The levels are sorted by available power, and a figure at the target is interpolated
    linearly in output dBm between the first pair of levels that brackets it with rising
    drive, so an output that falls back past saturation is ignored.

    compression_db is the small-signal gain (lowest level) less the gain at the target, and
    is negative when the stage expands. psat_dbm is the largest output that the sweep reached,
    not an extrapolated saturation power, so it reads low when the top level is short of
    saturation (compression_top_db shows how far in it was). pae_pct is taken at the target
    output from the available input and the supply power interpolated there, which follows the
    sweep's curvature better than interpolating each level's PAE. Each stress figure is given
    at the target (_14) and at the top level (_top). With driver, the levels must carry the
    device stress and branch currents of read_level(driver=True), and so do the figures: each
    device's stress at the target and the top level, each branch's idle current, and the output
    stage's and driver's currents at the target, the bias branch taking the rest of idc_ma_14.
    With continuous, the levels must carry read_level(continuous=True)'s harmonics, which are
    given at the target and per level, and every level above the lowest must have settled
    (isup_drift_ma is the largest drift).
    """
    if len(levels) < 2:
        raise MeasurementError(f"{len(levels)} drive levels, two or more needed")
    levels = sorted(levels, key=lambda level: level["pav_dbm"])
    pav = np.array([level["pav_dbm"] for level in levels])
    if np.any(np.diff(pav) <= 0):
        raise MeasurementError("two levels have the same available power")
    pout = np.array([level["pout_dbm"] for level in levels])
    gain = np.array([level["gain_db"] for level in levels])

    if pout[0] > target_dbm - SMALL_SIGNAL_BACKOFF_DB:
        raise MeasurementError(f"the lowest level gives {pout[0]:.2f} dBm out, less than "
                               f"{SMALL_SIGNAL_BACKOFF_DB} dB under {target_dbm} dBm, so it is "
                               f"no small-signal level")
    below = rising_bracket(pout, target_dbm)
    if pav[below + 1] - pav[below] > MAX_BRACKET_DB:
        raise MeasurementError(
            f"{target_dbm} dBm out lies between the levels at {pav[below]:.2f} and "
            f"{pav[below + 1]:.2f} dBm available, more than {MAX_BRACKET_DB} dB apart")

    def at_target(name):
        return interpolate_at(pout, [level[name] for level in levels], target_dbm)

    # supply power and current rise about as the output amplitude, so they are interpolated in dB
    def at_target_log(name):
        return 10 ** interpolate_at(pout, np.log10([level[name] for level in levels]), target_dbm)

    pav_dbm = at_target("pav_dbm")
    pdc_w = at_target_log("pdc_w")
    figures = {
        "gain_small_db": float(gain[0]),
        "compression_db": compression_db(pout, gain, target_dbm),
        "pae_pct": pae_pct(10 ** (target_dbm / 10) * 1e-3, 10 ** (pav_dbm / 10) * 1e-3, pdc_w),
        "psat_dbm": float(pout.max()),
        "compression_top_db": float(gain[0] - gain[-1]),
        "idc_ma_14": 1e3 * at_target_log("idc_a"),
        "pdc_mw_14": 1e3 * pdc_w,
        "pav_dbm_14": pav_dbm,
        "pin_dbm_14": at_target("pin_dbm"),
    }
    for name in STRESS:
        figures[f"{name}_14"] = at_target(name)
        figures[f"{name}_top"] = float(levels[-1][name])

    for number, level in enumerate(levels, start=1):
        figures[f"level{number}_idle_ma"] = 1e3 * level["idle_a"]
        figures[f"level{number}_pav_dbm"] = level["pav_dbm"]
        figures[f"level{number}_pin_dbm"] = level["pin_dbm"]
        figures[f"level{number}_pout_dbm"] = level["pout_dbm"]
        figures[f"level{number}_gain_db"] = level["gain_db"]
        figures[f"level{number}_pae_pct"] = level["pae_pct"]

    if continuous:
        missing = sorted({name for level in levels for name in HARMONICS + ("isup_drift_a",)
                          if name not in level})
        if missing:
            raise MeasurementError(f"the levels carry no {', '.join(missing)}, so they were not "
                                   f"read as a continuous wave")
        figures["isup_drift_ma"] = 1e3 * settled_drift(levels)
        for name in HARMONICS:
            figures[name] = at_target(name)
            for number, level in enumerate(levels, start=1):
                figures[f"level{number}_{name}"] = level[name]

    if driver:
        missing = sorted({name for level in levels for name in DEVICE_STRESS + LEVEL_CURRENTS
                          if name not in level})
        if missing:
            raise MeasurementError(f"the levels carry no {', '.join(missing[:4])}, so they were "
                                   f"not read with the driver's nodes")
        for name in DEVICE_STRESS:
            figures[f"{name}_14"] = at_target(name)
            figures[f"{name}_top"] = float(levels[-1][name])

        # every level starts from the same bias, so the lowest one's first point is the idle
        for branch in BRANCHES:
            figures[f"{branch}_idle_ma"] = 1e3 * levels[0][f"{branch}_idle"]
        for branch in ("iout", "idrv"):
            figures[f"{branch}_ma_14"] = 1e3 * at_target_log(f"{branch}_a")
        figures["ibias_ma_14"] = (figures["idc_ma_14"] - figures["iout_ma_14"]
                                  - figures["idrv_ma_14"])
    return figures


def level_files(folder, count, levels_min=LEVELS_MIN):
    files = [path for path in folder.glob("power_*.data")
             if re.fullmatch(r"power_[0-9.eE+-]+\.data", path.name)]
    expected = max(count, levels_min)
    if len(files) < expected:
        raise MeasurementError(f"{len(files)} drive levels in {folder}, {expected} expected "
                               f"(the deck ran {count}), so a level failed or was not written")
    if len(files) > count:
        raise MeasurementError(f"{len(files)} drive level files in {folder}, the deck ran {count}")
    return sorted(files)


def read_folder(folder, levels_min=LEVELS_MIN, driver=False, continuous=False):
    """The deck's parameters and every level of a bench folder, in the order of their files."""
    params = read_params(folder / "power.param")
    for name in ("f0", "cycles", "levels", "iout_nominal"):
        if name not in params:
            raise MeasurementError(f"{folder / 'power.param'}: no {name}")
    if params["cycles"] < SETTLE_CYCLES + CYCLES:
        raise MeasurementError(f"the deck ran {params['cycles']:g} cycles a level, "
                               f"{SETTLE_CYCLES + CYCLES} needed")
    files = level_files(folder, int(round(params["levels"])), levels_min)
    levels = [read_level(path, params["f0"], CYCLES, params["iout_nominal"], driver, continuous)
              for path in files]
    return params, levels


def measure_folder(folder, levels_min=LEVELS_MIN, driver=False, continuous=False):
    levels = read_folder(folder, levels_min, driver, continuous)[1]
    return sweep_figures(levels, driver=driver, continuous=continuous)


def measure():
    # power_cw runs only the small-signal level and the two around 14 dBm, and not the driver
    continuous = "--continuous" in sys.argv[1:]
    levels_min = LEVELS_MIN_CONTINUOUS if continuous else LEVELS_MIN
    figures = measure_folder(run_dir(), levels_min, driver=not continuous, continuous=continuous)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main(measure)
