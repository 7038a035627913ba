"""Merge the per-finger devices of an extracted cell back into the schematic's instances.

Magic writes each finger as a device, and the kit's card gives each its own gate-resistance offset
and internal nodes. Fingers that share gate, body, length and their pair of source and drain nets
become the schematic's 30 um, 6-finger cells again; shorted dummies are dropped, and every other
element, the wiring capacitance included, is kept.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

from enkamp import MeasurementError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
CELL_FINGERS = 6
CELL_FINGER_W = 5e-6
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parse_mos(line):
    """(name, d, g, s, b, model, params) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MeasurementError(f"unparsed parameter {field!r} in: {line.strip()}")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise MeasurementError(f"no {key} in: {line.strip()}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(lines):
    """The lines of a cell with its fingers merged; raises on a group that can't be merged."""
    groups = defaultdict(list)
    order = []
    kept = []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, params = device
        if drain == gate == source == body:
            continue
        key = (model, gate, body, params["l"], params.get("ng", "1"), frozenset((drain, source)))
        if key not in groups:
            order.append(key)
        groups[key].append((drain, source, params))

    merged = []
    for index, key in enumerate(order):
        model, gate, body, length, ng, _ = key
        fingers = groups[key]
        drain, source = fingers[0][0], fingers[0][1]
        totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        width = 0.0
        for finger_drain, _, params in fingers:
            flipped = finger_drain != drain
            width += number(params["w"])
            for term in totals:
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[term] if flipped else term
                totals[term] += number(params.get(other, "0"))

        count = len(fingers) * int(number(ng))
        finger_w = width / count
        if abs(finger_w - CELL_FINGER_W) < 1e-9 and count % CELL_FINGERS == 0:
            instances, fingers_each = count // CELL_FINGERS, CELL_FINGERS
        else:
            instances, fingers_each = 1, count
        extra = " ".join(f"{key}={value}" for key, value in fingers[0][2].items()
                         if key not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m"))
        for copy in range(instances):
            areas = " ".join(f"{term}={totals[term] / instances:.6g}" for term in totals)
            merged.append(f"Xm{index}_{copy} {drain} {gate} {source} {body} {model} "
                          f"w={width / instances:.6g} l={length} ng={fingers_each} {areas} "
                          f"{extra}".rstrip() + "\n")

    ends = [i for i, line in enumerate(kept) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise MeasurementError(f"{len(ends)} .ends lines, one expected")
    return kept[:ends[0]] + merged + kept[ends[0]:]


def main(argv=sys.argv[1:]):
    if len(argv) != 2:
        print("usage: python -m enkamp.pex EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        lines = source.read_text().splitlines(keepends=True)
        text = merge(lines)
    except (OSError, MeasurementError) as error:
        print(f"pex: {source}: {error}", file=sys.stderr)
        return 1
    target.write_text("".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
