import re
from dataclasses import dataclass, field, replace
from pathlib import Path

from .template import drawable_widths, largest_finger, load, threshold

DEVICES = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
# the prefix of the kit's primitive devices
PRIMITIVES = "sky130_fd_pr__"
SUPPLIES = {name.lower(): name for name in ("VGND", "VNB", "VPB", "VPWR")}
SIZE_KEYS = {"w", "l", "m", "nf", "mult"}
IGNORED_KEYS = {"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd"}
SCALE_TO_UM = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnum])?$", re.I)


class SynthError(Exception):
    def __init__(self, message, attempts=()):
        super().__init__(message)
        self.attempts = list(attempts)  # each attempt of a cell that failed them all, and why it failed


@dataclass
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int
    line: int

    @property
    def terminals(self):
        return (self.drain, self.source)


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    path: Path = None
    line: int = 0


def microns(word):
    """A size in um. A bare number is in um, as the kit's models take it; a suffixed one is SPICE metres."""
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    value, suffix = float(match[1]), (match[2] or "").lower()
    if not suffix:
        return value
    if suffix == "meg":
        return None
    return value * SCALE_TO_UM[suffix]


def _logical_lines(path):
    """(line number, text) with continuation lines joined and comments removed."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not text.strip():
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise SynthError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text.lstrip()[1:])
        else:
            lines.append((number, text.strip()))
    return lines


def read(path, devices_expected=True):
    path = Path(path)
    if not path.is_file():
        raise SynthError(f"{path}: no such netlist")
    rules = load().rule
    cell = circuit = None
    for number, text in _logical_lines(path):
        words = text.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if circuit:
                raise SynthError(f"{where}: a second .subckt before .ends of {circuit.name}")
            if len(words) < 2:
                raise SynthError(f"{where}: .subckt without a name")
            if len(words) < 3:
                raise SynthError(f"{where}: .subckt {words[1]} has no ports; a row cell names its pins and the "
                                 f"supplies VGND, VNB, VPB and VPWR on its .subckt line")
            if cell:
                raise SynthError(f"{where}: .subckt {words[1]} follows .subckt {cell.name}, but galder reads one "
                                 f"subcircuit per file; flatten a helper into the cell that uses it and give each "
                                 f"cell a file of its own")
            cell = circuit = Circuit(words[1], words[2:], path=path, line=number)
        elif head == ".ends":
            if not circuit:
                raise SynthError(f"{where}: .ends without .subckt")
            circuit = None
        elif head in (".end", ".global", ".param", ".option", ".options", ".include", ".lib"):
            if head != ".end" and circuit:
                raise SynthError(f"{where}: {words[0]} inside .subckt {circuit.name} is not supported")
        elif head[0] in "xm":
            if not circuit:
                raise SynthError(f"{where}: device outside .subckt")
            circuit.devices.append(_device(words, where, number, rules))
        else:
            raise SynthError(f"{where}: cannot read '{text[:60]}'")
    if not cell:
        raise SynthError(f"{path}: no .subckt")
    if circuit:
        raise SynthError(f"{path}:{circuit.line}: .subckt {circuit.name} has no .ends")
    _check_connections(cell, devices_expected)
    for rail in ("VGND", "VPWR"):
        if rail not in cell.ports:
            raise SynthError(f"{path}:{cell.line}: .subckt {cell.name} has no {rail} port; the rails of a "
                             f"row cell are VGND and VPWR, with the bodies VNB and VPB")
    return cell


def _device(words, where, number, rules):
    name = words[0]
    positional = [word for word in words[1:] if "=" not in word]
    pairs = [word for word in words[1:] if "=" in word]
    # an X line with at least a device's words that names no device of the kit calls a subcircuit; a shorter
    # one is read as a garbled device
    primitive = any(word.lower().startswith(PRIMITIVES) for word in positional)
    if name[0] in "xX" and len(positional) >= 5 and not primitive:
        raise SynthError(f"{where}: hierarchical netlists are not read: flatten {name}, an instance of "
                         f"{positional[-1]}, into the transistors of its subcircuit")
    if len(positional) != 5:
        raise SynthError(f"{where}: {name} needs drain, gate, source, bulk and a model, found '{' '.join(words[1:])}'")
    drain, gate, source, bulk, model = positional
    kind = DEVICES.get(model.lower())
    if kind is None:
        raise SynthError(f"{where}: {name} uses the unknown device {model}")
    values = {}
    for pair in pairs:
        key, _, value = pair.partition("=")
        key = key.lower()
        if key in IGNORED_KEYS:
            continue
        if key not in SIZE_KEYS:
            raise SynthError(f"{where}: {name} has the unknown parameter {key}")
        parsed = microns(value)
        if parsed is None:
            raise SynthError(f"{where}: {name} has the unreadable value {pair}")
        values[key] = parsed
    for key in ("nf", "mult"):
        if values.get(key, 1) != 1:
            raise SynthError(f"{where}: {name} has {key}={values[key]:g}; write separate devices or m instead")
    if "w" not in values or "l" not in values:
        raise SynthError(f"{where}: {name} needs both w and l")
    width, length = round(values["w"] * 1000), round(values["l"] * 1000)
    if width < rules["width_floor"]:
        raise SynthError(f"{where}: {name} has W {values['w']:g} um, under the floor of {rules['width_floor'] / 1000:g} um")
    floor = rules["lvt_pfet_length_floor"] if model.lower() == "sky130_fd_pr__pfet_01v8_lvt" else rules["length_floor"]
    if length < floor:
        raise SynthError(f"{where}: {name} has L {values['l']:g} um, under the floor of {floor / 1000:g} um for {model}")
    ranges = drawable_widths(kind, bool(threshold(model.lower())))
    if not any(low <= width and (high is None or width <= high) for low, high in ranges):
        raise SynthError(f"{where}: {name} ({model}) has W {values['w']:g} um, which folds into no legal fingers: "
                         f"{_finger_rule(kind, model.lower())}, so W must be {_spelled(ranges)}")
    copies = values.get("m", 1)
    if copies != int(copies) or copies < 1:
        raise SynthError(f"{where}: {name} has m={copies:g}; m must be a whole number")
    device = Device(name, kind, model.lower(), drain, gate, source, bulk, width, length, number)
    if copies == 1:
        return device
    return [Device(f"{name}.{n}", kind, model.lower(), drain, gate, source, bulk, width, length, number) for n in range(int(copies))]


def _finger_rule(kind, model):
    """Why the fingers of a device stop where they do, for the message that refuses a width."""
    rules = load().rule
    implanted = threshold(model)
    text = f"its fingers are {rules['width_floor'] / 1000:g} to {largest_finger(kind, bool(implanted)) / 1000:g} um"
    if not implanted:
        return f"{text}, the {kind} row of the template"
    text += (f", because the {implanted} stays {rules['lvtn_space'] / 2000:g} um inside the row edge (half of "
             f"{implanted}.2) and encloses the gate by {rules['implant_gate_enclosure'] / 1000:g} um ({implanted}.4b)")
    if kind == "n":
        text += f" and the gate stops {rules['poly_licon_to_diff'] / 1000:g} um below the poly contacts (licon.14)"
    return text


def _spelled(ranges):
    parts = [f"{low / 1000:g} um or more" if high is None else f"{low / 1000:g} to {high / 1000:g} um"
             for low, high in ranges]
    return " or ".join(parts)


def _check_connections(circuit, devices_expected):
    flat = []
    for device in circuit.devices:
        flat.extend(device if isinstance(device, list) else [device])
    # SPICE names are blind to case, so f and F are one net: each net takes the spelling of a port, or its first;
    # supplies take the kit's spelling, which the template's rails carry
    spelling = {}
    for port in circuit.ports:
        if port.lower() in spelling:
            raise SynthError(f"{circuit.path}:{circuit.line}: the port {port} is listed twice")
        spelling[port.lower()] = SUPPLIES.get(port.lower(), port)
    circuit.ports = [spelling[port.lower()] for port in circuit.ports]
    for device in flat:
        for net in (device.drain, device.gate, device.source, device.bulk):
            spelling.setdefault(net.lower(), net)
    flat = [replace(device, drain=spelling[device.drain.lower()], gate=spelling[device.gate.lower()],
                    source=spelling[device.source.lower()], bulk=spelling[device.bulk.lower()]) for device in flat]
    circuit.devices = flat
    seen = set()
    for device in flat:
        if device.name.lower() in seen:
            raise SynthError(f"{circuit.path}:{device.line}: the device name {device.name} is used twice")
        seen.add(device.name.lower())
    if not devices_expected:
        if flat:
            raise SynthError(f"{circuit.path}:{flat[0].line}: a tap or filler cell holds no device")
        return
    if not flat:
        raise SynthError(f"{circuit.path}:{circuit.line}: .subckt {circuit.name} holds no device")
    wired = {net for device in flat for net in device.terminals}
    for device in flat:
        if device.gate not in wired and device.gate not in circuit.ports:
            raise SynthError(f"{circuit.path}:{device.line}: the gate of {device.name} ({device.gate}) floats")
    touched = {net for device in flat for net in (*device.terminals, device.gate, device.bulk)}
    for port in circuit.ports:
        if port not in touched:
            raise SynthError(f"{circuit.path}:{circuit.line}: the port {port} of {circuit.name} reaches no device")
