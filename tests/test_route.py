from pathlib import Path

import gdstk
import pytest

from galder import netlist, synth
from galder.fold import fold
from galder.place import Shape
from galder.route import Grid, Router, cuts_clash, filled, lost, reserve_pins, too_close
from galder.template import load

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


OAI = """.subckt OAIX1 A B C D E VGND VNB VPB VPWR X
XN1 Y A m1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN2 Y B m1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN3 m1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN4 m1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XN5 Y E VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XP1 Y A m8 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 m8 B m7 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP3 Y C m11 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP4 m11 D m7 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP5 m7 E VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XNO X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPO X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends OAIX1
"""


AND3 = """.subckt AND3X2 A B C VGND VNB VPB VPWR X
Xn3 Y A m2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
Xn4 m2 B m1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
Xn5 m1 C VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
Xp6 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
Xp7 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
Xp8 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=2.24 l=0.15
XNO X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XPO X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends AND3X2
"""


def synthesised(tmp_path, name, text):
    spice = tmp_path / f"{name}.spice"
    spice.write_text(text)
    (tmp_path / f"{name}.toml").write_text('[cell]\nclass = "core"\n')
    return spice, synth.synthesise(spice, tmp_path / "build", backend="gdstk")


def final_fingers(spice, result):
    final = [attempt for attempt in synth.schedule(netlist.read(spice).devices, 2)
             if result.attempts[-1].startswith(attempt.describe())][0]
    return fold(netlist.read(spice).devices, final.largest_n, final.largest_p)


def test_first_route_fails_and_a_later_attempt_is_legal(tmp_path):
    spice, result = synthesised(tmp_path, "AND3X2", AND3)
    assert len(result.attempts) > 1
    assert "nets still cross" in result.attempts[0] and "p 1.12 um" in result.attempts[0]
    assert "routed" in result.attempts[-1]
    log = (tmp_path / "build" / "synth" / "AND3X2.log").read_text().splitlines()
    assert len(log) == len(result.attempts)
    # the 0.74 um nfet has no legal shorter finger, so it stays whole while the p row shrinks
    fingers = final_fingers(spice, result)
    assert all(finger.width >= 420 for finger in fingers)
    assert [finger.width for finger in fingers if finger.device == "XNO"] == [740]


def test_oai_routes_in_its_first_attempt(tmp_path):
    # this cell failed its first route before pins were placed after the nets
    spice, result = synthesised(tmp_path, "OAIX1", OAI)
    assert len(result.attempts) == 1 and "routed" in result.attempts[0]
    assert all(finger.width >= 420 for finger in final_fingers(spice, result))


@pytest.mark.parametrize("gap, pieces", [(140, 2), (135, 1)])
def test_gap_filled_only_under_the_spacing(gap, pieces):
    # two met1 landings on neighbouring tracks that overlap by 0.05 in x
    upper = [(0, 0), (290, 0), (290, 230), (0, 230)]
    lower = [(240, -230 - gap), (530, -230 - gap), (530, -gap), (240, -gap)]
    for order in ([upper, lower], [lower, upper]):
        assert len(filled(order, 140)) == pieces


def strap(column, first_row, last_row, net):
    """li1 over one column of routing vertices, from one track to another."""
    template, half = load(), load().rule["li1_width"] // 2
    x = column * template["tracks.li1_step"]
    return Shape("li1", (x - half, template.track_y(first_row) - half, x + half, template.track_y(last_row) + half), net)


def test_kept_pin_lands_on_its_own_shape():
    # straps at the two ends of an eight-site row
    grid = Grid([strap(1, 1, 2, "A"), strap(15, 1, 2, "A")], 8)
    router = Router(grid, ["A"])
    pins = reserve_pins(grid, router, ["A"])
    assert all(grid.owner.get(("li", i, j)) == "A" for i, j in pins["A"])
    assert router.joined == {"A"}


def test_pin_room_counts_the_vertices_beside_another_net():
    # the taken vertex lies between a free one and a pad of net B
    grid = Grid([strap(3, 4, 4, "B")], 3)
    assert grid.fixed_nets[("li", 3, 4)] == {"B"}
    assert lost(grid, "A", [("li", 2, 4)]) == {("li", 1, 4), ("li", 2, 4), ("li", 3, 4)}
