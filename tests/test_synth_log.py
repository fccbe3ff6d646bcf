import shutil
from pathlib import Path

import pytest

from galder import netlist
from galder.layout import route, synth
from galder.layout.fold import Infeasible
from galder.layout.place import Shape
from galder.layout.route import Crossing, Grid, Router, connections
from galder.template import load

ROOT = Path(__file__).resolve().parent.parent
INVX1 = ROOT / "cells" / "INVX1.spice"

# two made-up failures of the router, the near one with two nets crossing and the far one with three
NEAR = Crossing("nets still cross after 40 rounds of rip-up: A, Y", [480, 1440],
                [(("A", "Y"), "m1", 480, 2), (("A", "Y"), "m1", 1440, 5)])
FAR = Crossing("nets still cross after 40 rounds of rip-up: A, VGND, Y", [1200],
               [(("A", "VGND"), "li", 1200, 1), (("A", "Y"), "m1", 1200, 4), (("VGND", "Y"), "mcon", 1440, 4)])
NO_PATH = Infeasible("net Y has no path on the free tracks", [960])


def strap(column, first_row, last_row, net):
    template, half = load(), load().rule["li1_width"] // 2
    x = column * template["tracks.li1_step"]
    return Shape("li1", (x - half, template.track_y(first_row) - half, x + half, template.track_y(last_row) + half), net)


def lines_of(monkeypatch, failures, extra_columns=0):
    """The log of INVX1 with every attempt routing the same order twice, and the router failing with failures
    in turn."""
    calls = []

    def failing(shapes, sites, ports):
        calls.append(sites)
        raise failures[(len(calls) - 1) % len(failures)]

    orders = synth.column_orders
    monkeypatch.setattr(synth, "column_orders", lambda fingers, height: orders(fingers, height)[:1] * 2)
    monkeypatch.setattr(route, "route", failing)
    options = synth.options_for(INVX1)
    options.extra_columns = extra_columns
    with pytest.raises(synth.SynthError) as raised:
        synth.layout_cell(netlist.read(INVX1), options, backend="gdstk")
    return synth.attempt_lines(raised.value.attempts).splitlines()


def test_router_gives_the_nets_layer_and_place_of_a_crossing():
    # A and B each join a strap below and above one of the other's, in a cell one site wide
    shapes = [strap(1, 1, 1, "A"), strap(1, 5, 5, "A"), strap(1, 3, 3, "B"), strap(1, 7, 7, "B")]
    grid = Grid(shapes, 1)
    router = Router(grid, ["A", "B"])
    with pytest.raises(Crossing) as raised:
        router.run(connections(grid, router, ["A", "B"]))
    spots = raised.value.spots
    assert spots and {nets for nets, *_ in spots} == {("A", "B")} and {layer for _, layer, *_ in spots} == {"m1"}
    assert {x for _, _, x, _ in spots} == {240} and {track for *_, track in spots} <= set(load().routing_rows)
    assert synth.reported(raised.value) == (
        f"nets still cross after {route.ROUNDS} rounds of rip-up: A, B; A and B on m1 at x = 0.24 um, "
        f"tracks {min(track for *_, track in spots)} to {max(track for *_, track in spots)}")


@pytest.mark.parametrize("failures, closest", [((FAR, NEAR), 2), ((NEAR, FAR), 1)])
def test_the_closest_order_is_reported_whichever_is_tried_first(monkeypatch, failures, closest):
    lines = lines_of(monkeypatch, failures)
    assert len(lines) == 2
    for line in lines:
        assert f": column order {closest} of 2 (the closest): nets still cross after 40 rounds of rip-up: A, Y; " in line
        assert line.endswith("A and Y on m1 at x = 0.48 um, track 2; A and Y on m1 at x = 1.44 um, track 5")
        assert "VGND" not in line


@pytest.mark.parametrize("failures", [(FAR, NEAR), (NEAR, FAR)])
def test_the_wider_attempt_still_takes_its_column_where_the_narrowest_order_failed(monkeypatch, failures):
    lines = lines_of(monkeypatch, failures, extra_columns=1)
    assert len(lines) == 4
    assert f"1 extra column(s) near x = {failures[0].where[len(failures[0].where) // 2] / 1000:g} um: " in lines[2]


def test_failing_attempt_names_the_nets_their_layer_and_place(monkeypatch):
    lines = lines_of(monkeypatch, [FAR])
    assert lines[0].startswith("attempt 1: n 0.74 um over ")
    assert lines[0].endswith(
        ", 0 extra column(s): column order 1 of 2 (the closest): nets still cross after 40 rounds of rip-up: "
        "A, VGND, Y; A and VGND on li at x = 1.2 um, track 1; A and Y on m1 at x = 1.2 um, track 4; "
        "VGND and Y on mcon at x = 1.44 um, track 4")


def test_crossings_that_touch_are_one_place():
    spots = [(("A", "B"), "m1", 480, 3), (("A", "B"), "m1", 960, 3), (("A", "B"), "m1", 720, 2),
             (("A", "B"), "li", 720, 3), (("A", "B", "C"), "m1", 720, 3)]
    assert synth.reported(Crossing("nets still cross", [], spots)) == (
        "nets still cross; A and B on li at x = 0.72 um, track 3; A and B on m1 at x = 0.48 to 0.96 um, "
        "tracks 2 to 3; A, B and C on m1 at x = 0.72 um, track 3")


@pytest.mark.parametrize("failures, closest", [((NO_PATH, NEAR), 2), ((NEAR, NO_PATH), 1)])
def test_a_failure_without_crossing_nets_ranks_behind_a_crossing(monkeypatch, failures, closest):
    for line in lines_of(monkeypatch, failures):
        assert f"column order {closest} of 2 (the closest): nets still cross" in line


def test_failures_without_crossing_nets_keep_their_reason(monkeypatch):
    lines = lines_of(monkeypatch, [NO_PATH])
    assert len(lines) == 2
    assert all(line.endswith(": column order 1 of 2 (the closest): net Y has no path on the free tracks")
               for line in lines)


def test_infeasible_fold_gets_a_line_with_its_reason(monkeypatch):
    folded = synth.fold.fold

    def fold(devices, largest_n, largest_p):
        if largest_p < 1000:
            raise Infeasible("XMP: W 1.12 um against a 0.56 um finger needs 3 fingers, under the floor")
        return folded(devices, largest_n, largest_p)

    monkeypatch.setattr(synth.fold, "fold", fold)
    lines = lines_of(monkeypatch, [NEAR])
    assert len(lines) == 2 and "A and Y on m1" in lines[0]
    assert lines[1].startswith("attempt 2: n 0.74 um over ")
    assert lines[1].endswith(", 0 extra column(s): XMP: W 1.12 um against a 0.56 um finger needs 3 fingers, "
                             "under the floor")


def test_log_file_of_a_failing_cell(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(INVX1, cells / "INVX1.spice")
    (cells / "INVX1.toml").write_text((ROOT / "cells" / "INVX1.toml").read_text().replace(
        "[cell]", "[cell]\nextra_columns = 0", 1))
    lines = lines_of(monkeypatch, (FAR, NEAR))
    with pytest.raises(synth.SynthError):
        synth.synthesise(cells / "INVX1.spice", tmp_path / "build", backend="gdstk")
    assert (tmp_path / "build" / "synth" / "INVX1.log").read_text().splitlines() == lines
