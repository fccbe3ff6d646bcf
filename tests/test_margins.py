import math
import os
import re

import pytest

from galder.verify import margins
from galder.verify.margins import Comparison, MarginError

VALUES = ("row,where,value,unit,netlist\n"
          "hold_DAND2X1,tt_025C_1v80,0.99984,VDD,layout\n"
          "hold_DAND2X1,ss_100C_1v60,0.99995,VDD,layout\n"
          "release_RNCL2W11OF2X1,ss_100C_1v60 temp=-40,248.38,ps,layout\n")

NETLIST = """* DAND2X1, extracted by Magic
.subckt DAND2X1 A B CLK VGND VNB VPB VPWR X
X0 VPWR z X VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X1 VGND z X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 z X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
X3 VPWR CLK z VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 sa B sb VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X5 sb CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X6 z A sa VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Cw0 A B 8.437e-17
.ends DAND2X1
"""


def values_file(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# signoff's values

def test_values_read_by_row_and_place(tmp_path):
    values = margins.read_values(values_file(tmp_path, VALUES))
    assert margins.bench_figure(values, "hold_DAND2X1", "ss_100C_1v60") == 0.99995
    assert margins.bench_figure(values, "release_RNCL2W11OF2X1", "ss_100C_1v60 temp=-40") == 248.38
    with pytest.raises(MarginError, match="no figure of hold_DAND2X1 at ss_100C_1v60 temp=-40"):
        margins.bench_figure(values, "hold_DAND2X1", "ss_100C_1v60 temp=-40")


def test_missing_values_file(tmp_path):
    with pytest.raises(MarginError, match="is missing"):
        margins.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, message", [
    ("", "header is missing"),
    (VALUES.replace("row,where", "name,where"), "header"),
    (VALUES.replace("0.99995", "0.99x95"), "not a number"),
    (VALUES.replace("0.99995", "nan"), "is nan"),
    (VALUES.replace(",ps,layout", ",ps"), "4 fields"),
    (VALUES + "hold_DAND2X1,tt_025C_1v80,0.99985,VDD,layout\n", "appears twice"),
])
def test_garbled_values_file(tmp_path, text, message):
    with pytest.raises(MarginError, match=message):
        margins.read_values(values_file(tmp_path, text))


def test_point_names():
    point = margins.Point.parse("ss_100C_1v60 temp=-40")
    assert (point.corner.process, point.corner.vdd, point.temperature) == ("ss", 1.6, -40)
    assert margins.Point.parse("tt_025C_1v80").temperature == 25
    for garbled in ("ss_100C_1v60 temp=", "ss_100C_1v60  temp=-40", "nokit_100C_1v60"):
        with pytest.raises(MarginError):
            margins.Point.parse(garbled)


# comparisons

def comparison(bench, hand, tolerance, relative):
    return Comparison("row", "tt", bench, hand, "ps", tolerance, relative, "test")


@pytest.mark.parametrize("larger, smaller", [("bench", "hand"), ("hand", "bench")])
def test_ratio_just_inside_and_just_past_the_tolerance_in_both_orders(larger, smaller):
    for ratio, passed in ((1.299, True), (1.301, False)):
        figures = {larger: 100.0 * ratio, smaller: 100.0}
        assert comparison(figures["bench"], figures["hand"], 0.3, True).passed is passed


@pytest.mark.parametrize("bench, hand", [(200.0, 100.0), (50.0, 100.0), (-248.0, 248.0), (0.0, 248.0)])
def test_ratio_fails_a_factor_of_two_and_a_sign(bench, hand):
    assert not comparison(bench, hand, 0.3, True).passed


@pytest.mark.parametrize("bench, hand, passed", [(0.9951, 1.0, True), (1.0, 0.9951, True),
                                                  (0.9949, 1.0, False), (1.0, 0.9949, False)])
def test_absolute_just_inside_and_just_past_the_tolerance_in_both_orders(bench, hand, passed):
    assert comparison(bench, hand, 0.005, False).passed is passed


def test_absolute_fails_a_halved_or_complemented_hold():
    hand = 0.999986
    for bench in (hand / 2, 1 - hand, 1.0182):
        assert not comparison(bench, hand, margins.HOLD_TOLERANCE, False).passed


# hand figures

def test_equilibrium_from_the_rail_down():
    # up grows linearly from 0 at 1.0 V, down is a constant 1 uA: they meet at 0.9 V
    rows = [(volts, 10e-6 * (1.0 - volts), 1e-6) for volts in (1.0, 0.95, 0.8, 0.5)]
    assert margins.equilibrium(rows) == pytest.approx(0.9)
    assert margins.equilibrium(list(reversed(rows))) == pytest.approx(0.9)


def test_equilibrium_takes_the_highest_crossing():
    # two crossings, at 0.9 and at 0.1 V: a node let go at the rail stops at the first
    rows = [(1.0, 0.0, 1.0), (0.8, 1.0, 0.0), (0.2, 1.0, 0.0), (0.0, 0.0, 1.0)]
    assert margins.equilibrium(rows) == pytest.approx(0.9)
    assert margins.equilibrium([(1.0, 2.0, 1.0), (0.5, 0.0, 1.0)]) == 1.0


def test_equilibrium_without_a_crossing():
    with pytest.raises(MarginError, match="exceeds"):
        margins.equilibrium([(1.0, 0.0, 1.0), (0.5, 0.5, 1.0), (0.0, 0.9, 1.0)])


def test_charge_time_of_a_constant_capacitor_and_current():
    rows = [(0.8 * k / 16, 50e-6, 10e-15) for k in range(17)]
    assert margins.charge_time(rows) == pytest.approx(10e-15 * 0.8 / 50e-6)
    assert margins.charge_time(list(reversed(rows))) == pytest.approx(160e-12)


def test_charge_time_weights_the_slow_end():
    # current falls linearly from 2 to 1 A over 1 V into 1 F: t = ln 2 s
    rows = [(k / 1000, 2 - k / 1000, 1.0) for k in range(1001)]
    assert margins.charge_time(rows) == pytest.approx(math.log(2), rel=1e-6)


@pytest.mark.parametrize("rows", [[(0.0, 50e-6, 10e-15)], [(0.0, 50e-6, 10e-15), (0.8, 0.0, 10e-15)],
                                  [(0.0, 50e-6, 10e-15), (0.8, 50e-6, -1e-15)]])
def test_charge_time_refuses_a_stalled_or_garbled_sweep(rows):
    with pytest.raises(MarginError):
        margins.charge_time(rows)


# ngspice output and netlists

def test_printed_figures():
    text = "Circuit: * contention\nfall_a_ps = 1.2790910000e+02\nfall_b_ps = 135.36\nfall_ps = 1.3536e+02\n"
    assert margins.printed(text, ["fall_a_ps", "fall_ps"]) == {"fall_a_ps": 127.9091, "fall_ps": 135.36}
    with pytest.raises(MarginError, match="no fall_ps"):
        margins.printed(text.replace("fall_ps = 1.3536e+02", "fall_ps = "), ["fall_ps"])
    with pytest.raises(MarginError, match="twice"):
        margins.printed(text + "fall_ps = 1\n", ["fall_ps"])


def test_points_and_their_join():
    text = "current 0 4.7e-05\ncurrent 0.8 4.3e-05\ncapacitance 0.8 9.1e-15\ncapacitance 0 9.5e-15\n"
    rows = margins.joined(margins.points(text, "current", 2), margins.points(text, "capacitance", 2))
    assert rows == [(0.0, 4.7e-05, 9.5e-15), (0.8, 4.3e-05, 9.1e-15)]
    with pytest.raises(MarginError, match="not 2 numbers"):
        margins.points(text + "current 0.4\n", "current", 2)
    with pytest.raises(MarginError, match="not current and numbers"):
        margins.points(text + "current 0.4 4.5E-05x\n", "current", 2)
    with pytest.raises(MarginError, match="no point lines"):
        margins.points(text, "point", 4)
    with pytest.raises(MarginError, match="same points"):
        margins.joined(margins.points(text, "current", 2), [(0.0, 9.5e-15)])


def test_devices_on_the_dynamic_node():
    found = margins.devices(NETLIST, "DAND2X1")
    pullups = margins.on_net(found, "z", "pfet")
    assert sorted(device.name for device in pullups) == ["x2", "x3"]
    assert [device.name for device in margins.on_net(found, "z", "nfet")] == ["x6"]
    assert margins.probe(found[2]) == "@m.xdut.x2.msky130_fd_pr__pfet_01v8[id]"
    deck = margins.hold_deck(found, 1.6)
    assert "let keeper = abs(@m.xdut.x2.msky130_fd_pr__pfet_01v8[id])" in deck
    assert "let down = abs(@m.xdut.x6.msky130_fd_pr__nfet_01v8_lvt[id])" in deck


def test_hold_deck_refuses_a_cell_without_a_keeper():
    found = margins.devices(NETLIST.replace("X2 z X VPWR", "X2 z CLK VPWR"), "DAND2X1")
    with pytest.raises(MarginError, match="0 keepers"):
        margins.hold_deck(found, 1.6)
    with pytest.raises(MarginError, match="no .subckt"):
        margins.devices(NETLIST, "DAND2X2")
    with pytest.raises(MarginError, match="not a device line"):
        margins.devices(NETLIST.replace("X4 sa B sb VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15", "X4 sa B sb"),
                        "DAND2X1")


def test_run_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert margins.main(["--values", str(tmp_path / "values.csv")]) == 1
    assert "values.csv is missing" in capsys.readouterr().err
    monkeypatch.delenv("PDK_ROOT")
    assert margins.main(["--values", str(values_file(tmp_path, VALUES))]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err
    with pytest.raises(MarginError, match="DAND2X1.spice is missing"):
        margins.extracted(tmp_path, "DAND2X1")


@pytest.mark.parametrize("status", [0, 3])
def test_deck_run_fails_when_ngspice_exits_non_zero(tmp_path, monkeypatch, status):
    # a stand-in ngspice on PATH prints a figure and exits with the status under test
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text(f"#!/bin/sh\necho 'fall_ps = 135.4'\nexit {status}\n")
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.end\n")

    folder = tmp_path / "run"
    message = f"ngspice exited with 3 on {deck}; see {folder / 'ngspice.log'}"
    if status:
        with pytest.raises(MarginError, match=re.escape(message)):
            margins.run_deck(folder, deck, ["* setup"])
    else:
        assert margins.printed(margins.run_deck(folder, deck, ["* setup"]), ["fall_ps"]) == {"fall_ps": 135.4}
    assert (folder / "ngspice.log").read_text() == "fall_ps = 135.4\n"
    assert (folder / "setup.inc").read_text() == "* setup\n"


def test_devices_of_an_rc_extraction_sit_on_their_nets():
    text = """.subckt DAND2X1 A B CLK VGND VNB VPB VPWR X
X2 z__label8xt2 X__label7xt2 VPWR__label1xt1 VPB__label3xt2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
X3 z__label8xt1 CLK__label4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X4 z A__label5 n1__label9 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends DAND2X1
"""
    found = margins.devices(text, "DAND2X1")
    assert [device.gate for device in margins.on_net(found, "z", "pfet")] == ["X", "CLK"]
    assert [device.name for device in margins.on_net(found, "z", "nfet")] == ["x4"]
