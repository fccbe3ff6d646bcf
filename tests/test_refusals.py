from pathlib import Path

import pytest

from galder import cli

PORTS = "A VGND VNB VPB VPWR X"
BUFFER = (".subckt BUF2H A VGND VNB VPB VPWR X\n"
          "XN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
          "XP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
          "XN2 X AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
          "XP2 X AN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
          ".ends BUF2H\n")
HIERARCHICAL = (".subckt BUF2H A VGND VNB VPB VPWR X\n"
                "XI1 A AN VGND VNB VPB VPWR INVH\n"
                "XI2 AN X VGND VNB VPB VPWR INVH\n"
                ".ends BUF2H\n")
HELPER = (".subckt INVH A Y VGND VNB VPB VPWR\n"
          "XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
          "XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
          ".ends INVH\n")
OPTIONS = '[cell]\nclass = "core"\n\n[pins]\nA = "input"\nX = "output"\n'


def stale(build, name):
    """Outputs of an earlier run of the cell, which a refusal must not leave behind."""
    paths = [build / "gds" / f"{name}.gds", build / "lef" / f"{name}.lef", build / "mag" / f"{name}.mag",
             build / "synth" / f"{name}.log"]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")


def refused(capsys, spice, build):
    stale(build, spice.stem)
    assert cli.main(["synth", str(spice), "--build", str(build), "--backend", "gdstk"]) == 1
    assert sorted(path.name for path in build.rglob(f"{spice.stem}.*")) == []
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"galder: {spice.stem}: ")
    return lines[0].removeprefix(f"galder: {spice.stem}: ")


def cell(tmp_path, text, options=OPTIONS, name="BUF2H"):
    spice = tmp_path / f"{name}.spice"
    spice.write_text(text)
    spice.with_suffix(".toml").write_text(options)
    return spice


@pytest.mark.parametrize("text, line, first, second", [
    (BUFFER + HELPER, 7, "BUF2H", "INVH"),
    (HELPER + HIERARCHICAL, 5, "INVH", "BUF2H")])
def test_two_subcircuits_are_refused(tmp_path, capsys, text, line, first, second):
    spice = cell(tmp_path, text)
    message = refused(capsys, spice, tmp_path / "build")
    assert message == (f"{spice}:{line}: .subckt {second} follows .subckt {first}, but galder reads one subcircuit "
                       f"per file; flatten a helper into the cell that uses it and give each cell a file of its own")


def test_hierarchical_cell_is_refused(tmp_path, capsys):
    spice = cell(tmp_path, HIERARCHICAL)
    message = refused(capsys, spice, tmp_path / "build")
    assert message == (f"{spice}:2: hierarchical netlists are not read: flatten XI1, an instance of INVH, into the "
                       f"transistors of its subcircuit")


def test_missing_netlist_is_named(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    message = refused(capsys, Path("nothere") / "X.spice", tmp_path / "build")
    assert message == "nothere/X.spice: no such netlist"


@pytest.mark.parametrize("logic, pin", [
    ('function = { Y = "!A" }', "Y"),
    ('function = { X = "!B" }', "B"),
    ('inputs = ["A", "CLK"]\ntable = { X = ["L - : L", "H H : H", "H L : N"] }', "CLK"),
    ('inputs = ["A"]\ntable = { X = ["L : L", "H : H"] }\nprecharge = "!CLK"', "CLK")])
def test_logic_naming_a_pin_the_cell_has_not_is_refused(tmp_path, capsys, logic, pin):
    spice = cell(tmp_path, BUFFER, OPTIONS + f"\n[logic]\n{logic}\n")
    message = refused(capsys, spice, tmp_path / "build")
    assert message == (f"{spice.with_suffix('.toml')}: [logic] names the pin {pin}, which is no port of BUF2H; "
                       f"name the pins of its .subckt line")


def test_logic_pins_are_blind_to_case(tmp_path, capsys):
    spice = cell(tmp_path, BUFFER, OPTIONS + '\n[logic]\nfunction = { x = "a" }\n')
    build = tmp_path / "build"
    assert cli.main(["synth", str(spice), "--build", str(build), "--backend", "gdstk"]) == 0
    assert capsys.readouterr().out.startswith("BUF2H: ")
    assert all((build / kind / f"BUF2H.{kind}").is_file() for kind in ("gds", "lef", "mag"))
