"""The FO4 point of every cell from its Liberty through OpenSTA, beside its hd neighbour from the kit's Liberty of the
same corner: the delay that a block sees. The chain is the FO4 bench's, with the side inputs held by case
analysis, and each figure is the delay of one arc of the cell under test."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from ..views.fo4 import BENCHES, LOADS, NEIGHBOURS

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
SHARED_SLEW = 0.03
ARC = re.compile(r"^(\w+) ([v^]) -> (\w+) ([v^])\s*$", re.M)
DELAY = re.compile(r"^Delay = ([-\d.]+)\s*$", re.M)
EDGES = {"^": "rise", "v": "fall"}

# (figure, the pin the arc starts at, side levels held by case analysis); pins not listed follow the chain
POINTS = {
    "INVX1": (("rise", "A", {}), ("fall", "A", {})),
    "INVX4": (("rise", "A", {}), ("fall", "A", {})),
    "BUFX2": (("rise", "A", {}), ("fall", "A", {})),
    "INCL1W11OF2X2": (("rise", "A", {"B": 0}), ("fall", "A", {"B": 0})),
    "DAND2X1": (("evaluate", "A", {"B": 1, "CLK": 1}), ("precharge", "CLK", {"B": 1})),
    "DAND2X2": (("evaluate", "A", {"B": 1, "CLK": 1}), ("precharge", "CLK", {"B": 1})),
    "NCL2W111OF3X1": (("set", "A", {"B": 1, "C": 0}), ("reset", "A", {"B": 0, "C": 0})),
    "RNCL2W11OF2X1": (("set", "A", {"B": 1, "RESET_B": 1}), ("reset", "A", {"B": 0, "RESET_B": 1})),
    "sky130_fd_sc_hd__inv_1": (("rise", "A", {}), ("fall", "A", {})),
    "sky130_fd_sc_hd__inv_4": (("rise", "A", {}), ("fall", "A", {})),
    "sky130_fd_sc_hd__buf_2": (("rise", "A", {}), ("fall", "A", {})),
    "sky130_fd_sc_hd__nor2_2": (("rise", "A", {"B": 0}), ("fall", "A", {"B": 0})),
    "sky130_fd_sc_hd__and2_1": (("rise", "A", {"B": 1}), ("fall", "A", {"B": 1})),
    "sky130_fd_sc_hd__and2_2": (("rise", "A", {"B": 1}), ("fall", "A", {"B": 1})),
    "sky130_fd_sc_hd__maj3_1": (("rise", "A", {"B": 1, "C": 0}), ("fall", "A", {"B": 1, "C": 0})),
}


class StaError(Exception):
    pass


def netlist(cell, pins):
    """The FO4 chain of the cell, every pin but the driven input and the output on a port of its own."""
    bench = BENCHES[cell]
    sides = [pin for pin in pins if pin not in (bench.input, bench.output)]
    ports = ["in", "out"] + [pin.lower() for pin in sides]

    def instance(name, into, out):
        links = [f".{bench.input}({into})", f".{bench.output}({out})"] + [f".{pin}({pin.lower()})" for pin in sides]
        return f"  {cell} {name} ({', '.join(links)});"

    lines = [f"module fo4 ({', '.join(ports)});", f"  input in, {', '.join(port for port in ports[2:])};"
             if sides else "  input in;", "  output out;", "  wire n1;",
             instance("drv", "in", "n1"), instance("dut", "n1", "out")]
    lines += [instance(f"l{index}", "out", f"spare{index}") for index in range(LOADS)]
    lines += [f"  wire {', '.join(f'spare{index}' for index in range(LOADS))};", "endmodule", ""]
    return "\n".join(lines)


def script(liberty, path, cell, start, cases):
    bench = BENCHES[cell]
    lines = [f"read_liberty {liberty}", f"read_verilog {path}", "link_design fo4",
             "set_input_transition 0.05 [get_ports in]"]
    if start != bench.input:
        lines.append(f"set_input_transition {SHARED_SLEW} [get_ports {start.lower()}]")
    lines += [f"set_case_analysis {level} [get_ports {pin.lower()}]" for pin, level in sorted(cases.items())]
    lines += [f"report_dcalc -from dut/{start} -to dut/{bench.output} -digits 5", ""]
    return "\n".join(lines)


def delays(text, cell, start, output, corner):
    """Output edge to delay in s of the arcs from start to output; an arc that is not there fails and names it."""
    arcs = ARC.findall(text)
    values = DELAY.findall(text)
    if len(arcs) != len(values):
        raise StaError(f"{cell} at {corner}: {len(arcs)} arcs but {len(values)} delays from {start} to {output}")
    found = {}
    for (source, _, target, edge), value in zip(arcs, values):
        if source == start and target == output:
            found[EDGES[edge]] = float(value) * 1e-9
    return found


def point(cell, figure, corner, liberty, pins, folder):
    bench = BENCHES[cell]
    name, start, cases = next(entry for entry in POINTS[cell] if entry[0] == figure)
    edge = next(f.output_edge for f in bench.figures if f.name == figure)
    path = Path(folder) / f"{cell}_{figure}_{corner}.v"
    path.write_text(netlist(cell, pins))
    tcl = path.with_suffix(".tcl")
    tcl.write_text(script(liberty, path, cell, start, cases))
    run = subprocess.run(["sta", "-exit", str(tcl)], capture_output=True, text=True)
    if run.returncode != 0:
        raise StaError(f"{cell} at {corner}: sta exited with {run.returncode}: {(run.stdout + run.stderr)[-300:]}")
    found = delays(run.stdout, cell, start, bench.output, corner)
    if edge not in found:
        raise StaError(f"{cell}: no {figure} arc ({start} to {bench.output} {edge}) at {corner}")
    return found[edge]


def liberty_pins(liberty, cell):
    text = Path(liberty).read_text()
    match = re.search(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text)
    if not match:
        raise StaError(f"{liberty}: no cell {cell}")
    block = text[match.end():]
    end = re.search(r'^\s*cell\s*\(', block, re.M)
    block = block[:end.start()] if end else block
    return [pin for pin in re.findall(r'^\s*pin\s*\(\s*"?(\w+)"?\s*\)', block, re.M)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galder.verify.fo4sta")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("fo4sta: PDK_ROOT is not set", file=sys.stderr)
        return 1
    kit = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    rows = []
    try:
        with tempfile.TemporaryDirectory(prefix="galder-fo4sta-") as folder:
            for corner in CORNERS:
                ours = Path(args.build) / "lib" / f"galder_{corner}.lib"
                theirs = kit / f"sky130_fd_sc_hd__{corner}.lib"
                for cell, (neighbour, pairs) in NEIGHBOURS.items():
                    for figure in BENCHES[cell].figures:
                        mine = point(cell, figure.name, corner, ours, liberty_pins(ours, cell), folder)
                        if neighbour is None:
                            rows.append((corner, cell, figure.name, mine, None, None))
                            continue
                        other = pairs[figure.name][0]
                        their = point(neighbour, other, corner, theirs, liberty_pins(theirs, neighbour), folder)
                        rows.append((corner, cell, figure.name, mine, f"{neighbour} {other}", their))
    except (StaError, OSError) as error:
        print(f"fo4sta: {error}", file=sys.stderr)
        return 1
    for corner, cell, figure, mine, other, their in rows:
        beside = f", {other.removeprefix('sky130_fd_sc_hd__')} {their * 1e12:.1f} ps, ratio {mine / their:.2f}" \
            if other else ", no neighbour"
        print(f"fo4 liberty {corner} {cell} {figure} {mine * 1e12:.1f} ps{beside}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
