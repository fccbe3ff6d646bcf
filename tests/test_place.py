from collections import defaultdict
from pathlib import Path

import gdstk

from galder import netlist, synth

ROOT = Path(__file__).resolve().parent.parent


def polygons(shapes):
    found = defaultdict(list)
    for shape in shapes:
        found[shape.layer].append(gdstk.Polygon(shape.outline))
    return found


def test_backends_draw_the_same_invx1():
    circuit = netlist.read(ROOT / "cells" / "INVX1.spice")
    options = synth.options_for(ROOT / "cells" / "INVX1.spice")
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
