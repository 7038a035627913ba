"""The sparam post script on a known mixed-mode network, and its failures."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from enkamp.post import sparam
from enkamp.post.common import main

CASES = Path(__file__).parent / "cases" / "sparam"


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    main(sparam.measure)
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def copy_case(tmp_path):
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path / path.name)
    return tmp_path


def test_known_network(monkeypatch, capsys):
    figures = run(CASES, monkeypatch, capsys)
    assert figures["op_iout_ma"] == pytest.approx(12.03)
    # |Sdd21| falls from 12 to 10 across the band, |Sdd11| from 0.2 to 0.1
    assert figures["s21_db_min"] == pytest.approx(20.0, abs=1e-6)
    assert figures["s11_db_max"] == pytest.approx(20 * np.log10(0.2), abs=1e-6)
    # unilateral, so mu is 1/|S22| of each mode: |Sdd22| peaks at 0.9 (1 GHz), |Scc22| at 0.625
    # (100 MHz), which tells a swapped mode apart
    assert figures["mu_dd_min"] == pytest.approx(1 / 0.9, rel=1e-5)
    assert figures["mu_cc_min"] == pytest.approx(1.6, rel=1e-5)


@pytest.mark.parametrize("name", ["sparam_op.data", "sparam_band.data", "sparam_wide.data"])
def test_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(SystemExit) as stop:
        run(folder, monkeypatch, capsys)
    assert stop.value.code == 1


def test_short_sweep_fails(tmp_path, monkeypatch, capsys):
    # the wide sweep loses its 10 MHz row, so mu no longer covers the span
    folder = copy_case(tmp_path)
    lines = (folder / "sparam_wide.data").read_text().splitlines()
    (folder / "sparam_wide.data").write_text("\n".join(lines[:1] + lines[2:]) + "\n")
    with pytest.raises(SystemExit):
        run(folder, monkeypatch, capsys)
    assert "does not cover" in capsys.readouterr().err


def test_garbled_row_fails(tmp_path, monkeypatch, capsys):
    folder = copy_case(tmp_path)
    lines = (folder / "sparam_band.data").read_text().splitlines()
    lines[3] = lines[3][: len(lines[3]) // 2]
    (folder / "sparam_band.data").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        run(folder, monkeypatch, capsys)


def test_wrong_bias_point_fails(tmp_path, monkeypatch, capsys):
    folder = copy_case(tmp_path)
    (folder / "sparam_op.data").write_text(" iout              inom\n 6.0e-03  1.2e-02\n")
    with pytest.raises(SystemExit):
        run(folder, monkeypatch, capsys)
    assert "verified bias" in capsys.readouterr().err
