import pytest

from galder.fold import Finger, fold
from galder.netlist import Device
from galder.order import Slot, align, fewest_breaks, network, order, row_candidates, separate_order, shared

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
