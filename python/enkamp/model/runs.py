"""ngspice runs of the model bench's transistor circuits: the block runs and the whole amplifier."""

import os
import re
from pathlib import Path

import numpy as np

from enkamp import MeasurementError
from enkamp.model.behaviour import leg_amplitude
from enkamp.ngspice import run_batch
from enkamp.post.common import check_idle
from enkamp.waveform import drive_level, phasor
from enkamp.wrdata import column, read_params, read_table

F0 = 2.44e9
CYCLES = 20
READ_CYCLES = 8
TIMEOUT_S = 1800
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def inline(path, root):
    """A bench file with its project-relative .include lines expanded in place."""
    lines = []
    for line in (root / path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            lines.append(f"* from {match.group(1)}")
            lines.extend(inline(match.group(1), root))
        else:
            lines.append(line)
    return lines


def compose(title, circuit, control, root, params=None):
    """A deck on the corner's header and the configured cells, as signoff gives them.

    params, {name: value}, are set after the circuit, so they override its own .param lines.
    """
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: no such file")
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += inline(circuit, root)
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += control
    lines.append(".end")
    return "\n".join(lines) + "\n"


def level_control(amps, saves, columns, prefix, cycles=CYCLES):
    """Control lines that run each drive level from the same bias: reset, alter, tran."""
    tstop = cycles / F0
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for number, amp in enumerate(amps, start=1):
        lines += [
            "reset",
            f"alter @vinp[sin] = [ 0 {amp:.6g} {F0:.6g} 0 0 0 ]",
            f"alter @vinn[sin] = [ 0 {amp:.6g} {F0:.6g} 0 0 180 ]",
            f"save {' '.join(saves)}",
            f"tran 4p {tstop:.6g} 0 4p",
            f"wrdata {prefix}_{number}.data {' '.join(columns)}",
            "destroy all",
        ]
    lines.append(".endc")
    return lines


def simulate(deck, folder, name):
    run_batch(folder, name, deck, timeout_s=TIMEOUT_S)


def level_files(folder, prefix, amps):
    files = []
    for number in range(1, len(amps) + 1):
        path = folder / f"{prefix}_{number}.data"
        if not path.is_file():
            raise MeasurementError(f"{path.name}: the level was not written")
        files.append(path)
    return files


BLOCK_SAVES = ("v(sp)", "v(sn)", "v(rfin_p)", "v(rfin_n)", "v(gp)", "v(gn)", "v(rfout_p)",
               "v(rfout_n)", "i(vsense)")


def run_blocks(folder, root, levels_dbm, cycles=CYCLES, name="blocks"):
    """Block run: source, input network and driver, output-stage gates, load, per level.

    Each level is a burst of cycles periods, read over its last READ_CYCLES.
    """
    amps = [float(leg_amplitude(level)) for level in levels_dbm]
    control = level_control(amps, BLOCK_SAVES, BLOCK_SAVES, name, cycles)
    control.insert(3, f"echo \"iout_nominal = $&iout_nominal\" > {name}.param")
    deck = compose("model blocks", "benches/model_blocks.spice", control, root)
    simulate(deck, folder, name)
    nominal = read_params(folder / f"{name}.param")["iout_nominal"]
    rows = []
    for level, path in zip(levels_dbm, level_files(folder, name, amps)):
        table = read_table(path)
        wave = {node: np.real(column(table, node, path)) for node in BLOCK_SAVES}
        time = np.real(column(table, "time", path))
        check_idle(f"{path.name} at its start", float(wave["i(vsense)"][0]), nominal)
        source = phasor(time, wave["v(sp)"] - wave["v(sn)"], F0, READ_CYCLES)
        gate = phasor(time, wave["v(gp)"] - wave["v(gn)"], F0, READ_CYCLES)
        load = phasor(time, wave["v(rfout_p)"] - wave["v(rfout_n)"], F0, READ_CYCLES)
        rows.append({"pav_dbm": level, "source": source, "gate": gate, "load": load})
    return rows


# the output-stage current from the balun's winding drop, as the power bench takes it
IOUT = "let iout = (2*v(vdd_pin) - v(xdut.xcore.xbal.np) - v(xdut.xcore.xbal.nn)) / balun_rw"

CHAIN_SAVES = ("v(sp)", "v(sn)", "v(rfin_p)", "v(rfin_n)", "v(rfout_p)", "v(rfout_n)", "v(vsup)",
               "i(vsup)", "v(vdd_pin)", "v(xdut.xcore.xbal.np)", "v(xdut.xcore.xbal.nn)")
CHAIN_COLUMNS = ("iout",) + CHAIN_SAVES
CHAIN_WAVES = {"src_p": "v(sp)", "src_n": "v(sn)", "rfin_p": "v(rfin_p)", "rfin_n": "v(rfin_n)",
               "rfout_p": "v(rfout_p)", "rfout_n": "v(rfout_n)", "vsup": "v(vsup)"}


def run_chain(folder, root, levels_dbm, name="chain", code_pc=None):
    """The whole amplifier's transistors, as the power bench drives and loads them.

    name is the run's deck and the prefix of its level files. code_pc sets the segment code in
    place of the fixture's.
    """
    amps = [float(leg_amplitude(level)) for level in levels_dbm]
    control = level_control(amps, CHAIN_SAVES, CHAIN_COLUMNS, name)
    control[3:3] = ["echo \"iout_nominal = $&iout_nominal\" > chain.param",
                    "echo \"balun_rw = $&balun_rw\" >> chain.param"]
    control = [line for step in control
               for line in ((step, IOUT) if step.startswith("tran ") else (step,))]
    overrides = None if code_pc is None else {"code_pc": code_pc}
    deck = compose("model chain", "benches/power_drive.spice", control, root, overrides)
    simulate(deck, folder, name)
    params = read_params(folder / "chain.param")
    rows = []
    for level, path in zip(levels_dbm, level_files(folder, name, amps)):
        table = read_table(path)
        time = np.real(column(table, "time", path))
        waves = {key: np.real(column(table, node, path)) for key, node in CHAIN_WAVES.items()}
        waves["time"] = time
        waves["isup"] = -np.real(column(table, "i(vsup)", path))
        check_idle(f"{path.name} at its start", float(np.real(column(table, "iout", path))[0]),
                   params["iout_nominal"])
        figures = drive_level(waves, F0, READ_CYCLES)
        source = phasor(time, waves["src_p"] - waves["src_n"], F0, READ_CYCLES)
        load = phasor(time, waves["rfout_p"] - waves["rfout_n"], F0, READ_CYCLES)
        rows.append({"pav_dbm": level, "source": source, "load": load,
                     "pout_dbm": figures["pout_dbm"], "gain_db": figures["gain_db"]})
    return rows
