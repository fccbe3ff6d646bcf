"""FO4 delay and energy per cycle of each cell, and of its nearest hd cell, on the netlists that signoff extracts.

A copy of the cell drives the cell under test, which drives four more copies on the same input. Side inputs sit
at their enabling levels, and the copies of a dynamic cell share its CLK or RESET_B. Every chain of one corner
runs in one circuit and one transient, so that the models load once for the corner.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .characterise import CharacteriseError, Corner, models_section, subckt_ports

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
LOADS = 4
RAMP = 50e-12
SETTLE = 2e-9
STEP = 5e-12
FIGURE = re.compile(r"^(fo4_\w+)\s*=\s*(\S+)", re.M)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str           # evaluate, precharge, set, reset, rise or fall
    pin: str            # the input of the cell under test that switches, or CLK
    edge: str           # rise or fall of that input
    output_edge: str    # rise or fall of the output
    step: int           # the step of the schedule at which it switches


@dataclass(frozen=True)
class Bench:
    cell: str
    input: str          # the input that the driver feeds
    output: str
    sides: tuple        # (pin, level or shared net) for every other input
    schedule: tuple     # (net, level) per step; the driver's input is the net "source"
    figures: tuple
    energy: tuple = ()  # names of the two figures whose edges make one cycle
    data: str = ""      # the figure of the DATA wave's edge; none for a cell that carries no wave
    label: str = ""     # names the chain, its nets and figures where one deck holds two benches of a cell

    @property
    def key(self):
        return self.label or self.cell


def _static(cell, output, inverting, sides=(), data=""):
    # the driver's input rises at step 0 and falls at step 1, so its output moves the other way in an inverter
    rising, falling = ("fall", "rise") if inverting else ("rise", "fall")
    return Bench(cell, "A", output, tuple(sides), (("source", 1), ("source", 0)),
                 (Figure("rise", "A", rising, "rise", 0), Figure("fall", "A", falling, "fall", 1)),
                 ("rise", "fall"), data)


def _domino(cell):
    return Bench(cell, "A", "X", (("B", 1), ("CLK", "clk")),
                 (("clk", 1), ("source", 1), ("clk", 0), ("source", 0)),
                 (Figure("evaluate", "A", "rise", "rise", 1), Figure("precharge", "CLK", "fall", "fall", 2)),
                 ("evaluate", "precharge"), "evaluate")


def _kit_and(cell):
    return Bench(cell, "A", "X", (("B", 1),), (("source", 1), ("source", 0)),
                 (Figure("rise", "A", "rise", "rise", 0), Figure("fall", "A", "fall", "fall", 1)), ("rise", "fall"))


# the plan's table: each cell's figures, and its neighbour with the edge that each figure stands beside
BENCHES = {
    "INVX1": _static("INVX1", "Y", True),
    "INVX4": _static("INVX4", "Y", True),
    "BUFX2": _static("BUFX2", "X", False),
    # inputs rising, so Q falling, is the DATA wave of the inverting NCL gate
    "INCL1W11OF2X2": _static("INCL1W11OF2X2", "Q", True, (("B", 0),), "fall"),
    "DAND2X1": _domino("DAND2X1"),
    "DAND2X2": _domino("DAND2X2"),
    "NCL2W111OF3X1": Bench("NCL2W111OF3X1", "A", "Q", (("B", "side_b"), ("C", 0)),
                           (("side_b", 1), ("source", 1), ("side_b", 0), ("source", 0)),
                           (Figure("set", "A", "rise", "rise", 1), Figure("reset", "A", "fall", "fall", 3)),
                           ("set", "reset"), "set"),
    "RNCL2W11OF2X1": Bench("RNCL2W11OF2X1", "A", "Q", (("B", "side_b"), ("RESET_B", "reset_b")),
                           (("reset_b", 1), ("side_b", 1), ("source", 1), ("side_b", 0), ("source", 0)),
                           (Figure("set", "A", "rise", "rise", 2), Figure("reset", "A", "fall", "fall", 4)),
                           ("set", "reset"), "set"),
    "sky130_fd_sc_hd__inv_1": _static("sky130_fd_sc_hd__inv_1", "Y", True),
    "sky130_fd_sc_hd__inv_4": _static("sky130_fd_sc_hd__inv_4", "Y", True),
    "sky130_fd_sc_hd__buf_2": _static("sky130_fd_sc_hd__buf_2", "X", False),
    "sky130_fd_sc_hd__nor2_2": _static("sky130_fd_sc_hd__nor2_2", "Y", True, (("B", 0),)),
    "sky130_fd_sc_hd__and2_1": _kit_and("sky130_fd_sc_hd__and2_1"),
    "sky130_fd_sc_hd__and2_2": _kit_and("sky130_fd_sc_hd__and2_2"),
    "sky130_fd_sc_hd__maj3_1": Bench("sky130_fd_sc_hd__maj3_1", "A", "X", (("B", 1), ("C", 0)),
                                     (("source", 1), ("source", 0)),
                                     (Figure("rise", "A", "rise", "rise", 0), Figure("fall", "A", "fall", "fall", 1)),
                                     ("rise", "fall")),
}

# (our figure, the neighbour, its figure, how they stand: "same" edge or a "different" event)
NEIGHBOURS = {
    "INVX1": ("sky130_fd_sc_hd__inv_1", {"rise": ("rise", "same"), "fall": ("fall", "same")}),
    "INVX4": ("sky130_fd_sc_hd__inv_4", {"rise": ("rise", "same"), "fall": ("fall", "same")}),
    "BUFX2": ("sky130_fd_sc_hd__buf_2", {"rise": ("rise", "same"), "fall": ("fall", "same")}),
    "INCL1W11OF2X2": ("sky130_fd_sc_hd__nor2_2", {"rise": ("rise", "same"), "fall": ("fall", "same")}),
    "DAND2X1": ("sky130_fd_sc_hd__and2_1", {"evaluate": ("rise", "same"), "precharge": ("fall", "different")}),
    "DAND2X2": ("sky130_fd_sc_hd__and2_2", {"evaluate": ("rise", "same"), "precharge": ("fall", "different")}),
    "NCL2W111OF3X1": ("sky130_fd_sc_hd__maj3_1", {"set": ("rise", "same"), "reset": ("fall", "different")}),
    "RNCL2W11OF2X1": (None, {}),
}


@dataclass
class Result:
    corner: str
    delays: dict = field(default_factory=dict)    # (cell, figure) -> s
    slews: dict = field(default_factory=dict)     # (cell, figure) -> 20 to 80 % of the switching input, s
    energy: dict = field(default_factory=dict)    # cell -> J per cycle


def _net(cell, role):
    return f"{cell.lower()}_{role}"


def chain(bench, ports, corner):
    """The driver, the cell under test and its four loads, each on its own supply source for the energy."""
    vdd = corner.vdd
    name = bench.key
    n1, n2, source = _net(name, "in"), _net(name, "out"), _net(name, "source")
    shared = {net: _net(name, net) for net, _ in bench.schedule if net != "source"}
    shared["source"] = source

    def instance(label, into, out, supply="vpwr"):
        nodes = []
        for port in ports:
            if port == bench.input:
                nodes.append(into)
            elif port == bench.output:
                nodes.append(out)
            elif port in SUPPLIES:
                nodes.append(supply if SUPPLIES[port] == "vpwr" else "0")
            else:
                level = dict(bench.sides).get(port)
                if level is None:
                    raise BenchError(f"{name}: port {port} has no level in its FO4 bench")
                nodes.append(shared[level] if isinstance(level, str) else ("vpwr" if level else "0"))
        return f"x{name.lower()}_{label} {' '.join(nodes)} {bench.cell}"

    lines = [f"* FO4 chain of {name}",
             instance("driver", source, n1),
             f"v{name.lower()}_dut {_net(name, 'vdd')} 0 {vdd:g}",
             instance("dut", n1, n2, _net(name, "vdd"))]
    lines += [instance(f"load{index}", n2, _net(name, f"spare{index}")) for index in range(LOADS)]

    # every net of the schedule starts at 0 and moves at its steps
    for net, wire in shared.items():
        points, level = ["0 0"], 0
        for step, (target, value) in enumerate(bench.schedule):
            if target != net:
                continue
            start = (step + 1) * SETTLE
            points += [f"{start:g} {level * vdd:g}", f"{start + RAMP:g} {value * vdd:g}"]
            level = value
        lines.append(f"v{wire} {wire} 0 pwl({' '.join(points)})")
    return lines


def measures(bench, vdd):
    name = bench.key.lower()
    lines = []
    for figure in bench.figures:
        trigger = _net(bench.key, "in") if figure.pin == bench.input else _net(bench.key, "clk")
        begin = (figure.step + 1) * SETTLE
        lines.append(f"meas tran fo4_{name}_{figure.name} trig v({trigger}) val={vdd / 2:g} td={begin:g} "
                     f"{figure.edge}=1 targ v({_net(bench.key, 'out')}) val={vdd / 2:g} td={begin:g} "
                     f"{figure.output_edge}=1")
        first, second = (0.2, 0.8) if figure.edge == "rise" else (0.8, 0.2)
        lines.append(f"meas tran fo4_{name}_{figure.name}_slew trig v({trigger}) val={first * vdd:g} td={begin:g} "
                     f"{figure.edge}=1 targ v({trigger}) val={second * vdd:g} td={begin:g} {figure.edge}=1")
    first, second = (next(f for f in bench.figures if f.name == label) for label in bench.energy)
    start, end = (first.step + 1) * SETTLE - RAMP, (second.step + 2) * SETTLE - RAMP
    lines.append(f"meas tran fo4_{name}_charge integ i(v{name}_dut) from={start:g} to={end:g}")
    return lines


def deck(benches, netlists, corner, pdk_root):
    """One circuit with every chain of the corner, and one transient."""
    models_section(pdk_root, corner)
    lines = [f"* FO4 benches at {corner.name}, written by galder fo4",
             f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner.process}",
             f".temp {corner.temperature:g}",
             ".options klu",
             f"vpwr vpwr 0 {corner.vdd:g}"]
    lines += sorted({f".include {Path(netlists[bench.cell]).resolve()}" for bench in benches})
    steps = 0
    for bench in benches:
        ports = subckt_ports(bench.cell, netlists[bench.cell])
        lines += chain(bench, ports, corner)
        steps = max(steps, len(bench.schedule))
    end = (steps + 1) * SETTLE
    lines += [".control", "set num_threads=1", f"tran {STEP:g} {end:g} 0 {STEP:g}"]
    for bench in benches:
        lines += measures(bench, corner.vdd)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, benches, corner):
    """Each named figure of each bench; one that ngspice did not measure fails and names it."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{corner.name}: cannot read {name} = {value}") from None
    result = Result(corner.name)
    for bench in benches:
        prefix = f"fo4_{bench.key.lower()}_"
        for figure in bench.figures:
            value = found.get(prefix + figure.name)
            if value is None:
                raise BenchError(f"{bench.cell}: no {figure.name} edge ({figure.pin} {figure.edge}, "
                                 f"{bench.output} {figure.output_edge}) at {corner.name}")
            if value <= 0:
                raise BenchError(f"{bench.cell}: {figure.name} delay of {value:g} s at {corner.name}")
            result.delays[(bench.key, figure.name)] = value
            slew = found.get(prefix + figure.name + "_slew")
            if slew is None or slew <= 0:
                raise BenchError(f"{bench.cell}: no slew of {figure.pin} {figure.edge} at {corner.name}")
            result.slews[(bench.key, figure.name)] = slew
        charge = found.get(prefix + "charge")
        if charge is None:
            raise BenchError(f"{bench.cell}: no supply charge over a cycle at {corner.name}")
        result.energy[bench.key] = -charge * corner.vdd
        if result.energy[bench.key] <= 0:
            raise BenchError(f"{bench.key}: an energy per cycle of {result.energy[bench.key]:g} J at {corner.name}")
    return result


def run(cells, netlists, corner_name, folder, pdk_root):
    """The benches of the cells at one corner, in one ngspice process in its own folder."""
    missing = [cell for cell in cells if cell not in BENCHES]
    if missing:
        raise BenchError(f"no FO4 bench for {', '.join(missing)}")
    return run_benches([BENCHES[cell] for cell in cells], netlists, corner_name, folder, pdk_root)


def run_benches(benches, netlists, corner_name, folder, pdk_root):
    """Benches at one corner in one ngspice process, netlists naming each bench's cell."""
    corner = Corner.parse(corner_name)
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    try:
        (folder / "deck.sp").write_text(deck(benches, netlists, corner, pdk_root))
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    with open(folder / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if status.returncode != 0:
        raise BenchError(f"FO4 benches at {corner.name}: ngspice exited with {status.returncode}; "
                         f"see {folder / 'ngspice.log'}")
    return parse(text, benches, corner)


COLUMNS = "corner,cell,figure,delay_ps,input_slew_ps,energy_fJ"


def write_csv(path, results):
    """Every figure of every bench, the neighbours' too, one row each."""
    rows = [COLUMNS]
    for result in results:
        for (cell, figure), delay in sorted(result.delays.items()):
            rows.append(f"{result.corner},{cell},{figure},{delay * 1e12:.2f},{result.slews[(cell, figure)] * 1e12:.2f},"
                        f"{result.energy[cell] * 1e15:.3f}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")


def read_csv(path):
    """The results that write_csv wrote, by corner; a missing file or a row it cannot read fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != COLUMNS:
        raise BenchError(f"{path}: the first line is not '{COLUMNS}'")
    results = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split(",")
        try:
            corner, cell, figure = words[:3]
            delay, slew, energy = (float(word) for word in words[3:])
        except ValueError:
            raise BenchError(f"{path}:{number}: cannot read '{line}'") from None
        result = results.setdefault(corner, Result(corner))
        result.delays[(cell, figure)] = delay * 1e-12
        result.slews[(cell, figure)] = slew * 1e-12
        result.energy[cell] = energy * 1e-15
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galder.views.fo4")
    parser.add_argument("--corner", action="append", required=True, help="a corner, such as tt_025C_1v80")
    parser.add_argument("--build", default="build", help="the build folder, with extracted/")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("fo4: PDK_ROOT is not set", file=sys.stderr)
        return 1
    build = Path(args.build)
    cells = list(BENCHES)
    netlists = {cell: build / "extracted" / f"{cell}.spice" for cell in cells}
    output = build / "fo4" / "fo4.csv"
    output.unlink(missing_ok=True)
    began = time.monotonic()
    try:
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda name: run(cells, netlists, name, build / "fo4" / name, pdk_root),
                                    args.corner))
    except (BenchError, CharacteriseError) as error:
        print(f"fo4: {error}", file=sys.stderr)
        return 1
    write_csv(output, results)
    for result in results:
        for (cell, figure), delay in sorted(result.delays.items()):
            print(f"fo4 {result.corner} {cell} {figure} {delay * 1e12:.1f} ps")
    print(f"fo4: {len(cells)} benches at {len(results)} corners in {time.monotonic() - began:.1f} s, "
          f"one ngspice process a corner")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
