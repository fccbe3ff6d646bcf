import pytest

from galder.verify import fo4sta
from galder.verify.fo4sta import StaError, delays, netlist

REPORT = """Library: galder_tt_025C_1v80
Cell: DAND2X1
A ^ -> X ^
P = 1.0000 V = 1.8000 T = 25.0000
Delay = 0.13630
Slew = 0.0500
.............................................
"""


def test_every_figure_of_every_bench_has_a_point():
    for cell, bench in fo4sta.BENCHES.items():
        assert [name for name, _, _ in fo4sta.POINTS[cell]] == [figure.name for figure in bench.figures], cell


def test_delay_of_the_named_arc():
    assert delays(REPORT, "DAND2X1", "A", "X", "tt_025C_1v80") == {"rise": pytest.approx(136.3e-12)}
    assert delays(REPORT, "DAND2X1", "CLK", "X", "tt_025C_1v80") == {}


def test_arcs_without_their_delays_fail():
    with pytest.raises(StaError, match="DAND2X1 at tt_025C_1v80: 1 arcs but 0 delays from A to X"):
        delays(REPORT.replace("Delay = 0.13630\n", ""), "DAND2X1", "A", "X", "tt_025C_1v80")


def test_missing_arc_names_cell_edge_and_corner(tmp_path, monkeypatch):
    class Run:
        returncode = 0
        stdout = REPORT
        stderr = ""

    monkeypatch.setattr(fo4sta.subprocess, "run", lambda *args, **kwargs: Run())
    pins = ["A", "B", "CLK", "X"]
    with pytest.raises(StaError, match="DAND2X1: no precharge arc \\(CLK to X fall\\) at ss_100C_1v60"):
        fo4sta.point("DAND2X1", "precharge", "ss_100C_1v60", "lib", pins, tmp_path)
    assert fo4sta.point("DAND2X1", "evaluate", "ss_100C_1v60", "lib", pins, tmp_path) == pytest.approx(136.3e-12)
    assert "set_case_analysis 1 [get_ports clk]" in (tmp_path / "DAND2X1_evaluate_ss_100C_1v60.tcl").read_text()


def test_chain_shares_every_side_pin():
    text = netlist("NCL2W111OF3X1", ["A", "B", "C", "Q"])
    assert text.count(".B(b)") == 6 and text.count(".C(c)") == 6
    assert "NCL2W111OF3X1 dut (.A(n1), .Q(out)" in text and text.count(".A(out)") == 4
