"""Bias code against linearity: the two-tone and continuous-wave runs of make linearity in one table."""

import sys
from pathlib import Path

from enkamp import MeasurementError
from enkamp.post.common import main, write_generated_table
from enkamp.wrdata import read_params

CODES = ("00", "01", "10", "11")

# benches/nominal.spice: 3 mA a code step, 12 mA at code 10
NOMINAL_STEP_A = 3e-3

# each bench's figures, as its command or post script printed them
BENCHES = {
    "twotone": ("command.log", "twotone.param"),
    "twotone_drive": ("command.log", "twotone.param"),
    "power_cw": ("post.log", "power.param"),
}
TWOTONE_FIGURES = ("pin_dbm_total", "pout_dbm_total", "im3_low_dbc", "im3_high_dbc",
                   "im5_low_dbc", "im5_high_dbc", "floor_dbc", "pae_pct", "isup_ma")
CW_FIGURES = ("pae_pct", "compression_db")

TABLE_HEADER = ("bench", "code", "pin_dbm_total", "drive_db", "pout_dbm_total", "im3_low_dbc",
                "im3_high_dbc", "im5_low_dbc", "im5_high_dbc", "floor_dbc", "pae_pct", "isup_ma",
                "cw_pae_pct", "cw_compression_db")

# drives written by --drive carry four decimals
SAME_DRIVE_DB = 0.01

def code_of(iout_nominal):
    """The bias code that a run's nominal output-stage current stands for, as '00' to '11'."""
    steps = iout_nominal / NOMINAL_STEP_A - 2
    code = round(steps)
    if not (abs(steps - code) < 1e-3 and 0 <= code <= 3):
        raise MeasurementError(f"a nominal current of {iout_nominal * 1e3:.4g} mA is no bias code's")
    return f"{code:02b}"


def run_folder(folder):
    """The one bench run under a signoff sim output folder, as (bench, its folder)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    found = [(bench, path) for bench in BENCHES for path in (folder / "spec" / bench).glob("*")
             if path.is_dir()]
    if len(found) != 1:
        raise MeasurementError(f"{folder}: {len(found)} runs of {', '.join(BENCHES)}, one expected")
    return found[0]


def read_run(folder):
    """A table row from one run, with the drive still absolute."""
    bench, path = run_folder(folder)
    log, param = BENCHES[bench]
    figures = read_params(path / log)
    params = read_params(path / param)
    if "iout_nominal" not in params:
        raise MeasurementError(f"{path / param}: no iout_nominal")
    code = code_of(params["iout_nominal"])
    wanted = CW_FIGURES if bench == "power_cw" else TWOTONE_FIGURES
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise MeasurementError(f"{path / log}: no {', '.join(missing)}")
    if bench == "twotone_drive":
        printed = f"{round(figures.get('code_ib1', -1)):d}{round(figures.get('code_ib0', -1)):d}"
        if printed != code:
            raise MeasurementError(f"{path / log}: the run prints code {printed} but was "
                                   f"simulated at code {code}")
    row = {name: None for name in TABLE_HEADER}
    row.update(bench=bench, code=code)
    if bench == "power_cw":
        row.update(cw_pae_pct=figures["pae_pct"], cw_compression_db=figures["compression_db"])
    else:
        row.update({name: figures[name] for name in TWOTONE_FIGURES})
    return row


def reference_drive(rows):
    """The drive that the model found at code 10, from the one run of the twotone bench."""
    fitted = [row for row in rows if row["bench"] == "twotone"]
    if len(fitted) != 1:
        raise MeasurementError(f"{len(fitted)} runs of the twotone bench, one expected")
    if fitted[0]["code"] != "10":
        raise MeasurementError(f"the twotone bench ran at code {fitted[0]['code']}, not 10")
    return fitted[0]["pin_dbm_total"]


def table_rows(rows):
    """Every row with its drive against the back-off drive; every code must have its two-tone
    at that drive and its continuous wave."""
    reference = reference_drive(rows)
    for row in rows:
        if row["bench"] != "power_cw":
            row["drive_db"] = row["pin_dbm_total"] - reference
    for code in CODES:
        twotone = [row for row in rows if row["bench"] != "power_cw" and row["code"] == code
                   and abs(row["drive_db"]) <= SAME_DRIVE_DB]
        if len(twotone) != 1:
            raise MeasurementError(f"code {code}: {len(twotone)} two-tone runs at the back-off "
                                   f"drive ({reference:.2f} dBm), one expected")
        continuous = [row for row in rows if row["bench"] == "power_cw" and row["code"] == code]
        if len(continuous) != 1:
            raise MeasurementError(f"code {code}: {len(continuous)} power_cw runs, one expected")
    return rows


def write_table(path, folders):
    rows = table_rows([read_run(folder) for folder in folders])
    write_generated_table(path, "python -m enkamp.post.linearity --table (make linearity) from the "
                          "twotone, twotone_drive and power_cw benches at tt, extracted core",
                          TABLE_HEADER, rows)


def given_drive(folder, offset_db):
    """The twotone bench's back-off drive plus offset_db, for the runs at a given drive."""
    row = read_run(folder)
    if row["bench"] != "twotone":
        raise MeasurementError(f"{folder}: a run of {row['bench']}, not of the twotone bench")
    return row["pin_dbm_total"] + offset_db


def drive_command(arguments):
    if len(arguments) != 2:
        raise MeasurementError("--drive takes the twotone run's folder and an offset in dB")
    try:
        offset = float(arguments[1])
    except ValueError:
        raise MeasurementError(f"the offset {arguments[1]!r} is not a number") from None
    print(f"{given_drive(arguments[0], offset):.4f}")


if __name__ == "__main__":
    if sys.argv[1:2] == ["--table"] and len(sys.argv) > 3:
        main(lambda: write_table(sys.argv[2], sys.argv[3:]))
    elif sys.argv[1:2] == ["--drive"]:
        main(lambda: drive_command(sys.argv[2:]))
    else:
        print("usage: python -m enkamp.post.linearity --table CSV RUN... | --drive RUN DB",
              file=sys.stderr)
        sys.exit(2)
