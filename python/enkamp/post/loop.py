"""Figures of the loop bench: phase and gain margin of the replica loop.

When the phase never reaches -180 degrees inside the sweep, no gain margin is
printed and the script fails, so the gain-margin row fails rather than pass
on a number that was not measured.
"""

import numpy as np

from enkamp import MeasurementError
from enkamp.loop import gain_margin, phase_margin, tian
from enkamp.post.common import check_op, emit, main, run_dir
from enkamp.wrdata import column, read_table


def measure():
    folder = run_dir()
    check_op(folder / "loop_op.data", "op")

    voltage_path, current_path = folder / "loop_voltage.data", folder / "loop_current.data"
    voltage, current = read_table(voltage_path), read_table(current_path)
    frequency = np.real(column(voltage, "frequency", voltage_path))
    if not np.allclose(frequency, np.real(column(current, "frequency", current_path)), rtol=1e-6):
        raise MeasurementError("the two probe runs have different frequencies")

    loop_gain = tian((column(voltage, "v(rail)", voltage_path), column(voltage, "v(rail_drv)", voltage_path)),
                     column(current, "vprobe#branch", current_path))
    emit("loop_gain_dc_db", 20 * np.log10(abs(loop_gain[0])))
    emit("phase_margin_deg", phase_margin(frequency, loop_gain))
    emit("gain_margin_db", gain_margin(frequency, loop_gain))


if __name__ == "__main__":
    main(measure)
