"""The PDF datasheet of each cell: the facts of its page, its margin figures from the last sign-off run, its layout
as KLayout draws it, and its delay against load beside its hd neighbour."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib.image
import numpy
from matplotlib.backends.backend_pdf import PdfPages
from matplotlib.figure import Figure

from . import libread
from .datasheet import (CORNERS, HEIGHT, HS_TWINS, SHORT, SITE, DatasheetError, hs_sites, lef_sites, margin_rows,
                        short_name)
from .fo4 import BENCHES, LOADS, NEIGHBOURS, BenchError, read_csv

COMMAND = "python -m galder.views.pdf"
TYPICAL = CORNERS[0]
VALUE_COLUMNS = ("row", "where", "value", "unit")
DRAW = Path(__file__).resolve().parents[2] / "tech" / "draw_cells.py"
LAYER_PROPERTIES = Path("sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WHEN = re.compile(r"\s*([A-Za-z_]\w*|[!&|()])")

PAGE_WIDTH, PAGE_HEIGHT = 8.27, 11.69
BORDER = 0.75
TEXT_WIDTH = PAGE_WIDTH - 2 * BORDER
ROW_HEIGHT = 0.21
LINE_HEIGHT = 0.19
CHARACTER_WIDTH = 0.0085    # inches per character per point of DejaVu Sans, over its mean
CELL_PAD = 0.06
PLOT_HEIGHT = 3.6
GREY = "#555555"


class PdfError(Exception):
    pass


# signoff's figures

@dataclass(frozen=True)
class Entry:
    line: int
    where: str
    value: str
    unit: str


@dataclass(frozen=True)
class Margin:
    row: str
    limit: str
    worst: float
    where: str
    unit: str
    points: int
    met: bool


def read_values(path):
    """Each row's entries in signoff's spec/values.csv, their figures left as text to be read for the cell that
    shows them."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise PdfError(f"{path}: {error.strerror}; run `signoff run signoff/galder.toml` first") from None
    header = lines[0] if lines else []
    missing = [name for name in VALUE_COLUMNS if name not in header]
    if missing:
        raise PdfError(f"{path}: the header {','.join(header)} has no column {', '.join(missing)}")
    columns = [header.index(name) for name in VALUE_COLUMNS]
    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise PdfError(f"{path}:{number}: {len(fields)} fields, where the header has {len(header)}")
        row, where, value, unit = (fields[column].strip() for column in columns)
        rows.setdefault(row, []).append(Entry(number, where, value, unit))
    return rows


def expected_points(spec, corners):
    """The corners, or corner and temperature pairs, of a row that is judged at every corner."""
    temperatures = spec.get("at", {}).get("temp")
    if temperatures is None:
        return set(corners)
    return {f"{corner} temp={temperature:g}" for corner in corners for temperature in temperatures}


def worst(cell, spec, entries, path, corners):
    """The least figure of a row with a lower limit, the greatest of one with an upper limit, and where it is."""
    name = spec["name"]
    if not entries:
        raise PdfError(f"{cell}: the row {name} has no figure in {path}")
    figures = []
    for entry in entries:
        try:
            value = float(entry.value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise PdfError(f"{cell}: the row {name} has '{entry.value}' at {entry.where} in {path}:{entry.line}, "
                           "which is not a figure")
        if entry.unit != spec.get("unit", ""):
            raise PdfError(f"{cell}: the row {name} is in {entry.unit or 'no unit'} at {entry.where} in "
                           f"{path}:{entry.line}, where its limit is in {spec.get('unit', 'no unit')}")
        figures.append((value, entry.where))

    places = [where for _, where in figures]
    if len(set(places)) != len(places):
        raise PdfError(f"{cell}: the row {name} has two figures at one point in {path}")
    if "samples" in spec:
        if len(places) != spec["samples"]:
            raise PdfError(f"{cell}: the row {name} has {len(places)} figures in {path}, not its {spec['samples']} "
                           "samples")
    else:
        wanted = expected_points(spec, corners)
        if set(places) != wanted:
            missing = sorted(wanted - set(places)) or ["none"]
            extra = sorted(set(places) - wanted) or ["none"]
            raise PdfError(f"{cell}: the row {name} in {path} lacks figures at {', '.join(missing)} and has others "
                           f"at {', '.join(extra)}")

    lower = "min" in spec
    value, where = (min if lower else max)(sorted(figures), key=lambda figure: figure[0])
    met = value >= spec["min"] if lower else value <= spec["max"]
    return value, where, len(figures), met


def margins(cell, sources):
    """The cell's margin rows with their limits and worst figures; a row missing from the sign-off figures, or
    a figure that cannot be read, fails and names the cell, the row and the file."""
    specs = {spec["name"]: spec for spec in sources["limits"].get("spec", [])}
    corners = [corner["name"] for corner in sources["limits"].get("corner", [])]
    found = []
    for name, _, _ in margin_rows(cell, sources["limits"], sources["config"]):
        spec = specs[name]
        value, where, points, met = worst(cell, spec, sources["values"].get(name, []), sources["values_path"],
                                          corners)
        bound = f">= {spec['min']:g}" if "min" in spec else f"<= {spec['max']:g}"
        found.append(Margin(name, f"{bound} {spec.get('unit', '')}".strip(), value, where, spec.get("unit", ""),
                            points, met))
    return found


# Liberty arcs

def condition(text, levels, cell):
    """The value of a Liberty `when` with every pin that it reads at its level."""
    tokens, position = [], 0
    while position < len(text.rstrip()):
        match = WHEN.match(text, position)
        if not match:
            raise PdfError(f"{cell}: cannot read the `when` '{text}'")
        tokens.append(match[1])
        position = match.end()
    index = 0

    def take():
        nonlocal index
        if index >= len(tokens):
            raise PdfError(f"{cell}: the `when` '{text}' ends early")
        index += 1
        return tokens[index - 1]

    def either():
        value = both()
        while index < len(tokens) and tokens[index] == "|":
            take()
            right = both()
            value = value or right
        return value

    def both():
        value = single()
        while index < len(tokens) and tokens[index] == "&":
            take()
            right = single()
            value = value and right
        return value

    def single():
        token = take()
        if token == "!":
            return not single()
        if token == "(":
            value = either()
            if take() != ")":
                raise PdfError(f"{cell}: unbalanced brackets in the `when` '{text}'")
            return value
        if token not in levels:
            raise PdfError(f"{cell}: the `when` '{text}' reads {token}, which the FO4 arc leaves unset")
        return bool(levels[token])

    value = either()
    if index != len(tokens):
        raise PdfError(f"{cell}: cannot read the `when` '{text}' past '{tokens[index]}'")
    return value


def units(library, path):
    load = library.attributes.get("capacitive_load_unit", [[]])[0]
    try:
        picofarads = len(load) == 2 and float(load[0]) == 1 and load[1] == "pf"
    except ValueError:
        picofarads = False
    if library.attributes.get("time_unit") != "1ns" or not picofarads:
        raise PdfError(f"{path}: the delay plot reads times in ns and loads in pF")


@dataclass(frozen=True)
class Curve:
    label: str
    loads: list         # fF
    delays: list        # ps
    fo4_load: float     # fF
    fo4_delay: float    # ps


def side_levels(bench, figure):
    """The level of every other input when the figure's input switches, a shared net's as the bench's schedule
    last set it."""
    levels = {}
    for pin, level in bench.sides:
        if pin == figure.pin:
            continue
        if isinstance(level, int):
            levels[pin] = level
            continue
        earlier = [value for step, (net, value) in enumerate(bench.schedule) if net == level and step <= figure.step]
        if not earlier:
            raise PdfError(f"{bench.cell}: the FO4 bench sets {level} only after its {figure.name} edge")
        levels[pin] = earlier[-1]
    return levels


def curve(cell, figure, group, slew, label):
    """The delay of one FO4 figure's arc against load, at the table's transition nearest the bench's input slew."""
    bench = BENCHES[cell]
    pin = figure.pin
    kind = f"cell_{figure.output_edge}"
    arcs = [timing for timing in libread.pin(group, bench.output).children("timing")
            if timing.attributes.get("related_pin") == pin and timing.children(kind)]
    if len(arcs) > 1:
        levels = side_levels(bench, figure)
        arcs = [timing for timing in arcs
                if "when" in timing.attributes and condition(timing.attributes["when"], levels, cell)]
    if len(arcs) != 1:
        raise PdfError(f"{cell}: {len(arcs)} {kind} arcs from {pin} to {bench.output} hold at the {figure.name} "
                       "figure's side levels, not one")
    when = arcs[0].attributes.get("when")
    table = libread.delay_table(group, bench.output, pin, figure.output_edge, when)

    row = min(range(len(table.transitions)), key=lambda index: abs(table.transitions[index] - slew * 1e9))
    loads = [load * 1e3 for load in table.loads]
    delays = [value * 1e3 for value in table.values[row]]
    fo4_load = LOADS * libread.capacitance(group, bench.input) * 1e3
    arc = f"{pin} to {bench.output} {figure.output_edge}" + (f" when {when}" if when else "")
    text = f"{label}: {arc}, {table.transitions[row] * 1e3:.0f} ps input transition"
    return Curve(text, loads, delays, fo4_load, float(numpy.interp(fo4_load, loads, delays)))


def curves(cell, sources):
    """(our curves, the neighbour's curves), a figure's neighbour curve at the same index as its own."""
    slews = sources["fo4"][TYPICAL].slews
    neighbour, pairs = NEIGHBOURS.get(cell, (None, {}))
    group = libread.cell(sources["liberty"][TYPICAL], cell)
    ours, theirs = [], []
    for figure in BENCHES[cell].figures:
        if (cell, figure.name) not in slews:
            raise PdfError(f"{cell}: no FO4 input slew of {figure.name} at {TYPICAL}")
        ours.append(curve(cell, figure, group, slews[(cell, figure.name)], f"{cell} {figure.name}"))
        if neighbour is None:
            continue
        other, relation = pairs[figure.name]
        their_figure = next(entry for entry in BENCHES[neighbour].figures if entry.name == other)
        if (neighbour, other) not in slews:
            raise PdfError(f"{cell}: no FO4 input slew of {short_name(neighbour)} {other} at {TYPICAL}")
        label = f"{short_name(neighbour)} {other}" + (", another event" if relation == "different" else "")
        theirs.append(curve(neighbour, their_figure, libread.cell(sources["kit_liberty"], neighbour),
                            slews[(neighbour, other)], label))
    return ours, theirs


# pages

class Sheet:
    """Blocks set from the top of an A4 page down, on a new page when the next one does not fit."""

    def __init__(self, cell):
        self.cell = cell
        self.pages = []
        self.new_page()

    def new_page(self):
        self.pages.append(Figure(figsize=(PAGE_WIDTH, PAGE_HEIGHT)))
        self.top = PAGE_HEIGHT - BORDER

    def room(self, height):
        if self.top - height < BORDER and self.top < PAGE_HEIGHT - BORDER:
            self.new_page()

    def place(self, height, width=TEXT_WIDTH, left=BORDER):
        """Figure coordinates of a box of the given size below the last block."""
        self.room(height)
        box = [left / PAGE_WIDTH, (self.top - height) / PAGE_HEIGHT, width / PAGE_WIDTH, height / PAGE_HEIGHT]
        self.top -= height
        return box

    def text(self, text, size=9, weight="normal", colour="black", after=0.08):
        lines = textwrap.wrap(text, int(TEXT_WIDTH / (CHARACTER_WIDTH * size))) or [""]
        height = len(lines) * LINE_HEIGHT * size / 9
        self.room(height)
        self.pages[-1].text(BORDER / PAGE_WIDTH, self.top / PAGE_HEIGHT, "\n".join(lines), size=size,
                            weight=weight, color=colour, va="top", ha="left", linespacing=1.35)
        self.top -= height + after

    def heading(self, text, keep=3 * ROW_HEIGHT):
        """A section's heading, on the page of the first block below it, which is keep inches high."""
        self.room(0.35 + keep)
        self.top -= 0.12
        self.text(text, size=12, weight="bold", after=0.1)

    def table(self, header, rows, size=8):
        def widths(size):
            # bold headings run about a tenth wider than the body
            return [max([len(str(header[index])) * 1.1] + [len(str(row[index])) for row in rows])
                    * CHARACTER_WIDTH * size + 2 * CELL_PAD for index in range(len(header))]

        while sum(widths(size)) > TEXT_WIDTH and size > 6:
            size -= 0.25
        columns = widths(size)
        width = sum(columns)
        box = self.place((len(rows) + 1) * ROW_HEIGHT, width)
        axes = self.pages[-1].add_axes(box)
        axes.axis("off")
        table = axes.table(cellText=[[str(cell) for cell in row] for row in rows], colLabels=list(header),
                           colWidths=[column / width for column in columns], cellLoc="left", colLoc="left",
                           bbox=[0, 0, 1, 1])
        table.auto_set_font_size(False)
        table.set_fontsize(size)
        for (row, column), cell in table.get_celld().items():
            # matplotlib pads a cell by a fraction of its width; a fixed pad keeps wide columns tight
            cell.PAD = CELL_PAD / columns[column]
            cell.set_edgecolor("#bbbbbb")
            cell.set_linewidth(0.5)
            if row == 0:
                cell.set_facecolor("#e8e8e8")
                cell.get_text().set_weight("bold")
        self.top -= 0.15

    def axes(self, width, height, left=BORDER):
        box = self.place(height, width, left)
        return self.pages[-1].add_axes(box)

    def footers(self):
        for number, page in enumerate(self.pages, start=1):
            page.text(BORDER / PAGE_WIDTH, 0.45 / PAGE_HEIGHT, f"Galder, {self.cell}", size=7, color=GREY)
            page.text(1 - BORDER / PAGE_WIDTH, 0.45 / PAGE_HEIGHT,
                      f"Written by {COMMAND}; page {number} of {len(self.pages)}", size=7, color=GREY, ha="right")


def title(netlist):
    leading = []
    for line in netlist.splitlines():
        if not line.startswith("*"):
            break
        leading.append(line.lstrip("* ").strip())
    text = " ".join(leading).partition(": ")[2]
    return text[0].upper() + text[1:] + "." if text else ""


def function(sheet, logic):
    sheet.heading("Function")
    if "function" in logic:
        for output, text in logic["function"].items():
            sheet.text(f"{output} = {text}", size=9)
    elif "table" in logic:
        inputs = logic["inputs"]
        for output, entries in logic["table"].items():
            rows = []
            for entry in entries:
                left, _, right = entry.partition(":")
                rows.append((*left.split(), {"N": "held"}.get(right.strip(), right.strip())))
            sheet.table((*inputs, output), rows)
        if "precharge" in logic:
            sheet.text(f"The data inputs only rise while the precharge condition {logic['precharge']} is false.")
    else:
        sheet.text("No logic: the cell has supply pins only.")


def pins(sheet, cell, options, sources):
    found = list(options.get("pins", {}).items())
    if not found:
        return
    libraries = {corner: libread.cell(sources["liberty"][corner], cell) for corner in CORNERS}
    rows = []
    for pin, direction in found:
        caps = [f"{libread.capacitance(libraries[corner], pin) * 1e3:.2f}" if direction == "input" else ""
                for corner in CORNERS]
        rows.append((pin, direction, *caps))
    sheet.heading("Pins")
    sheet.table(("Pin", "Direction", *(f"C {short} (fF)" for short in SHORT)), rows)


def size(sheet, cell, sources):
    sites = lef_sites(sources["lef"] / f"{cell}.lef", cell)
    twin = HS_TWINS.get(cell)
    twin_sites = hs_sites(sources["hs_lef"], f"sky130_fd_sc_hs__{twin}") if twin else None
    sheet.heading("Size")
    sheet.table(("Sites", "Area (um2)", "hs twin", "Its sites"),
                [(sites, f"{sites * SITE * HEIGHT:.3f}", twin or "none", twin_sites or "")])


def layout(sheet, cell, sources):
    png, box = sources["drawings"][cell]
    left, bottom, right, top = box
    height = 3.0
    width = height * (right - left) / (top - bottom)
    if width > TEXT_WIDTH - 0.6:
        width, height = TEXT_WIDTH - 0.6, (TEXT_WIDTH - 0.6) * (top - bottom) / (right - left)
    sheet.heading("Layout", height)
    axes = sheet.axes(width, height, BORDER + 0.5)
    axes.imshow(matplotlib.image.imread(png), extent=(left, right, bottom, top), interpolation="none")
    axes.set_xlabel("x (um)", size=8)
    axes.set_ylabel("y (um)", size=8)
    axes.tick_params(labelsize=7)
    sheet.top -= 0.45
    sheet.text(f"The built GDS of {cell} as KLayout draws it in the kit's layer colours.", size=8, colour=GREY)


def margin_table(sheet, cell, sources):
    found = margins(cell, sources)
    sheet.heading("Margin rows", 3 * ROW_HEIGHT if found else LINE_HEIGHT)
    if not found:
        sheet.text("None.")
        return
    sheet.text("The worst figure of each row over the corners, temperatures or mismatch samples of the last "
               "sign-off run, judged on the extracted cell.")
    sheet.table(("Row", "Limit", "Worst", "At", "Points", "Status"),
                [(margin.row, margin.limit, f"{margin.worst:.5g} {margin.unit}".strip(), margin.where,
                  margin.points, "met" if margin.met else "missed") for margin in found], size=7.5)


def delay_plot(sheet, cell, logic, sources):
    plotted = logic and cell in BENCHES
    sheet.heading("Delay against load", PLOT_HEIGHT if plotted else LINE_HEIGHT)
    if not logic:
        sheet.text("No logic, so no delay plot.")
        return
    if cell not in BENCHES:
        sheet.text("No FO4 bench and no delay arc, so no delay plot.")
        return
    ours, theirs = curves(cell, sources)
    neighbour = NEIGHBOURS.get(cell, (None, {}))[0]
    axes = sheet.axes(TEXT_WIDTH - 0.7, PLOT_HEIGHT, BORDER + 0.6)
    for index, line in enumerate(ours + theirs):
        colour = f"C{index % len(ours)}"
        mine = index < len(ours)
        axes.plot(line.loads, line.delays, "-" if mine else "--", color=colour, marker="o" if mine else "s",
                  markersize=3, linewidth=1.2, label=line.label)
        axes.plot([line.fo4_load], [line.fo4_delay], marker="D", color=colour, markersize=6,
                  markerfacecolor="white" if mine else colour)
    axes.set_xscale("log")
    axes.set_xlabel("Load (fF)", size=8)
    axes.set_ylabel("Delay (ps)", size=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="both", linewidth=0.3, color="#cccccc")
    axes.legend(fontsize=7, loc="upper left")
    sheet.top -= 0.5
    source = f"its Liberty at {TYPICAL}"
    if neighbour:
        source += f", beside {short_name(neighbour)}'s from the kit's hd Liberty (dashed)"
    sheet.text(f"The cell_rise or cell_fall table of each FO4 figure's arc, from {source}, at the table's input "
               "transition nearest the FO4 bench's input slew of that figure. A diamond stands at the FO4 load, "
               "four times the input capacitance of the cell's driven input.", size=8, colour=GREY)
    if neighbour is None:
        sheet.text(f"{cell} has no hd neighbour, so only its own curves are drawn.", size=8, colour=GREY)


def sheet(cell, sources):
    """The pages of one cell's datasheet, as matplotlib figures."""
    options = tomllib.loads((sources["cells"] / f"{cell}.toml").read_text())
    logic = options.get("logic", {})
    page = Sheet(cell)
    page.text(cell, size=20, weight="bold", after=0.05)
    page.text(title((sources["cells"] / f"{cell}.spice").read_text()), size=10, after=0.15)
    function(page, logic)
    pins(page, cell, options, sources)
    size(page, cell, sources)
    layout(page, cell, sources)
    margin_table(page, cell, sources)
    delay_plot(page, cell, logic, sources)
    page.footers()
    return page.pages


def write(path, pages):
    # fixed dates, so that a rebuild gives the same file
    with PdfPages(path, metadata={"CreationDate": None, "ModDate": None}) as document:
        for figure in pages:
            document.savefig(figure)


def draw(cells, gds, python, properties, folder):
    """{cell: (png, (left, bottom, right, top) in um)} of each cell's GDS drawn by KLayout."""
    if not Path(properties).is_file():
        raise PdfError(f"no layer properties {properties}")
    layouts = [Path(gds) / f"{cell}.gds" for cell in cells]
    missing = [str(path) for path in layouts if not path.is_file()]
    if missing:
        raise PdfError(f"no layout {', '.join(missing)}")
    run = subprocess.run([python, str(DRAW), str(properties), str(folder), *map(str, layouts)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise PdfError(f"{DRAW.name} exited with {run.returncode}: {(run.stdout + run.stderr).strip()[-400:]}")
    drawings = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) != 6:
            raise PdfError(f"{DRAW.name} printed '{line}', not a cell, its top cell and a box")
        if words[0] != words[1]:
            raise PdfError(f"{Path(gds) / (words[0] + '.gds')}: its top cell is {words[1]}")
        drawings[words[0]] = (Path(folder) / f"{words[0]}.png", tuple(float(word) for word in words[2:]))
    missing = [cell for cell in cells if cell not in drawings]
    if missing:
        raise PdfError(f"{DRAW.name} drew no {', '.join(missing)}")
    return drawings


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    parser.add_argument("--output", default="build/datasheets")
    parser.add_argument("--values", help="signoff's spec/values.csv; BUILD/signoff/galder/spec/values.csv if unset")
    parser.add_argument("--klayout-python", default=os.environ.get("PYTHON_EXE", ""),
                        help="a Python with the klayout module; $PYTHON_EXE if unset")
    args = parser.parse_args(argv)
    began = time.monotonic()
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        print("pdf: FLOW_HOME is not set, so the hs twins' LEF cannot be read", file=sys.stderr)
        return 1
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("pdf: PDK_ROOT is not set, so the hd cells' Liberty and the layer colours cannot be read",
              file=sys.stderr)
        return 1
    if not args.klayout_python:
        print("pdf: no Python with the klayout module; set PYTHON_EXE or --klayout-python", file=sys.stderr)
        return 1
    build = Path(args.build)
    output = Path(args.output)
    values = Path(args.values) if args.values else build / "signoff" / "galder" / "spec" / "values.csv"
    kit = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{TYPICAL}.lib"
    try:
        sources = {
            "cells": Path("cells"),
            "lef": build / "lef",
            "hs_lef": Path(flow) / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs_merged.lef",
            "liberty": {corner: libread.read(build / "lib" / f"galder_{corner}.lib") for corner in CORNERS},
            "kit_liberty": libread.read(kit),
            "fo4": read_csv(build / "fo4" / "fo4.csv"),
            "limits": tomllib.loads(Path("signoff/galder.limits.toml").read_text()),
            "config": tomllib.loads(Path("signoff/galder.toml").read_text()),
            "values": read_values(values),
            "values_path": values,
        }
        units(sources["liberty"][TYPICAL], build / "lib" / f"galder_{TYPICAL}.lib")
        units(sources["kit_liberty"], kit)
        if TYPICAL not in sources["fo4"]:
            raise PdfError(f"{build / 'fo4' / 'fo4.csv'} has no figures at {TYPICAL}")
        with tempfile.TemporaryDirectory(prefix="galder-pdf-") as folder:
            sources["drawings"] = draw(args.cells, build / "gds", args.klayout_python,
                                       Path(pdk_root) / LAYER_PROPERTIES, folder)
            sheets = {cell: sheet(cell, sources) for cell in args.cells}
        output.mkdir(parents=True, exist_ok=True)
        for cell, pages in sheets.items():
            write(output / f"{cell}.pdf", pages)
    except (PdfError, DatasheetError, BenchError, libread.LibertyReadError, OSError) as error:
        print(f"pdf: {error}", file=sys.stderr)
        return 1
    print(f"pdf: {len(args.cells)} datasheets in {output} in {time.monotonic() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
