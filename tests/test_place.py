from collections import defaultdict
from pathlib import Path

import gdstk
import pytest

from galder import netlist
from galder.layout import synth
from galder.layout.fold import gate_span
from galder.layout.order import pad_offset
from galder.layout.place import Attempt, gate_left, rect_distance, tracks_over
from galder.template import load
from test_dynamic import NFET, PFET, cell, layout, rects

ROOT = Path(__file__).resolve().parent.parent


def polygons(shapes):
    found = defaultdict(list)
    for shape in shapes:
        found[shape.layer].append(gdstk.Polygon(shape.outline))
    return found


@pytest.mark.parametrize("name", ["INVX1", "DAND2X1", "RNCL2W11OF2X1"])
def test_backends_draw_the_same_cell(name):
    circuit = netlist.read(ROOT / "cells" / f"{name}.spice")
    options = synth.options_for(ROOT / "cells" / f"{name}.spice")
    laygo2 = polygons(synth.layout_cell(circuit, options, backend="laygo2").shapes)
    plain = polygons(synth.layout_cell(circuit, options, backend="gdstk").shapes)
    assert set(laygo2) == set(plain)
    for layer in laygo2:
        assert not gdstk.boolean(laygo2[layer], plain[layer], "xor"), layer


def test_backends_draw_the_same_tap():
    circuit = netlist.read(ROOT / "cells" / "TAP.spice", devices_expected=False)
    options = synth.options_for(ROOT / "cells" / "TAP.spice")
    laygo2 = polygons(synth.layout_cell(circuit, options, backend="laygo2").shapes)
    plain = polygons(synth.layout_cell(circuit, options, backend="gdstk").shapes)
    for layer in set(laygo2) | set(plain):
        assert not gdstk.boolean(laygo2[layer], plain[layer], "xor"), layer


def test_filler_is_one_site_of_rails_and_wells():
    spice = ROOT / "cells" / "FILL1.spice"
    options = synth.options_for(spice)
    assert (options.cell_class, options.filler, options.empty) == ("CORE SPACER", True, True)
    result = synth.layout_cell(netlist.read(spice, devices_expected=False), options)
    assert result.sites == 1
    assert {shape.layer for shape in result.shapes} == {"nwell", "boundary", "li1", "met1", "mcon"}
    assert {shape.net for shape in result.shapes if shape.layer in ("li1", "met1", "mcon")} == {"VGND", "VPWR"}


def test_spacer_with_a_tap_is_refused(tmp_path):
    spice = tmp_path / "FILLX.spice"
    spice.write_text(".subckt FILLX VGND VPWR\n.ends\n")
    spice.with_suffix(".toml").write_text('[cell]\nclass = "spacer"\ntap = true\n')
    with pytest.raises(netlist.SynthError, match="FILLX.toml: a spacer holds no tap"):
        synth.options_for(spice)


def test_wider_filler_takes_its_sites_from_the_options(tmp_path):
    spice = tmp_path / "FILL4.spice"
    spice.write_text(".subckt FILL4 VGND VPWR\n.ends\n")
    spice.with_suffix(".toml").write_text('[cell]\nclass = "spacer"\nsites = 4\n')
    result = synth.layout_cell(netlist.read(spice, devices_expected=False), synth.options_for(spice))
    boundary = [shape.rect for shape in result.shapes if shape.layer == "boundary"]
    assert result.sites == 4 and boundary == [(0, 0, 1920, 3330)]


@pytest.mark.parametrize("cell, message", [
    ('class = "spacer"\nsites = 0', "sites must be a whole number of sites, 1 or more, not 0"),
    ('class = "spacer"\nsites = 1.5', "sites must be a whole number of sites, 1 or more, not 1.5"),
    ('class = "core"\nsites = 2', "only a spacer takes its width from sites"),
    ('extra_columns = "two"', "extra_columns must be a whole number, 0 or more, not 'two'"),
    ('extra_columns = -1', "extra_columns must be a whole number, 0 or more, not -1"),
    ('tap = "no"', "tap must be true or false, not 'no'"),
    ('class = ["core"]', "class must be one of core"),
])
def test_bad_cell_option_refused(tmp_path, cell, message):
    spice = tmp_path / "FILLX.spice"
    spice.write_text(".subckt FILLX VGND VPWR\n.ends\n")
    spice.with_suffix(".toml").write_text(f"[cell]\n{cell}\n")
    with pytest.raises(netlist.SynthError, match=message):
        synth.options_for(spice)


@pytest.mark.parametrize("first, second, gap", [
    ((0, 0, 100, 100), (300, 0, 400, 100), 200),
    ((0, 0, 100, 100), (0, 250, 100, 350), 150),
    ((0, 0, 100, 100), (400, 500, 500, 600), 500),
    ((0, 0, 100, 100), (50, 50, 150, 150), 0),
])
def test_rect_distance_is_the_shortest_gap(first, second, gap):
    assert rect_distance(first, second) == gap
    assert rect_distance(second, first) == gap


def test_long_gate_stays_inside_its_span_over_its_poly_contact():
    # the 0.5 um keeper of DAND2X1 takes two columns, and its gate starts at the left clearance to cover the contact
    assert gate_left(gate_span(500), 500) == 165

    template, rules = load(), load().rule
    half = rules["poly_width"] // 2
    clearance = (template.site_width - rules["poly_width"]) // 2
    for length in range(155, 4005, 5):
        span = gate_span(length)
        if span == 1:
            continue
        left, pad = gate_left(span, length), template.gate_x(pad_offset(span))
        assert clearance <= left and left + length <= span * template.site_width - clearance, length
        assert left <= pad - half and pad + half <= left + length, length


def test_track_on_the_strap_edge_is_covered():
    # the contact strap of a 0.605 p finger starts at y 2.405, on the centre of track 6
    assert tracks_over("p", 605) == [6, 7]


def test_attempt_names_one_track_or_a_range():
    described = "n 0.74 um over tracks 1-2, p 0.56 um over track 7, channel tracks 3-6, 0 extra column(s)"
    assert Attempt(740, 560, 0).describe() == described


def test_equal_fingers_each_enclose_their_shared_contact(tmp_path):
    # both p fingers are 0.42 wide and share the contact of Y
    spice = cell(tmp_path, "NANDX1", [f"XA Y A x VNB {NFET} w=0.64 l=0.15", f"XB x B VGND VNB {NFET} w=0.64 l=0.15",
                                      f"XP Y A VPWR VPB {PFET} w=0.42 l=0.15", f"XQ Y B VPWR VPB {PFET} w=0.42 l=0.15"],
                 "A B VGND VNB VPB VPWR Y")
    result = layout(spice)
    margin = load().rule["diff_enclosure_end"]
    shared = 0
    for contact in rects(result, "licon"):
        beside = [rect for rect in rects(result, "diff")
                  if rect[0] <= contact[2] and contact[0] <= rect[2] and rect[1] <= contact[3] and contact[1] <= rect[3]]
        for rect in beside:
            assert rect[0] <= contact[0] - margin and rect[2] >= contact[2] + margin, (contact, rect)
        shared += len(beside) == 2
    assert shared


@pytest.mark.parametrize("text, message", [
    ('cell = "core"\n', r"\[cell\] must be a table"),
    ('pins = ["A"]\n', r"\[pins\] must be a table"),
])
def test_option_tables_must_be_tables(tmp_path, text, message):
    spice = tmp_path / "INVX.spice"
    spice.write_text(".subckt INVX VGND VPWR\n.ends\n")
    spice.with_suffix(".toml").write_text(text)
    with pytest.raises(netlist.SynthError, match=message):
        synth.options_for(spice)
