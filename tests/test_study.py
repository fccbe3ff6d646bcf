import csv
import tomllib
from pathlib import Path

import pytest

from galder.netlist import read
from galder.study import config, grid, margins, run
from galder.study.choose import Outcome, choose, mark_front
from galder.study.grid import Point, StudyError
from galder.study.margins import FigureError, Row
from galder.views import fo4

TWO_POINT = "benches/sizing/DAND2X1.two_point.study.toml"
PROCESSES = {"tt_025C_1v80": "tt", "ss_100C_1v60": "ss", "ff_n40C_1v95": "ff", "sf_100C_1v95": "sf",
             "fs_100C_1v60": "fs"}
CONTENTION = Row("contention_X", "ps", high=200, places=tuple(PROCESSES))
HOLD = Row("hold_X", "VDD", low=0.9, places=tuple(PROCESSES))
# a passing figure of each row of the DAND2 benches, by the name of the figure's row
PASSING = {"hold": 0.999, "charge_sharing_z": 0.97, "charge_sharing_out": 0.003, "contention": 140.0,
           "hold_mismatch": 0.999, "contention_mismatch": 90.0}


def write_study(tmp_path, sizes, name="grid.study.toml"):
    text = 'cell = "DAND2X1"\narrivals = ["A", "B"]\n'
    for index, (devices, key, values) in enumerate(sizes):
        text += f'\n[[size]]\nname = "s{index}"\ndevices = {devices!r}\nkey = "{key}"\nvalues = {values!r}\n'
    path = tmp_path / name
    path.write_text(text.replace("'", '"'))
    return path


def judged(values, row=CONTENTION):
    return margins.judge([row], {row.name: dict(zip(row.places, values))}, PROCESSES)


def outcome(name, delay, margin, sites, failures=()):
    result = Outcome(Point(name, {}, {}), sites=sites, data={"tt_025C_1v80": delay})
    result.margins = margins.Margins({"row": 0}, {"row": margin}, list(failures))
    return result


def test_a_grid_of_48_points_is_taken_and_one_of_49_refused_naming_the_file(tmp_path):
    taken = write_study(tmp_path, [(["XMPO"], "w", [0.84 + 0.1 * k for k in range(6)]),
                                   (["XMPK"], "l", [0.5 + 0.1 * k for k in range(8)])])
    assert len(grid.points(grid.load(taken))) == 48
    refused = write_study(tmp_path, [(["XMPO"], "w", [0.84 + 0.1 * k for k in range(7)]),
                                     (["XMPK"], "l", [0.5 + 0.1 * k for k in range(7)])], "big.study.toml")
    with pytest.raises(StudyError, match=r"big\.study\.toml: the grid has 49 points, more than 48"):
        grid.load(refused)


@pytest.mark.parametrize("sizes, words", [
    ([(["XMPQ"], "w", [0.42])], "names XMPQ, which cells/DAND2X1.spice lacks"),
    ([(["XMPC"], "w", [0.42, 0.41])], "width 0.41 um, under the floor of 0.42 um"),
    ([(["XMPK"], "l", [0.14, 0.5])], "length 0.14 um, under the floor of 0.15 um"),
])
def test_a_missing_device_or_a_size_under_the_floor_is_refused_naming_the_file(tmp_path, sizes, words):
    with pytest.raises(StudyError, match="grid.study.toml: .*" + words.replace(".", r"\.")):
        grid.load(write_study(tmp_path, sizes))


def test_the_committed_studies_hold_their_grids():
    counts = {cell: len(grid.points(grid.load(f"benches/sizing/{cell}.study.toml")))
              for cell in ("DAND2X1", "DAND2X2", "RNCL2W11OF2X1", "NCL2W111OF3X1", "DAND2X1.two_point")}
    assert counts == {"DAND2X1": 36, "DAND2X2": 36, "RNCL2W11OF2X1": 48, "NCL2W111OF3X1": 48,
                      "DAND2X1.two_point": 2}


@pytest.mark.parametrize("cell, values", [
    ("DAND2X1", {"precharge": 0.64, "keeper": 1.0, "evaluate": 0.55, "output_p": 1.6}),
    ("NCL2W111OF3X1", {"output_p": 2.0, "output_n": 0.42, "hold_low_q": 0.15, "evaluate_z": 0.55, "stack": "CBA"}),
])
def test_a_point_netlist_carries_exactly_its_sizes(tmp_path, cell, values):
    study = grid.load(f"benches/sizing/{cell}.study.toml")
    point = next(point for point in grid.points(study) if point.values == values)
    written = grid.write_netlist(study, point, tmp_path / f"{cell}.spice")

    expected = {device.name: device for device in read(study.netlist).devices}
    if cell == "NCL2W111OF3X1":
        # C, B and A from VPWR to Z at 1.4, 1.4 and 1.12 um
        for name, drain, source, width in (("XMPC", "VPWR", "pa", 1400), ("XMPB", "pa", "pb", 1400),
                                           ("XMPA", "pb", "Z", 1120)):
            expected[name].drain, expected[name].source, expected[name].width = drain, source, width
    for size in study.sizes:
        for name in size.devices:
            setattr(expected[name], "width" if size.key == "w" else "length", round(values[size.name] * 1000))
    found = read(written).devices
    assert [device.name for device in found] == list(expected)
    for device in found:
        assert (device.drain, device.gate, device.source, device.bulk, device.model, device.width,
                device.length) == (expected[device.name].drain, expected[device.name].gate,
                                   expected[device.name].source, expected[device.name].bulk,
                                   expected[device.name].model, expected[device.name].width,
                                   expected[device.name].length), device.name
    original = study.netlist.read_text().splitlines()
    assert [line for line in written.read_text().splitlines() if line.startswith("*")] == \
        [line for line in original if line.startswith("*")]


def test_the_configuration_of_a_point_carries_the_cells_rows():
    rows = config.rows("DAND2X1")
    text = tomllib.loads(config.text("size-DAND2X1-p00", "DAND2X1", "build/size/DAND2X1/p00",
                                     "lef/galder_site.lef", rows))
    assert text["library"]["parasitics"] == "rc"
    assert text["library"]["lef"] == ["build/size/DAND2X1/p00/lef/{cell}.lef", "lef/galder_site.lef"]
    assert text["cell"] == [{"name": "DAND2X1", "precharge": "!CLK"}]
    assert [corner["name"] for corner in text["corner"]] == list(PROCESSES)
    assert {spec["name"] for spec in text["spec"]} >= {"hold_mismatch_DAND2X1", "contention_mismatch_DAND2X1"}
    assert all(spec["name"].endswith("_DAND2X1") for spec in text["spec"])
    assert {bench["name"] for bench in text["bench"]} == {"hold_DAND2X1", "charge_sharing_DAND2X1",
                                                          "contention_DAND2X1"}


def test_every_arrival_order_is_an_arc_of_its_own():
    benches = run.arcs("NCL2W111OF3X1", ("A", "B", "C"))
    assert list(benches)[0] == "ABC" and benches["ABC"] is fo4.BENCHES["NCL2W111OF3X1"]
    assert len(benches) == 6 and len({bench.key for bench in benches.values()}) == 6
    late = benches["BCA"]
    assert late.input == "B" and dict(late.sides) == {"C": "side_b", "A": 0}
    assert {figure.pin for figure in late.figures} == {"B"}


def values_text(rows, change=None):
    """A run's values.csv with a passing figure everywhere, but for the changed places; a change to None drops one."""
    lines = ["row,where,value,unit,netlist"]
    for row in rows:
        figure = PASSING[row.name.removesuffix("_DAND2X1")]
        for place in row.places:
            value = (change or {}).get((row.name, place), figure)
            if value is not None:
                lines.append(f"{row.name},{place},{value},{row.unit},layout")
    return "\n".join(lines) + "\n"


@pytest.fixture
def runner(monkeypatch):
    """Steps that write what the real ones would, with the synthesis failing for the points listed."""
    state = {"unsynthesisable": set(), "change": {}}

    def synthesise(netlist, folder):
        if folder.name in state["unsynthesisable"]:
            raise run.StepError("synth", "DAND2X1: no attempt routed")
        (folder / "lef").mkdir()
        (folder / "lef" / "DAND2X1.lef").write_text("MACRO DAND2X1\n  SIZE 3.840 BY 3.330 ;\nEND DAND2X1\n")

    def signoff(step, arguments, folder, passing=(0,)):
        if step == "spec":
            rows = config.rows("DAND2X1")
            spec = folder / "signoff" / "spec"
            spec.mkdir(parents=True)
            (spec / "values.csv").write_text(values_text(margins.margin_rows(rows.specs, rows.corners),
                                                         state["change"].get(folder.name)))

    def bench_figures(outcome, benches, netlist, folder, cores, pdk_root):
        keeper = outcome.point.values["keeper"]
        for corner in run.FO4_CORNERS:
            outcome.data[corner], outcome.arcs[corner] = 150e-12 * keeper, "BA"
            outcome.other[corner] = 170e-12
        outcome.energy = 40e-15

    monkeypatch.setattr(run, "synthesise", synthesise)
    monkeypatch.setattr(run, "signoff", signoff)
    monkeypatch.setattr(run, "bench_figures", bench_figures)
    return state


def study_rows(path):
    lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def test_a_point_that_fails_to_synthesise_is_reported_and_the_next_one_runs(tmp_path, runner):
    runner["unsynthesisable"] = {"p00"}
    outcomes, chosen = run.size(TWO_POINT, tmp_path / "size", tmp_path / "study.csv", 1, "/nowhere", "a test")
    assert [outcome.status for outcome in outcomes] == ["synth", "ok"]
    assert chosen.point.name == "p01"
    rows = study_rows(tmp_path / "study.csv")
    assert [(row["point"], row["status"], row["chosen"]) for row in rows] == [("p00", "synth", "no"),
                                                                              ("p01", "ok", "yes")]
    assert rows[0]["reason"] == "DAND2X1: no attempt routed" and rows[0]["rule"].startswith("no")


@pytest.mark.parametrize("change, words", [
    ({("contention_DAND2X1", "ss_100C_1v60"): None}, "no figure of contention_DAND2X1 at ss_100C_1v60"),
    ({("hold_DAND2X1", "sf_100C_1v95"): "nan"}, "the figure of hold_DAND2X1 at sf_100C_1v95 is 'nan'"),
    ({("contention_mismatch_DAND2X1", "tt_025C_1v80 sample 7"): "1.2.3"},
     "the figure of contention_mismatch_DAND2X1 at tt_025C_1v80 sample 7 is '1.2.3'"),
])
def test_a_missing_or_garbled_figure_fails_the_point_and_names_it(tmp_path, runner, change, words):
    runner["change"] = {"p01": change}
    outcomes, chosen = run.size(TWO_POINT, tmp_path / "size", tmp_path / "study.csv", 2, "/nowhere", "a test")
    assert outcomes[0].ok and outcomes[1].status == "values" and words in outcomes[1].reason
    assert chosen.point.name == "p00"
    assert words in study_rows(tmp_path / "study.csv")[1]["reason"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_point_that_fails_a_margin_is_never_chosen(order):
    failing = outcome("fast", 100e-12, 0.1, 8, judged([150, 201, 120, 150, 150]).failures)
    holding = outcome("slow", 140e-12, 0.1, 9, judged([150, 159, 120, 180, 199]).failures)
    assert failing.margins.failures and not holding.margins.failures
    points = [[failing, holding][index] for index in order]
    assert choose(points)[0] is holding
    assert choose([failing])[0] is None


def test_a_delay_row_at_80_percent_of_its_limit_qualifies_and_just_past_does_not():
    assert judged([160, 160, 160, 199.9, 199.9]).failures == []
    past = judged([120, 160.01, 120, 120, 120]).failures
    assert past == ["contention_X 160.01 ps at ss_100C_1v60, past 80 % of its limit of 200 ps"]
    assert judged([120, 120, 120, 200.01, 120]).failures == [
        "contention_X 200.01 ps at sf_100C_1v95, outside its limit of 200"]
    assert judged([0.9, 0.95, 0.95, 0.95, 0.95], HOLD).failures == []
    assert judged([0.95, 0.95, 0.95, 0.95, 0.8999], HOLD).failures == [
        "hold_X 0.8999 VDD at fs_100C_1v60, outside its limit of 0.9"]


def test_ties_within_one_percent_go_to_the_narrower_cell():
    fastest, narrower, slower = (outcome("a", 100e-12, 0.1, 9), outcome("b", 100.9e-12, 0.1, 8),
                                 outcome("c", 101.1e-12, 0.1, 7))
    assert choose([fastest, narrower, slower])[0] is narrower
    assert choose([slower, narrower, fastest])[0] is narrower


@pytest.mark.parametrize("reverse", [False, True])
def test_the_points_that_no_other_beats_are_marked_in_either_order(reverse):
    fast = outcome("fast", 100e-12, 0.2, 8)
    safe = outcome("safe", 120e-12, 0.3, 8)
    beaten = outcome("beaten", 125e-12, 0.25, 9)
    wider = outcome("wider", 100e-12, 0.2, 9)
    twin = outcome("twin", 120e-12, 0.3, 8)
    failed = outcome("failed", 10e-12, 0.9, 1)
    failed.status = "synth"
    points = [fast, safe, beaten, wider, twin, failed]
    mark_front(points[::-1] if reverse else points)
    assert {point.point.name for point in points if point.front} == {"fast", "safe", "twin"}


def test_a_figure_error_names_a_values_file_without_its_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\n")
    with pytest.raises(FigureError, match="values.csv: the first line is not"):
        margins.read_values(path, [HOLD])
