import csv
import functools
import os
import re
import shutil
import tomllib
from pathlib import Path

import gdstk
import matplotlib.image
import matplotlib.text
import numpy
import pytest

from galder.verify.fo4sta import POINTS
from galder.views import libread, pdf
from galder.views.datasheet import CORNERS
from galder.views.fo4 import BENCHES, COLUMNS, Result
from galder.views.pdf import Entry, PdfError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "galder.limits.toml").read_text())
CONFIG = tomllib.loads((ROOT / "signoff" / "galder.toml").read_text())
KIT_LIBERTY = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"


def value_rows(cell):
    """A figure within its limit at every point of each of the cell's margin rows."""
    corners = [corner["name"] for corner in LIMITS["corner"]]
    rows = []
    for spec in LIMITS["spec"]:
        if not spec["name"].endswith(f"_{cell}"):
            continue
        if "samples" in spec:
            places = [f"{corners[0]} sample {number}" for number in range(1, spec["samples"] + 1)]
        elif "at" in spec:
            places = [f"{corner} temp={temperature}" for corner in corners for temperature in spec["at"]["temp"]]
        else:
            places = corners
        value = spec["min"] * 1.05 if "min" in spec else spec["max"] * 0.6
        rows += [[spec["name"], place, f"{value:.6g}", spec["unit"], "layout"] for place in places]
    return rows


def write_values(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(rows)
    return path


def margin_sources(path):
    return {"limits": LIMITS, "config": CONFIG, "values": pdf.read_values(path), "values_path": path}


@functools.cache
def kit_liberty():
    return libread.read(KIT_LIBERTY / f"sky130_fd_sc_hd__{CORNERS[0]}.lib")


def fo4_results():
    result = Result(CORNERS[0])
    for cell in BENCHES:
        for figure in BENCHES[cell].figures:
            result.delays[(cell, figure.name)] = 100e-12
            result.slews[(cell, figure.name)] = 30e-12
        result.energy[cell] = 40e-15
    return {CORNERS[0]: result}


@pytest.fixture
def sources(tmp_path):
    def make(cell):
        png = tmp_path / f"{cell}.png"
        matplotlib.image.imsave(png, numpy.arange(100.0).reshape(10, 10))
        return {
            "cells": ROOT / "cells",
            "lef": ROOT / "lef",
            "hs_lef": Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hs" / "lef" / "sky130_fd_sc_hs_merged.lef",
            "liberty": {corner: libread.read(ROOT / "lib" / f"galder_{corner}.lib") for corner in CORNERS},
            "kit_liberty": kit_liberty(),
            "fo4": fo4_results(),
            "drawings": {cell: (png, (-0.2, -0.2, 2.0, 3.5))},
            **margin_sources(write_values(tmp_path / "values.csv", value_rows(cell))),
        }
    return make


def texts(pages):
    cells = [cell.get_text() for page in pages for axes in page.axes for table in axes.tables
             for cell in table.get_celld().values()]
    return [text.get_text() for page in pages for text in page.findobj(matplotlib.text.Text) + cells]


def plotted(pages):
    return [line.get_label() for page in pages for axes in page.axes for line in axes.lines
            if not line.get_label().startswith("_")]


def test_missing_row_fails_naming_cell_row_and_file(tmp_path):
    rows = [row for row in value_rows("DAND2X1") if row[0] != "contention_DAND2X1"]
    path = write_values(tmp_path / "values.csv", rows)
    with pytest.raises(PdfError, match="DAND2X1: the row contention_DAND2X1 has no figure in") as caught:
        pdf.margins("DAND2X1", margin_sources(path))
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("garbled", ["0.9x", "nan", ""])
def test_garbled_figure_fails_naming_cell_row_and_file(tmp_path, garbled):
    rows = value_rows("DAND2X1")
    index = next(number for number, row in enumerate(rows) if row[:2] == ["hold_DAND2X1", "ss_100C_1v60"])
    rows[index][2] = garbled
    path = write_values(tmp_path / "values.csv", rows)
    with pytest.raises(PdfError, match="DAND2X1: the row hold_DAND2X1 has") as caught:
        pdf.margins("DAND2X1", margin_sources(path))
    assert f"{path}:{index + 2}" in str(caught.value)


def test_row_short_of_a_corner_fails(tmp_path):
    rows = [row for row in value_rows("DAND2X1") if row[:2] != ["hold_DAND2X1", "ff_n40C_1v95"]]
    path = write_values(tmp_path / "values.csv", rows)
    with pytest.raises(PdfError, match="hold_DAND2X1 .* lacks figures at ff_n40C_1v95"):
        pdf.margins("DAND2X1", margin_sources(path))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(PdfError, match=re.escape(str(tmp_path / "values.csv"))):
        pdf.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("spec, figures, expected", [
    ({"name": "hold_X", "min": 0.9, "unit": "VDD"}, {"tt": 0.95, "ss": 0.91, "ff": 0.97}, (0.91, "ss")),
    ({"name": "release_X", "max": 400, "unit": "ps"}, {"tt": 120, "ss": 180, "ff": 90}, (180, "ss")),
])
def test_worst_figure_in_either_order(spec, figures, expected):
    entries = [Entry(number, where, str(value), spec["unit"]) for number, (where, value) in
               enumerate(figures.items(), start=2)]
    for order in (entries, entries[::-1]):
        value, where, points, met = pdf.worst("X", spec, order, Path("values.csv"), list(figures))
        assert (value, where, points, met) == (*expected, 3, True)


def test_figure_past_its_limit_is_missed():
    spec = {"name": "contention_X", "max": 200, "unit": "ps"}
    entries = [Entry(2, "tt", "150", "ps"), Entry(3, "ss", "210", "ps")]
    assert pdf.worst("X", spec, entries, Path("values.csv"), ["tt", "ss"]) == (210, "ss", 2, False)


def test_when_of_an_arc():
    assert pdf.condition("B & !C | !B & C", {"B": 1, "C": 0}, "X")
    assert not pdf.condition("B & !C | !B & C", {"B": 0, "C": 0}, "X")
    assert pdf.condition("!(A | B) & RESET_B", {"A": 0, "B": 0, "RESET_B": 1}, "X")
    with pytest.raises(PdfError, match="X: the `when` 'A & B' reads A"):
        pdf.condition("A & B", {"B": 1}, "X")


@pytest.mark.parametrize("cell", sorted(BENCHES))
def test_side_levels_are_those_of_the_sta_check(cell):
    found = [(figure.name, figure.pin, pdf.side_levels(BENCHES[cell], figure)) for figure in BENCHES[cell].figures]
    assert found == [(name, pin, levels) for name, pin, levels in POINTS[cell]]


def test_arcs_follow_the_side_levels(sources):
    ours, theirs = pdf.curves("NCL2W111OF3X1", sources("NCL2W111OF3X1"))
    assert [curve.label for curve in ours] == [
        "NCL2W111OF3X1 set: A to Q rise when B & !C | !B & C, 23 ps input transition",
        "NCL2W111OF3X1 reset: A to Q fall when !B & !C, 23 ps input transition"]
    assert [curve.label for curve in theirs] == ["maj3_1 rise: A to X rise, 23 ps input transition",
                                                 "maj3_1 fall, another event: A to X fall, 23 ps input transition"]
    ours, _ = pdf.curves("DAND2X1", sources("DAND2X1"))
    assert ours[0].label.startswith("DAND2X1 evaluate: A to X rise when CLK & B")
    assert ours[1].label.startswith("DAND2X1 precharge: CLK to X fall when A & B")


def test_cell_without_neighbour_says_so(sources):
    pages = pdf.sheet("RNCL2W11OF2X1", sources("RNCL2W11OF2X1"))
    assert "RNCL2W11OF2X1 has no hd neighbour, so only its own curves are drawn." in texts(pages)
    assert [label.split(":")[0] for label in plotted(pages)] == ["RNCL2W11OF2X1 set", "RNCL2W11OF2X1 reset"]


def test_cell_without_logic_has_no_plot(sources):
    pages = pdf.sheet("TAP", sources("TAP"))
    assert "No logic, so no delay plot." in texts(pages)
    assert plotted(pages) == [] and len(pages) == 1


def test_margin_figures_on_the_page(sources):
    found = texts(pdf.sheet("DAND2X1", sources("DAND2X1")))
    assert "contention_mismatch_DAND2X1" in found and "120 ps" in found and "tt_025C_1v80 sample 1" in found


def test_missing_layout_fails(tmp_path):
    properties = tmp_path / "colours.lyp"
    properties.write_text("<layer-properties/>\n")
    with pytest.raises(PdfError, match=re.escape(str(tmp_path / "INVX1.gds"))):
        pdf.draw(["INVX1"], tmp_path, "python3", properties, tmp_path)


def test_pdf_of_one_cell(tmp_path, monkeypatch):
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    for corner in CORNERS:
        shutil.copy(ROOT / "lib" / f"galder_{corner}.lib", build / "lib")
    (build / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "DAND2X1.lef", build / "lef")

    library = gdstk.Library()
    cell = library.new_cell("DAND2X1")
    cell.add(gdstk.rectangle((0, 0), (3.84, 3.33), layer=235, datatype=4),
             gdstk.rectangle((0, -0.24), (3.84, 0.24), layer=68, datatype=20),
             gdstk.rectangle((1.0, 0.5), (1.15, 2.8), layer=66, datatype=20))
    (build / "gds").mkdir()
    library.write_gds(build / "gds" / "DAND2X1.gds")

    (build / "fo4").mkdir()
    lines = [COLUMNS] + [f"{CORNERS[0]},{name},{figure},150,30,40" for name, figure in
                         [("DAND2X1", "evaluate"), ("DAND2X1", "precharge"),
                          ("sky130_fd_sc_hd__and2_1", "rise"), ("sky130_fd_sc_hd__and2_1", "fall")]]
    (build / "fo4" / "fo4.csv").write_text("\n".join(lines) + "\n")
    values = write_values(tmp_path / "values.csv", value_rows("DAND2X1"))

    monkeypatch.chdir(ROOT)
    arguments = ["DAND2X1", "--build", str(build), "--values", str(values)]
    assert pdf.main(arguments + ["--output", str(tmp_path / "first")]) == 0
    assert pdf.main(arguments + ["--output", str(tmp_path / "second")]) == 0
    first = (tmp_path / "first" / "DAND2X1.pdf").read_bytes()
    assert first.startswith(b"%PDF") and len(re.findall(rb"/Type /Page\b(?!s)", first)) == 2
    assert first == (tmp_path / "second" / "DAND2X1.pdf").read_bytes()
