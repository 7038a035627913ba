"""Output-power steps against PAE: the power bench at each segment code in one table."""

import sys
from pathlib import Path

from enkamp import MeasurementError
from enkamp.post.common import main, write_generated_table
from enkamp.post.power import read_folder

# cells on a half at codes 0 to 3 (xschem/output_stage.sch), and the quiescent current at the
# top step and bias code 10 that benches/nominal.spice scales by them
CELLS = {"0": 8, "1": 10, "2": 14, "3": 20}
TOTAL_CELLS = 20
TOP_NOMINAL_A = 12e-3
CODES = tuple(CELLS)

TABLE_HEADER = ("corner", "code", "pav_dbm", "pout_dbm", "gain_db", "pae_pct")


def code_of(iout_nominal):
    """The segment code that a run's nominal output-stage current stands for, at bias code 10."""
    cells = iout_nominal / TOP_NOMINAL_A * TOTAL_CELLS
    for code, count in CELLS.items():
        if abs(cells - count) < 1e-3:
            return code
    raise MeasurementError(f"a nominal current of {iout_nominal * 1e3:.4g} mA is no segment "
                           f"code's at bias code 10")


def table_rows(corner, runs):
    """A row per drive level of each (params, levels) run at one corner; every code exactly once."""
    rows, seen = [], []
    for params, levels in runs:
        code = code_of(params["iout_nominal"])
        if code in seen:
            raise MeasurementError(f"code {code} was given twice")
        seen.append(code)
        for level in sorted(levels, key=lambda level: level["pav_dbm"]):
            rows.append({"corner": corner, "code": code, "pav_dbm": level["pav_dbm"], "pout_dbm": level["pout_dbm"],
                         "gain_db": level["pout_dbm"] - level["pav_dbm"],
                         "pae_pct": level["pae_pct"]})
    missing = [code for code in CODES if code not in seen]
    if missing:
        raise MeasurementError(f"no power run at code {', '.join(missing)}")
    return sorted(rows, key=lambda row: (-CELLS[row["code"]], row["pav_dbm"]))


def power_run(folder):
    """The one power bench run under a signoff sim output folder."""
    runs = [path for path in (Path(folder) / "spec" / "power").glob("*") if path.is_dir()]
    if len(runs) != 1:
        raise MeasurementError(f"{folder}: {len(runs)} power runs, one expected")
    return read_folder(runs[0], driver=True)


def write_table(path, corner, folders):
    write_generated_table(path, f"python -m enkamp.post.steps_pae (make steps-pae) from the power "
                          f"bench at {corner} at each segment code, extracted core",
                          TABLE_HEADER, table_rows(corner, [power_run(folder) for folder in folders]))


if __name__ == "__main__":
    if sys.argv[1:2] == ["--table"] and len(sys.argv) > 4:
        main(lambda: write_table(sys.argv[2], sys.argv[3], sys.argv[4:]))
    else:
        print("usage: python -m enkamp.post.steps_pae --table CSV CORNER RUN...", file=sys.stderr)
        sys.exit(2)
