import shutil

import pytest

from galder.verify import brute
from galder.layout.fold import Finger
from galder.layout.order import Slot

NFET = "sky130_fd_pr__nfet_01v8"
ROW = "plan:euler:brute_force                       "


def fingers_of(transistors):
    return [Finger(f"XM{number}", "n", NFET, gate, drain, source, 420, 150, 0)
            for number, (drain, gate, source) in enumerate(transistors, start=1)]


def euler_breaks(transistors):
    fingers, columns = brute.laid_out(brute.devices_of(transistors))
    return brute.breaks(brute.row_sequence(columns, "n"))


def slot(left, gate, right):
    return Slot(Finger(gate, "n", NFET, gate, left, right, 420, 150, 0), left, right)


# one edge, two odd vertices: a single trail
LONE = [("Y", "A", "VGND")]
# three edges meeting at Y: Y has degree 3 and each far end degree 1, four odd vertices, so two trails and a break
STAR = [("Y", "A", "a"), ("Y", "B", "b"), ("Y", "C", "c")]
# two components of one edge each: a trail apiece and a break between them
APART = [("Y", "A", "a"), ("Z", "B", "b")]
# the bridge: Y and VGND have degree 2, x and w degree 3; two odd vertices, one trail, no break
BRIDGE = [("Y", "A", "x"), ("Y", "C", "w"), ("x", "B", "VGND"), ("w", "D", "VGND"), ("x", "E", "w")]


@pytest.mark.parametrize("transistors, expected", [(LONE, 0), (STAR, 1), (APART, 1), (BRIDGE, 0)])
def test_worked_networks(transistors, expected):
    assert brute.brute_force(fingers_of(transistors)).breaks == expected
    assert brute.brute_force(fingers_of(transistors[::-1])).breaks == expected
    assert euler_breaks(transistors) == expected


def test_best_sequence_has_the_breaks_it_claims():
    found = brute.brute_force(fingers_of(BRIDGE))
    assert len(found.sequence) == 5
    assert brute.breaks(found.sequence) == found.breaks


def test_every_sequence_tried():
    # 3! orders, 2^3 orientations
    assert brute.brute_force(fingers_of(STAR)).tried == 48


def test_too_many_transistors_refused():
    legs = [("Y", f"G{index}", f"a{index}") for index in range(brute.LARGEST + 1)]
    with pytest.raises(brute.TooMany, match="9 transistors"):
        brute.brute_force(fingers_of(legs))


def test_break_counter_both_orders():
    sequence = [slot("Y", "A", "x"), slot("x", "B", "VGND"), slot("w", "C", "VGND")]
    assert brute.breaks(sequence) == 1
    assert brute.breaks(sequence[::-1]) == 2


def test_series_parallel_counts():
    assert [len(brute.series_parallel(edges)) for edges in range(1, 7)] == [1, 2, 4, 10, 24, 66]


def test_series_parallel_three():
    found = [brute.text(tree) for tree in brute.series_parallel(3)]
    assert found == ["S(e,e,e)", "S(e,P(e,e))", "P(e,e,e)", "P(e,S(e,e))"]


def test_wiring_names():
    tree = ("S", (brute.EDGE, ("P", (brute.EDGE, brute.EDGE))))
    assert brute.wired(tree) == [("Y", "G1", "n1"), ("n1", "G2", "VGND"), ("n1", "G3", "VGND")]


def test_lone_network_fingers():
    fingers, columns = brute.laid_out(brute.devices_of(STAR))
    assert {(finger.kind, finger.model, finger.width, finger.length) for finger in fingers} == {("n", NFET, 420, 150)}
    assert len(fingers) == 3
    assert brute.row_sequence(columns, "p") == ()


def test_rows_past_six_not_compared():
    chain = [(f"x{index}", f"G{index}", f"x{index + 1}") for index in range(7)]
    fingers, columns = brute.laid_out(brute.devices_of(chain))
    assert brute.compared("chain", fingers, columns) == []
    fingers, columns = brute.laid_out(brute.devices_of(chain[:6]))
    assert [comparison.name for comparison in brute.compared("chain", fingers, columns)] == ["chain n row"]


def pending_file(tmp_path, row=None):
    path = tmp_path / "pending"
    path.write_text("# open items\n" + (f"{ROW}{row}\n" if row else ""))
    return path


def test_just_under_the_bar(tmp_path):
    assert "89.9% is short of the bar" in brute.verdict(899, 1000, pending_file(tmp_path))
    assert brute.verdict(899, 1000, pending_file(tmp_path, "89.9% of rows match")) is None
    assert "does not state the figure reached" in brute.verdict(899, 1000, pending_file(tmp_path, "88.0% match"))


def test_at_the_bar(tmp_path):
    assert brute.verdict(9, 10, pending_file(tmp_path)) is None
    assert "remove the row" in brute.verdict(9, 10, pending_file(tmp_path, "90.0% of rows match"))


def test_missing_pending_file(tmp_path):
    with pytest.raises(brute.pending.PendingError, match="missing"):
        brute.verdict(9, 10, tmp_path / "pending")


def cell_folder(tmp_path, *names):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in names:
        for suffix in (".spice", ".toml"):
            shutil.copy(f"cells/{name}{suffix}", folder)
    return folder


def test_main_passes(tmp_path, capsys):
    folder = cell_folder(tmp_path, "INVX1", "TAP")
    assert brute.main(["--pending", str(pending_file(tmp_path)), str(folder)]) == 0
    printed = capsys.readouterr().out
    assert "1: 1, 2: 2, 3: 4, 4: 10, 5: 24, 6: 66; 107 in all" in printed
    assert f"{folder}: 2 of 2 rows match, 100.0%" in printed


def test_main_missing_pending_file(tmp_path, capsys):
    folder = cell_folder(tmp_path, "INVX1")
    assert brute.main(["--pending", str(tmp_path / "pending"), str(folder)]) == 1
    assert "the pending list is missing" in capsys.readouterr().out


def test_main_garbled_netlist(tmp_path, capsys):
    folder = cell_folder(tmp_path, "INVX1")
    (folder / "GARBLED.spice").write_text(".subckt GARBLED A Y\nXM1 Y A\n.ends GARBLED\n")
    (folder / "GARBLED.toml").write_text('[cell]\nclass = "core"\n')
    assert brute.main(["--pending", str(pending_file(tmp_path)), str(folder)]) == 1
    assert f"failure {folder / 'GARBLED.spice'}:2: XM1 needs drain, gate" in capsys.readouterr().out


def test_empty_folder_fails(tmp_path):
    found, failures = brute.folder_comparisons(tmp_path)
    assert found == [] and failures == [f"{tmp_path}: no netlist to compare"]


def test_undecodable_netlist_fails(tmp_path):
    folder = cell_folder(tmp_path)
    (folder / "BINARY.spice").write_bytes(b"\xff\xfe\x00\x81")
    (folder / "BINARY.toml").write_text('[cell]\nclass = "core"\n')
    found, failures = brute.folder_comparisons(folder)
    assert found == [] and len(failures) == 1 and failures[0].startswith(f"{folder / 'BINARY.spice'}: ")


def test_missing_options_fail(tmp_path):
    folder = cell_folder(tmp_path)
    shutil.copy("cells/INVX1.spice", folder)
    found, failures = brute.folder_comparisons(folder)
    assert failures == [f"{folder / 'INVX1.toml'}: the options file of INVX1 is missing"]
