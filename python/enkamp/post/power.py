"""Figures of the power bench: compression, PAE, Psat and drain stress over the drive sweep.

psat_dbm is the largest output power that the sweep reached at its top drive
level, not an extrapolated saturation power.
"""

import numpy as np

from enkamp import MeasurementError
from enkamp.post.common import check_op, emit, main, run_dir
from enkamp.waveform import (Level, at_output, common_mode_2f0, compression_db, peak,
                             saturated_dbm)
from enkamp.wrdata import column, read_table

F0 = 2.44e9
CYCLES = 10
TARGET_DBM = 14.0
LEVELS_MIN = 5

PINS = {"src_p": "v(src_p)", "src_n": "v(src_n)", "rfin_p": "v(rfin_p)", "rfin_n": "v(rfin_n)",
        "rfout_p": "v(rfout_p)", "rfout_n": "v(rfout_n)", "vsupply": "vsupply", "isupply": "isupply"}
CORE = "v(xdut.xcore.{})"


def stress(table, path):
    """Peak voltages of the four output devices over the last whole cycles."""
    t = column(table, "time", path)

    def node(name):
        return column(table, CORE.format(name), path)

    body = node("vssi")
    cascode_vds, lower_vds, vgd, vdb = [], [], [], []
    for side in "pn":
        drain, middle, gate = node(f"d{side}"), node(f"xout.m{side}"), node(f"g{side}")
        cascode_gate = node("xout.cg")
        cascode_vds.append(peak(t, drain - middle, F0, CYCLES))
        lower_vds.append(peak(t, middle - body, F0, CYCLES))
        vgd.append(max(peak(t, cascode_gate - drain, F0, CYCLES), peak(t, gate - middle, F0, CYCLES)))
        vdb.append(max(peak(t, drain - body, F0, CYCLES), peak(t, middle - body, F0, CYCLES)))
    return {
        "cm2f0_v": common_mode_2f0(t, node("dp"), node("dn"), F0, CYCLES),
        "vds_peak": max(cascode_vds + lower_vds),
        "vds_lower_peak": max(lower_vds),
        "vgd_peak": max(vgd),
        "vdb_peak": max(vdb),
    }


def measure():
    folder = run_dir()
    check_op(folder / "power_op.data", "op")

    files = sorted(folder.glob("power_*.data"))
    files = [path for path in files if path.name != "power_op.data"]
    if len(files) < LEVELS_MIN:
        raise MeasurementError(f"{len(files)} drive levels in {folder}, {LEVELS_MIN} or more needed")

    levels = []
    for path in files:
        table = read_table(path)
        waves = {key: np.real(column(table, name, path)) for key, name in PINS.items()}
        waves["time"] = column(table, "time", path)
        levels.append((Level(waves, F0, CYCLES), stress(table, path)))
    levels.sort(key=lambda level: level[0].available)

    pout = [level.pout_dbm for level, _ in levels]
    gain = [level.gain_db for level, _ in levels]
    pae = [level.pae for level, _ in levels]

    emit("gain_small_db", gain[0])
    emit("compression_db", compression_db(pout, gain, TARGET_DBM))
    emit("pae_pct", 100 * at_output(pout, pae, TARGET_DBM))
    emit("psat_dbm", saturated_dbm(pout))

    saturated = int(np.argmax(pout))
    for name in levels[0][1]:
        emit(f"{name}_14", at_output(pout, [figures[name] for _, figures in levels], TARGET_DBM))
        emit(f"{name}_sat", levels[saturated][1][name])


if __name__ == "__main__":
    main(measure)
