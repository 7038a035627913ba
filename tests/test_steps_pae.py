import pytest

from enkamp import MeasurementError
from enkamp.post import steps_pae


def run(code_cells, pae_low, pae_high):
    params = {"iout_nominal": 12e-3 * code_cells / 20}
    levels = [{"pav_dbm": -10.0, "pout_dbm": 12.0, "pae_pct": pae_high},
              {"pav_dbm": -20.0, "pout_dbm": 5.0, "pae_pct": pae_low}]
    return params, levels


def test_code_from_the_nominal_current():
    assert steps_pae.code_of(12e-3) == "3"
    assert steps_pae.code_of(12e-3 * 8 / 20) == "0"
    assert steps_pae.code_of(12e-3 * 14 / 20) == "2"
    with pytest.raises(MeasurementError):
        steps_pae.code_of(5e-3)


def test_rows_sorted_by_step_then_drive_with_gain():
    rows = steps_pae.table_rows("ff_hot", [run(8, 1.0, 4.0), run(20, 3.0, 12.0), run(10, 2.0, 6.0),
                                 run(14, 2.5, 9.0)])
    assert [row["code"] for row in rows] == ["3", "3", "2", "2", "1", "1", "0", "0"]
    assert {row["corner"] for row in rows} == {"ff_hot"}
    assert rows[0]["pav_dbm"] == -20.0 and rows[0]["pae_pct"] == 3.0
    assert rows[1]["gain_db"] == pytest.approx(22.0)
    assert rows[0]["gain_db"] == pytest.approx(25.0)


def test_a_missing_or_repeated_code_fails():
    with pytest.raises(MeasurementError, match="code 1"):
        steps_pae.table_rows("ff_hot", [run(8, 1, 4), run(20, 3, 12), run(14, 2, 9)])
    with pytest.raises(MeasurementError, match="twice"):
        steps_pae.table_rows("ff_hot", [run(8, 1, 4), run(8, 1, 4), run(20, 3, 12), run(10, 2, 6),
                              run(14, 2, 9)])


def test_a_folder_without_a_power_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="0 power runs"):
        steps_pae.power_run(tmp_path)
