from pathlib import Path

import gdstk
import pytest

from galder import netlist
from galder.layout import synth
from galder.layout.fold import fold
from galder.layout.place import Shape
from galder.layout.fold import Infeasible
from galder.layout.place import pad_span
from galder.layout.route import (Grid, Router, bridge, closed, connections, corner_gaps, cuts_clash, filled, lost,
                          place_pins, reserve_pins, too_close)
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


def test_kept_pin_takes_the_pair_farthest_from_track_4():
    # every pair of vertices on the strap costs the same
    grid = Grid([strap(3, 2, 7, "A")], 3)
    assert reserve_pins(grid, Router(grid, ["A"]), ["A"])["A"] == [(3, 6), (3, 7)]


def test_kept_pin_off_its_shape_is_a_group_to_join():
    # the pad of B beside track 2 rules out the only pair that touches the pad of A on track 1
    grid = Grid([strap(1, 1, 1, "A"), strap(2, 2, 2, "B")], 3)
    router = Router(grid, ["A", "B"])
    pins = reserve_pins(grid, router, ["A"])
    assert "A" not in router.joined
    assert connections(grid, router, ["A"])["A"] == [{("li", 1, 1)}, {("li", i, j) for i, j in pins["A"]}]


def test_pin_landing_keeps_the_mcon_spacing_to_its_own_cut():
    # an mcon of A routed on track 1 beside the strap pushes the pin up one track
    grid = Grid([strap(3, 1, 7, "A")], 3)
    cut = {("li", 2, 1), ("via", 2, 1), ("m1", 2, 1)}
    for used, pins in [(set(), [(3, 1), (3, 2)]), (cut, [(3, 2), (3, 3)])]:
        router = Router(grid, ["A"])
        router.used = {"A": used}
        assert place_pins(grid, router, ["A"])["A"] == pins


def box(x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1))


@pytest.mark.parametrize("dy, gaps", [(85, 1), (154, 1), (156, 0)])
def test_corner_gap_counts_the_diagonal(dy, gaps):
    # two li1 squares 0.07 apart in x, corner to corner: hypot(70, 154) = 168.9 and hypot(70, 156) = 171.0
    first, second = box(0, 0, 170, 170), box(240, 170 + dy, 410, 340 + dy)
    for polygons in ([first, second], [second, first]):
        assert len(corner_gaps(polygons, 170)) == gaps


def test_corner_gap_within_one_polygon():
    # a gate pad joined on track 3 to a wire that turns up 0.07 to its left, 0.085 above its top (DFFX1 before
    # the bridge, as drawn at 3522895)
    pad, track_3, wire = box(3035, 1165, 3205, 1495), box(2725, 1210, 3205, 1380), box(2795, 1580, 2965, 2320)
    joined = gdstk.boolean([pad, track_3, box(2555, 1165, 2725, 1750), box(2555, 1580, 2965, 1750), wire], [], "or")
    assert len(joined) == 1
    assert corner_gaps(joined, 170) == [((2965, 1580), (3035, 1495))]


def test_corner_gap_leaves_wires_and_inside_corners_alone():
    # an L of two 0.17 wires, and a wire across the end of another: no gap anywhere
    ell = gdstk.boolean([box(0, 0, 1000, 170), box(830, 0, 1000, 1000)], [], "or")
    tee = gdstk.boolean([box(0, 0, 1000, 170), box(415, 170, 585, 800)], [], "or")
    assert corner_gaps(ell, 170) == [] and corner_gaps(tee, 170) == []


def pad(column, net):
    """A gate pad as the placer draws it, off the track grid: 0.085 under the li1 of track 4."""
    x, half = column * load()["tracks.li1_step"], load().rule["li1_width"] // 2
    return Shape("li1", (x - half, pad_span()[0], x + half, pad_span()[1]), net)


def gaps_of(grid, router, net):
    pieces = [shape.outline for shape in grid.fixed if shape.net == net and shape.layer == "li1"]
    pieces += [[(r[0], r[1]), (r[2], r[1]), (r[2], r[3]), (r[0], r[3])]
               for key in router.used[net] for layer, r in grid.resources[key] if layer == "li1"]
    return corner_gaps(filled(pieces, 170), 170)


def test_bridge_joins_a_vertex_diagonal_to_its_pad():
    grid = Grid([pad(3, "A")], 4)
    router = Router(grid, ["A"])
    router.used = {"A": {("li", 4, 4), ("li", 4, 5), ("liv", 4, 4)}}
    assert len(gaps_of(grid, router, "A")) == 1
    bridge(grid, router, 170)
    assert gaps_of(grid, router, "A") == []
    added = router.used["A"] - {("li", 4, 4), ("li", 4, 5), ("liv", 4, 4)}
    assert len(added) == 2 and all(grid.usable(key, "A") for key in added)


def test_bridge_fails_where_another_net_holds_every_way():
    grid = Grid([pad(3, "A")], 4)
    router = Router(grid, ["A", "B"])
    router.used = {"A": {("li", 4, 4)}}
    router.reserved["B"] = {("li", 3, 4), ("li", 4, 3), ("li", 4, 5), ("li", 5, 4)}
    with pytest.raises(Infeasible, match="li1 of A meets itself corner to corner at"):
        bridge(grid, router, 170)


def test_closed_refuses_met1_that_meets_itself_corner_to_corner():
    # a met1 shape of A off the grid, 0.05 left of and 0.07 below the landing on column 2, track 3
    grid = Grid([Shape("met1", (0, 900, 285, 1110), "A")], 3)
    router = Router(grid, ["A"])
    router.used = {"A": {("m1", 2, 3)}}
    with pytest.raises(Infeasible, match="met1 of A meets itself corner to corner"):
        closed(grid, router)
