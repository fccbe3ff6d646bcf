from pathlib import Path

import gdstk
import pytest

from galder import netlist, synth
from galder.route import cuts_clash, too_close

ROOT = Path(__file__).resolve().parent.parent


def square(x, y, size=170):
    return [gdstk.rectangle((x, y), (x + size, y + size))]


@pytest.mark.parametrize("gap, close", [(165, True), (170, False)])
def test_spacing_side_by_side(gap, close):
    assert too_close(square(0, 0), square(170 + gap, 0), 170) is close
    assert too_close(square(170 + gap, 0), square(0, 0), 170) is close


@pytest.mark.parametrize("gap, close", [(165, True), (171, False)])
def test_spacing_corner_to_corner(gap, close):
    step = gap / 2 ** 0.5
    assert too_close(square(0, 0), square(170 + step, 170 + step), 170) is close


@pytest.mark.parametrize("gap, clash", [(185, True), (190, False)])
def test_mcon_spacing(gap, clash):
    first, second = (0, 0, 170, 170), (170 + gap, 0, 340 + gap, 170)
    assert cuts_clash([first, second], 190) is clash
    assert cuts_clash([second, first], 190) is clash
    assert not cuts_clash([first, first], 190)


def test_invx1_pins_reach_two_tracks():
    circuit = netlist.read(ROOT / "cells" / "INVX1.spice")
    result = synth.layout_cell(circuit, synth.options_for(ROOT / "cells" / "INVX1.spice"))
    assert set(result.pins) == {"A", "Y"}
    for sites in result.pins.values():
        assert len({row for _, row in sites}) == 2


def test_schedule_shortens_p_first_then_widens():
    circuit = netlist.read(ROOT / "cells" / "INVX1.spice")
    attempts = [(one.largest_n, one.largest_p, one.extra) for one in synth.schedule(circuit.devices, 1)]
    assert attempts == [(740, 1120, 0), (740, 560, 0), (740, 1120, 1), (740, 560, 1)]
