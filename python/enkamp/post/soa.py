"""Safe operating area from the soa bench's drive staircase: the last step within the ratings."""

import json
import os
import sys
from pathlib import Path

import numpy as np

from enkamp import MeasurementError
from enkamp.post.common import check_idle, emit, main, run_dir, write_generated_table
from enkamp.post.power import CORE, CYCLES, DEVICES, DRIVER_NODES, RATINGS, WAVES, device_stress
from enkamp.waveform import drive_level
from enkamp.wrdata import column, read_params, read_table

NODES = ("dp", "dn", "gp", "gn", "xout.mp", "xout.mn", "xout.cg") + DRIVER_NODES

# A step has settled when its last CYCLES cycles and the CYCLES before them differ by no more
# than these in output power and in every device's peak voltage.
SETTLE_POUT_DB = 0.02
SETTLE_STRESS_V = 0.01

SUMMARY = "soa.json"
TABLE_HEADER = ("corner", "vdd_v", "temp_c", "pav_dbm", "pout_dbm", "next_pav_dbm",
                "next_pout_dbm", "limiting_device", "limiting_quantity", "limiting_v", "rating_v")


def step_bounds(params):
    """Start and end time of each step of the staircase."""
    frequency, steps = params["f0"], int(round(params["steps"]))
    first, each = params["cycles_first"], params["cycles_step"]
    if steps < 2:
        raise MeasurementError(f"the staircase has {steps} steps, two or more needed")
    if min(first, each) < 2 * CYCLES:
        raise MeasurementError(f"steps of {first:g} and {each:g} cycles, {2 * CYCLES} needed to "
                               f"judge their settling")
    ends = (first + each * np.arange(steps)) / frequency
    starts = np.concatenate(([0.0], ends[:-1]))
    return list(zip(starts, ends))


def step_waves(waves, start, end, frequency):
    """One step's samples, ending at its end; a record short of the end fails."""
    # The deck's pause times pass through ngspice's 6-digit formatting, which moves them by up to
    # 0.5 ps before 1 us, so a step's end is matched within 2 ps.
    tolerance = 2e-12
    t = waves["time"]
    if t[-1] < end - tolerance:
        raise MeasurementError(f"the record ends at {t[-1] * 1e9:.4f} ns, before the step that "
                               f"ends at {end * 1e9:.4f} ns")
    # from the last sample at or before the start, so that the step's cycles are all covered
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = int(np.searchsorted(t, end + tolerance, side="right"))
    return {name: values[first:last] for name, values in waves.items()}


def step_figures(waves, frequency):
    """Drive, output and stress of a step over its last cycles, and their change from the
    cycles before."""
    level = drive_level(waves, frequency, CYCLES)
    stress = device_stress(waves, frequency, CYCLES)
    period = 1 / frequency
    earlier = {name: values[waves["time"] <= waves["time"][-1] - CYCLES * period + 1e-3 * period]
               for name, values in waves.items()}
    before = drive_level(earlier, frequency, CYCLES)
    stress_before = device_stress(earlier, frequency, CYCLES)
    return {
        "pav_dbm": level["pav_dbm"],
        "pout_dbm": level["pout_dbm"],
        "stress": stress,
        "pout_change_db": level["pout_dbm"] - before["pout_dbm"],
        "stress_change_v": max(abs(stress[name] - stress_before[name]) for name in stress),
    }


def excess(stress):
    """Each figure beyond its rating, as (ratio to the rating, device, quantity, volts)."""
    beyond = []
    for device in DEVICES:
        for quantity, rating in RATINGS.items():
            value = stress[f"{device}_{quantity}_v"]
            if value > rating:
                beyond.append((value / rating, device, quantity, value))
    return beyond


def limit(steps):
    """The last step before the first one beyond the ratings, and what limits it.

    Returns (index of the last step within, index of the first beyond or None, the limiting
    (device, quantity, volts) or None). The limiting figure is the one furthest past its rating
    at the first step beyond. Every step up to the first beyond must have settled.
    """
    for index, step in enumerate(steps):
        if abs(step["pout_change_db"]) > SETTLE_POUT_DB or step["stress_change_v"] > SETTLE_STRESS_V:
            raise MeasurementError(
                f"step {index + 1} ({step['pav_dbm']:.2f} dBm available) has not settled: output "
                f"{step['pout_change_db']:+.3f} dB and stress {step['stress_change_v']:.3f} V over "
                f"its last {CYCLES} cycles")
        beyond = excess(step["stress"])
        if beyond:
            if index == 0:
                raise MeasurementError(f"the first step ({step['pav_dbm']:.2f} dBm available) is "
                                       f"already beyond the ratings")
            _, device, quantity, value = max(beyond)
            return index - 1, index, (device, quantity, value)
    return len(steps) - 1, None, None


def read_staircase(folder):
    params = read_params(folder / "soa.param")
    for name in ("f0", "steps", "steps_planned", "step_db", "cycles_first", "cycles_step",
                 "iout_nominal"):
        if name not in params:
            raise MeasurementError(f"{folder / 'soa.param'}: no {name}")
    path = folder / "soa.data"
    table = read_table(path)
    waves = {key: np.real(column(table, name, path)) for key, name in WAVES.items()}
    for node in NODES:
        waves[node] = np.real(column(table, CORE.format(node), path))
    check_idle(f"{path.name} at its start", float(waves["iout"][0]), params["iout_nominal"])
    waves["isup"] = -waves.pop("isup_into")
    frequency = params["f0"]
    steps = [step_figures(step_waves(waves, start, end, frequency), frequency)
             for start, end in step_bounds(params)]
    pav = np.array([step["pav_dbm"] for step in steps])
    if np.any(np.abs(np.diff(pav) - params["step_db"]) > 0.02):
        raise MeasurementError(f"the steps are not {params['step_db']:g} dB apart in drive")
    if params["steps"] > params["steps_planned"]:
        raise MeasurementError(f"{params['steps']:g} steps run, {params['steps_planned']:g} planned")
    return steps, params["steps"] < params["steps_planned"]


def summary(steps, stopped_early=False, corner="", vdd=float("nan"), temp=float("nan")):
    """The table's row: the last step within the ratings and what limits it.

    A staircase that the deck stopped early must show a step beyond the ratings, since the deck
    stops only past them.
    """
    within, beyond, limiting = limit(steps)
    if beyond is None and stopped_early:
        raise MeasurementError("the deck stopped the staircase early, but no step is beyond the "
                               "ratings")
    row = {"corner": corner, "vdd_v": vdd, "temp_c": temp,
           "pav_dbm": steps[within]["pav_dbm"], "pout_dbm": steps[within]["pout_dbm"]}
    if beyond is None:
        row.update(next_pav_dbm=None, next_pout_dbm=None, limiting_device="none in the sweep",
                   limiting_quantity="", limiting_v=None, rating_v=None)
    else:
        device, quantity, value = limiting
        row.update(next_pav_dbm=steps[beyond]["pav_dbm"], next_pout_dbm=steps[beyond]["pout_dbm"],
                   limiting_device=device, limiting_quantity=quantity, limiting_v=value,
                   rating_v=RATINGS[quantity])
    return row


def measure():
    folder = run_dir()
    steps, stopped_early = read_staircase(folder)
    row = summary(steps, stopped_early, os.environ.get("SIGNOFF_CORNER", ""),
                  float(os.environ.get("SIGNOFF_VDD", "nan")),
                  float(os.environ.get("SIGNOFF_TEMP", "nan")))
    (folder / SUMMARY).write_text(json.dumps(row, indent=1) + "\n")
    for number, step in enumerate(steps, start=1):
        emit(f"step{number}_pav_dbm", step["pav_dbm"])
        emit(f"step{number}_pout_dbm", step["pout_dbm"])
        emit(f"step{number}_stress_ratio",
             max(step["stress"][f"{device}_{quantity}_v"] / rating
                 for device in DEVICES for quantity, rating in RATINGS.items()))
    emit("soa_pav_dbm", row["pav_dbm"])
    emit("soa_pout_dbm", row["pout_dbm"])
    emit("soa_limit_reached", 0.0 if row["next_pav_dbm"] is None else 1.0)
    if row["next_pav_dbm"] is not None:
        emit(f"soa_limit_{row['limiting_device']}_{row['limiting_quantity']}_v", row["limiting_v"])


def write_table(path, folders):
    """The table of make soa from the summaries of its runs, in the order given."""
    rows = []
    for folder in folders:
        found = sorted(Path(folder).glob(f"**/{SUMMARY}"))
        if len(found) != 1:
            raise MeasurementError(f"{folder}: {len(found)} {SUMMARY} files, one expected")
        rows.append(json.loads(found[0].read_text()))
    write_generated_table(path, "python -m enkamp.post.soa --table (make soa) from the soa bench, "
                          "extracted core", TABLE_HEADER, rows)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--table"]:
        main(lambda: write_table(sys.argv[2], sys.argv[3:]))
    else:
        main(measure)
