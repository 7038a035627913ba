"""Each row's worst figure and corner, its status and the netlist it was simulated from."""

from dataclasses import dataclass

from enkamp.datasheet import DatasheetError
from enkamp.datasheet.inputs import close


@dataclass
class Result:
    row: object
    worst: tuple
    least: float
    greatest: float
    status: str
    source: str


def margin(row, value):
    """Distance of a value inside its nearest limit, negative outside."""
    margins = []
    if row.minimum is not None:
        margins.append(value - row.minimum)
    if row.maximum is not None:
        margins.append(row.maximum - value)
    if not margins:
        raise DatasheetError(f"row {row.name} has no limit")
    return min(margins)


def worst(row):
    """(where, value) with the least margin, the first of equals in the run's order."""
    if not row.values:
        return None
    best = row.values[0]
    for where, value in row.values[1:]:
        if margin(row, value) < margin(row, best[1]):
            best = (where, value)
    return best


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    return f"at most {row.maximum:g}{unit}"


def source(run, row):
    """Where a row's figures come from: extracted cell, extracted core, model or schematic."""
    if row.bench == "model":
        return "model"
    if "layout" in row.netlists:
        return "extracted cell"
    if not run.extracted:
        return "schematic"
    inputs = run.report.get("inputs", {})
    simulated = [cell for cell, path in run.extracted.items() if path in inputs]
    if len(simulated) == len(run.extracted):
        return "extracted core"
    if not simulated:
        return "schematic"
    raise DatasheetError(f"{run.folder}/report.json: the run read the extraction of "
                         f"{', '.join(simulated)} alone of {', '.join(run.extracted)}")


def judge(run, pending):
    """The results of every row of a run, checked against its report."""
    items = {item["name"]: item for item in run.report["checks"]["spec"]["items"]
             if isinstance(item, dict) and "name" in item}
    figures = run.report["figures"]
    results = []
    for row in run.rows.values():
        found = worst(row)
        reason = pending.get(f"{run.name}:spec:{row.name}")
        if found is None:
            if f"spec.{row.name}" in figures:
                raise DatasheetError(f"{run.folder}: report.json has a figure for {row.name} "
                                     f"and values.csv has none")
            status = (f"pending: {reason}" if reason else
                      "stretch, not measured" if row.stretch else "unmet, not measured")
            results.append(Result(row, None, None, None, status, source(run, row)))
            continue

        reported = figures.get(f"spec.{row.name}")
        if reported is None or not close(reported, found[1], rel=1e-9, abs_=1e-12):
            raise DatasheetError(f"{run.folder}: the worst {row.name} of values.csv, {found[1]:g} "
                                 f"at {found[0]}, is not the figure of report.json ({reported}), "
                                 f"so the two are not of one run")
        met = all(margin(row, value) >= 0 for _, value in row.values)
        item = items.get(row.name)
        if not row.stretch and (item is None or (item.get("status") == "pass") != met):
            raise DatasheetError(f"{run.folder}: report.json judges {row.name} "
                                 f"{item and item.get('status')}, values.csv says "
                                 f"{'met' if met else 'unmet'}")
        if met:
            status = "stretch, met" if row.stretch else "met"
        elif reason:
            status = f"pending: {reason}"
        else:
            status = "stretch, unmet" if row.stretch else "unmet"
        numbers = [value for _, value in row.values]
        results.append(Result(row, found, min(numbers), max(numbers), status, source(run, row)))
    return results
