import shutil
from pathlib import Path

import numpy as np
import pytest

from enkamp import MeasurementError
from enkamp.post import code_change

CASES = Path(__file__).parent / "cases"
F0 = 2.44e9
T_DOWN = 100 / F0
T_UP = 400 / F0
T_STOP = 760 / F0
TOP_V = 2.2415           # 14 dBm into 100 ohm
LOW_V = TOP_V * 10 ** (-9 / 20)
SPUR_HZ = 330 * F0 / 256  # on a bin of the 256-cycle window
NODES = ("xout.mp", "xout.mn", "xout.cg", "dp", "dn", "gp", "gp1", "gp2", "gp3", "gn", "gn1",
         "gn2", "gn3")


def envelope(t, down_ns, up_ns):
    """Top level, a linear fall to LOW_V over down_ns, and a linear rise back over up_ns."""
    fall = np.clip((t - T_DOWN) / (down_ns * 1e-9), 0, 1)
    rise = np.clip((t - T_UP) / (up_ns * 1e-9), 0, 1)
    return TOP_V + (LOW_V - TOP_V) * fall + (TOP_V - LOW_V) * rise


def write_run(folder, down_ns=10.0, up_ns=20.0, spur_v=1e-3, stop=T_STOP, params=None):
    t = np.arange(0, stop, 1 / (100 * F0))
    vout = envelope(t, down_ns, up_ns) * np.sin(2 * np.pi * F0 * t) \
        + spur_v * np.sin(2 * np.pi * SPUR_HZ * t)
    carrier = np.sin(2 * np.pi * F0 * t)
    nodes = {name: np.full_like(t, 0.6) for name in NODES}
    nodes["xout.mp"][:] = 1.2
    nodes["xout.mn"][:] = 1.2
    nodes["gn2"][:] = -2.0
    nodes["xout.cg"][:] = 3.6
    nodes["dp"] = 3.6 + 2.5 * carrier
    nodes["dn"] = 3.6 - 2.0 * carrier
    columns = {"time": t, "iout": np.full_like(t, 12e-3), "v(code)": np.zeros_like(t),
               "v(rfout_p)": vout / 2, "v(rfout_n)": -vout / 2}
    columns.update({f"v(xdut.xcore.{name})": wave for name, wave in nodes.items()})
    with open(folder / "code_change.data", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")
    values = {"f0": F0, "t_down": T_DOWN, "t_up": T_UP, "iout_nominal": 12e-3, "amp": 0.1,
              "done": 1}
    values.update(params or {})
    (folder / "code_change.param").write_text(
        "".join(f"{name} = {value!r}\n" for name, value in values.items() if value is not None))


def test_known_levels_and_step(tmp_path):
    write_run(tmp_path)
    figures = code_change.measure_folder(tmp_path)
    assert figures["pout_top_dbm"] == pytest.approx(14.0, abs=0.01)
    assert figures["pout_code0_dbm"] == pytest.approx(5.0, abs=0.01)
    assert figures["pout_final_dbm"] == pytest.approx(14.0, abs=0.01)
    assert figures["step_db"] == pytest.approx(-9.0, abs=0.01)


def test_settling_times_in_both_orders(tmp_path):
    write_run(tmp_path, down_ns=10.0, up_ns=20.0)
    figures = code_change.measure_folder(tmp_path)
    # the last cycle outside 0.1 dB ends within one cycle (0.41 ns) of the ramp's end
    assert figures["settle_down_ns"] == pytest.approx(10.0, abs=0.5)
    assert figures["settle_up_ns"] == pytest.approx(20.0, abs=0.5)
    write_run(tmp_path, down_ns=20.0, up_ns=10.0)
    figures = code_change.measure_folder(tmp_path)
    assert figures["settle_down_ns"] == pytest.approx(20.0, abs=0.5)
    assert figures["settle_up_ns"] == pytest.approx(10.0, abs=0.5)


def test_spur_against_each_carrier(tmp_path):
    write_run(tmp_path, spur_v=1e-3)
    figures = code_change.measure_folder(tmp_path)
    assert figures["spur_code0_dbc"] == pytest.approx(20 * np.log10(1e-3 / LOW_V), abs=0.2)
    assert figures["spur_top_dbc"] == pytest.approx(20 * np.log10(1e-3 / TOP_V), abs=0.2)
    assert figures["spur_code0_ghz"] == pytest.approx(SPUR_HZ / 1e9, abs=1e-3)


def test_peak_stress_on_either_side(tmp_path):
    write_run(tmp_path)
    figures = code_change.measure_folder(tmp_path)
    assert figures["lower_vgd_max_v"] == pytest.approx(3.2, abs=1e-6)
    assert figures["cascode_vgd_max_v"] == pytest.approx(2.5, abs=0.01)
    assert figures["cascode_vds_max_v"] == pytest.approx(3.6 + 2.5 - 1.2, abs=0.01)


def test_unsettled_output_fails(tmp_path):
    # the rise back runs to the end of the run
    write_run(tmp_path, up_ns=(T_STOP - T_UP) * 1e9 + 5)
    with pytest.raises(MeasurementError, match="still moves"):
        code_change.measure_folder(tmp_path)


def test_wrong_idle_current_fails(tmp_path):
    write_run(tmp_path, params={"iout_nominal": 24e-3})
    with pytest.raises(MeasurementError, match="verified bias"):
        code_change.measure_folder(tmp_path)


def test_unfinished_deck_fails(tmp_path, failed_post):
    write_run(tmp_path, params={"done": None})
    with pytest.raises(MeasurementError, match="did not finish"):
        code_change.measure_folder(tmp_path)
    assert "did not finish" in failed_post(code_change.measure, tmp_path).err


def test_missing_and_garbled_data_fail(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "power_garbled.data", tmp_path / "code_change.data")
    with pytest.raises(MeasurementError):
        code_change.measure_folder(tmp_path)
    (tmp_path / "code_change.data").unlink()
    with pytest.raises(MeasurementError, match="no such file"):
        code_change.measure_folder(tmp_path)


def test_missing_node_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "code_change.data"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name != "v(xdut.xcore.gn3)"]
    path.write_text("\n".join(" ".join(line.split()[index] for index in keep)
                              for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="gn3"):
        code_change.measure_folder(tmp_path)
