import os
import shutil
from pathlib import Path

import pytest

from galder.views import characterise
from galder.views.characterise import Cell, CharacteriseError, Corner, Measured, check_grid, grid, jobs_of, parse
from galder.views.logic import Logic

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = Corner.parse("tt_025C_1v80")
MAJORITY = ["H H - : H", "H - H : H", "- H H : H", "L L L : L", "H L L : N", "L H L : N", "L L H : N"]
NETLIST = """* test cell
.subckt INVX1 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends INVX1
"""


def inverter(tmp_path):
    netlist = tmp_path / "INVX1.spice"
    netlist.write_text(NETLIST)
    return characterise.load_cell("INVX1", ROOT / "cells" / "INVX1.toml", netlist)


def bare_inverter():
    # test_mutants copies galder/, tech/ and tests/ only, so a killing test cannot read cells/INVX1.toml
    logic = Logic("INVX1", ["A"], functions={"Y": "!A"})
    return Cell("INVX1", Path("unused"), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], logic, *grid("INVX1"))


def lines(cell, jobs, states, vdd=1.8, skip_point=None, change=None):
    """ngspice output as the deck prints it, with settled levels and plain figures."""
    text = []
    for job in jobs:
        before, after = (0.0, vdd) if job.arc.output_edge == "rise" else (vdd, 0.0)
        for row, transition in enumerate(cell.transitions):
            for column, load in enumerate(cell.loads):
                if (job.number, row, column) == skip_point:
                    continue
                figures = {"delay": 1e-10 + 1e-12 * column, "slew": 5e-11, "charge": -1e-14, "input": -5e-15,
                           "before": before, "after": after, "window": 2e-9}
                if change and change[0] == (job.number, row, column):
                    figures.update(change[1])
                pairs = " ".join(f"{key}={value}" for key, value in figures.items())
                text.append(f"galder job={job.number} load={load * 1e-12:g} tin={transition * 1e-9:g} {pairs}")
    for number, (vector, state) in enumerate(states):
        held = " ".join(f"held_{output.lower()}=1e-13" for output in cell.logic.outputs)
        text.append(f"galder state={number} power=3e-10 {held}")
    return "\n".join(text)


def test_corner_names():
    assert Corner.parse("ss_100C_1v60") == Corner("ss_100C_1v60", "ss", 1.6, 100)
    assert Corner.parse("ff_n40C_1v95").temperature == -40
    with pytest.raises(CharacteriseError, match="not a corner name"):
        Corner.parse("nokit_025C_1v80")


def test_grid_limits():
    transitions, loads = grid("INVX1")
    check_grid("INVX1", transitions, loads)
    assert transitions[0] == 0.01 and transitions[-1] == 1.5
    assert grid("DAND2X2")[1][-1] == pytest.approx(2 * loads[-1])


@pytest.mark.parametrize("cell, transitions, loads, message", [
    ("INVX1", [0.0099] + grid("INVX1")[0][1:], grid("INVX1")[1], "transition 0.0099"),
    ("INVX1", grid("INVX1")[0][:-1] + [1.5015], grid("INVX1")[1], "transition 1.5015"),
    ("INVX1", grid("INVX1")[0], grid("INVX1")[1][:-1] + [0.1815], "load 0.1815"),
    ("INVX1", grid("INVX1")[0], [0.00049] + grid("INVX1")[1][1:], "load 0.00049"),
    ("INVX1", grid("INVX1")[0][:6], grid("INVX1")[1], "6 transition points"),
    ("INVX1", list(reversed(grid("INVX1")[0])), grid("INVX1")[1], "do not rise"),
])
def test_grid_refused_just_past_its_limits(cell, transitions, loads, message):
    with pytest.raises(CharacteriseError, match=message):
        check_grid(cell, transitions, loads)


def test_wider_drive_takes_the_larger_load():
    transitions, loads = grid("DAND2X2")
    check_grid("DAND2X2", transitions, loads)
    assert loads[-1] > 0.1815


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("", "is empty"),
    (".subckt OTHER A Y\n.ends OTHER\n", "has no .subckt INVX1"),
])
def test_bad_extracted_netlist(tmp_path, text, message):
    path = tmp_path / "INVX1.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CharacteriseError, match=message) as caught:
        characterise.load_cell("INVX1", ROOT / "cells" / "INVX1.toml", path)
    assert "INVX1" in str(caught.value) and str(path) in str(caught.value)


def test_bad_netlist_leaves_no_liberty(tmp_path):
    build = tmp_path / "build"
    (build / "lef").mkdir(parents=True)
    shutil.copy(ROOT / "lef" / "INVX1.lef", build / "lef")
    stale = build / "lib" / "galder_tt_025C_1v80.lib"
    stale.parent.mkdir()
    stale.write_text("stale")
    with pytest.raises(CharacteriseError, match="INVX1: the extracted netlist .*INVX1.spice is missing"):
        characterise.characterise(["INVX1"], ["tt_025C_1v80"], build, 1, "/nonexistent", "test",
                                  cells_dir=ROOT / "cells")
    assert not stale.exists()


def test_parse_reads_every_point(tmp_path):
    cell = inverter(tmp_path)
    jobs, states = jobs_of(cell), cell.logic.states()
    measured = parse(lines(cell, jobs, states), cell, TYPICAL, jobs, states, 1.8)
    assert len(measured.points[0]) == 49
    assert measured.leakage[0] == pytest.approx(0.3)


def test_missing_measurement(tmp_path):
    cell = inverter(tmp_path)
    jobs, states = jobs_of(cell), cell.logic.states()
    text = lines(cell, jobs, states, change=((1, 2, 3), {"delay": ""}))
    with pytest.raises(CharacteriseError, match="INVX1 at tt_025C_1v80: job 1 has no delay measurement"):
        parse(text, cell, TYPICAL, jobs, states, 1.8)


def test_missing_point(tmp_path):
    cell = inverter(tmp_path)
    jobs, states = jobs_of(cell), cell.logic.states()
    with pytest.raises(CharacteriseError, match="INVX1 at tt_025C_1v80: job 0 .* 48 of 49 points"):
        parse(lines(cell, jobs, states, skip_point=(0, 6, 6)), cell, TYPICAL, jobs, states, 1.8)


@pytest.mark.parametrize("garbled", ["galder job=0 load", "galder job=0 load=5e-16 delay=1.2.3"])
def test_garbled_line(tmp_path, garbled):
    cell = inverter(tmp_path)
    jobs, states = jobs_of(cell), cell.logic.states()
    text = lines(cell, jobs, states) + "\n" + garbled
    with pytest.raises(CharacteriseError, match="INVX1 at tt_025C_1v80: cannot read"):
        parse(text, cell, TYPICAL, jobs, states, 1.8)


@pytest.mark.parametrize("moment", ["before", "after"])
def test_output_just_off_its_rail(tmp_path, moment):
    cell = inverter(tmp_path)
    jobs, states = jobs_of(cell), cell.logic.states()
    # job 0 is A rising, so Y starts at 1.8 V and ends at 0 V; 10% of 1.8 V is 0.18 V
    inside, outside = (1.621, 1.619) if moment == "before" else (0.179, 0.181)
    parse(lines(cell, jobs, states, change=((0, 0, 0), {moment: inside})), cell, TYPICAL, jobs, states, 1.8)
    with pytest.raises(CharacteriseError, match=f"{moment} the edge, not within 10%"):
        parse(lines(cell, jobs, states, change=((0, 0, 0), {moment: outside})), cell, TYPICAL, jobs, states, 1.8)


def test_state_just_not_held(tmp_path):
    cell = inverter(tmp_path)
    jobs, states = jobs_of(cell), cell.logic.states()
    held = lines(cell, jobs, states)
    parse(held.replace("galder state=1 power=3e-10 held_y=1e-13", "galder state=1 power=3e-10 held_y=-0.99e-06"),
          cell, TYPICAL, jobs, states, 1.8)
    text = held.replace("galder state=1 power=3e-10 held_y=1e-13", "galder state=1 power=3e-10 held_y=-1.01e-06")
    with pytest.raises(CharacteriseError, match="does not hold Y"):
        parse(text, cell, TYPICAL, jobs, states, 1.8)


def test_state_without_power():
    cell = bare_inverter()
    jobs, states = jobs_of(cell), cell.logic.states()
    text = lines(cell, jobs, states).replace("galder state=1 power=3e-10 ", "galder state=1 ")
    with pytest.raises(CharacteriseError, match=r"INVX1 at tt_025C_1v80: leakage state A=1 has no power \(line 100\)"):
        parse(text, cell, TYPICAL, jobs, states, 1.8)


def test_slew_of_zero(tmp_path):
    cell = inverter(tmp_path)
    jobs, states = jobs_of(cell), cell.logic.states()
    with pytest.raises(CharacteriseError, match="a slew of 0 s"):
        parse(lines(cell, jobs, states, change=((1, 0, 0), {"slew": 0.0})), cell, TYPICAL, jobs, states, 1.8)


def test_negative_delay_only_after_the_input_began(tmp_path):
    cell = inverter(tmp_path)
    jobs, states = jobs_of(cell), cell.logic.states()
    # the first transition is 0.01 ns from 20 to 80 %, so the ramp starts 8.33 ps before its 0.5 VDD point
    parse(lines(cell, jobs, states, change=((1, 0, 0), {"delay": -8.3e-12})), cell, TYPICAL, jobs, states, 1.8)
    with pytest.raises(CharacteriseError, match="a delay of -8.4e-12 s, before its input began to move"):
        parse(lines(cell, jobs, states, change=((1, 0, 0), {"delay": -8.4e-12})), cell, TYPICAL, jobs, states, 1.8)


def test_failed_ngspice_run(tmp_path, monkeypatch):
    cell = inverter(tmp_path)
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: a failed run' >&2\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(CharacteriseError, match="INVX1 at tt_025C_1v80: ngspice exited with 1"):
        characterise.run(cell, TYPICAL, tmp_path / "run", os.environ["PDK_ROOT"])


def test_slowest_side_state_in_both_orders():
    assert characterise.slowest([(2e-10, "a"), (3e-10, "b")]) == (3e-10, "b")
    assert characterise.slowest([(3e-10, "b"), (2e-10, "a")]) == (3e-10, "b")


def test_tables_take_the_slowest_side_state_at_each_point():
    logic = Logic("MAJ", ["A", "B", "C"], tables={"Q": MAJORITY})
    transitions, loads = grid("MAJ")
    cell = Cell("MAJ", Path("unused"), ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Q"], logic, transitions, loads)
    jobs = jobs_of(cell)
    rising = [job for job in jobs if job.arc.pin == "A" and job.arc.output_edge == "rise"]
    assert len(rising) == 2
    measured = Measured("MAJ", TYPICAL, jobs, logic.states())
    for job in jobs:
        points = {}
        for row in range(7):
            for column in range(7):
                delay = 1e-10
                if job is rising[0]:
                    delay = 3e-10 if column == 0 else 2e-10
                elif job is rising[1]:
                    delay = 2e-10 if column == 0 else 4e-10
                points[(row, column)] = {"delay": delay, "slew": delay / 2, "charge": -1e-14, "input": -5e-15,
                                         "window": 2e-9}
        measured.points[job.number] = points
    measured.leakage = {index: 0.0 for index in range(len(measured.states))}
    reduced = characterise.tables(measured, cell, characterise.leakage_by_state(measured))
    delay = reduced[("A", "Q", "rise")]["delay"]
    assert delay[0][0] == pytest.approx(0.3)
    assert delay[0][1] == pytest.approx(0.4)
    assert reduced[("A", "Q", "rise")]["slew"][0][1] == pytest.approx(0.2)


def test_state_after_an_edge_without_leakage():
    cell = bare_inverter()
    jobs, states = jobs_of(cell), cell.logic.states()
    measured = parse(lines(cell, jobs, states), cell, TYPICAL, jobs, states, 1.8)
    # A rising leaves the inverter at A=1, Y=0
    leakage = {key: value for key, value in characterise.leakage_by_state(measured).items() if key != ((1,), (0,))}
    with pytest.raises(CharacteriseError, match="INVX1: the state after A rise has no leakage figure"):
        characterise.tables(measured, cell, leakage)


def test_two_held_outputs_are_refused(tmp_path):
    options = tmp_path / "PAIR.toml"
    options.write_text('[pins]\nA = "input"\nB = "input"\nQ = "output"\nR = "output"\n'
                       '[logic]\ntable = { Q = ["H H : H", "L L : L", "H L : N", "L H : N"], '
                       'R = ["H H : L", "L L : H", "H L : N", "L H : N"] }\n')
    with pytest.raises(CharacteriseError, match="PAIR: Q, R all hold"):
        characterise.load_cell("PAIR", options, tmp_path / "PAIR.spice")


def test_each_finished_run_prints_a_line(tmp_path, monkeypatch):
    build = tmp_path / "build"
    (build / "lef").mkdir(parents=True)
    for name in ("INVX1", "TAP"):
        shutil.copy(ROOT / "lef" / f"{name}.lef", build / "lef")
    (build / "extracted").mkdir()
    (build / "extracted" / "INVX1.spice").write_text(NETLIST)

    def measured(cell, corner, folder, pdk_root, steps):
        jobs, states = jobs_of(cell), cell.logic.states()
        return parse(lines(cell, jobs, states, vdd=corner.vdd), cell, corner, jobs, states, corner.vdd)

    monkeypatch.setattr(characterise, "run", measured)
    printed = []
    characterise.characterise(["INVX1", "TAP"], ["tt_025C_1v80", "ss_100C_1v60"], build, 1, "/nonexistent", "test",
                              cells_dir=ROOT / "cells", progress=printed.append)
    assert len(printed) == 2
    assert {line.split(" in ")[0] for line in printed} == {"characterised INVX1 at tt_025C_1v80",
                                                           "characterised INVX1 at ss_100C_1v60"}
    assert [line.split(", ")[-1] for line in printed] == ["1 left", "0 left"]
    assert all(line.split(" in ")[1].split(" s,")[0].isdigit() for line in printed)


def test_corner_name_that_does_not_parse_is_named():
    with pytest.raises(CharacteriseError, match="'ff_n40C_195' is not a corner name"):
        Corner.parse("ff_n40C_195")


def test_corner_without_a_models_section(tmp_path):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n.lib ss\n.endl ss\n")
    assert characterise.models_section(tmp_path, TYPICAL) == combined / "sky130.lib.spice"
    with pytest.raises(CharacteriseError, match="ff_n40C_1v95: the combined models .* have no section ff"):
        characterise.models_section(tmp_path, Corner.parse("ff_n40C_1v95"))
    with pytest.raises(CharacteriseError, match="ff_n40C_1v95: the combined models .* have no section ff"):
        characterise.run(None, Corner.parse("ff_n40C_1v95"), tmp_path / "run", tmp_path)


def fast_header(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, message", [
    ("nom_voltage : 1.95;", "nom_voltage : 1.8;", "nom_voltage is 1.8, not the corner's 1.95"),
    ("nom_temperature : -40;", "nom_temperature : 25;", "nom_temperature is 25, not the corner's -40"),
    ("    temperature : -40;", "    temperature : 27;", "operating temperature is 27, not the corner's -40"),
    ("voltage_map (VPB, 1.95);", "voltage_map (VPB, 1.8);", "VPB is 1.8, not the corner's 1.95"),
    ("voltage_map (VPWR, 1.95);", "", "the header has no VPWR"),
])
def test_liberty_header_against_its_corner(tmp_path, old, new, message):
    from galder.views import liberty
    corner = Corner.parse("ff_n40C_1v95")
    path = tmp_path / "galder_ff_n40C_1v95.lib"
    text = liberty.header("galder_ff_n40C_1v95", corner, "test") + "}\n"
    path.write_text(text)
    characterise.check_liberty(path)
    path.write_text(fast_header(text, old, new))
    with pytest.raises(CharacteriseError, match=f"ff_n40C_1v95: {message}"):
        characterise.check_liberty(path)
