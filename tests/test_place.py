from collections import defaultdict
from pathlib import Path

import gdstk
import pytest

from galder import netlist, synth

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
