import pytest

from galder.layout.fold import Infeasible, finger_count, fold, legal_widths
from galder.netlist import Device
from galder.template import drawable_widths, implant_headroom, largest_finger


def device(name, kind, width):
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    bulk = "VNB" if kind == "n" else "VPB"
    return Device(name, kind, model, "Y", "A", "VGND" if kind == "n" else "VPWR", bulk, width, 150, 1)


def test_split_under_floor_infeasible():
    with pytest.raises(Infeasible):
        finger_count(800, 740)


def test_nfet_at_smaller_finger_infeasible():
    with pytest.raises(Infeasible, match="X0"):
        fold([device("X0", "n", 740)], 700, 1120)


def test_exact_halves():
    assert finger_count(1480, 740) == (2, 740)


def test_one_past_largest_adds_finger():
    assert finger_count(740, 740) == (1, 740)
    assert finger_count(1485, 740) == (3, 495)


def test_uneven_split_within_percent():
    count, finger = finger_count(2000, 740)
    assert count == 3
    assert 420 <= finger <= 740 and finger % 5 == 0
    assert abs(count * finger - 2000) <= 20


def test_finger_at_floor():
    assert finger_count(840, 740) == (2, 420)


def test_finger_under_floor():
    with pytest.raises(Infeasible):
        finger_count(830, 740)


def test_snap_within_percent():
    assert finger_count(1010, 2000, grid=100) == (1, 1000)


def test_snap_past_percent():
    with pytest.raises(Infeasible, match="within 1%"):
        finger_count(1011, 2000, grid=100)


def test_fold_gives_each_finger():
    fingers = fold([device("X0", "n", 1480), device("X1", "p", 1120)], 740, 1120)
    assert [(finger.name, finger.width) for finger in fingers] == [("X0#0", 740), ("X0#1", 740), ("X1#0", 1120)]


@pytest.mark.parametrize("reverse", [False, True])
def test_legal_widths_inverter(reverse):
    devices = [device("X0", "n", 740), device("X1", "p", 1120)]
    if reverse:
        devices.reverse()
    assert legal_widths(devices, "n", 740) == [740]
    assert legal_widths(devices, "p", 1120) == [1120, 560]


@pytest.mark.parametrize("widths", [(840, 1000), (1000, 840)])
def test_legal_widths_suit_every_device(widths):
    devices = [device(f"X{index}", "n", width) for index, width in enumerate(widths)]
    assert legal_widths(devices, "n", 740) == [740, 500]


def test_implanted_n_finger_takes_the_room_under_the_gate_contacts():
    assert implant_headroom("n") == 45 and implant_headroom("p") == 0
    assert largest_finger("n", True) == 685 and largest_finger("n", True, 600) == 545
    assert largest_finger("p", True) == 1030 and largest_finger("n", False, 600) == 600


@pytest.mark.parametrize("kind, implanted, ranges", [
    ("n", False, [(420, 740), (840, None)]),
    ("n", True, [(420, 685), (840, None)]),
    ("p", False, [(420, None)]),
    ("p", True, [(420, None)])])
def test_drawable_widths(kind, implanted, ranges):
    assert drawable_widths(kind, implanted) == ranges
