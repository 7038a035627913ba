"""The disabled bench's post script on a small netlist with known node voltages."""

import shutil
from pathlib import Path

import pytest

from enkamp import MeasurementError
from enkamp.post import disabled

CASES = Path(__file__).parent / "cases" / "disabled"

# worst gate to diffusion 3.3 V (the inverter's PMOS, gate 0 and source at vdd), in the RF path
# 2.9 V (output stage lower device), worst junction 3.5 V (driver cascode drain)
NODES = {
    "vdd_pin": 3.3,
    "en_pin": 0.0,
    "d1": 3.5,
    "xdut.d2": 3.4,
    "xdut.xdrv.mid": 2.6,
    "xdut.xout.mid": 2.9,
    "xdut.xrep.mid": 2.7,
    "xdut.xbias.enb": 3.2,
}


@pytest.fixture(autouse=True)
def case_logic(monkeypatch):
    # the case's bias cell holds only the en inverter
    monkeypatch.setattr(disabled, "LOGIC", {"bias": {"mi0p", "mi0n"}, "opamp": {"mip", "min"}})


def write_run(folder, nodes=NODES, extra=""):
    """The case's netlist and an ASCII operating point with these node voltages."""
    shutil.copy(CASES / "run.sp", folder / "run.sp")
    shutil.copy(CASES / "cells.spice", folder / "cells.spice")
    variables = [(f"v({node})", "voltage", value) for node, value in nodes.items()]
    variables.append(("i(vsup)", "current", -1e-9))
    lines = ["Title: disabled case", "Date: none", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(variables)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(variables)]
    lines.append("Values:")
    lines.append(f" 0\t{variables[0][2]:.15e}")
    lines += [f"\t{value:.15e}" for _, _, value in variables[1:]]
    (folder / "disabled_op.raw").write_text("\n".join(lines) + "\n" + extra)


def test_known_figures(tmp_path):
    write_run(tmp_path)
    figures, worst = disabled.measure_folder(tmp_path)
    assert figures["mos_count"] == 7
    assert figures["vgd_max"] == pytest.approx(3.3)
    assert figures["vgd_max_rf"] == pytest.approx(2.9)
    assert figures["vdb_max"] == pytest.approx(3.5)
    assert "xdut.xbias.xmi0p" in worst
    assert "xdut.xout.xm3" in worst
    assert "xdut.xdrv.xm2" in worst


def test_logic_apart_from_the_analog_devices(tmp_path):
    # the bias inverter is logic, so outside it the worst is the output stage's 2.9 V
    write_run(tmp_path)
    figures, worst = disabled.measure_folder(tmp_path)
    assert figures["logic_count"] == 2
    assert figures["vgd_max_logic"] == pytest.approx(3.3)
    assert figures["vgd_max_analog"] == pytest.approx(2.9)
    assert "outside the logic 2.900 V at xdut.xout.xm3" in worst
    # the other order: an analog device above the logic is the analog figure
    write_run(tmp_path, {**NODES, "xdut.xout.mid": 3.45, "xdut.xbias.enb": 3.2})
    figures, _ = disabled.measure_folder(tmp_path)
    assert figures["vgd_max_analog"] == pytest.approx(3.45)
    assert figures["vgd_max_logic"] == pytest.approx(3.3)


def test_logic_device_lost_from_the_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(disabled, "LOGIC", {"bias": {"mi0p", "mi0n", "msr"}})
    write_run(tmp_path)
    with pytest.raises(MeasurementError, match="msr"):
        disabled.measure_folder(tmp_path)


def test_same_node_name_in_two_cells(tmp_path):
    # mid of the replica above mid of the output stage, the other order from NODES
    write_run(tmp_path, {**NODES, "xdut.xout.mid": 2.7, "xdut.xrep.mid": 2.9})
    figures, worst = disabled.measure_folder(tmp_path)
    assert figures["vgd_max_rf"] == pytest.approx(2.9)
    assert "xdut.xrep.xmr" in worst


def test_pmos_junction_counts_body_above_drain(tmp_path):
    # inverter output low: the PMOS drain junction holds 3.1 V reverse, more than any NMOS
    write_run(tmp_path, {**NODES, "d1": 3.0, "xdut.d2": 3.0, "xdut.xbias.enb": 0.2})
    figures, worst = disabled.measure_folder(tmp_path)
    assert figures["vdb_max"] == pytest.approx(3.1)
    assert "worst junction 3.100 V at xdut.xbias.xmi0p" in worst


def test_nmos_above_pmos(tmp_path):
    write_run(tmp_path, {**NODES, "d1": 3.0, "xdut.d2": 3.0, "xdut.xbias.enb": 3.25})
    figures, _ = disabled.measure_folder(tmp_path)
    assert figures["vdb_max"] == pytest.approx(3.25)


def test_missing_node_fails(tmp_path):
    nodes = dict(NODES)
    del nodes["xdut.xrep.mid"]
    write_run(tmp_path, nodes)
    with pytest.raises(MeasurementError, match="xdut.xrep.mid"):
        disabled.measure_folder(tmp_path)


@pytest.mark.parametrize("old, new, match", [
    # a cell the netlist instantiates but doesn't define
    (".subckt replica vdd vss", ".subckt replica2 vdd vss", "no definition of replica"),
    # a cell of the RF path left without its MOS device
    ("Xmr mid vss vss vss sg13_hv_nmos", "XRm mid vss vss rppd", "replica"),
])
def test_broken_cells_fail(tmp_path, old, new, match):
    write_run(tmp_path)
    cells = tmp_path / "cells.spice"
    text = cells.read_text()
    assert old in text
    cells.write_text(text.replace(old, new))
    with pytest.raises(MeasurementError, match=match):
        disabled.measure_folder(tmp_path)


def test_en_high_fails(tmp_path):
    write_run(tmp_path, {**NODES, "en_pin": 3.3})
    with pytest.raises(MeasurementError, match="not held low"):
        disabled.measure_folder(tmp_path)


@pytest.mark.parametrize("extra", ["\t1.0\n", "\tnan-ish\n"])
def test_garbled_raw_fails(tmp_path, extra):
    write_run(tmp_path, extra=extra)
    with pytest.raises(MeasurementError):
        disabled.measure_folder(tmp_path)


def test_missing_files_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasurementError, match="cells.spice"):
        disabled.measure_folder(tmp_path)
    write_run(tmp_path)
    (tmp_path / "disabled_op.raw").unlink()
    with pytest.raises(MeasurementError, match="disabled_op.raw"):
        disabled.measure_folder(tmp_path)


def test_post_script_exits_1_on_missing_node(tmp_path, failed_post):
    nodes = dict(NODES)
    del nodes["xdut.xbias.enb"]
    write_run(tmp_path, nodes)
    captured = failed_post(disabled.measure, tmp_path)
    assert "xdut.xbias.enb" in captured.err
    assert "vgd_max" not in captured.out
