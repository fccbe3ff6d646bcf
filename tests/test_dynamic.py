import math

import gdstk
import pytest

from galder import netlist
from galder.layout import order, place, synth
from galder.layout.fold import fold, gate_span, legal_widths
from galder.template import load

NFET = "sky130_fd_pr__nfet_01v8"
LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"


def cell(tmp_path, name, devices, ports, probes=()):
    spice = tmp_path / f"{name}.spice"
    spice.write_text(f".subckt {name} {ports}\n" + "\n".join(devices) + f"\n.ends {name}\n")
    lines = ['[cell]', 'class = "core"']
    if probes:
        lines.append("probes = [" + ", ".join(f'"{net}"' for net in probes) + "]")
    spice.with_suffix(".toml").write_text("\n".join(lines) + "\n")
    return spice


def layout(spice):
    return synth.layout_cell(netlist.read(spice), synth.options_for(spice), backend="gdstk")


def rects(result, layer):
    return [shape.rect for shape in result.shapes if shape.layer == layer]


def gates(result):
    """Channel rectangles: poly over diffusion."""
    poly = [gdstk.rectangle(rect[:2], rect[2:]) for rect in rects(result, "poly")]
    diff = [gdstk.rectangle(rect[:2], rect[2:]) for rect in rects(result, "diff")]
    found = []
    for polygon in gdstk.boolean(poly, diff, "and"):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append(tuple(round(value) for value in (x0, y0, x1, y1)))
    return sorted(found)


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


@pytest.mark.parametrize("length, span", [(150, 1), (300, 2), (630, 2), (635, 3), (1000, 3), (1110, 3), (1115, 4)])
def test_gate_span(length, span):
    assert gate_span(length) == span


def test_long_gate_takes_its_columns(tmp_path):
    spice = cell(tmp_path, "LONGX1", [
        f"XN Y A VGND VNB {NFET} w=0.42 l=0.15",
        f"XP Y A VPWR VPB {PFET} w=0.42 l=1.0"], "A VGND VNB VPB VPWR Y")
    result = layout(spice)
    # one column for the n gate under the middle column of the three that the 1.0 um p gate needs
    assert result.sites == 3 + 2
    channels = gates(result)
    long = [rect for rect in channels if rect[2] - rect[0] == 1000]
    assert len(long) == 1
    step = load().site_width
    left, right = long[0][0], long[0][2]
    contacts = [rect for rect in rects(result, "licon") if rect[1] > load()["wells.edge"]]
    # both p contacts lie outside the gate, as far from it as a 0.15 gate would keep them
    assert min(left - c[2] for c in contacts if c[2] <= left) >= (step - 150) // 2 - 85
    assert min(c[0] - right for c in contacts if c[0] >= right) >= (step - 150) // 2 - 85


def lvt_pair(tmp_path, lvt_first):
    devices = [f"XL x A VGND VNB {LVT} w=0.64 l=0.15", f"XS Y B x VNB {NFET} w=0.64 l=0.15",
               f"XP Y A VPWR VPB {PFET} w=0.42 l=0.15", f"XQ Y B VPWR VPB {PFET} w=0.42 l=0.15"]
    if not lvt_first:
        devices = [f"XS x B VGND VNB {NFET} w=0.64 l=0.15", f"XL Y A x VNB {LVT} w=0.64 l=0.15",
                   f"XP Y A VPWR VPB {PFET} w=0.42 l=0.15", f"XQ Y B VPWR VPB {PFET} w=0.42 l=0.15"]
    return cell(tmp_path, "LVTX1", devices, "A B VGND VNB VPB VPWR Y")


@pytest.mark.parametrize("lvt_first", [True, False])
def test_lvt_beside_standard_keeps_lvtn_spacing(tmp_path, lvt_first):
    result = layout(lvt_pair(tmp_path, lvt_first))
    rules = load().rule
    lvtn = rects(result, "lvtn")
    assert len(lvtn) == 1
    n_channels = [rect for rect in gates(result) if rect[3] < load()["wells.edge"]]
    inside = [rect for rect in n_channels if distance(rect, lvtn[0]) == 0 and lvtn[0][0] <= rect[0]]
    outside = [rect for rect in n_channels if rect not in inside]
    assert len(inside) == 1 and len(outside) == 1
    low, standard = inside[0], outside[0]
    # both share one unbroken diffusion
    n_diff = gdstk.boolean([gdstk.rectangle(r[:2], r[2:]) for r in rects(result, "diff") if r[3] < 1665], [], "or")
    assert len(n_diff) == 1
    # lvtn.4b, lvtn.3a of the kit's deck, and lvtn.3b of Magic between the two channels
    margin = rules["implant_gate_enclosure"]
    assert lvtn[0][0] <= low[0] - margin and lvtn[0][2] >= low[2] + margin
    assert lvtn[0][1] <= low[1] - margin and lvtn[0][3] >= low[3] + margin
    assert distance(lvtn[0], standard) >= rules["implant_gate_enclosure"]
    assert distance(low, standard) >= rules["lvtn_gate_space_across"]


def test_lvtn_keeps_off_the_row_edge(tmp_path):
    result = layout(lvt_pair(tmp_path, True))
    half = load().rule["lvtn_space"] / 2
    assert all(rect[1] >= half and rect[3] <= load().height - half for rect in rects(result, "lvtn"))


def test_lvt_fingers_fold_under_a_lower_limit():
    devices = [netlist.Device("XL", "n", LVT, "Y", "A", "VGND", "VNB", 840, 150, 1),
               netlist.Device("XS", "n", NFET, "Y", "B", "VGND", "VNB", 740, 150, 2)]
    fingers = fold(devices, 740, 1120)
    assert [(finger.device, finger.width) for finger in fingers] == [("XL", 420), ("XL", 420), ("XS", 740)]
    assert legal_widths(devices, "n", 740) == [740]
    assert legal_widths(devices[:1], "n", 740) == [740, 475]


def test_tallest_lvt_finger_reaches_the_gate_contacts(tmp_path):
    spice = cell(tmp_path, "LVTTALLX1", [f"XN Y A VGND VNB {LVT} w=0.685 l=0.15",
                                         f"XP Y A VPWR VPB {PFET} w=1.12 l=0.15"], "A VGND VNB VPB VPWR Y")
    result = layout(spice)
    rules = load().rule
    [channel] = [rect for rect in gates(result) if rect[3] < load()["wells.edge"]]
    assert (channel[1], channel[3]) == (370, 1055)
    [lvtn] = rects(result, "lvtn")
    assert lvtn[1] == rules["lvtn_space"] // 2
    [npc] = rects(result, "npc")
    assert npc[1] - channel[3] == rules["npc_gate_space"]
    poly_licon = min(rect[1] for rect in rects(result, "licon") if rect[1] > channel[3])
    assert poly_licon - channel[3] == rules["poly_licon_to_diff"]


def dynamic(tmp_path, probe):
    return cell(tmp_path, "DYNX1", [
        f"XPC Z CLK VPWR VPB {PFET} w=0.42 l=0.15",
        f"XNA Z A VGND VNB {LVT} w=0.42 l=0.15",
        f"XNO X Z VGND VNB {NFET} w=0.42 l=0.15",
        f"XPO X Z VPWR VPB {PFET} w=0.42 l=0.15"], "A CLK VGND VNB VPB VPWR X", probes=[probe])


def test_dynamic_node_is_labelled(tmp_path):
    result = layout(dynamic(tmp_path, "Z"))
    labels = [label for label in result.labels if label[0] == "Z"]
    assert len(labels) == 1 and labels[0][1] == "li1_label"
    _, _, x, y = labels[0]
    assert any(shape.net == "Z" and shape.layer == "li1" and distance(shape.rect, (x, y, x, y)) == 0
               for shape in result.shapes)


def test_probe_must_be_an_inner_net(tmp_path):
    spice = cell(tmp_path, "INVX1", [f"XN Y A VGND VNB {NFET} w=0.42 l=0.15",
                                     f"XP Y A VPWR VPB {PFET} w=0.42 l=0.15"],
                 "A VGND VNB VPB VPWR Y", probes=["Y"])
    with pytest.raises(netlist.SynthError, match="probed net Y"):
        synth.synthesise(spice, tmp_path / "build")


def test_contact_strap_reaches_a_routing_vertex():
    rules, template = load().rule, load()
    # a 0.42 lvt finger leaves room for one contact only; it must still take in track 1
    bottom, top = place.row_span("n", 420, "lvtn")
    stack = place.contact_stack("n", bottom, top)
    low, high = stack[0][0] - rules["li1_enclosure_end"], stack[-1][1] + rules["li1_enclosure_end"]
    half = rules["li1_width"] // 2
    assert any(low <= template.track_y(row) - half and template.track_y(row) + half <= high
               for row in template.routing_rows)


def long_columns():
    """Four columns, the middle two under one long p gate."""
    short = order.Slot(fold(
        [netlist.Device("XS", "n", NFET, "Y", "A", "VGND", "VNB", 420, 150, 1)], 740, 1120)[0], "Y", "VGND")
    long = order.Slot(fold(
        [netlist.Device("XL", "p", PFET, "Y", "B", "VPWR", "VPB", 420, 500, 2)], 740, 1120)[0], "Y", "VPWR")
    return [order.Column(n=short), order.Column(p=long, p_offset=0), order.Column(p=long, p_offset=1),
            order.Column(n=short)]


@pytest.mark.parametrize("x, index", [(960, 1), (1440, 1), (1920, 3), (0, 0), (5000, 4)])
def test_extra_column_goes_to_the_nearest_edge_outside_a_long_gate(x, index):
    widened = place.widen(long_columns(), [x])
    assert len(widened) == 5
    assert widened[index] == order.Column()
    assert [column.p_offset for column in widened if column.p] == [0, 1]


def test_extra_column_without_a_place_goes_to_the_middle():
    widened = place.widen(long_columns(), [None])
    assert widened[1] == order.Column()



def test_probe_is_named_blind_to_case(tmp_path):
    result = synth.synthesise(dynamic(tmp_path, "z"), tmp_path / "build", backend="gdstk")
    assert [label[0] for label in result.labels if label[1] == "li1_label" and label[0] not in ("A", "CLK", "X")] == ["Z"]
