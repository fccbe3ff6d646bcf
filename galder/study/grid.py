import itertools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..netlist import SynthError, read

LIMIT = 48
FLOORS = {"w": 0.42, "l": 0.15}
KEYS = {"cell", "netlist", "arrivals", "size", "stack"}
SIZE_KEYS = {"name", "devices", "key", "values"}
STACK_KEYS = {"name", "devices", "choices"}
CHOICE_KEYS = {"label", "gates", "w"}
NAME = re.compile(r"[A-Za-z]\w*")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    name: str
    devices: tuple
    key: str
    values: tuple


@dataclass(frozen=True)
class Choice:
    label: str
    gates: tuple        # the gate of each pfet of the stack, from VPWR to Z
    widths: tuple


@dataclass(frozen=True)
class Stack:
    name: str
    devices: tuple      # the series pfets as the netlist has them, from VPWR to Z
    nets: tuple         # VPWR, the inner nets and Z
    choices: tuple


@dataclass(frozen=True)
class Study:
    path: Path
    cell: str
    netlist: Path
    arrivals: tuple     # the data inputs, each of which arrives last in an arc of the FO4 bench
    sizes: tuple
    stack: Stack = None

    @property
    def parameters(self):
        return [size.name for size in self.sizes] + ([self.stack.name] if self.stack else [])


@dataclass(frozen=True)
class Point:
    name: str
    values: dict        # parameter -> value, or the stack's label
    devices: dict       # device -> {"w": um, "l": um, "drain": net, "source": net}, only what changes


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _unknown(path, where, table, allowed):
    extra = sorted(set(table) - allowed)
    if extra:
        raise StudyError(f"{path}: {where} has the unknown key {extra[0]}")


def _floor(path, where, key, value):
    if not _number(value):
        raise StudyError(f"{path}: {where} has the value {value!r}, which is no number")
    if value < FLOORS[key] - 1e-9:
        kind = "width" if key == "w" else "length"
        raise StudyError(f"{path}: {where} has the {kind} {value:g} um, under the floor of {FLOORS[key]:g} um")


def load(path, root="."):
    """A study file, checked against its cell's netlist; a grid of more than LIMIT points is refused."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    _unknown(path, "the study", data, KEYS)
    cell = data.get("cell")
    if not isinstance(cell, str) or not NAME.fullmatch(cell):
        raise StudyError(f"{path}: cell must name a cell")
    netlist = Path(root) / data.get("netlist", f"cells/{cell}.spice")
    try:
        circuit = read(netlist)
    except SynthError as error:
        raise StudyError(f"{path}: {error}") from None
    if circuit.name != cell:
        raise StudyError(f"{path}: {netlist} holds {circuit.name}, not {cell}")
    devices = {device.name.lower(): device for device in circuit.devices}

    def device(where, name):
        found = devices.get(str(name).lower())
        if found is None:
            raise StudyError(f"{path}: {where} names {name}, which {netlist} lacks")
        return found.name

    if not isinstance(data.get("size", []), list) or not isinstance(data.get("stack", {}), dict):
        raise StudyError(f"{path}: write each size as [[size]] and the stack as [stack]")
    sizes, names, keyed = [], set(), set()
    for number, table in enumerate(data.get("size", []), start=1):
        where = f"size {table.get('name', number)}"
        _unknown(path, where, table, SIZE_KEYS)
        name = table.get("name")
        if not isinstance(name, str) or not NAME.fullmatch(name) or name in names:
            raise StudyError(f"{path}: size {number} needs a name of its own")
        key = table.get("key")
        if key not in FLOORS:
            raise StudyError(f"{path}: {where} sets the key {key!r}; it must be w or l")
        listed = [device(where, item) for item in table.get("devices", [])]
        values = table.get("values", [])
        if not listed or not values:
            raise StudyError(f"{path}: {where} needs devices and values")
        for value in values:
            _floor(path, where, key, value)
        if len(set(values)) != len(values):
            raise StudyError(f"{path}: {where} lists a value twice")
        for item in listed:
            if (item, key) in keyed:
                raise StudyError(f"{path}: {where} sets {key} of {item}, which another size sets too")
            keyed.add((item, key))
        names.add(name)
        sizes.append(Size(name, tuple(listed), key, tuple(float(value) for value in values)))

    stack = None
    if "stack" in data:
        stack = _stack(path, netlist, data["stack"], devices, device, names, keyed)

    arrivals = tuple(data.get("arrivals", ()))
    for pin in arrivals:
        if pin not in circuit.ports:
            raise StudyError(f"{path}: arrivals names {pin}, which is no port of {cell}")

    study = Study(path, cell, netlist, arrivals, tuple(sizes), stack)
    count = math.prod(len(size.values) for size in sizes) * (len(stack.choices) if stack else 1)
    if count > LIMIT:
        raise StudyError(f"{path}: the grid has {count} points, more than {LIMIT}")
    return study


def _stack(path, netlist, table, devices, device, names, keyed):
    _unknown(path, "the stack", table, STACK_KEYS)
    name = table.get("name", "stack")
    if not isinstance(name, str) or not NAME.fullmatch(name) or name in names:
        raise StudyError(f"{path}: the stack needs a name of its own")
    listed = [device("the stack", item) for item in table.get("devices", [])]
    if len(listed) < 2:
        raise StudyError(f"{path}: the stack needs two or more devices")
    chain = [devices[item.lower()] for item in listed]
    if chain[0].drain != "VPWR" or any(a.source != b.drain for a, b in zip(chain, chain[1:])):
        raise StudyError(f"{path}: the stack's devices are no series chain from VPWR in {netlist}")
    nets = (chain[0].drain, *(item.source for item in chain))
    gates = sorted(item.gate for item in chain)
    choices, labels = [], set()
    for number, entry in enumerate(table.get("choices", []), start=1):
        where = f"stack choice {entry.get('label', number)}"
        _unknown(path, where, entry, CHOICE_KEYS)
        label = entry.get("label")
        if not isinstance(label, str) or not NAME.fullmatch(label) or label in labels:
            raise StudyError(f"{path}: stack choice {number} needs a label of its own")
        order, widths = list(entry.get("gates", [])), list(entry.get("w", []))
        if sorted(order) != gates:
            raise StudyError(f"{path}: {where} orders the gates {order}; the stack's gates are {gates}")
        if len(widths) != len(order):
            raise StudyError(f"{path}: {where} gives {len(widths)} widths for {len(order)} pfets")
        for width in widths:
            _floor(path, where, "w", width)
        labels.add(label)
        choices.append(Choice(label, tuple(order), tuple(float(width) for width in widths)))
    if not choices:
        raise StudyError(f"{path}: the stack has no choices")
    for item in listed:
        if (item, "w") in keyed:
            raise StudyError(f"{path}: the stack sets w of {item}, which a size sets too")
    return Stack(name, tuple(listed), nets, tuple(choices))


def points(study):
    """Every point of the grid, sizes in the file's order, the stack last."""
    axes = [size.values for size in study.sizes] + ([study.stack.choices] if study.stack else [])
    gates = {}
    if study.stack:
        circuit = read(study.netlist)
        gates = {device.gate: device.name for device in circuit.devices if device.name in study.stack.devices}
    result = []
    for index, combination in enumerate(itertools.product(*axes)):
        values, changes = {}, {}
        for size, value in zip(study.sizes, combination):
            values[size.name] = value
            for item in size.devices:
                changes.setdefault(item, {})[size.key] = value
        if study.stack:
            choice = combination[-1]
            values[study.stack.name] = choice.label
            nets = study.stack.nets
            for position, (gate, width) in enumerate(zip(choice.gates, choice.widths)):
                changes.setdefault(gates[gate], {}).update(drain=nets[position], source=nets[position + 1], w=width)
        result.append(Point(f"p{index:02d}", values, changes))
    return result


def size_text(value):
    return repr(round(float(value), 4))


def write_netlist(study, point, path):
    """The cell's netlist with the point's sizes, devices, order and comments kept; checked by reading it back."""
    lines = []
    for line in study.netlist.read_text().splitlines():
        words = line.split()
        change = point.devices.get(words[0]) if words and words[0][0] in "xXmM" else None
        if change:
            if "drain" in change:
                words[1], words[3] = change["drain"], change["source"]
            for position, word in enumerate(words):
                key, equals, _ = word.partition("=")
                if equals and key.lower() in change:
                    words[position] = f"{key}={size_text(change[key.lower()])}"
            line = " ".join(words)
        lines.append(line)
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    written = {device.name: device for device in read(path).devices}
    for name, change in point.devices.items():
        device = written[name]
        for key, value in change.items():
            found = {"w": device.width / 1000, "l": device.length / 1000,
                     "drain": device.drain, "source": device.source}[key]
            if found != (round(value, 3) if key in FLOORS else value):
                raise StudyError(f"{path}: {name} has {key} {found}, not {value} as point {point.name} sets")
    return path
