"""The datasheet generator on a small made-up project, its worst-corner picking and its failures."""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from enkamp.datasheet import DatasheetError
from enkamp.datasheet import data, inputs, results
from enkamp.datasheet.__main__ import main
from enkamp.datasheet.document import Datasheet, dbm, fmt, reflow
from enkamp.datasheet.inputs import Row
from enkamp.post import power
from enkamp.sparam import band_figures, merge_sweeps, read_sp, stability_figures
from test_power import CW_HARMONICS, write_bench, write_continuous

CASES = Path(__file__).parent / "cases"
MODEL = CASES / "datasheet" / "model"
TWOTONE = CASES / "datasheet" / "twotone"
CORNERS = ("tt", "ff_hot")

LIMITS = """kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "s21"
about = "Differential S21"
figure = "sparam.s21_db_min"
min = 15
unit = "dB"

[[spec]]
name = "mu_differential"
about = "Differential-mode mu"
figure = "sparam.mu_dd_min"
min = 1.05

[[spec]]
name = "s11"
about = "Differential S11"
figure = "sparam.s11_db_max"
max = -8
unit = "dB"

[[spec]]
name = "mu_common"
about = "Common-mode mu"
figure = "sparam.mu_cc_min"
min = 1.05

[[spec]]
name = "quiescent_current"
about = "Quiescent current error"
figure = "quiescent.iout_error_pct"
min = -10
max = 10
unit = "%"

[[spec]]
name = "pae"
about = "PAE at 14 dBm"
figure = "power.pae_pct"
min = 1
unit = "%"

[[spec]]
name = "pae_continuous_wave"
about = "PAE at 14 dBm, continuous wave"
figure = "power_cw.pae_pct"
min = 1
unit = "%"

[[spec]]
name = "model_agreement"
about = "Model against the transistors"
figure = "model.compression_error_db"
max = 0.5
unit = "dB"

[[spec]]
name = "im3"
about = "Two-tone IM3"
figure = "model.im3_dbc"
max = -30
unit = "dBc"
stretch = true
"""

WHOLE = """include = "signoff/enkamp.limits.toml"

[[spec]]
name = "compression_supply_loop"
about = "Gain compression at 14 dBm with a 0.5 nH supply loop and 15 pF of decoupling"
figure = "power_loop.compression_db"
max = 1
unit = "dB"
corners = ["ff_hot"]
reason = "the corner of the made-up project"

[[spec]]
name = "im3_transistors"
about = "Two-tone IM3 of the transistors"
figure = "twotone.im3_dbc"
max = -30
unit = "dBc"
stretch = true
corners = ["tt"]
reason = "the corner of the made-up project"

[[spec]]
name = "s11_lower_steps"
about = "S11 at each lower step"
figure = "sparam.s11_db_max"
max = -8
unit = "dB"
at = {code_pc = [0, 1, 2]}

[[spec]]
name = "mu_differential_lower_steps"
about = "mu_dd at each lower step"
figure = "sparam.mu_dd_min"
min = 1.05
at = {code_pc = [0, 1, 2]}

[[spec]]
name = "mu_common_lower_steps"
about = "mu_cc at each lower step"
figure = "sparam.mu_cc_min"
min = 1.05
at = {code_pc = [0, 1, 2]}

[[spec]]
name = "quiescent_current_lower_steps"
about = "Quiescent current at each lower step"
figure = "quiescent.iout_error_pct"
min = -10
max = 10
unit = "%"
at = {code_pc = [0, 1, 2]}

[[spec]]
name = "step_size"
about = "Step less its nominal"
figure = "steps.step_error_db"
min = -1
max = 1
unit = "dB"
at = {code_pc = [0, 1, 2]}
corners = ["ff_hot"]
reason = "the corner of the made-up project"

[[spec]]
name = "step_compression"
about = "Compression of each lower step"
figure = "steps.compression_db"
max = 1
unit = "dB"
at = {code_pc = [0, 1, 2]}
corners = ["ff_hot"]
reason = "the corner of the made-up project"

[[spec]]
name = "step_pae"
about = "PAE of each lower step"
figure = "steps.pae_pct"
min = 4.5
unit = "%"
stretch = true
at = {code_pc = [0, 1, 2]}
corners = ["ff_hot"]
reason = "the corner of the made-up project"

[[cell]]
name = "driver"
extracted = "build/pex/driver.spice"

[[cell]]
name = "replica"
extracted = "build/pex/replica.spice"
"""

CELLS = """kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "driver_gain"
about = "Driver alone"
figure = "core_driver.gain_db"
min = 17
unit = "dB"
cell = "driver"
"""

PENDING = "enkamp:spec:model_agreement   no behavioural model yet\nmodel   not built yet\n"


def write_log(folder, figures, name="post.log"):
    (folder / name).write_text("".join(f"{key} = {value:.6g}\n" for key, value in figures.items()))


def write_report(folder, name, rows, statuses, inputs_=(), extra=None):
    """A report.json whose spec figures are the worst of each row's values."""
    figures = {f"spec.{row.name}": results.worst(row)[1] for row in rows if row.values}
    report = {"name": name, "verdict": "OPEN", "not_run": [], "figures": figures | (extra or {}),
              "checks": {"spec": {"status": "open", "items": [
                  {"name": row.name, "status": statuses.get(row.name, "pass")} for row in rows
                  if not row.stretch]},
                  "drc": {"status": "pass"}, "lvs": {"status": "pass"}},
              "inputs": {path: "0" * 64 for path in inputs_}}
    (folder / "report.json").write_text(json.dumps(report, indent=1))


def write_values(folder, lines, netlist="schematic"):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    text = "row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value!r},{unit},{netlist}\n" for row, where, value, unit in lines)
    (folder / "spec" / "values.csv").write_text(text)


def sparam_folder(folder):
    folder.mkdir(parents=True)
    for path in (CASES / "sparam").iterdir():
        shutil.copy(path, folder / path.name)
    band = read_sp(folder / "sparam_band.data")
    wide = merge_sweeps(read_sp(folder / "sparam_wide.data"), band)
    figures = band_figures(*band) | stability_figures(*wide)
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    write_log(folder, figures)
    return figures


def power_folder(folder, supply=1.0):
    """A power bench folder of test_power's made-up amplifier, its supply current scaled."""
    folder.mkdir(parents=True)
    for path in write_bench(folder):
        lines = path.read_text().splitlines()
        column = lines[0].split().index("i(vsup)")
        table = np.loadtxt(lines[1:], ndmin=2)
        table[:, column] *= supply
        with path.open("w") as handle:
            handle.write(lines[0] + "\n")
            np.savetxt(handle, table, fmt="%.10e")
    figures = power.measure_folder(folder, driver=True)
    (folder / "run.log").write_text("Initial Transient Solution\n--------------------------\n\n"
                                    "Node                                   Voltage\n"
                                    "----                                   -------\n"
                                    "vsup                                       3.3\n"
                                    "iref                                   1.44192\n"
                                    "vsup#branch                        -0.0195047\n")
    write_log(folder, figures)
    return figures


SOA_CSV = """# generated by python -m enkamp.post.soa --table (make soa) from the soa bench, extracted core
corner,vdd_v,temp_c,pav_dbm,pout_dbm,next_pav_dbm,next_pout_dbm,limiting_device,limiting_quantity,limiting_v,rating_v
tt,3.30,27.00,-8.04,18.33,-7.54,18.51,output_cascode,vdb,5.31,5.30
ff_hot,3.60,85.00,-9.25,16.76,-8.75,17.02,output_cascode,vdb,5.33,5.30
ff_hot,3.00,85.00,-0.12,18.54,,,none in the sweep,,,
"""


def cw_folder(folder):
    folder.mkdir(parents=True)
    write_continuous(folder)
    figures = power.measure_folder(folder, power.LEVELS_MIN_CONTINUOUS, continuous=True)
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    write_log(folder, figures)
    return figures


@pytest.fixture
def project(tmp_path):
    """A made-up project after make test: two corners, its runs, data files and pictures."""
    root = tmp_path
    (root / "signoff").mkdir()
    (root / "signoff" / "enkamp.limits.toml").write_text(LIMITS)
    (root / "signoff" / "enkamp.toml").write_text(WHOLE)
    (root / "signoff" / "core.toml").write_text(CELLS)
    (root / "signoff" / "pending").write_text(PENDING)

    run = root / "build" / "signoff" / "enkamp"
    lines = []
    for corner in CORNERS:
        figures = sparam_folder(run / "spec" / "sparam" / corner)
        sparam_folder(run / "spec" / "sparam_nostab" / corner)
        lines += [("s21", corner, figures["s21_db_min"], "dB"),
                  ("mu_differential", corner, figures["mu_dd_min"], ""),
                  ("s11", corner, figures["s11_db_max"], "dB"),
                  ("mu_common", corner, figures["mu_cc_min"], ""),
                  ("quiescent_current", corner, 0.5, "%")]
        for code in range(3):
            where = f"{corner} code_pc={code}.0"
            figures = sparam_folder(run / "spec" / "sparam" / f"{corner}_code_pc_{code}.0")
            lines += [("s11_lower_steps", where, figures["s11_db_max"], "dB"),
                      ("mu_differential_lower_steps", where, figures["mu_dd_min"], ""),
                      ("mu_common_lower_steps", where, figures["mu_cc_min"], ""),
                      ("quiescent_current_lower_steps", where, -1.0 - code, "%")]
    for corner, supply in zip(CORNERS, (1.0, 1.1)):
        figures = power_folder(run / "spec" / "power" / corner, supply)
        lines.append(("pae", corner, float(f"{figures['pae_pct']:.6g}"), "%"))
    for corner in CORNERS:
        shutil.copytree(MODEL, run / "spec" / "model" / corner)
        figures = cw_folder(run / "spec" / "power_cw" / corner)
        lines.append(("pae_continuous_wave", corner, float(f"{figures['pae_pct']:.6g}"), "%"))
    lines.append(("compression_supply_loop", "ff_hot", 0.4, "dB"))
    for code, error, compression, pae in ((0, 0.3, 0.4, 4.1), (1, -0.2, 0.5, 7.2), (2, 0.1, 0.6, 11.0)):
        where = f"ff_hot code_pc={code}.0"
        lines += [("step_size", where, error, "dB"), ("step_compression", where, compression, "dB"),
                  ("step_pae", where, pae, "%")]
    shutil.copytree(TWOTONE, run / "spec" / "twotone" / "tt")
    lines.append(("im3_transistors", "tt", -26.7183, "dBc"))
    write_values(run, lines)
    corners, rows, _ = inputs.configuration(root, "signoff/enkamp.toml")
    for row, corner, value, _ in lines:
        rows[row].values.append((corner, value))
    write_report(run, "enkamp", list(rows.values()), {"model_agreement": "fail"},
                 ["build/pex/driver.spice", "build/pex/replica.spice"])

    cells = root / "build" / "signoff" / "core"
    write_values(cells, [("driver_gain", "tt", 19.25, "dB")], netlist="layout")
    _, rows, _ = inputs.configuration(root, "signoff/core.toml")
    rows["driver_gain"].values.append(("tt", 19.25))
    write_report(cells, "core", list(rows.values()), {}, extra={
        f"{cell}.{name}": 1000.0 for cell in ("driver", "output_stage", "replica")
        for name in ("area_um2", "wiring_fF")})

    (root / "doc" / "datasheet").mkdir(parents=True)
    (root / "doc" / "datasheet" / "soa.csv").write_text(SOA_CSV)
    shutil.copy(CASES / "datasheet" / "linearity.csv", root / "doc" / "datasheet")
    shutil.copy(CASES / "datasheet" / "steps_pae.csv", root / "doc" / "datasheet")
    shutil.copy(CASES / "datasheet" / "code_change.csv", root / "doc" / "datasheet")
    (root / "doc" / "datasheet" / "code_change.png").write_bytes(inputs.PNG_SIGNATURE + b"\0" * 16)
    for folder, names in (("layout", ("core", "driver", "output_stage", "replica")),
                          ("schematic", ("stab", "driver", "output_stage", "replica", "opamp",
                                         "bias"))):
        (root / "doc" / folder).mkdir(parents=True)
        for name in names:
            (root / "doc" / folder / f"{name}.png").write_bytes(inputs.PNG_SIGNATURE + b"\0" * 16)
    return root


# the whole generator

def test_datasheet_of_a_made_up_project(project):
    text = Datasheet(project).write()
    assert text.startswith("<!-- Generated by `make datasheet` from the last `signoff run`")
    # the least PAE is at ff_hot, which the ledger and stress sections take
    assert "Supply current by branch at 3.6 V on ff_hot" in text
    # 10 % more supply current at ff_hot takes its PAE down by as much
    assert ("| PAE at 14 dBm | at least 1 % | 4.037 % | ff_hot | 4.037 to 4.440 % | extracted core "
            "| power | met |") in text
    assert "| Model against the transistors | at most 0.5 dB | none |  |  | model | model | " \
           "pending: no behavioural model yet |" in text
    assert "stretch, not measured" in text
    assert ("| Driver alone | at least 17 dB | 19.25 dB | tt |  | extracted cell | core_driver "
            "| met |") in text
    assert "bench power, corners tt, ff_hot, extracted core" in text
    assert "| tt | 1.44 to 1.44 V |" not in text and "| iref | input | 1.44 to 1.44 V |" in text
    for name in ("power", "sparam", "model"):
        picture = project / "doc" / "datasheet" / f"{name}.png"
        assert picture.read_bytes().startswith(inputs.PNG_SIGNATURE)
        assert picture.stat().st_size < 100_000


def test_datasheet_is_the_same_on_a_rerun(project):
    first = Datasheet(project).write()
    pictures = {path.name: path.read_bytes() for path in (project / "doc" / "datasheet").iterdir()}
    assert Datasheet(project).write() == first
    assert pictures == {path.name: path.read_bytes()
                        for path in (project / "doc" / "datasheet").iterdir()}


@pytest.mark.parametrize("missing", [
    "build/signoff/enkamp/spec/values.csv",
    "build/signoff/enkamp/report.json",
    "build/signoff/core/spec/values.csv",
    "build/signoff/enkamp/spec/model/ff_hot/model_amam.csv",
    "build/signoff/enkamp/spec/model/tt/figures.txt",
    "build/signoff/enkamp/spec/twotone/tt/twotone_model_sweep.csv",
    "build/signoff/enkamp/spec/twotone/tt/figures.txt",
    "build/signoff/enkamp/spec/sparam_nostab/tt/sparam_wide.data",
    "build/signoff/enkamp/spec/power/ff_hot/post.log",
    "doc/schematic/opamp.png",
    "signoff/pending",
])
def test_missing_input_fails(project, missing, capsys):
    (project / missing).unlink()
    with pytest.raises(DatasheetError):
        Datasheet(project)
    # and make datasheet exits non-zero, naming the file
    assert main(["--root", str(project)]) == 1
    assert Path(missing).name in capsys.readouterr().err


def test_missing_power_corner_fails(project):
    shutil.rmtree(project / "build/signoff/enkamp/spec/power/tt")
    with pytest.raises(DatasheetError, match="power.param"):
        Datasheet(project)


def test_data_of_another_run_fails(project):
    # a power folder whose printed PAE is not what its data files give
    folder = project / "build/signoff/enkamp/spec/power/tt"
    figures = power.measure_folder(folder, driver=True)
    write_log(folder, figures | {"pae_pct": figures["pae_pct"] * 1.01})
    with pytest.raises(DatasheetError, match="not of one run"):
        Datasheet(project)


def set_pae(project, corner, value):
    path = project / "build/signoff/enkamp/spec/values.csv"
    lines = path.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith(f"pae,{corner},"))
    lines[row] = f"pae,{corner},{value},%,schematic"
    path.write_text("\n".join(lines) + "\n")


def test_values_and_report_of_different_runs_fail(project):
    set_pae(project, "ff_hot", 2.5)
    with pytest.raises(DatasheetError, match="not of one run"):
        Datasheet(project)


def test_values_of_another_run_than_the_data_fail(project):
    # values.csv and report.json agree, but the power bench's files give another PAE
    set_pae(project, "tt", 25.0)
    with pytest.raises(DatasheetError, match="bench's files"):
        Datasheet(project)


def test_report_of_a_run_that_stopped_fails(project):
    path = project / "build/signoff/enkamp/report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["status"] = "error"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="did not finish"):
        Datasheet(project)
    path.write_text(path.read_text()[:200])
    with pytest.raises(DatasheetError, match="garbled"):
        Datasheet(project)


@pytest.mark.parametrize("line", ["s21,tt,twenty,dB,schematic", "s21,tt,20,dB",
                                  "s21,tt,nan,dB,schematic", "nosuchrow,tt,20,dB,schematic",
                                  "s21,tt,20,mV,schematic"])
def test_garbled_values_fail(project, line):
    path = project / "build/signoff/enkamp/spec/values.csv"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(DatasheetError):
        Datasheet(project)


# the model bench's files

def test_model_files_read():
    model = data.model_run(MODEL, "tt")
    assert set(model.amam) == {"blocks", "chain", "model"}
    assert model.amam["chain"][:, 0].tolist() == [-30.0, -12.0, -9.0]
    assert model.figures["im3_dbc"] == -36.0
    # the tones are 1 MHz apart about 2.44 GHz
    assert data.two_tones(model.spectrum) == (2.4395e9, 2.4405e9)


@pytest.mark.parametrize("change", [
    ("model_amam.csv", "chain,-9.00,16.346,", "chain,-9.00,16.346"),  # a field short
    ("model_amam.csv", "chain,-9.00,16.346", "chain,-9.00,sixteen"),  # not a number
    ("model_amam.csv", "chain,", "circuit,"),                         # an unknown kind
    ("model_amam.csv", "kind,pin_dbm", "kind,pav_dbm"),               # another header
    ("model_twotone.csv", "2440000000.0,-120.00", "2440000000.0,"),
    ("figures.txt", "im3_dbc = -36", "im3 = -36"),                    # a figure missing
    ("figures.txt", "ampm_deg = -2.1", "ampm_deg = about -2"),
])
def test_garbled_model_files_fail(tmp_path, change):
    name, old, new = change
    shutil.copytree(MODEL, tmp_path / "model")
    path = tmp_path / "model" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(DatasheetError):
        data.model_run(tmp_path / "model", "tt")


def test_model_rows_must_match_the_model_files(project):
    # a model_agreement value in values.csv that the model bench did not write
    run = project / "build/signoff/enkamp"
    with open(run / "spec" / "values.csv", "a") as stream:
        stream.write("model_agreement,tt,0.3,dB,schematic\n")
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.model_agreement"] = 0.3
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "model_agreement":
            item["status"] = "pass"
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="model bench.s files"):
        Datasheet(project)


# worst corner, status and source

def row(values, minimum=None, maximum=None, stretch=False, bench="sparam"):
    return Row("row", "about", bench, "figure", "dB", minimum, maximum, stretch, list(values))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_either_order(order):
    values = [("tt", 24.0), ("ss_hot", 21.5), ("ff_cold", 30.0)]
    assert results.worst(row(values[::order], minimum=20)) == ("ss_hot", 21.5)
    assert results.worst(row(values[::order], maximum=28)) == ("ff_cold", 30.0)
    # with both limits, the value nearest either one
    both = [("tt", 1.0), ("tt sample 1", -6.0), ("tt sample 2", 6.9)]
    assert results.worst(row(both[::order], minimum=-10, maximum=10)) == ("tt sample 2", 6.9)


def test_status_of_rows(project):
    run = inputs.load_run(project, "signoff/enkamp.toml", project / "build/signoff/enkamp")
    judged = {result.row.name: result for result in
              results.judge(run, inputs.read_pending(project / "signoff" / "pending"))}
    assert judged["pae"].status == "met"
    assert judged["pae"].worst[0] == "ff_hot"
    assert judged["model_agreement"].status == "pending: no behavioural model yet"
    assert judged["im3"].status == "stretch, not measured"
    assert {result.source for name, result in judged.items()} == {"extracted core", "model"}


def test_report_that_disagrees_with_values_fails(project):
    path = project / "build/signoff/enkamp/report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"][0]["status"] = "fail"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="judges s21"):
        Datasheet(project)


def test_source_follows_the_extracted_netlists(project):
    run = inputs.load_run(project, "signoff/enkamp.toml", project / "build/signoff/enkamp")
    plain = row([("tt", 1.0)], minimum=0)
    assert results.source(run, plain) == "extracted core"
    run.report["inputs"] = {}
    assert results.source(run, plain) == "schematic"
    run.report["inputs"] = {"build/pex/driver.spice": "0"}
    with pytest.raises(DatasheetError, match="alone"):
        results.source(run, plain)
    assert results.source(run, row([], maximum=1, bench="model")) == "model"


# formatting and the log readers

def test_figures_to_four_digits():
    assert fmt(24.5771) == "24.58"
    assert fmt(-0.0150342) == "-0.01503"
    assert fmt(19.9995) == "20.00"
    assert fmt(22252.56) == "22,253"
    assert fmt(1.44192, 3) == "1.44"
    assert dbm(-0.0024) == "0.0"
    assert dbm(-11.5027) == "-11.5"


def test_reflow_keeps_tables_and_lists():
    text = "A long line " * 12 + "\n\n| a | b |\n|---|---|\n\n- item " + "word " * 30
    out = reflow(text, width=40)
    assert "| a | b |\n|---|---|" in out
    assert all(len(line) <= 40 for line in out.splitlines() if not line.startswith("|"))
    assert out.split("\n\n")[2].splitlines()[1].startswith("  ")


def test_operating_point_and_printed_figures(tmp_path):
    folder = tmp_path
    (folder / "run.log").write_text("power_mw = 6.3176640000e+01\nDoing analysis at TEMP = 27\n"
                                    "Initial Transient Solution\n\nNode  Voltage\n"
                                    "iref 1.44192\nlw1#branch 0.0097\n")
    (folder / "post.log").write_text("pae_pct = 17.3974\npae_pct = 17.3974\n")
    figures = inputs.printed_figures(folder)
    assert inputs.printed(figures, "power_mw", folder) == pytest.approx(63.17664)
    assert inputs.printed(figures, "pae_pct", folder) == pytest.approx(17.3974)
    assert "Doing" not in figures
    assert inputs.operating_point(folder / "run.log", "iref") == pytest.approx(1.44192)
    with pytest.raises(DatasheetError):
        inputs.operating_point(folder / "run.log", "en_pin")
    (folder / "post.log").write_text("pae_pct = 17.3974\npae_pct = 18\n")
    with pytest.raises(DatasheetError, match="different values"):
        inputs.printed(inputs.printed_figures(folder), "pae_pct", folder)


def test_pending_list():
    pending = inputs.read_pending(CASES.parent.parent / "signoff" / "pending")
    assert all(reason for reason in pending.values())


def flat(text):
    return " ".join(text.split())


def test_safe_operating_area_table(project):
    text = flat(Datasheet(project).write())
    assert ("| ff_hot | 3.6 V | 85 C | -9.2 dBm in, 16.8 dBm out | -8.8 dBm in, 17.0 dBm out | "
            "output cascode Vdb 5.33 V |") in text
    assert "| ff_hot | 3.0 V | 85 C | -0.1 dBm in, 18.5 dBm out | none up to the top of the sweep |" \
        in text
    # the lower of the own-supply limits, tt's 18.3 and ff_hot's 16.8 dBm, either order
    assert "16.8 dBm at the least" in text
    assert "The limit of every corner lies above its 14 dBm point." in text
    path = project / "doc/datasheet/soa.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [lines[3], lines[2], lines[4]]) + "\n")
    assert "16.8 dBm at the least" in flat(Datasheet(project).write())


def test_safe_operating_area_below_14_dbm_is_stated(project):
    path = project / "doc/datasheet/soa.csv"
    path.write_text(path.read_text().replace("-9.25,16.76,", "-14.25,13.76,"))
    text = flat(Datasheet(project).write())
    assert "At ff_hot the limit lies below 14 dBm" in text


@pytest.mark.parametrize("change", [
    ("tt,3.30,27.00", "tt,3.00,27.00"),                  # no entry at tt's own supply
    ("-8.04,18.33", "-8.04,eighteen"),                   # not a number
    ("ff_hot,3.00,85.00,-0.12,18.54,,,", "ff_hot,3.00,85.00,-0.12,18.54,1,,"),  # a next step
    ("# generated by", "# written by"),                  # no generator line
    ("corner,vdd_v", "corner,supply_v"),                 # another header
])
def test_garbled_safe_operating_area_fails(project, change):
    path = project / "doc/datasheet/soa.csv"
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(change[0], change[1], 1))
    with pytest.raises(DatasheetError):
        Datasheet(project).write()


def test_output_spectrum_known_harmonics(project):
    wave = data.continuous_wave(project / "build/signoff/enkamp/spec/power_cw/tt", "tt")
    # the level nearest 14 dBm out is the one at -8 dBm available (14.1 dBm, against 11.6)
    assert wave.spectrum_pout_dbm == pytest.approx(wave.levels[2]["pout_dbm"])
    assert abs(wave.levels[1]["pout_dbm"] - 14) > abs(wave.levels[2]["pout_dbm"] - 14)
    h2, h3, cm = CW_HARMONICS[-8.0]
    fundamental = wave.spectrum[0, 1]
    assert fundamental == pytest.approx(wave.spectrum_pout_dbm, abs=1e-6)
    assert wave.spectrum[1, 1] - fundamental == pytest.approx(h2, abs=0.01)
    assert wave.spectrum[2, 1] - fundamental == pytest.approx(h3, abs=0.01)
    assert wave.spectrum[1, 2] - fundamental == pytest.approx(cm, abs=0.01)
    # the differential output carries no common mode at f0, nor the legs' common mode at 3 f0
    assert wave.spectrum[0, 2] < fundamental - 100
    assert wave.spectrum[2, 2] < fundamental - 100


def test_strongest_product_beyond_the_rows(project):
    wave = data.continuous_wave(project / "build/signoff/enkamp/spec/power_cw/tt", "tt")
    # the made-up wave has only H2, H3 and the common-mode 2f0, so what is left is the floor
    assert "no row judges" in Datasheet.beyond_the_rows(wave)
    wave.spectrum[3, 2] = wave.spectrum[0, 1] - 31.0
    wave.spectrum[4, 1] = wave.spectrum[0, 1] - 35.0
    assert Datasheet.beyond_the_rows(wave).endswith("common mode at 4f0, -31.0 dBc.")
    wave.spectrum[4, 1] = wave.spectrum[0, 1] - 25.0
    assert Datasheet.beyond_the_rows(wave).endswith("differential at 5f0, -25.0 dBc.")


def test_supply_loop_row_of_other_values_fails(project):
    path = project / "signoff/enkamp.toml"
    path.write_text(path.read_text().replace("0.5 nH supply loop", "1 nH supply loop"))
    with pytest.raises(DatasheetError, match="0.5 nH"):
        Datasheet(project).write()


def test_linearity_section(project):
    text = flat(Datasheet(project).write())
    assert ("| tt | -17.2 | 11.0 | -26.72 / -27.61 | -31.66 / -32.51 | -79.7 | -32.21 / -38.62 "
            "| 5.5 | 12.4 |") in text
    assert "-26.72 dBc at tt from the transistors" in text
    assert "reads not measured from the model" in text
    assert "No code reaches -30.0 dBc at that drive. The best is code 11 at -27.80 dBc" in text
    assert "| 00 | 24.4 | 9.2 | -23.11 / -22.86 |" in text
    assert "| -3.0 | 8.0 | -24.41 | -50.36 | 7.46 |" in text
    picture = project / "doc" / "datasheet" / "linearity.png"
    assert picture.read_bytes().startswith(inputs.PNG_SIGNATURE)


def test_steps_section(project):
    text = Datasheet(project).write()
    section = text.split("## Output-power steps")[1].split("\n## ")[0]
    assert "| 0 | 8 | -9 dB (5 dBm) | -8.70 dB | 0.40 dB | 4.10 % |" in section
    assert "| 2 | 14 | -3 dB (11 dBm) | -2.90 dB | 0.60 dB | 11.0 % |" in section
    # worst of the two corners at code 1, quiescent -2 %
    assert "| 1 | -14.0 dB | 1.111 | 1.600 | -2.0 % |" in section
    assert (project / "doc" / "datasheet" / "steps.png").is_file()


def test_code_change_section(project):
    text = Datasheet(project).write()
    section = text.split("### Code change")[1].split("\n## ")[0]
    assert "runs the code_change bench at ff_cold" in section
    assert "| Settling, code 3 to 0 | 31.0 ns |" in section
    assert "| Settling, code 0 to 3 | 77.0 ns |" in section
    assert "| Peak gate to drain of the lower devices, every segment | 2.90 V |" in section
    assert "-95.0 dBc at 3.10 GHz" in section


def test_missing_code_change_files_fail(project):
    (project / "doc" / "datasheet" / "code_change.png").unlink()
    with pytest.raises(DatasheetError, match="code_change.png"):
        Datasheet(project)


# make targets' tables: each case garbles one and names what the message must say
GARBLED_TABLES = [
    ("linearity.csv", lambda text: text.replace("power_cw,11,", "power_cw,12,"), "code"),
    ("linearity.csv", lambda text: text.replace("twotone_drive,11,-17.23,0.00",
                                                "twotone_drive,11,-17.23,x"), "drive_db"),
    ("linearity.csv", lambda text: "\n".join(line for line in text.splitlines()
                                             if not line.startswith("power_cw,01")), "code 01"),
    ("linearity.csv", lambda text: text.replace(",19.44,-2.15", ",,-2.15"), "cw_pae_pct"),
    ("linearity.csv", lambda text: text.replace("twotone,10,-17.23,0.00,11.01",
                                                "twotone,10,-17.23,0.00,11.01,"), "fields"),
    ("linearity.csv", lambda text: "\n".join(text.splitlines()[1:]), "generator"),
    ("steps_pae.csv", lambda text: text.replace(",0,", ",7,", 1), "code"),
    ("steps_pae.csv", lambda text: "\n".join(line for line in text.splitlines()
                                             if ",1," not in line), "code 1"),
    ("steps_pae.csv", lambda text: text.replace("generated by", "written by"), "generator"),
    ("steps_pae.csv", lambda text: text.replace("4.10", "many", 1), "not a number"),
    ("code_change.csv", lambda text: text.replace("settle_up_ns", "settle_ns"), "unknown"),
    ("code_change.csv", lambda text: text.replace("31.00,ns", "31.00,us"), "settle_down_ns in"),
    ("code_change.csv", lambda text: "\n".join(line for line in text.splitlines()
                                               if "spur_top_ghz" not in line), "no spur_top_ghz"),
    ("code_change.csv", lambda text: text.replace("generated by", "written by"), "generator"),
    ("code_change.csv", lambda text: text.replace("2.90", "high"), "not a number"),
    ("code_change.csv", lambda text: text.replace("ff_cold,step_db", "ss_hot,step_db"),
     "more than one corner"),
]


@pytest.mark.parametrize("name, change, message", GARBLED_TABLES)
def test_garbled_table_fails(project, name, change, message):
    path = project / "doc" / "datasheet" / name
    path.write_text(change(path.read_text()))
    with pytest.raises(DatasheetError, match=message):
        Datasheet(project)


@pytest.mark.parametrize("name, target", [("linearity.csv", "make linearity"),
                                          ("steps_pae.csv", "make steps-pae"),
                                          ("code_change.csv", "make code-change"),
                                          ("soa.csv", "make soa")])
def test_missing_table_fails(project, name, target):
    (project / "doc" / "datasheet" / name).unlink()
    with pytest.raises(DatasheetError, match=target):
        Datasheet(project)
