import pytest

from galder.block import blockcheck
from galder.block.blockcheck import DumpError, compare, read_dump, tap_faults

HAND = """\
port a input a
port y output y
inst u1 INVX1 none 0.000 0.000 1.440
pin u1 A signal a
pin u1 Y signal y
pin u1 VPWR power -
pin u1 VGND ground -
pin u1 VPB power -
pin u1 VNB ground -
end
"""

ROWS = """\
row ROW_0 0.000 0.000 14.400 30 0.480
row ROW_1 0.000 3.330 14.400 30 0.480
"""


def tap(name, x, y):
    return (f"inst {name} TAP locked {x:.3f} {y:.3f} {x + 0.48:.3f}\n"
            f"pin {name} VPWR power VPWR\npin {name} VGND ground VGND\n")


def final_text(taps=None, inverter=None, extra=""):
    if taps is None:
        taps = {0.0: [0.0, 13.44, 13.92], 3.33: [0.0, 13.44, 13.92]}
    text = "port a input a\nport y output y\nport VPWR inout VPWR\nport VGND inout VGND\n" + ROWS
    text += inverter if inverter is not None else (
        "inst u1 INVX1 placed 0.480 0.000 1.920\n"
        "pin u1 A signal a\npin u1 Y signal y\npin u1 VPWR power VPWR\npin u1 VGND ground VGND\n"
        "pin u1 VPB power VPWR\npin u1 VNB ground VGND\n")
    for y, places in taps.items():
        for x in places:
            text += tap(f"t_{x}_{y}", x, y)
    return text + extra + "end\n"


def dumps(tmp_path, final, hand=HAND):
    (tmp_path / "hand.dump").write_text(hand)
    (tmp_path / "final.dump").write_text(final)
    return read_dump(tmp_path / "hand.dump"), read_dump(tmp_path / "final.dump")


def test_equal_netlists_pass(tmp_path):
    hand, final = dumps(tmp_path, final_text())
    assert compare(hand, final, {"TAP"}) == []
    assert tap_faults(final, "TAP", 28, 0.48) == []


def test_changed_connection_fails(tmp_path):
    hand, final = dumps(tmp_path, final_text().replace("pin u1 A signal a", "pin u1 A signal y"))
    assert compare(hand, final, {"TAP"}) == ["u1/A: on a in the netlist, on y in the database"]


def test_changed_master_fails(tmp_path):
    hand, final = dumps(tmp_path, final_text().replace("u1 INVX1", "u1 INVX4"))
    assert compare(hand, final, {"TAP"}) == ["u1: INVX1 in the netlist, INVX4 in the database"]


def test_removed_and_added_instances_fail(tmp_path):
    buffer = "inst rebuffer1 BUFX2 placed 2.0 0.0 3.0\npin rebuffer1 A signal a\n"
    hand, final = dumps(tmp_path, final_text(extra=buffer))
    assert compare(hand, final, {"TAP"}) == ["rebuffer1: BUFX2 added by the flow"]
    hand, final = dumps(tmp_path, final_text(inverter=""))
    assert compare(hand, final, {"TAP"}) == ["u1: missing from the database"]


def test_unconnected_pin_and_new_connection_fail(tmp_path):
    hand, final = dumps(tmp_path, final_text().replace("pin u1 Y signal y", "pin u1 Y signal -"))
    assert compare(hand, final, {"TAP"}) == ["u1/Y: on y in the netlist, on - in the database"]
    hand, final = dumps(tmp_path, final_text(), hand=HAND.replace("pin u1 Y signal y", "pin u1 Y signal -"))
    assert compare(hand, final, {"TAP"}) == ["u1/Y: on - in the netlist, on y in the database"]


def test_supply_on_wrong_rail_fails(tmp_path):
    hand, final = dumps(tmp_path, final_text().replace("pin u1 VNB ground VGND", "pin u1 VNB ground VPWR"))
    assert compare(hand, final, {"TAP"}) == ["u1/VNB: on VPWR, not VGND"]


def test_physical_cell_with_signal_fails(tmp_path):
    hand, final = dumps(tmp_path, final_text(extra="inst f1 TAP placed 5.0 0.0 5.48\npin f1 X signal a\n"))
    assert compare(hand, final, {"TAP"}) == ["f1: physical TAP has a signal connection"]


def test_unplaced_instance_fails(tmp_path):
    hand, final = dumps(tmp_path, final_text().replace("u1 INVX1 placed", "u1 INVX1 none"))
    assert compare(hand, final, {"TAP"}) == ["u1: not placed (none)"]


def test_ports_must_match(tmp_path):
    hand, final = dumps(tmp_path, final_text().replace("port y output y", "port y inout y"))
    assert compare(hand, final, {"TAP"}) == ["port y: output in the netlist, inout in the database"]
    hand, final = dumps(tmp_path, final_text().replace("port y output y\n", "port z output z\n"))
    assert compare(hand, final, {"TAP"}) == ["port y: missing from the database", "port z: added by the flow"]


def test_tap_spacing_limit(tmp_path):
    # 28 sites between tap origins is the limit; 29 is one past it
    at_limit = {0.0: [0.0, 13.44, 13.92], 3.33: [0.0, 13.44, 13.92]}
    past = {0.0: [0.0, 13.92], 3.33: [0.0, 13.44, 13.92]}
    _, final = dumps(tmp_path, final_text(taps=at_limit))
    assert tap_faults(final, "TAP", 28, 0.48) == []
    _, final = dumps(tmp_path, final_text(taps=past))
    assert tap_faults(final, "TAP", 28, 0.48) == ["ROW_0: TAP at 0.000 and 13.920 um, 29 sites apart (at most 28)"]


@pytest.mark.parametrize("places", [[0.0, 13.92, 13.92 + 4.8], [0.0, 4.8, 4.8 + 13.92]])
def test_wide_gap_found_in_either_order(tmp_path, places):
    row = "row ROW_0 0.000 0.000 19.200 40 0.480\n"
    text = final_text(taps={0.0: places}).replace(ROWS, row)
    _, final = dumps(tmp_path, text)
    faults = tap_faults(final, "TAP", 28, 0.48)
    assert len(faults) == 1 and "29 sites apart" in faults[0]


def test_row_ends_need_taps(tmp_path):
    _, final = dumps(tmp_path, final_text(taps={0.0: [0.48, 13.44, 13.92], 3.33: [0.0, 13.44]}))
    assert tap_faults(final, "TAP", 28, 0.48) == ["ROW_0: no TAP at its left end", "ROW_1: no TAP at its right end"]


def test_no_rows_fails(tmp_path):
    _, final = dumps(tmp_path, final_text().replace(ROWS, ""))
    assert "the database has no rows" in tap_faults(final, "TAP", 28, 0.48)


@pytest.mark.parametrize("text, message", [
    (HAND.replace("end\n", ""), "no end line"),
    (HAND.replace("pin u1 A signal a", "pin u1 A signal"), "cannot read"),
    (HAND.replace("pin u1 A signal a", "pin u9 A signal a"), "cannot read"),
    (HAND.replace("inst u1 INVX1 none 0.000", "inst u1 INVX1 none zero"), "cannot read"),
    (HAND.replace("port a input a", "wire a"), "cannot read"),
])
def test_garbled_dump_fails(tmp_path, text, message):
    path = tmp_path / "x.dump"
    path.write_text(text)
    with pytest.raises(DumpError, match=message):
        read_dump(path)


def test_duplicate_instance_fails(tmp_path):
    path = tmp_path / "x.dump"
    path.write_text(HAND.replace("end\n", "inst u1 INVX1 none 0.0 0.0 1.0\nend\n"))
    with pytest.raises(DumpError, match="listed twice"):
        read_dump(path)


def test_missing_dump_fails(tmp_path):
    with pytest.raises(DumpError):
        read_dump(tmp_path / "absent.dump")


def test_command_exit_codes(tmp_path, capsys):
    (tmp_path / "hand.dump").write_text(HAND)
    (tmp_path / "final.dump").write_text(final_text())
    args = [str(tmp_path / "hand.dump"), str(tmp_path / "final.dump")]
    assert blockcheck.main(args) == 0
    (tmp_path / "final.dump").write_text(final_text().replace("pin u1 A signal a", "pin u1 A signal y"))
    assert blockcheck.main(args) == 1
    assert "differs: u1/A" in capsys.readouterr().out
    (tmp_path / "final.dump").write_text("garbled\n")
    assert blockcheck.main(args) == 1
