import pytest

from galder.layout.fold import Finger, fold
from galder.netlist import Device
from galder.layout.order import (Alignments, Column, Slot, align, density, fewest_breaks, gate_spans, network, order,
                          orders, row_candidates, separate_order, shared)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def transistor(name, drain, gate, source):
    return Finger(name, "n", NFET, gate, drain, source, 420, 150, 0)


def star(legs):
    return [transistor(f"X{index}", f"D{index}", f"G{index}", "VGND") for index in range(legs)]


def check_breaks(fingers, breaks):
    assert fewest_breaks(network(fingers)) == breaks
    assert len(row_candidates(fingers)[0]) == breaks + 1


def test_one_transistor():
    check_breaks([transistor("X0", "Y", "A", "VGND")], 0)


def test_series_pair():
    check_breaks([transistor("X0", "x", "A", "VGND"), transistor("X1", "Y", "B", "x")], 0)


def test_even_component():
    check_breaks([transistor(f"X{index}", "Y", "A", "VGND") for index in range(4)], 0)


@pytest.mark.parametrize("legs, breaks", [(3, 1), (4, 1), (5, 2)])
def test_star(legs, breaks):
    check_breaks(star(legs), breaks)


def test_two_components():
    check_breaks([transistor("X0", "Y", "A", "VGND"), transistor("X1", "Z", "B", "W")], 1)


def nor2():
    return [Device("XA", "n", NFET, "Y", "A", "VGND", "VNB", 1480, 150, 1),
            Device("XB", "n", NFET, "Y", "B", "VGND", "VNB", 1480, 150, 2),
            Device("PA", "p", PFET, "x", "A", "VPWR", "VPB", 2240, 150, 3),
            Device("PB", "p", PFET, "Y", "B", "x", "VPB", 2240, 150, 4)]


@pytest.mark.parametrize("reverse", [False, True])
def test_joint_search_beats_separate(reverse):
    devices = nor2()[::-1] if reverse else nor2()
    fingers = fold(devices, 740, 1120)
    joint = order(fingers)
    assert len(separate_order(fingers)) > len(joint)
    assert len(joint) == 4
    assert shared(joint) == len(joint)
    assert all(column.n.gate == column.p.gate for column in joint)


def slot(kind, gate, left="D", right="S"):
    finger = Finger(f"{kind}{gate}", kind, NFET if kind == "n" else PFET, gate, left, right, 420, 150, 0)
    return Slot(finger, left, right)


def strip(kind, gates):
    """Slots in series, each sharing a node with the next."""
    return [slot(kind, gate, f"x{index}", f"x{index + 1}") for index, gate in enumerate(gates)]


def n_gap(columns):
    filled = [index for index, column in enumerate(columns) if column.n]
    return filled[1] - filled[0] - 1


def test_break_alone_in_row():
    columns = align([[slot("n", "A")], [slot("n", "B")]], [])
    assert [column.n and column.n.gate for column in columns] == ["A", None, None, "B"]


def test_break_filled_by_other_row():
    columns = align([[slot("n", "A")], [slot("n", "B")]], [strip("p", "AXYB")])
    assert len(columns) == 4
    assert shared(columns) == 2
    assert n_gap(columns) == 2


def test_break_not_closed_to_one_column():
    columns = align([[slot("n", "A")], [slot("n", "B")]], [strip("p", "AXB")])
    assert len(columns) == 4
    assert n_gap(columns) >= 2


def test_density_counts_nets_side_by_side():
    # contacts: x0 A x1 B x2 A x3 B x4, so x1 and x2 ... each net twice, overlapping
    gates = "ABAB"
    nets = ["r", "m", "n", "m", "n"]
    columns = [Column(n=Slot(Finger(f"X{i}", "n", NFET, gate, nets[i], nets[i + 1], 420, 150, 0), nets[i], nets[i + 1]))
               for i, gate in enumerate(gates)]
    assert density(columns, "n") == 2
    assert density(columns, "n", skip=("m",)) == 1
    assert density(columns, "p") == 0


def test_gate_spans_skip_contacts_side_by_side():
    def pads(gates):
        return [Column(n=slot("n", gate)) for gate in gates]
    assert gate_spans(pads("AAB")) == []
    assert gate_spans(pads("ABA")) == [(1, 4)]
    assert gate_spans(pads("BAA")) == []


def aoi22x2():
    devices = []
    for index, (gate, drain, source) in enumerate([("A1", "Y", "n1"), ("A2", "n1", "VGND"), ("B1", "Y", "n2"),
                                                   ("B2", "n2", "VGND")]):
        devices.append(Device(f"XN{index}", "n", NFET, drain, gate, source, "VNB", 1480, 150, index))
    for index, (gate, drain, source) in enumerate([("A1", "p", "VPWR"), ("A2", "p", "VPWR"), ("B1", "Y", "p"),
                                                   ("B2", "Y", "p")]):
        devices.append(Device(f"XP{index}", "p", PFET, drain, gate, source, "VPB", 2240, 150, index))
    return fold(devices, 740, 1120)


def test_roomier_order_follows_the_narrowest():
    found = orders(aoi22x2(), tracks={"n": 2, "p": 3}, skip=("VGND", "VPWR"))
    assert len(found) == 2
    narrowest, roomier = found
    assert len(narrowest) <= len(roomier)
    assert density(roomier, "n", ("VGND", "VPWR")) <= 2 < density(narrowest, "n", ("VGND", "VPWR"))


def test_tie_goes_to_the_order_without_a_break():
    # DOR2X1: the lvt evaluate network and the standard inverter nfet can meet at VGND, which costs an implant
    # column instead of a break, and the p row is as wide either way
    lvt, standard = "sky130_fd_pr__nfet_01v8_lvt", NFET
    devices = [Device("XMPC", "p", PFET, "Z", "CLK", "VPWR", "VPB", 420, 150, 1),
               Device("XMPK", "p", PFET, "Z", "X", "VPWR", "VPB", 420, 500, 2),
               Device("XMNA", "n", lvt, "Z", "A", "sf", "VNB", 420, 150, 3),
               Device("XMNB", "n", lvt, "Z", "B", "sf", "VNB", 420, 150, 4),
               Device("XMNF", "n", lvt, "sf", "CLK", "VGND", "VNB", 640, 150, 5),
               Device("XMPO", "p", PFET, "X", "Z", "VPWR", "VPB", 1120, 150, 6),
               Device("XMNO", "n", standard, "X", "Z", "VGND", "VNB", 420, 150, 7)]
    columns = order(fold(devices, 740, 1120), skip=("VGND", "VPWR"))
    row = [column.n for column in columns if column.n and column.n_offset == 0]
    assert len(row) == 4
    assert all(before.right == after.left for before, after in zip(row, row[1:]))


def test_alignments_shared_between_row_orders_change_no_alignment():
    # what one pair of row orders worked out serves the next only where their ends agree
    fingers = fold(nor2(), 740, 560)
    rows = [row_candidates([finger for finger in fingers if finger.kind == kind]) for kind in "np"]
    assert len(rows[0]) * len(rows[1]) > 4
    found = Alignments()
    for n_strips in rows[0]:
        for p_strips in rows[1]:
            assert align(n_strips, p_strips, found=found) == align(n_strips, p_strips)
    assert found.best
