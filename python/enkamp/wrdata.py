"""Reader for ngspice wrdata tables written with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np

from enkamp import MeasurementError


def read_table(path):
    """Return {name: array} from a wrdata file, the scale first.

    ngspice writes a complex vector as two columns under the same name (real,
    then imaginary), so a name that repeats at once is joined into one complex
    array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")

    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path}: no header line (set wr_vecnames in the deck)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: values that are not finite")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name.lower()] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            if name.lower() in table:
                raise MeasurementError(f"{path}: column {name} appears twice")
            table[name.lower()] = data[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    """One column by name, case-insensitive, or an error naming what is there."""
    key = name.lower()
    if key not in table:
        raise MeasurementError(f"{path}: no column {name} (has {', '.join(table)})")
    return table[key]


def read_params(path):
    """{name: float} from lines 'name = number' written by a deck, each name once and finite."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        try:
            if not equals:
                raise ValueError("no '='")
            if name in params:
                raise ValueError(f"{name} given twice")
            try:
                params[name] = float(value)
            except ValueError:
                raise ValueError(f"{name} = {value.strip()!r} is not a number") from None
            if not np.isfinite(params[name]):
                raise ValueError(f"{name} is not finite")
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    return params
