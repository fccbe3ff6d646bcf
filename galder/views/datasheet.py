"""One datasheet page per cell, and the library's summary, from the cell's files, its LEF, its Liberty and the FO4
bench. The margin rows are listed with their limits and benches but not their figures, so that a clean build
writes the same pages without a sign-off run."""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from . import libread
from .fo4 import BENCHES, NEIGHBOURS, BenchError, Result, read_csv

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
SHORT = tuple(corner.split("_")[0] for corner in CORNERS)
SITE = 0.48
HEIGHT = 3.33
HS_TWINS = {"INVX1": "inv_1", "INVX4": "inv_4", "BUFX2": "buf_2", "TIEHILO": "conb_1", "TAP": "tapvpwrvgnd_1",
            "FILL1": "fill_1", "DAND2X1": "and2_1", "DAND2X2": "and2_2", "RNCL2W11OF2X1": None,
            "NCL2W111OF3X1": "maj3_1", "INCL1W11OF2X2": "nor2_2"}
SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)
COMMAND = "python -m galder.views.datasheet"


class DatasheetError(Exception):
    pass


def table(header, rows):
    """A simple reStructuredText table, each column as wide as its widest entry."""
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    border = "  ".join("=" * width for width in widths)
    lines = [border, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), border]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [border, ""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def devices(netlist):
    """(name, role, model, w, l, nets) of each device, its role the comment above its group."""
    found, role = [], ""
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*"):
            role = line.lstrip("* ").strip()
        elif words[0][0] in "Xx" and len(words) >= 6:
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            model = words[5].removeprefix("sky130_fd_pr__")
            found.append((words[0], role, model, sizes.get("w", ""), sizes.get("l", ""), " ".join(words[1:5])))
    return found


def lef_sites(path, name):
    match = SIZE.search(Path(path).read_text()) if Path(path).is_file() else None
    if not match:
        raise DatasheetError(f"{name}: no SIZE in {path}")
    return round(float(match[1]) / SITE)


def hs_sites(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"no MACRO {name} with a SIZE in {path}")
    return round(float(match[1]) / SITE)


def leakage(cell_group):
    values = [float(group.attributes["value"]) for group in cell_group.children("leakage_power")]
    return sum(values) / len(values) if values else None


def margin_rows(cell, limits, config):
    benches = {bench["name"]: bench["deck"] for bench in config.get("bench", [])}
    rows = []
    for spec in limits.get("spec", []):
        if not spec["name"].endswith(f"_{cell}"):
            continue
        bound = f">= {spec['min']:g}" if "min" in spec else f"<= {spec['max']:g}"
        bench = spec["figure"].split(".")[0]
        if bench not in benches:
            raise DatasheetError(f"{cell}: the row {spec['name']} reads the bench {bench}, which has no deck")
        extra = f", {spec['samples']} mismatch samples at tt" if "samples" in spec else ""
        rows.append((spec["name"], f"{bound} {spec.get('unit', '')}".strip() + extra, f"``{benches[bench]}``"))
    return rows


def delay(results, corner, cell, figure):
    """One FO4 delay in s; a missing or unreadable one fails and names the cell, figure and corner."""
    value = results.get(corner, Result(corner)).delays.get((cell, figure))
    if value is None:
        raise DatasheetError(f"{cell}: no FO4 {figure} delay at {corner}")
    if not math.isfinite(value) or value <= 0:
        raise DatasheetError(f"{cell}: an FO4 {figure} delay of {value:g} s at {corner}")
    return value


def edges(cell, benches, results):
    """The names of the cell's bench figures, the DATA edge first; a cell that carries no wave puts its slower
    edge at tt first."""
    bench = benches[cell]
    names = [figure.name for figure in bench.figures]
    if bench.data:
        if bench.data not in names:
            raise DatasheetError(f"{cell}: its DATA edge {bench.data} is not a figure of its FO4 bench")
        first = bench.data
    else:
        first = max(names, key=lambda name: delay(results, CORNERS[0], cell, name))
    return [first] + [name for name in names if name != first]


def edge_label(cell, benches, name, first):
    if not first:
        return name
    return f"{name}, DATA" if benches[cell].data else f"{name}, slower"


def fo4_rows(cell, benches, results):
    """(figure, delay at each corner, neighbour and figure, its delays, ratio at each corner) of each figure."""
    neighbour, pairs = NEIGHBOURS.get(cell, (None, {}))
    rows = []
    for number, name in enumerate(edges(cell, benches, results)):
        label = edge_label(cell, benches, name, number == 0)
        ours = [delay(results, corner, cell, name) * 1e12 for corner in CORNERS]
        if neighbour is None:
            rows.append((label, *(f"{value:.1f}" for value in ours), "none", *([""] * 2 * len(CORNERS))))
            continue
        other, relation = pairs[name]
        theirs = [delay(results, corner, neighbour, other) * 1e12 for corner in CORNERS]
        against = f"{short_name(neighbour)} {other}" + (", another event" if relation == "different" else "")
        rows.append((label, *(f"{value:.1f}" for value in ours), against, *(f"{value:.1f}" for value in theirs),
                     *(f"{mine / their:.2f}" for mine, their in zip(ours, theirs))))
    return rows


def short_name(cell):
    return cell.removeprefix("sky130_fd_sc_hd__")


def leakage_rows(cell, sources, libraries):
    rows = [("cell", *(f"{leakage(libraries[corner]):.3g}" for corner in CORNERS))]
    neighbour = NEIGHBOURS.get(cell, (None, {}))[0]
    if neighbour:
        theirs = [leakage(libread.cell(sources["kit_liberty"][corner], neighbour)) for corner in CORNERS]
        rows.append((f"hd {short_name(neighbour)}", *(f"{value:.3g}" for value in theirs)))
    return rows


def page(cell, sources):
    spice = sources["cells"] / f"{cell}.spice"
    options = tomllib.loads((sources["cells"] / f"{cell}.toml").read_text())
    netlist = spice.read_text()
    leading = []
    for line in netlist.splitlines():
        if not line.startswith("*"):
            break
        leading.append(line.lstrip("* ").strip())
    title = " ".join(leading).partition(": ")[2]
    lines = [f".. Generated by `{COMMAND}`; do not edit.", ""] + heading(cell, "=")
    lines += [title[0].upper() + title[1:] + "." if title else "", ""]

    logic = options.get("logic", {})
    lines += heading("Function", "-")
    if "function" in logic:
        lines += [f"- {output} = ``{text}``" for output, text in logic["function"].items()] + [""]
    elif "table" in logic:
        inputs = logic["inputs"]
        for output, entries in logic["table"].items():
            rows = []
            for entry in entries:
                left, _, right = entry.partition(":")
                rows.append((*left.split(), {"N": "held"}.get(right.strip(), right.strip())))
            lines += table((*inputs, output), rows)
        if "precharge" in logic:
            lines += [f"The data inputs only rise while the precharge condition ``{logic['precharge']}`` is false.", ""]
    else:
        lines += ["No logic: the cell has supply pins only.", ""]

    libraries = {corner: libread.cell(sources["liberty"][corner], cell) for corner in CORNERS} if logic else {}
    pins = [(pin, direction) for pin, direction in options.get("pins", {}).items()]
    if pins:
        lines += heading("Pins", "-")
        rows = []
        for pin, direction in pins:
            caps = [f"{libread.capacitance(libraries[corner], pin) * 1e3:.2f}" if direction == "input" and libraries
                    else "" for corner in CORNERS]
            rows.append((pin, direction, *caps))
        lines += table(("Pin", "Direction", *(f"C {short} (fF)" for short in SHORT)), rows)

    found = devices(netlist)
    if found:
        lines += heading("Devices", "-")
        lines += table(("Device", "Role", "Model", "W (um)", "L (um)", "D G S B"), found)

    lines += heading("Size", "-")
    sites = lef_sites(sources["lef"] / f"{cell}.lef", cell)
    twin = HS_TWINS.get(cell)
    twin_sites = hs_sites(sources["hs_lef"], f"sky130_fd_sc_hs__{twin}") if twin else None
    lines += table(("Sites", "Area (um2)", "hs twin", "Its sites"),
                   [(sites, f"{sites * SITE * HEIGHT:.3f}", twin or "none", twin_sites or "")])

    if cell in BENCHES:
        lines += heading("FO4", "-")
        lines += ["Delays in ps on the FO4 bench (FO4 bench in the manual), beside the nearest hd cell on the same "
                  "bench.", ""]
        lines += table(("Figure", *SHORT, "hd cell", *SHORT, *(f"Ratio {short}" for short in SHORT)),
                       fo4_rows(cell, sources["benches"], sources["fo4"]))
        neighbour = NEIGHBOURS[cell][0]
        rows = [("cell", *(f"{sources['fo4'][corner].energy[cell] * 1e15:.2f}" for corner in CORNERS))]
        if neighbour:
            rows.append(("hd cell", *(f"{sources['fo4'][corner].energy[neighbour] * 1e15:.2f}" for corner in CORNERS)))
        lines += table(("Energy per cycle (fJ)", *SHORT), rows)
    if libraries:
        lines += table(("Leakage, mean over states (nW)", *SHORT), leakage_rows(cell, sources, libraries))

    rows = margin_rows(cell, sources["limits"], sources["config"])
    lines += heading("Margin rows", "-")
    if rows:
        lines += ["Judged by ``signoff`` on the extracted cell at every corner (Margin benches in the manual).", ""]
        lines += table(("Row", "Limit", "Bench"), rows)
    else:
        lines += ["None.", ""]
    return "\n".join(lines).rstrip() + "\n"


def index(cells, sources):
    benches, results = sources["benches"], sources["fo4"]
    timing, size = [], []
    for cell in cells:
        sites = lef_sites(sources["lef"] / f"{cell}.lef", cell)
        twin = HS_TWINS.get(cell)
        twin_sites = hs_sites(sources["hs_lef"], f"sky130_fd_sc_hs__{twin}") if twin else None
        row = [cell, sites, f"{sites * SITE * HEIGHT:.2f}", twin_sites or "none"]
        neighbour = NEIGHBOURS.get(cell, (None, {}))[0]
        if cell in benches:
            entries = [cell, short_name(neighbour) if neighbour else "none"]
            for number, name in enumerate(edges(cell, benches, results)):
                entries.append(edge_label(cell, benches, name, number == 0))
                for corner in CORNERS:
                    mine = delay(results, corner, cell, name)
                    if neighbour:
                        theirs = delay(results, corner, neighbour, NEIGHBOURS[cell][1][name][0])
                        entries.append(f"{mine * 1e12:.1f} ({mine / theirs:.2f})")
                    else:
                        entries.append(f"{mine * 1e12:.1f}")
            timing.append(entries)
            energy = results[CORNERS[0]].energy
            row.append(f"{energy[cell] * 1e15:.1f}" + (f" ({energy[cell] / energy[neighbour]:.2f})" if neighbour else ""))
        else:
            row.append("")
        if cell in benches or cell == "TIEHILO":
            row.append(f"{leakage(libread.cell(sources['liberty'][CORNERS[0]], cell)):.3g}")
        else:
            row.append("")
        if neighbour:
            row.append(f"{leakage(libread.cell(sources['kit_liberty'][CORNERS[0]], neighbour)):.3g}")
        else:
            row.append("")
        size.append(row)
    lines = [f".. Generated by `{COMMAND}`; do not edit.", ""] + heading("Datasheets", "=")
    lines += ["Each cell has its page, ``CELL.rst``, beside this one.", ""]
    lines += heading("FO4 delay", "-")
    lines += ["Delays in ps on the FO4 bench, each edge on its own, with the ratio to the hd cell's edge on the same "
              "bench in parentheses. The first edge is the edge of the DATA wave (evaluate in a domino cell, inputs "
              "rising in an NCL gate), and for a cell that carries no wave, its slower edge at tt.", ""]
    lines += table(("Cell", "hd cell", "First edge", *(f"{short} (ps)" for short in SHORT), "Second edge",
                    *(f"{short} (ps)" for short in SHORT)), timing)
    lines += heading("Size, energy and leakage", "-")
    lines += ["Energy per cycle on the FO4 bench, with its ratio to the hd cell's, and leakage as the mean over the "
              "Liberty's states, the hd cell's from the kit's Liberty, all at tt.", ""]
    lines += table(("Cell", "Sites", "Area (um2)", "hs sites", "Energy (fJ)", "Leakage (nW)", "hd leakage (nW)"),
                   size)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    parser.add_argument("--output", default="build/datasheets")
    args = parser.parse_args(argv)
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        print("datasheet: FLOW_HOME is not set, so the hs twins' LEF cannot be read", file=sys.stderr)
        return 1
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("datasheet: PDK_ROOT is not set, so the hd cells' Liberty cannot be read", file=sys.stderr)
        return 1
    kit = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    build = Path(args.build)
    output = Path(args.output)
    try:
        sources = {
            "cells": Path("cells"),
            "lef": build / "lef",
            "hs_lef": Path(flow) / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs_merged.lef",
            "liberty": {corner: libread.read(build / "lib" / f"galder_{corner}.lib") for corner in CORNERS},
            "kit_liberty": {corner: libread.read(kit / f"sky130_fd_sc_hd__{corner}.lib") for corner in CORNERS},
            "benches": BENCHES,
            "fo4": read_csv(build / "fo4" / "fo4.csv"),
            "limits": tomllib.loads(Path("signoff/galder.limits.toml").read_text()),
            "config": tomllib.loads(Path("signoff/galder.toml").read_text()),
        }
        missing = [corner for corner in CORNERS if corner not in sources["fo4"]]
        if missing:
            raise DatasheetError(f"{build / 'fo4' / 'fo4.csv'} has no figures at {', '.join(missing)}")
        pages = {cell: page(cell, sources) for cell in args.cells}
        summary = index(args.cells, sources)
    except (DatasheetError, BenchError, libread.LibertyReadError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output.mkdir(parents=True, exist_ok=True)
    for cell, text in pages.items():
        (output / f"{cell}.rst").write_text(text)
    (output / "index.rst").write_text(summary)
    print(f"datasheet: {len(pages)} pages and the index in {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
