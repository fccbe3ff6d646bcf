import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .. import netlist
from ..netlist import SynthError
from ..template import ROOT, load
from ..views.logic import Expression, LogicError
from . import fold, order, place, route, write
from .fold import Infeasible

POWER_PORTS = tuple(netlist.SUPPLIES.values())
OUTPUTS = (("gds", ".gds"), ("lef", ".lef"), ("mag", ".mag"))
CLASSES = {"core": "CORE", "welltap": "CORE WELLTAP", "spacer": "CORE SPACER"}
# the widest attempt by default, in columns beyond the narrowest order: a master-slave flip-flop with a
# transmission gate into each latch (tests/regressions/DFFTX1) routes only at three
EXTRA_COLUMNS = 3


@dataclass
class Options:
    cell_class: str = "CORE"
    tap: bool = False
    extra_columns: int = EXTRA_COLUMNS
    pins: dict = field(default_factory=dict)
    probes: list = field(default_factory=list)
    sites: int = 1

    @property
    def filler(self):
        return self.cell_class == CLASSES["spacer"]

    @property
    def empty(self):
        """A tap or a filler: a cell of rails and wells that holds no device."""
        return self.tap or self.filler


@dataclass
class Result:
    name: str
    sites: int
    shapes: list
    labels: list
    ports: list
    pins: dict
    attempts: list
    gate_area: dict = field(default_factory=dict)


def options_for(spice):
    path = Path(spice).with_suffix(".toml")
    if not path.is_file():
        raise SynthError(f"{path}: the options file of {Path(spice).stem} is missing")
    try:
        values = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SynthError(f"{path}: {error}") from None
    cell, pins, logic = values.get("cell", {}), values.get("pins", {}), values.get("logic", {})
    for table, found in (("cell", cell), ("pins", pins), ("logic", logic)):
        if not isinstance(found, dict):
            raise SynthError(f"{path}: [{table}] must be a table")
    unknown = (set(values) - {"cell", "pins", "logic"}) | (set(cell) - {"class", "tap", "extra_columns", "probes",
                                                                        "sites"}) \
        | (set(logic) - {"inputs", "function", "table", "precharge"})
    if unknown:
        raise SynthError(f"{path}: unknown option {sorted(unknown)[0]}")
    for pin, direction in pins.items():
        if direction not in ("input", "output"):
            raise SynthError(f"{path}: pin {pin} must be input or output, not {direction}")
    kind = cell.get("class", "core")
    if not isinstance(kind, str) or kind not in CLASSES:
        raise SynthError(f"{path}: class must be one of {', '.join(CLASSES)}, not {kind}")
    tap, extra = cell.get("tap", False), cell.get("extra_columns", EXTRA_COLUMNS)
    if not isinstance(tap, bool):
        raise SynthError(f"{path}: tap must be true or false, not {tap!r}")
    if not isinstance(extra, int) or isinstance(extra, bool) or extra < 0:
        raise SynthError(f"{path}: extra_columns must be a whole number, 0 or more, not {extra!r}")
    if kind == "spacer" and tap:
        raise SynthError(f"{path}: a spacer holds no tap; a tap cell is class welltap")
    sites = cell.get("sites", 1)
    if "sites" in cell and kind != "spacer":
        raise SynthError(f"{path}: only a spacer takes its width from sites; other cells are as wide as their devices")
    if not isinstance(sites, int) or isinstance(sites, bool) or sites < 1:
        raise SynthError(f"{path}: sites must be a whole number of sites, 1 or more, not {sites!r}")
    probes = cell.get("probes", [])
    if not isinstance(probes, list) or not all(isinstance(net, str) for net in probes):
        raise SynthError(f"{path}: probes must be a list of net names")
    return Options(CLASSES[kind], tap, extra, pins, probes, sites)


def logic_pins(spice):
    """Every pin that the [logic] table of a cell's options names, as it spells it."""
    path = Path(spice).with_suffix(".toml")
    logic = tomllib.loads(path.read_text()).get("logic", {})
    inputs, functions, tables = logic.get("inputs", []), logic.get("function", {}), logic.get("table", {})
    if not (isinstance(inputs, list) and isinstance(functions, dict) and isinstance(tables, dict)):
        raise SynthError(f"{path}: [logic] takes inputs as a list, and function and table as tables")
    expressions = [*functions.values(), logic.get("precharge", "")]
    if not all(isinstance(entry, str) for entry in [*inputs, *expressions]):
        raise SynthError(f"{path}: [logic] spells its pins and functions as strings")
    named = [*inputs, *functions, *tables]
    for text in filter(None, expressions):
        try:
            named += Expression(text).names
        except LogicError as error:
            raise SynthError(f"{path}: [logic] {error}") from None
    return named


def schedule(devices, extra_columns):
    """Tallest diffusion first, then the p row shortened, then the n row; then one column wider, from the top."""
    template = load()
    n_widths = fold.legal_widths(devices, "n", template["diffusion.n_max"])
    p_widths = fold.legal_widths(devices, "p", template["diffusion.p_max"])
    heights = [(n_widths[0], p) for p in p_widths] + [(n, p_widths[-1]) for n in n_widths[1:]]
    return [place.Attempt(n, p, extra) for extra in range(extra_columns + 1) for n, p in heights]


def layout_cell(circuit, options, backend="auto"):
    ports = circuit.ports
    if options.empty:
        placement = place.plan_tap(circuit.name) if options.tap else place.plan_filler(circuit.name, options.sites)
        shapes = place.draw(placement, backend)
        return Result(circuit.name, placement.sites, shapes, power_labels(placement.width, ports), ports, {},
                      ["tap" if options.tap else "filler"])
    attempts, placements, spots = [], {}, {}
    for attempt in schedule(circuit.devices, options.extra_columns):
        height = (attempt.largest_n, attempt.largest_p)
        inserted = spots.setdefault(height, [])
        try:
            fingers = fold.fold(circuit.devices, attempt.largest_n, attempt.largest_p)
            if tuple(fingers) not in placements:
                placements[tuple(fingers)] = column_orders(fingers, height)
            if not placements[tuple(fingers)]:
                raise Infeasible("no column order aligns the two rows")
            placement, shapes, routed = arrange(circuit, placements[tuple(fingers)], inserted[:attempt.extra],
                                                backend)
        except Infeasible as error:
            attempts.append(f"{described(attempt, inserted)}: {error}")
            # the next wider attempt of this height takes its new column where this one failed
            if len(inserted) == attempt.extra:
                inserted.append(sorted(error.where)[len(error.where) // 2] if error.where else None)
            continue
        attempts.append(f"{described(attempt, inserted)}: routed in {routed.rounds} round(s), {placement.sites} sites")
        labels = power_labels(placement.width, ports) + signal_labels(routed) + probe_labels(shapes, options.probes)
        area = {port: sum(f.width * f.length for f in fingers if f.gate == port) / 1e6
                for port in ports if any(f.gate == port for f in fingers)}
        return Result(circuit.name, placement.sites, shapes + routed.shapes, labels, ports, routed.pins, attempts, area)
    raise SynthError(f"{circuit.name}: every attempt failed ({circuit.path}):\n  " + "\n  ".join(attempts), attempts)


def column_orders(fingers, height):
    """The column orders to try for fingers folded to height, the largest (n, p) finger of an attempt."""
    tracks = {row: len(place.tracks_over(row, size)) for row, size in zip("np", height)}
    return order.orders(fingers, lambda slot: place.blocked_offsets(slot.finger), tracks, POWER_PORTS)


def arrange(circuit, candidates, spots, backend):
    """Place, draw and route the first of the column orders that routes. Where none does, the failure names the
    closest order and its reason, and the wider attempts take their columns where the narrowest failed."""
    failures = []
    for columns in candidates:
        placement = place.plan(circuit.name, place.widen(columns, spots), set(circuit.ports))
        shapes = place.draw(placement, backend)
        try:
            return placement, shapes, route.route(shapes, placement.sites, circuit.ports)
        except Infeasible as error:
            failures.append(error)
    closest = min(range(len(failures)), key=lambda index: (closeness(failures[index]), index))
    reason = reported(failures[closest])
    if len(failures) > 1:
        reason = f"column order {closest + 1} of {len(failures)} (the closest): {reason}"
    raise Infeasible(reason, failures[0].where)


def closeness(error):
    """The fewer nets still cross when the router gives up, the closer the order came. A failure that names no
    crossing nets, such as a net with no path, gives no count to compare and ranks behind every one that does."""
    if isinstance(error, route.Crossing):
        return 0, len({net for nets, *_ in error.spots for net in nets})
    return 1, 0


def reported(error):
    """The reason of a failure, then the nets that still cross, with their layer and place."""
    spots = error.spots if isinstance(error, route.Crossing) else ()
    return "; ".join([str(error), *(crossing(*group) for group in crossing_groups(spots))])


def crossing_groups(spots):
    """Spots of the same nets on the same layer, gathered where they touch, a column or a track apart at most."""
    step = load()["tracks.li1_step"]
    groups = []
    for nets, layer, x, track in spots:
        touching = [group for group in groups if group[:2] == (nets, layer)
                    and any(abs(x - other_x) <= step and abs(track - other_track) <= 1
                            for other_x, other_track in group[2])]
        merged = (nets, layer, [(x, track)] + [spot for group in touching for spot in group[2]])
        groups = [group for group in groups if group not in touching] + [merged]
    return sorted(groups, key=lambda group: (group[0], group[1], min(group[2])))


def crossing(nets, layer, places):
    names = " and ".join(nets) if len(nets) < 3 else f"{', '.join(nets[:-1])} and {nets[-1]}"
    xs, tracks = [x for x, _ in places], [track for _, track in places]
    at = f"x = {min(xs) / 1000:g} um" if min(xs) == max(xs) else f"x = {min(xs) / 1000:g} to {max(xs) / 1000:g} um"
    on = f"track {min(tracks)}" if min(tracks) == max(tracks) else f"tracks {min(tracks)} to {max(tracks)}"
    return f"{names} on {layer} at {at}, {on}"


def described(attempt, inserted):
    spots = [f"x = {x / 1000:g} um" if x is not None else "the middle" for x in inserted[:attempt.extra]]
    return attempt.describe() + (f" near {', '.join(spots)}" if spots else "")


def power_labels(width, ports):
    template = load()
    middle = width // 2
    labels = []
    for port in ports:
        if port == "VGND":
            labels.append(("VGND", "met1_label", middle, 0))
        elif port == "VPWR":
            labels.append(("VPWR", "met1_label", middle, template.height))
        elif port == "VPB":
            labels.append(("VPB", "nwell_label", middle, (template["wells.edge"] + template.height) // 2))
        elif port == "VNB":
            labels.append(("VNB", "pwell_label", middle, template["wells.edge"] // 2))
    return labels


def probe_labels(shapes, nets):
    """A label on li1 of each inner net that benches probe, such as the dynamic node Z."""
    labels = []
    for net in nets:
        found = sorted(shape.rect for shape in shapes if shape.net == net and shape.layer == "li1")
        if not found:
            raise SynthError(f"the probed net {net} has no li1 to carry its label")
        x0, y0, x1, y1 = found[0]
        labels.append((net, "li1_label", (x0 + x1) // 2, (y0 + y1) // 2))
    return labels


def signal_labels(routed):
    template = load()
    step = template["tracks.li1_step"]
    return [(net, "li1_label", sites[0][0] * step, template.track_y(sites[0][1])) for net, sites in sorted(routed.pins.items())]


def pin_shapes(result):
    """li1 and met1 pin shapes for the labelled ports, as the kit draws them beside the label text."""
    found = []
    for shape in result.shapes:
        if shape.net in result.ports and shape.layer == "li1" and shape.net not in POWER_PORTS:
            found.append(place.Shape("li1_pin", shape.rect, shape.net))
        if shape.net in ("VGND", "VPWR") and shape.layer == "met1" and (shape.rect[1] < 0 or shape.rect[3] > load().height):
            found.append(place.Shape("met1_pin", shape.rect, shape.net))
    return found


def directions(circuit, pins):
    """Each signal port's direction: as the options file gives it, else output where it reaches a drain or source."""
    driven = {net for device in circuit.devices for net in device.terminals}
    return {port: pins.get(port, "output" if port in driven else "input") for port in circuit.ports}


def shown(path):
    """The path as a command run from the project's root would name it."""
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return Path(path).as_posix()


def outputs(build, name):
    return {kind: Path(build) / kind / f"{name}{suffix}" for kind, suffix in OUTPUTS}


def attempt_lines(attempts):
    return "".join(f"attempt {number}: {line}\n" for number, line in enumerate(attempts, start=1))


def synthesise(spice, build="build", backend="auto", command=None):
    spice = Path(spice)
    name = spice.stem
    targets = outputs(build, name)
    for target in targets.values():
        target.unlink(missing_ok=True)
    log = Path(build) / "synth" / f"{name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.unlink(missing_ok=True)
    if not spice.is_file():
        raise SynthError(f"{spice}: no such netlist")
    options = options_for(spice)
    circuit = netlist.read(spice, devices_expected=not options.empty)
    if circuit.name != name:
        raise SynthError(f"{spice}:{circuit.line}: the subcircuit is {circuit.name}, not {name}")
    # the options name nets as SPICE does, blind to case
    inner = {net.lower(): net for device in circuit.devices for net in (*device.terminals, device.gate)
             if net not in circuit.ports}
    for net in options.probes:
        if net.lower() not in inner:
            raise SynthError(f"{spice.with_suffix('.toml')}: the probed net {net} is no inner net of {name}")
    options.probes = [inner[net.lower()] for net in options.probes]
    ports = {port.lower(): port for port in circuit.ports}
    for pin in list(options.pins):
        if pin.lower() not in ports:
            raise SynthError(f"{spice.with_suffix('.toml')}: the pin {pin} is no port of {name}")
        options.pins[ports[pin.lower()]] = options.pins.pop(pin)
    for pin in logic_pins(spice):
        if pin.lower() not in ports:
            raise SynthError(f"{spice.with_suffix('.toml')}: [logic] names the pin {pin}, which is no port of "
                             f"{name}; name the pins of its .subckt line")
    try:
        result = layout_cell(circuit, options, backend)
    except SynthError as error:
        log.write_text(attempt_lines(error.attempts) or f"{error}\n")
        raise
    log.write_text(attempt_lines(result.attempts))
    for target in targets.values():
        target.parent.mkdir(parents=True, exist_ok=True)
    staged = {kind: target.with_name(target.name + ".partial") for kind, target in targets.items()}
    try:
        write.gds(staged["gds"], name, result.shapes + pin_shapes(result), result.labels)
        write.lef(staged["lef"], name, result.sites * load().site_width, result.ports, result.shapes,
                  directions(circuit, options.pins),
                  command or f"galder synth {shown(spice)}", options.cell_class, result.gate_area)
        staged["gds"].replace(targets["gds"])
        magic = write.mag(targets["gds"], name, targets["mag"].parent)
        if magic != targets["mag"]:
            magic.replace(targets["mag"])
        staged["lef"].replace(targets["lef"])
    except Exception:
        for path in [*staged.values(), *targets.values()]:
            path.unlink(missing_ok=True)
        raise
    return result
