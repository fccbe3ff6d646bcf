import pytest

from galder.verify import fo4check
from galder.verify.fo4check import Check, energy_line, judged, liberty_lines
from galder.views import fo4, libread
from galder.views.characterise import Corner
from galder.views.fo4 import BENCHES, BenchError, Result, parse

TYPICAL = Corner.parse("tt_025C_1v80")
LIBERTY = """library (galder_tt_025C_1v80) {
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  cell (INVX1) {
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ( \\
            "0.02, 0.10", \\
            "0.04, 0.12");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ("0.01, 0.05", "0.03, 0.07");
        }
      }
    }
  }
}
"""


def lines_of(benches, skip=(), values=None):
    out = []
    for bench in benches:
        prefix = f"fo4_{bench.cell.lower()}_"
        for figure in bench.figures:
            for name, value in ((figure.name, 1e-10), (figure.name + "_slew", 3e-11)):
                if prefix + name not in skip:
                    out.append(f"{prefix + name}            =  {(values or {}).get(prefix + name, value):e}")
        if prefix + "charge" not in skip:
            out.append(f"{prefix}charge            =  -2.0e-14 from= 1e-9 to= 5e-9")
    return "\n".join(out) + "\n"


def test_parse_reads_every_figure():
    benches = [BENCHES["INVX1"], BENCHES["DAND2X1"]]
    result = parse(lines_of(benches), benches, TYPICAL)
    assert set(result.delays) == {("INVX1", "rise"), ("INVX1", "fall"), ("DAND2X1", "evaluate"),
                                  ("DAND2X1", "precharge")}
    assert result.energy["INVX1"] == pytest.approx(2.0e-14 * 1.8)
    assert result.slews[("DAND2X1", "precharge")] == pytest.approx(3e-11)


@pytest.mark.parametrize("skip, message", [
    ("fo4_dand2x1_precharge", "DAND2X1: no precharge edge \\(CLK fall, X fall\\) at tt_025C_1v80"),
    ("fo4_invx1_rise_slew", "INVX1: no slew of A fall at tt_025C_1v80"),
    ("fo4_dand2x1_charge", "DAND2X1: no supply charge over a cycle at tt_025C_1v80"),
])
def test_missing_figure_names_cell_edge_and_corner(skip, message):
    benches = [BENCHES["INVX1"], BENCHES["DAND2X1"]]
    with pytest.raises(BenchError, match=message):
        parse(lines_of(benches, skip=(skip,)), benches, TYPICAL)


def test_garbled_and_negative_figures_fail():
    benches = [BENCHES["INVX1"]]
    with pytest.raises(BenchError, match="cannot read fo4_invx1_rise = 1.0e-1x"):
        parse(lines_of(benches).replace("1.000000e-10", "1.0e-1x", 1), benches, TYPICAL)
    with pytest.raises(BenchError, match="INVX1: fall delay of -1e-10 s at tt_025C_1v80"):
        parse(lines_of(benches, values={"fo4_invx1_fall": -1e-10}), benches, TYPICAL)


def test_deck_chains_share_their_clock_and_reset(tmp_path, monkeypatch):
    netlists = {}
    for cell, ports in (("DAND2X1", "A B CLK VGND VNB VPB VPWR X"), ("RNCL2W11OF2X1", "A B RESET_B VGND VNB VPB VPWR Q")):
        path = tmp_path / f"{cell}.spice"
        path.write_text(f".subckt {cell} {ports}\n.ends\n")
        netlists[cell] = path
    monkeypatch.setattr(fo4, "models_section", lambda pdk_root, corner: None)
    text = fo4.deck([BENCHES["DAND2X1"], BENCHES["RNCL2W11OF2X1"]], netlists, TYPICAL, "/kit")
    assert text.count(".lib ") == 1 and sum(line.startswith("tran ") for line in text.splitlines()) == 1
    # the driver, the cell under test and four loads, all on one clock
    assert sum(1 for line in text.splitlines() if line.startswith("xdand2x1_") and " dand2x1_clk " in line) == 6
    assert sum(1 for line in text.splitlines() if line.startswith("xrncl2w11of2x1_")
               and " rncl2w11of2x1_reset_b " in line) == 6
    assert "meas tran fo4_dand2x1_precharge trig v(dand2x1_clk)" in text


def test_port_without_a_level_is_refused(tmp_path, monkeypatch):
    path = tmp_path / "INVX1.spice"
    path.write_text(".subckt INVX1 A EN VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(fo4, "models_section", lambda pdk_root, corner: None)
    with pytest.raises(BenchError, match="INVX1: port EN has no level"):
        fo4.deck([BENCHES["INVX1"]], {"INVX1": path}, TYPICAL, "/kit")


def test_cell_without_a_bench(tmp_path):
    with pytest.raises(BenchError, match="no FO4 bench for TIEHILO"):
        fo4.run(["INVX1", "TIEHILO"], {}, "tt_025C_1v80", tmp_path / "run", "/kit")


def library(tmp_path, text=LIBERTY):
    path = tmp_path / "galder_tt_025C_1v80.lib"
    path.write_text(text)
    return libread.read(path)


def test_table_reads_and_interpolates(tmp_path):
    group = libread.cell(library(tmp_path), "INVX1")
    table = libread.delay_table(group, "Y", "A", "rise")
    assert table.at(0.01, 0.001) == pytest.approx(0.02)
    assert table.at(0.1, 0.02) == pytest.approx(0.12)
    assert table.at(0.055, 0.0105) == pytest.approx((0.02 + 0.10 + 0.04 + 0.12) / 4)
    assert libread.capacitance(group, "A") == pytest.approx(0.0025)


@pytest.mark.parametrize("old, new, message", [
    ('"0.04, 0.12");', '"0.04");', "cell_rise table from A to Y is not 2 by 2"),
    ("library (galder_tt_025C_1v80) {", "libary (x) {", "no library group"),
    ("      capacitance : 0.0025;\n", "", "pin A has no capacitance"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    assert old in LIBERTY
    with pytest.raises(libread.LibertyReadError, match=message):
        group = libread.cell(library(tmp_path, LIBERTY.replace(old, new)), "INVX1")
        libread.delay_table(group, "Y", "A", "rise")
        libread.capacitance(group, "A")


def test_liberty_cut_short_fails(tmp_path):
    with pytest.raises(libread.LibertyReadError, match="ends inside a group"):
        library(tmp_path, LIBERTY[:-3])


def point(delay_ns, slew_ns=0.055):
    result = Result("tt_025C_1v80")
    result.delays[("INVX1", "rise")] = delay_ns * 1e-9
    result.slews[("INVX1", "rise")] = slew_ns * 1e-9
    return result


@pytest.mark.parametrize("factor, met", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_liberty_check_just_either_side_of_ten_percent(tmp_path, factor, met):
    table = libread.delay_table(libread.cell(library(tmp_path), "INVX1"), "Y", "A", "rise")
    want = table.at(0.055, 4 * 0.0025)
    lines = liberty_lines(point(want * factor), library(tmp_path), [("INVX1", "rise", "Y", "A", "rise", None)])
    assert [check.met for check in lines] == [met]
    assert lines[0].key == "plan:fo4:check:INVX1:rise"


def test_liberty_check_refuses_other_thresholds(tmp_path):
    text = LIBERTY.replace("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;")
    with pytest.raises(BenchError, match="slew_lower_threshold_pct_rise is 10"):
        liberty_lines(point(0.07), library(tmp_path, text), [("INVX1", "rise", "Y", "A", "rise", None)])


@pytest.mark.parametrize("factor, met", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_energy_just_either_side_of_twenty_five_percent(tmp_path, factor, met):
    result = Result("tt_025C_1v80")
    hand = 5 * 0.0025e-12 * 1.8 ** 2
    result.energy["INVX1"] = hand * factor
    assert energy_line(result, library(tmp_path), 1.8).met is met


def test_half_the_energy_fails(tmp_path):
    result = Result("tt_025C_1v80")
    result.energy["INVX1"] = 5 * 0.0025e-12 * 1.8 ** 2 / 2
    assert not energy_line(result, library(tmp_path), 1.8).met


def test_misses_pass_only_while_listed(tmp_path):
    pending = tmp_path / "pending"
    miss = Check("plan:fo4:check:INVX1:rise", False, "12.0% apart", "line")
    met = Check("plan:fo4:check:INVX1:fall", True, "1.0% apart", "line")
    pending.write_text("plan:fo4:check:INVX1:rise   12.0% apart, for a reason\n")
    assert [passed for passed, _ in judged([miss, met], pending)] == [True, True]
    pending.write_text("other:row   a reason\n")
    assert [passed for passed, _ in judged([miss, met], pending)] == [False, True]
    pending.write_text("plan:fo4:check:INVX1:fall   1.0% apart\nplan:fo4:check:INVX1:rise   12.0% apart\n")
    assert [passed for passed, _ in judged([miss, met], pending)] == [True, False]
    pending.write_text("plan:fo4:check:INVX1:rise   12.0% apart\nplan:fo4:check:BUFX2:rise   gone\n")
    verdicts = judged([miss, met], pending)
    assert [passed for passed, _ in verdicts] == [True, True, False]
    assert "plan:fo4:check:BUFX2:rise, which names no check" in verdicts[-1][1]


def test_figures_read_back_as_written(tmp_path):
    result = Result("tt_025C_1v80")
    result.delays[("INVX1", "rise")], result.slews[("INVX1", "rise")] = 71.04e-12, 16.5e-12
    result.energy["INVX1"] = 43.71e-15
    fo4.write_csv(tmp_path / "fo4.csv", [result])
    back = fo4.read_csv(tmp_path / "fo4.csv")["tt_025C_1v80"]
    assert back.delays[("INVX1", "rise")] == pytest.approx(71.04e-12)
    assert back.energy["INVX1"] == pytest.approx(43.71e-15)


@pytest.mark.parametrize("text, message", [
    (None, "No such file"),
    ("corner,cell\n", "the first line is not"),
    (fo4.COLUMNS + "\ntt_025C_1v80,INVX1,rise,7x,16.5,43.7\n", "fo4.csv:2: cannot read"),
    (fo4.COLUMNS + "\ntt_025C_1v80,INVX1,rise,71.0\n", "fo4.csv:2: cannot read"),
])
def test_missing_or_garbled_figures_fail(tmp_path, text, message):
    if text is not None:
        (tmp_path / "fo4.csv").write_text(text)
    with pytest.raises(BenchError, match=message):
        fo4.read_csv(tmp_path / "fo4.csv")


def test_every_figure_has_its_neighbour_figure():
    for cell, (neighbour, pairs) in fo4.NEIGHBOURS.items():
        names = {figure.name for figure in BENCHES[cell].figures}
        if neighbour is None:
            assert pairs == {}
            continue
        assert set(pairs) == names, cell
        assert {other for other, _ in pairs.values()} <= {figure.name for figure in BENCHES[neighbour].figures}
    assert fo4check.ENERGY_CELL in BENCHES


def charge_window(bench):
    line = fo4.measures(bench, TYPICAL.vdd)[-1]
    assert line.startswith(f"meas tran fo4_{bench.cell.lower()}_charge integ "), line
    words = dict(word.split("=") for word in line.split() if "=" in word)
    return float(words["from"]), float(words["to"])


def test_charge_window_spans_the_cycle_of_the_two_energy_edges():
    assert charge_window(BENCHES["INVX1"]) == pytest.approx((1.95e-9, 5.95e-9))
    assert charge_window(BENCHES["DAND2X1"]) == pytest.approx((3.95e-9, 7.95e-9))

    # it opens before the first edge's input moves and closes after the second's, before the next step
    for cell, bench in BENCHES.items():
        by_name = {figure.name: figure for figure in bench.figures}
        first, second = (by_name[name] for name in bench.energy)
        start, end = charge_window(bench)
        assert start < (first.step + 1) * fo4.SETTLE, cell
        assert (second.step + 1) * fo4.SETTLE + fo4.RAMP < end <= (second.step + 2) * fo4.SETTLE, cell


def test_own_inverter_checks_read_each_edge_from_its_own_table(tmp_path):
    own = library(tmp_path)
    group = libread.cell(own, "INVX1")
    load = fo4.LOADS * libread.capacitance(group, "A")
    result = Result("tt_025C_1v80")
    for edge in ("rise", "fall"):
        result.delays[("INVX1", edge)] = libread.delay_table(group, "Y", "A", edge).at(0.055, load) * 1e-9
        result.slews[("INVX1", edge)] = 0.055e-9
    assert result.delays[("INVX1", "rise")] > 1.2 * result.delays[("INVX1", "fall")]

    checks = [check for check in fo4check.OWN_CHECKS if check[0] == "INVX1"]
    lines = liberty_lines(result, own, checks)
    assert [(line.key, line.met, line.reached) for line in lines] == [
        ("plan:fo4:check:INVX1:rise", True, "0.0% apart"), ("plan:fo4:check:INVX1:fall", True, "0.0% apart")]
