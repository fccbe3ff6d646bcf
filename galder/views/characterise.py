import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import liberty, verilog
from .liberty import CellView, Group
from .logic import Logic, LogicError, cover

CORNER_NAME = re.compile(r"(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})$")
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
POINTS = 7
TRANSITION_RANGE_NS = (0.01, 1.5)
LOAD_RANGE_PF = (0.0005, 0.181284)
DRIVE = re.compile(r"X(\d+)$")

# timing of the decks, in seconds; settling scales with load over drive
PRESET_RAMP = 50e-12
SETTLE = 0.5e-9
SETTLE_PER_FARAD = 4e4
WINDOW = 0.5e-9
WINDOW_PER_FARAD = 8e4
STEP_PER_FARAD = 4e3
OPEN_OHMS = 1e15
HELD_CURRENT = 1e-6
RAIL_SHARE = 0.1

LINE = re.compile(r"^galder (job|state)=(\d+)((?: \w+=\S*)*)\s*$")


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Steps:
    """The largest time step of a table point, and what the simulator is left to choose."""
    floor: float = 3e-12           # s
    ceiling: float = 10e-12        # s
    first_settle: str = "short"    # before the first change of the path: "short" or the load's "full" settle
    solver: str = "klu"            # the linear solver: "klu" or ngspice's default, "sparse"


# the settings before the step was made coarser where the waveforms allow it; a test holds the Liberty of two cells
# within 1 % of what these give
REFERENCE = Steps(floor=1e-12, ceiling=10e-12, first_settle="full", solver="sparse")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float

    @classmethod
    def parse(cls, name):
        match = CORNER_NAME.fullmatch(name)
        if not match:
            raise CharacteriseError(f"'{name}' is not a corner name such as tt_025C_1v80")
        process, negative, degrees, volts, hundredths = match.groups()
        return cls(name, process, float(f"{volts}.{hundredths}"), -int(degrees) if negative else int(degrees))


def models_section(pdk_root, corner):
    """The kit's combined models, which must hold a section for the corner's process."""
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise CharacteriseError(f"{corner.name}: cannot read the combined models {path}: {error.strerror}") from None
    if not re.search(rf"^\.lib\s+{corner.process}\s*$", text, re.M | re.I):
        raise CharacteriseError(f"{corner.name}: the combined models {path} have no section {corner.process}")
    return path


def check_liberty(path):
    """A written Liberty file whose header does not hold the supply and temperature of its name fails."""
    text = Path(path).read_text()
    match = re.search(r"^\s*library\s*\(\s*galder_(\S+?)\s*\)", text, re.M)
    if not match:
        raise CharacteriseError(f"{path}: no line library (galder_CORNER)")
    faults = liberty.header_faults(text, Corner.parse(match[1]))
    if faults:
        raise CharacteriseError(f"{path}: " + "; ".join(faults))


def geometric(first, last, count=POINTS):
    return [float(f"{first * (last / first) ** (k / (count - 1)):.6g}") for k in range(count)]


def drive_of(cell):
    match = DRIVE.search(cell)
    return int(match[1]) if match else 1


def grid(cell):
    """Input transitions in ns and loads in pF, the loads scaled by the cell's drive."""
    drive = drive_of(cell)
    return geometric(*TRANSITION_RANGE_NS), [float(f"{load * drive:.6g}") for load in geometric(*LOAD_RANGE_PF)]


def check_grid(cell, transitions, loads):
    drive = drive_of(cell)
    low, high = LOAD_RANGE_PF[0] * drive, LOAD_RANGE_PF[1] * drive
    for name, values, first, last, unit in (("transition", transitions, *TRANSITION_RANGE_NS, "ns"),
                                            ("load", loads, low, high, "pF")):
        if len(values) != POINTS:
            raise CharacteriseError(f"{cell}: {len(values)} {name} points, not {POINTS}")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise CharacteriseError(f"{cell}: the {name} points do not rise")
        for value in values:
            if not first * (1 - 1e-9) <= value <= last * (1 + 1e-9):
                raise CharacteriseError(f"{cell}: the {name} {value:g} {unit} lies outside {first:g} to {last:g} {unit}")


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    logic: Logic
    transitions: list
    loads: list


@dataclass
class Job:
    number: int
    arc: object
    preset: list          # (pin, step, value) of each change before the edge, one settling time per step


@dataclass
class Measured:
    cell: str
    corner: Corner
    jobs: list
    states: list
    points: dict = field(default_factory=dict)     # job number -> {(transition index, load index): figures}
    leakage: dict = field(default_factory=dict)    # state index -> nW


def subckt_ports(cell, path, kind="extracted netlist"):
    path = Path(path)
    if not path.is_file():
        hint = "; run signoff extract first" if kind == "extracted netlist" else ""
        raise CharacteriseError(f"{cell}: the {kind} {path} is missing{hint}")
    text = path.read_text()
    if not text.strip():
        raise CharacteriseError(f"{cell}: the {kind} {path} is empty")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharacteriseError(f"{cell}: the {kind} {path} has no .subckt {cell}")


def load_cell(name, options_path, netlist_path):
    try:
        options = tomllib.loads(Path(options_path).read_text())
        logic = Logic.from_options(name, options)
    except (OSError, tomllib.TOMLDecodeError, LogicError) as error:
        raise CharacteriseError(f"{name}: {error}") from None
    holding = [output for output in logic.tables if any(result is None for _, result, _ in logic.tables[output])]
    if len(holding) > 1:
        raise CharacteriseError(f"{name}: {', '.join(holding)} all hold; the Liberty writer takes one held output per cell")
    ports = subckt_ports(name, netlist_path)
    missing = [pin for pin in [*logic.inputs, *logic.outputs] if pin not in ports]
    if missing:
        raise CharacteriseError(f"{name}: the extracted netlist {netlist_path} lacks the pins {', '.join(missing)}")
    strangers = [port for port in ports if port not in SUPPLIES and port not in logic.inputs + logic.outputs]
    if strangers:
        raise CharacteriseError(f"{name}: the ports {', '.join(strangers)} are neither supplies nor pins of [logic]")
    transitions, loads = grid(name)
    check_grid(name, transitions, loads)
    return Cell(name, Path(netlist_path), ports, logic, transitions, loads)


def node(pin):
    return SUPPLIES.get(pin, pin.lower())


def jobs_of(cell):
    jobs = []
    for number, arc in enumerate(cell.logic.arcs()):
        preset = []
        for step, (earlier, later) in enumerate(zip(arc.path, arc.path[1:]), start=1):
            for pin, before, after in zip(cell.logic.inputs, earlier, later):
                if before != after:
                    preset.append((pin, step, after))
        jobs.append(Job(number, arc, preset))
    return jobs


def largest_step(transition, load, drive, steps):
    """The largest time step, in s, of a point with an input transition in s and a load in F, as the deck works it
    out: a twentieth of the input transition, or more where a large load slows the output, within the floor and
    the ceiling."""
    step = max(transition / 20, STEP_PER_FARAD / drive / 20 * load)
    return min(max(step, steps.floor), steps.ceiling)


def step_time(step, steps):
    """When a step of the path begins, each change a full settle after the one before. The operating point at the
    start is settled already, so the first change may come after the short settle."""
    first = f"{SETTLE:g}" if steps.first_settle == "short" else "settle"
    return f"{first}+{step - 1}*settle"


def _pwl(pin, start, changes, vdd, edge, steps):
    """PWL breakpoints as control-language expressions; changes are (step, value)."""
    points = [("0", start * vdd)]
    level = start
    for step, value in changes:
        points.append((step_time(step, steps), level * vdd))
        points.append((f"{step_time(step, steps)}+{PRESET_RAMP:g}", value * vdd))
        level = value
    if edge is not None:
        points.append(("tm", level * vdd))
        points.append(("tm+tr", edge * vdd))
    lets, words = [], []
    for index, (time, value) in enumerate(points):
        if time == "0":
            words.append(f"0 {value:g}")
            continue
        lets.append(f"let t_{pin.lower()}_{index} = {time}")
        words.append(f"$&t_{pin.lower()}_{index} {value:g}")
    return lets, f"alter @v_{pin.lower()}[pwl] = [ {' '.join(words)} ]"


def deck(cell, corner, pdk_root, jobs, states, steps=Steps()):
    if steps.first_settle not in ("short", "full") or steps.solver not in ("klu", "sparse"):
        raise CharacteriseError(f"{cell.name}: no first settle '{steps.first_settle}' or solver '{steps.solver}'")
    logic = cell.logic
    vdd = corner.vdd
    drive = drive_of(cell.name)
    lines = [f"* {cell.name} at {corner.name}, written by galder characterise",
             f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}",
             f".include {cell.netlist.resolve()}",
             f".temp {corner.temperature:g}"]
    # KLU factors the dense coupling of an RC extraction about twice as fast, to the same figures
    lines += [".options klu"] if steps.solver == "klu" else []
    lines += [f"vpwr vpwr 0 {vdd:g}"]
    lines += [f"v_{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in logic.inputs]
    lines.append(f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}")
    for output in logic.outputs:
        name = output.lower()
        lines += [f"c_{name} {name} 0 {cell.loads[0]:g}p", f"v_force_{name} force_{name} 0 0",
                  f"r_force_{name} {name} force_{name} {OPEN_OHMS:g}"]
    lines += [".control", "set num_threads=1", "set noaskquit"]
    start = logic.start()[0]
    loads = " ".join(f"{load * 1e-12:g}" for load in cell.loads)
    transitions = " ".join(f"{value * 1e-9:g}" for value in cell.transitions)

    # leakage: each output is tied to its state's rail through 1 ohm, so that op finds the held state
    for number, (vector, state) in enumerate(states):
        lines += ["", f"* state {number}: " + " ".join(f"{pin}={bit}" for pin, bit in zip(logic.inputs, vector))
                  + " " + " ".join(f"{output}={bit}" for output, bit in zip(logic.outputs, state))]
        for pin, bit in zip(logic.inputs, vector):
            lines.append(f"alter @v_{pin.lower()}[pwl] = [ 0 {bit * vdd:g} 1 {bit * vdd:g} ]")
        for output, bit in zip(logic.outputs, state):
            lines += [f"alter v_force_{output.lower()} = {bit * vdd:g}", f"alter r_force_{output.lower()} = 1"]
        sources = [f"{vdd:g} * i(vpwr)"] + [f"v({pin.lower()}) * i(v_{pin.lower()})" for pin in logic.inputs] \
            + [f"v(force_{output.lower()}) * i(v_force_{output.lower()})" for output in logic.outputs]
        held = " ".join(f"held_{output.lower()}=$&held_{output.lower()}" for output in logic.outputs)
        lines += ["op", f"let power = -({' + '.join(sources)})"]
        lines += [f"let held_{output.lower()} = i(v_force_{output.lower()})" for output in logic.outputs]
        lines += [f'echo "galder state={number} power=$&power {held}"', "destroy all"]
    lines += [f"alter r_force_{output.lower()} = {OPEN_OHMS:g}" for output in logic.outputs]

    for job in jobs:
        arc = job.arc
        lines += ["", f"* job {job.number}: {arc.pin} {arc.input_edge}, {arc.output} {arc.output_edge}",
                  f"foreach load {loads}", f"foreach tin {transitions}",
                  f"let settle = {SETTLE:g} + {SETTLE_PER_FARAD / drive:g} * $load",
                  "let tr = $tin / 0.6",
                  f"let tm = {step_time(len(arc.path), steps)}",
                  f"let tend = tm + tr + {WINDOW:g} + {WINDOW_PER_FARAD / drive:g} * $load",
                  "let tmax = $tin / 20",
                  f"if tmax < {STEP_PER_FARAD / drive / 20:g} * $load",
                  f"let tmax = {STEP_PER_FARAD / drive / 20:g} * $load", "end",
                  f"if tmax < {steps.floor:g}", f"let tmax = {steps.floor:g}", "end",
                  f"if tmax > {steps.ceiling:g}", f"let tmax = {steps.ceiling:g}", "end"]
        for index, pin in enumerate(logic.inputs):
            changes = [(step, value) for name, step, value in job.preset if name == pin]
            edge = (1 if arc.input_edge == "rise" else 0) if pin == arc.pin else None
            lets, alter = _pwl(pin, start[index], changes, vdd, edge, steps)
            lines += lets + [alter]
        pin, output = arc.pin.lower(), arc.output.lower()
        into = "rise" if arc.input_edge == "rise" else "fall"
        out = "rise" if arc.output_edge == "rise" else "fall"
        first, second = (0.2, 0.8) if out == "rise" else (0.8, 0.2)
        lines += [f"alter c_{output} $load",
                  "tran $&tmax $&tend 0 $&tmax",
                  f"meas tran delay trig v({pin}) val={vdd / 2:g} td=$&tm {into}=1 targ v({output}) val={vdd / 2:g} td=$&tm {out}=1",
                  f"meas tran slew trig v({output}) val={first * vdd:g} td=$&tm {out}=1 targ v({output}) val={second * vdd:g} td=$&tm {out}=1",
                  "meas tran charge integ i(vpwr) from=$&tm to=$&tend",
                  f"meas tran input integ i(v_{pin}) from=$&tm to=$&tend",
                  f"meas tran before find v({output}) at=$&tm",
                  "let tlast = tend - 2 * tmax",
                  f"meas tran after find v({output}) at=$&tlast",
                  "let window = tend - tm",
                  f'echo "galder job={job.number} load=$load tin=$tin delay=$&delay slew=$&slew charge=$&charge '
                  'input=$&input before=$&before after=$&after window=$&window"',
                  "destroy all", "end", "end"]

    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, cell, corner, jobs, states, vdd):
    """The figures of every table point and state; anything missing or unreadable is an error."""
    measured = Measured(cell.name, corner, jobs, states)
    where = f"{cell.name} at {corner.name}"
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("galder "):
            continue
        match = LINE.match(line)
        if not match:
            raise CharacteriseError(f"{where}: cannot read ngspice output line {number}: '{line.strip()}'")
        kind, index = match[1], int(match[2])
        figures = {}
        for pair in match[3].split():
            key, _, value = pair.partition("=")
            if not value:
                raise CharacteriseError(f"{where}: {kind} {index} has no {key} measurement "
                                        f"(line {number}: '{line.strip()}')")
            try:
                figures[key] = float(value)
            except ValueError:
                raise CharacteriseError(f"{where}: cannot read {key}={value} on ngspice output line {number}") from None
        if kind == "job":
            if index >= len(jobs):
                raise CharacteriseError(f"{where}: line {number} names job {index}, which the deck does not have")
            _check_job(where, jobs[index], figures, vdd, number)
            point = (_index(cell.transitions, figures["tin"] * 1e9), _index(cell.loads, figures["load"] * 1e12))
            if None in point:
                raise CharacteriseError(f"{where}: line {number} names a point outside the grid")
            measured.points.setdefault(index, {})[point] = figures
        else:
            if index >= len(states):
                raise CharacteriseError(f"{where}: line {number} names state {index}, which the deck does not have")
            _check_state(where, cell.logic, states[index], figures, number)
            measured.leakage[index] = figures["power"] * 1e9
    for job in jobs:
        found = measured.points.get(job.number, {})
        if len(found) != POINTS * POINTS:
            raise CharacteriseError(f"{where}: job {job.number} ({job.arc.pin} to {job.arc.output} "
                                    f"{job.arc.output_edge}) has {len(found)} of {POINTS * POINTS} points")
    missing = [str(index) for index in range(len(states)) if index not in measured.leakage]
    if missing:
        raise CharacteriseError(f"{where}: no leakage for states {', '.join(missing)}")
    return measured


def _index(values, wanted):
    for index, value in enumerate(values):
        if math.isclose(value, wanted, rel_tol=1e-4):
            return index
    return None


def _check_job(where, job, figures, vdd, number):
    wanted = {"load", "tin", "delay", "slew", "charge", "input", "before", "after", "window"}
    missing = sorted(wanted - set(figures))
    if missing:
        raise CharacteriseError(f"{where}: job {job.number} has no {', '.join(missing)} on line {number}")
    rises = job.arc.output_edge == "rise"
    for moment, level in (("before", not rises), ("after", rises)):
        target = vdd if level else 0.0
        if abs(figures[moment] - target) > RAIL_SHARE * vdd:
            raise CharacteriseError(f"{where}: job {job.number} ({job.arc.pin} to {job.arc.output}) is at "
                                    f"{figures[moment]:.3g} V {moment} the edge, not within {RAIL_SHARE:.0%} of "
                                    f"{target:g} V (line {number})")
    # a slow input edge can turn an lvt stack on well before its 0.5 VDD point, so a delay may be negative, but
    # the output never moves before the input ramp starts, half a full ramp (tin / 0.6) before that point
    earliest = -figures["tin"] / 0.6 / 2
    if figures["delay"] <= earliest:
        raise CharacteriseError(f"{where}: job {job.number} has a delay of {figures['delay']:g} s, before its input "
                                f"began to move at {earliest:g} s (line {number})")
    if figures["slew"] <= 0:
        raise CharacteriseError(f"{where}: job {job.number} has a slew of {figures['slew']:g} s (line {number})")


def _check_state(where, logic, state, figures, number):
    vector, values = state
    spelled = " ".join(f"{pin}={bit}" for pin, bit in zip(logic.inputs, vector))
    if "power" not in figures:
        raise CharacteriseError(f"{where}: leakage state {spelled} has no power (line {number})")
    for output in logic.outputs:
        key = f"held_{output.lower()}"
        if key not in figures:
            raise CharacteriseError(f"{where}: leakage state {spelled} has no {key} (line {number})")
        if abs(figures[key]) > HELD_CURRENT:
            raise CharacteriseError(f"{where}: at {spelled} the cell does not hold {output} at its state: "
                                    f"the tie carries {figures[key]:.3g} A (line {number})")


def run(cell, corner, folder, pdk_root, steps=Steps()):
    """One ngspice process for the cell at the corner, in its own folder."""
    models_section(pdk_root, corner)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    jobs = jobs_of(cell)
    states = cell.logic.states()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    (folder / "deck.sp").write_text(deck(cell, corner, pdk_root, jobs, states, steps))
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "ngspice.log").read_text(errors="replace")
    if status != 0:
        raise CharacteriseError(f"{cell.name} at {corner.name}: ngspice exited with {status}; see {folder / 'ngspice.log'}")
    return parse(text, cell, corner, jobs, states, corner.vdd)


def tables(measured, cell, leakage):
    """Per arc group: delay, slew and energy tables over the slowest side state, in ns and pJ."""
    logic = cell.logic
    vdd = measured.corner.vdd
    groups = {}
    for job in measured.jobs:
        arc = job.arc
        groups.setdefault((arc.pin, arc.output, arc.output_edge), []).append(job)
    result = {}
    for key, jobs in groups.items():
        delay, slew, energy = [], [], []
        for row in range(POINTS):
            delays, slews, energies = [], [], []
            for column in range(POINTS):
                figures = [(job, measured.points[job.number][(row, column)]) for job in jobs]
                delays.append(slowest([(figure["delay"], job.arc.side) for job, figure in figures])[0] * 1e9)
                slews.append(slowest([(figure["slew"], job.arc.side) for job, figure in figures])[0] * 1e9)
                energies.append(max(_energy(figure, job, cell, logic, leakage, vdd, column) for job, figure in figures))
            delay.append(delays)
            slew.append(slews)
            energy.append(energies)
        result[key] = {"jobs": jobs, "delay": delay, "slew": slew, "energy": energy}
    return result


def slowest(pairs):
    """The largest figure of (figure, side state) pairs, with its side state."""
    if not pairs:
        raise CharacteriseError("no side state to choose from")
    return max(pairs, key=lambda pair: pair[0])


def _energy(figure, job, cell, logic, leakage, vdd, column):
    arc = job.arc
    final = arc.path[-1]
    index = logic.inputs.index(arc.pin)
    after_vector = final[:index] + (1 - final[index],) + final[index + 1:]
    after_state = logic.settle(after_vector, _state_at(logic, arc))
    if (after_vector, after_state) not in leakage:
        raise CharacteriseError(f"{cell.name}: the state after {arc.pin} {arc.input_edge} has no leakage figure")
    leak_nw = leakage[(after_vector, after_state)]
    drawn = -figure["charge"] * vdd
    internal = drawn - leak_nw * 1e-9 * figure["window"]
    if arc.output_edge == "rise":
        internal -= cell.loads[column] * 1e-12 * vdd * vdd
    return internal * 1e12


def _state_at(logic, arc):
    state = logic.start()[1]
    for vector in arc.path[1:]:
        state = logic.settle(vector, state)
    return state


def capacitances(measured, cell):
    """Input charge over swing, averaged over every edge of each pin, in pF."""
    sums = {}
    for job in measured.jobs:
        for figures in measured.points[job.number].values():
            sums.setdefault(job.arc.pin, []).append(abs(figures["input"]) / measured.corner.vdd * 1e12)
    return {pin: sum(values) / len(values) for pin, values in sums.items()}


def leakage_by_state(measured):
    return {state: measured.leakage[index] for index, state in enumerate(measured.states)}


def when_of(logic, pin, sides):
    """The side states as a Liberty condition, or None where they are every state of the other inputs."""
    names = logic.side_pins(pin)
    text = cover(names, sides)
    return None if text == "1" else text


def default_jobs():
    return len(os.sched_getaffinity(0))


def views(measured, cell, area):
    logic = cell.logic
    leakage = leakage_by_state(measured)
    reduced = tables(measured, cell, leakage)
    groups = []
    for pin in logic.inputs:
        for output in logic.outputs:
            edges = {edge: reduced[(pin, output, edge)] for edge in ("rise", "fall") if (pin, output, edge) in reduced}
            if not edges:
                continue
            sides = {edge: sorted({job.arc.side for job in value["jobs"]}) for edge, value in edges.items()}
            sense = logic.unateness(pin, output)
            if len(edges) == 2 and sides["rise"] != sides["fall"]:
                for edge, value in edges.items():
                    groups.append(Group(pin, output, sense, when_of(logic, pin, sides[edge]), {edge: value}))
            else:
                first = next(iter(sides.values()))
                groups.append(Group(pin, output, sense, when_of(logic, pin, first), edges))
    vectors = {}
    for vector, state in measured.states:
        vectors.setdefault(vector, []).append(state)
    entries = []
    for vector, state in measured.states:
        terms = [pin if bit else f"!{pin}" for pin, bit in zip(logic.inputs, vector)]
        if len(vectors[vector]) > 1:
            terms += [output if bit else f"!{output}" for output, bit in zip(logic.outputs, state)]
        entries.append((" & ".join(terms), leakage[(vector, state)]))
    return CellView(cell.name, area, cell.ports, logic, cell.transitions, cell.loads, groups,
                    capacitances(measured, cell), entries)


def lef_area(cell, path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{cell}: its LEF {path} is missing")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacteriseError(f"{cell}: its LEF {path} has no SIZE")
    return float(match[1]) * float(match[2])


def timed_run(cell, corner, folder, pdk_root, steps):
    began = time.monotonic()
    return run(cell, corner, folder, pdk_root, steps), time.monotonic() - began


def characterise(names, corners, build, jobs, pdk_root, command, cells_dir="cells", progress=None, steps=Steps()):
    """Runs every cell with logic at every corner, then writes one Liberty file per corner and the Verilog.
    progress takes a line as each cell and corner finishes; by default it is printed."""
    progress = progress or (lambda line: print(line, flush=True))
    build = Path(build)
    names = sorted(names)
    corners = [Corner.parse(name) for name in corners]
    outputs = [build / "lib" / f"galder_{corner.name}.lib" for corner in corners]
    outputs += [build / "verilog" / f"{name}.v" for name in names]
    for path in outputs:
        path.unlink(missing_ok=True)

    plain, timed = {}, {}
    for name in names:
        try:
            options = tomllib.loads((Path(cells_dir) / f"{name}.toml").read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CharacteriseError(f"{name}: {error}") from None
        area = lef_area(name, build / "lef" / f"{name}.lef")
        if "logic" in options:
            timed[name] = (load_cell(name, Path(cells_dir) / f"{name}.toml", build / "extracted" / f"{name}.spice"), area)
        else:
            plain[name] = (subckt_ports(name, Path(cells_dir) / f"{name}.spice", "schematic"), area)

    # the largest cells first, so that the pool ends together
    work = sorted(((name, corner) for name in timed for corner in corners),
                  key=lambda key: -len(timed[key[0]][0].logic.arcs()))
    results = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(timed_run, timed[key[0]][0], key[1], build / "characterise" / key[1].name / key[0],
                               pdk_root, steps): key for key in work}
        for future in as_completed(futures):
            name, corner = futures[future]
            results[(name, corner)], seconds = future.result()
            progress(f"characterised {name} at {corner.name} in {seconds:.0f} s, {len(work) - len(results)} left")

    typical = next((corner for corner in corners if corner.process == "tt"), corners[0])
    for corner, path in zip(corners, outputs):
        cell_views = []
        for name in names:
            if name in timed:
                cell, area = timed[name]
                cell_views.append(views(results[(name, corner)], cell, area))
            else:
                ports, area = plain[name]
                cell_views.append(CellView(name, area, ports))
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_suffix(".partial")
        liberty.write(partial, f"galder_{corner.name}", corner, cell_views, command)
        check_liberty(partial)
        partial.replace(path)
        if corner == typical:
            source = f"galder_{corner.name}.lib"
            for view in cell_views:
                target = build / "verilog" / f"{view.name}.v"
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text(verilog.text(view, command, source))
    return outputs
