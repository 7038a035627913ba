"""Figures of the disabled bench: gate and junction voltages of every MOS device with en low."""

import re
from pathlib import Path

from enkamp import MeasurementError
from enkamp.post.common import emit, main, run_dir

MOS = re.compile(r"sg13_(hv|lv)(_rf)?_([np])mos")

# kit devices that hold no MOS
KIT_PASSIVES = {"rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim", "bondpad", "diodevdd_2kv",
                "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv"}

# the cells of the RF path, whose cascodes the disabled levels of vcas_d and the rail protect
SIGNAL_CELLS = {"driver", "output_stage", "replica"}

# The enable and bias-code logic: inverters, and switches whose gates the logic drives from rail
# to rail. They hold the whole supply gate to source or drain in either state of en, so their
# stress is the supply's and is printed apart from the analog devices'.
LOGIC = {
    "bias": {"mi0p", "mi0n", "mi1p", "mi1n", "mi2p", "mi2n", "msr", "msp", "msd", "msc", "mpk",
             "mnk"},
    "opamp": {"mip", "min", "mso", "msp", "msb"},
}

# en must stay below this, or the run did not hold the part off
EN_LOW_V = 0.1


def logical_lines(path):
    """The lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_netlist(path):
    """(top-level element lines, {subckt: (ports, element lines)}), following local includes."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    top, subckts = [], {}
    current = None
    in_control = False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".include":
            target = Path(words[1].strip("'\""))
            # absolute includes are the kit's own model files, which the run reads from the PDK
            if target.is_absolute():
                continue
            target = path.parent / target
            more_top, more_subckts = read_netlist(target)
            if current is not None:
                raise MeasurementError(f"{path}: .include inside .subckt {current[0]}")
            top += more_top
            for name, body in more_subckts.items():
                if name in subckts:
                    raise MeasurementError(f"{target}: subckt {name} defined twice")
                subckts[name] = body
        elif keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"{path}: nested .subckt {words[1]}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(f"{path}: .ends without .subckt")
            name, ports, body = current
            if name in subckts:
                raise MeasurementError(f"{path}: subckt {name} defined twice")
            subckts[name] = (ports, body)
            current = None
        elif keyword.startswith("."):
            continue
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise MeasurementError(f"{path}: .subckt {current[0]} has no .ends")
    return top, subckts


def instance_parts(line):
    """(name, nodes, subckt) of an X line."""
    words = [word.lower() for word in line.split()]
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3:
        raise MeasurementError(f"unparsed instance: {line}")
    return plain[0], plain[1:-1], plain[-1]


def mos_devices(top, subckts):
    """[(path, cell, kind, drain, gate, source, body)] with flat node names, for every MOS instance.

    cell is the subcircuit that holds the device, "" at the top level.
    """
    devices = []

    def walk(lines, prefix, nodes, owner):
        for line in lines:
            letter = line[0].lower()
            if letter in "mn":
                raise MeasurementError(f"device the stress check can't read: {line}")
            if letter != "x":
                continue
            name, terminals, cell = instance_parts(line)
            path = prefix + name
            flat = [nodes(terminal) for terminal in terminals]
            match = MOS.fullmatch(cell)
            if match:
                if len(flat) != 4:
                    raise MeasurementError(f"{path}: MOS with {len(flat)} terminals")
                devices.append((path, owner, match.group(3), *flat))
            elif cell in subckts:
                ports, body = subckts[cell]
                if len(ports) != len(flat):
                    raise MeasurementError(f"{path}: {len(flat)} nodes for {cell}'s {len(ports)} ports")
                mapping = dict(zip(ports, flat))

                def inner(node, mapping=mapping, path=path):
                    if node == "0":
                        return "0"
                    return mapping.get(node, f"{path}.{node}")

                walk(body, path + ".", inner, cell)
            elif cell not in KIT_PASSIVES:
                raise MeasurementError(f"{path}: no definition of {cell}")

    walk(top, "", lambda node: node, "")
    if not devices:
        raise MeasurementError("no MOS device in the netlist")
    return devices


def read_raw(path):
    """{node: volts} from the operating point of an ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    for index, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if key in ("Variables", "Values"):
            header[key] = index
        elif colon and key in ("No. Variables", "No. Points", "Flags", "Plotname"):
            header[key] = value.strip()
    for key in ("Plotname", "Flags", "No. Variables", "No. Points", "Variables", "Values"):
        if key not in header:
            raise MeasurementError(f"{path}: no '{key}' line")
    if header["Plotname"] != "Operating Point" or header["Flags"] != "real":
        raise MeasurementError(f"{path}: not a real operating point ({header['Plotname']})")
    count = int(header["No. Variables"])
    if int(header["No. Points"]) != 1:
        raise MeasurementError(f"{path}: {header['No. Points']} points, expected 1")

    names = []
    for line in lines[header["Variables"] + 1:header["Values"]]:
        fields = line.split()
        if len(fields) < 3:
            raise MeasurementError(f"{path}: unparsed variable line {line!r}")
        names.append((fields[1].lower(), fields[2]))
    values = " ".join(lines[header["Values"] + 1:]).split()
    if len(names) != count or len(values) != count + 1:
        raise MeasurementError(f"{path}: {len(names)} names and {len(values) - 1} values "
                               f"for {count} variables")
    try:
        numbers = [float(value) for value in values[1:]]
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None

    voltages = {"0": 0.0}
    for (name, kind), number in zip(names, numbers):
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.+)\)", name)
        node = match.group(1) if match else name
        voltages[node] = number
    return voltages


def stress(devices, voltages):
    """Per device (path, cell, gate to diffusion, reverse junction voltage), in volts.

    Source and drain are only an order in the netlist, so both diffusions are taken.
    """
    rows = []
    for path, cell, kind, *terminals in devices:
        missing = [node for node in terminals if node not in voltages]
        if missing:
            raise MeasurementError(f"{path}: no voltage for node {', '.join(missing)}")
        drain, gate, source, body = (voltages[node] for node in terminals)
        oxide = max(abs(gate - drain), abs(gate - source))
        sign = 1 if kind == "n" else -1
        junction = max(sign * (drain - body), sign * (source - body))
        rows.append((path, cell, oxide, junction))
    return rows


def measure_folder(folder):
    """The figures of one run folder, and a line naming the worst devices."""
    folder = Path(folder)
    devices = mos_devices(*read_netlist(folder / "run.sp"))
    voltages = read_raw(folder / "disabled_op.raw")
    if "en_pin" not in voltages or not abs(voltages["en_pin"]) < EN_LOW_V:
        raise MeasurementError(f"en_pin is not held low: {voltages.get('en_pin')}")

    rows = stress(devices, voltages)
    signal = [row for row in rows if row[1] in SIGNAL_CELLS]
    absent = SIGNAL_CELLS - {row[1] for row in signal}
    if absent:
        raise MeasurementError(f"no MOS device in {', '.join(sorted(absent))}")
    logic = [row for row in rows if is_logic(row)]
    for cell in {row[1] for row in rows} & set(LOGIC):
        found = {row[0].rsplit(".", 1)[-1].lower()[1:] for row in logic if row[1] == cell}
        lost = LOGIC[cell] - found
        if lost:
            raise MeasurementError(f"logic devices {', '.join(sorted(lost))} of {cell} are not in "
                                   f"the netlist, so the logic can't be told apart")
    analog = [row for row in rows if not is_logic(row)]
    oxide = max(rows, key=lambda row: row[2])
    signal_oxide = max(signal, key=lambda row: row[2])
    analog_oxide = max(analog, key=lambda row: row[2])
    junction = max(rows, key=lambda row: row[3])
    figures = {"mos_count": len(rows), "logic_count": len(logic), "vgd_max": oxide[2],
               "vgd_max_analog": analog_oxide[2], "vgd_max_rf": signal_oxide[2],
               "vdb_max": junction[3]}
    if logic:
        figures["vgd_max_logic"] = max(row[2] for row in logic)
    worst = (f"worst gate to diffusion {oxide[2]:.3f} V at {oxide[0]}, outside the logic "
             f"{analog_oxide[2]:.3f} V at {analog_oxide[0]}, in the RF path "
             f"{signal_oxide[2]:.3f} V at {signal_oxide[0]}, worst junction {junction[3]:.3f} V "
             f"at {junction[0]}")
    return figures, worst


def is_logic(row):
    """Whether a stress row is one of the LOGIC devices of its cell."""
    path, cell = row[0], row[1]
    name = path.rsplit(".", 1)[-1].lower()
    return name.startswith("x") and name[1:] in LOGIC.get(cell, ())


def measure():
    figures, worst = measure_folder(run_dir())
    print(worst)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main(measure)
