"""Readers of a signoff run's folder, its configuration and the project's pending list."""

import csv
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from enkamp.datasheet import DatasheetError

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "layout", "configured")
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Row:
    name: str
    about: str
    bench: str
    figure: str
    unit: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    values: list = field(default_factory=list)
    netlists: set = field(default_factory=set)


@dataclass
class Run:
    """One configuration's last `signoff run`: its rows with their values, and its report."""
    config: str
    name: str
    folder: Path
    corners: list
    rows: dict
    report: dict
    extracted: dict

    def bench_folder(self, bench, corner):
        return self.folder / "spec" / bench / corner

    def row(self, bench, figure):
        """The first row that reads a bench's figure."""
        for row in self.rows.values():
            if (row.bench, row.figure) == (bench, figure):
                return row
        raise DatasheetError(f"{self.config}: no row reads {bench}.{figure}")

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise DatasheetError(f"{self.config} has no corner {name}")


def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def configuration(root, config):
    """Corners, rows and extracted netlists of a configuration, its included files first."""
    settings = load_toml(root / config)
    include = settings.get("include", [])
    if isinstance(include, str):
        include = [include]
    parts = [load_toml(root / path) for path in include]
    parts.append(settings)

    corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
               for part in parts for entry in part.get("corner", [])]
    rows = {}
    for part in parts:
        for entry in part.get("spec", []):
            bench, _, figure = entry.get("figure", "").partition(".")
            if not (entry.get("name") and bench and figure):
                raise DatasheetError(f"{config}: a [[spec]] row without name or BENCH.FIGURE")
            rows[entry["name"]] = Row(entry["name"], entry.get("about", entry["name"]), bench,
                                      figure, entry.get("unit", ""), entry.get("min"),
                                      entry.get("max"), bool(entry.get("stretch", False)))
    extracted = {entry["name"]: entry["extracted"] for part in parts
                 for entry in part.get("cell", []) if "extracted" in entry}
    if not corners or not rows:
        raise DatasheetError(f"{config}: no corners or no rows")
    return corners, rows, extracted


def read_report(folder, config):
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so `signoff run {config}` did not finish "
                             f"there (run `make test`)")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        status, items, figures = spec["status"], spec["items"], report["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: garbled ({error})") from None
    if status == "error" or not isinstance(items, list) or not isinstance(figures, dict):
        raise DatasheetError(f"{path}: the spec check did not finish (status {status})")
    return report


def read_values(path):
    """{row: [(where, value, unit, netlist)]} from a run's values.csv, in its order."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    for line_number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{line_number}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, corner, value, unit, netlist = fields
        if not row or not corner or netlist not in NETLISTS:
            raise DatasheetError(f"{where}: garbled line {','.join(fields)}")
        values.setdefault(row, []).append((corner, number(value, where), unit, netlist))
    return values


def load_run(root, config, folder):
    """A configuration's run, with every value of values.csv placed in its row."""
    corners, rows, extracted = configuration(root, config)
    report = read_report(folder, config)
    values = read_values(folder / "spec" / "values.csv")
    for name, entries in values.items():
        if name not in rows:
            raise DatasheetError(f"{folder}/spec/values.csv: row {name} is not in {config}, so "
                                 f"the run is not of this configuration")
        rows[name].values = [(where, value) for where, value, _, _ in entries]
        rows[name].netlists = {netlist for _, _, _, netlist in entries}
        if any(unit != rows[name].unit for _, _, unit, _ in entries):
            raise DatasheetError(f"{folder}/spec/values.csv: row {name} is not in "
                                 f"{rows[name].unit or 'no unit'}")
    name = report.get("name", Path(config).stem)
    return Run(config, name, folder, corners, rows, report, extracted)


def read_pending(path):
    """{key: reason} from the pending list, keys such as enkamp:spec:ROW."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    pending = {}
    for line_number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}:{line_number}: {key} has no reason")
        pending[key] = " ".join(reason.split())
    return pending


def printed_figures(folder):
    """{name: [values]} of the 'name = number' lines of a run's deck (run.log) and post script."""
    if not (folder / "run.log").is_file():
        raise DatasheetError(f"{folder}/run.log: no such file")
    figures = {}
    for log in ("run.log", "post.log"):
        if not (folder / log).is_file():
            continue
        for line in (folder / log).read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def printed(figures, name, folder):
    """The one value printed under a name."""
    values = figures.get(name)
    if not values:
        raise DatasheetError(f"{folder}: no line '{name} = number' in run.log or post.log")
    if len(set(values)) > 1:
        raise DatasheetError(f"{folder}: {name} printed {len(values)} times with different values")
    return values[0]


def operating_point(path, node):
    """A node's voltage in the first 'Initial Transient Solution' listing of an ngspice log."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError:
        raise DatasheetError(f"{path}: no initial transient solution") from None
    for line in lines[start + 1:]:
        fields = line.split()
        if len(fields) == 2 and fields[0] == node.lower():
            return number(fields[1], f"{path}: {node}")
        if fields and fields[0].endswith("#branch"):
            break
    raise DatasheetError(f"{path}: {node} is not in the initial transient solution")


def require_png(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(len(PNG_SIGNATURE)) != PNG_SIGNATURE:
            raise DatasheetError(f"{path}: not a PNG")
    return path


def close(a, b, rel=1e-5, abs_=1e-9):
    return math.isclose(a, b, rel_tol=rel, abs_tol=abs_)
