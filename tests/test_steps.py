import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from galder.verify import libcompare
from galder.views import characterise, libread
from galder.views.characterise import REFERENCE, CharacteriseError, Steps, deck, jobs_of, largest_step
from test_characterise import bare_inverter

ROOT = Path(__file__).resolve().parent.parent
TYPICAL_NAME = "tt_025C_1v80"


def inverter_deck(steps):
    cell = bare_inverter()
    return deck(cell, characterise.Corner.parse(TYPICAL_NAME), "/kit", jobs_of(cell), cell.logic.states(), steps)


def test_default_deck_factors_with_klu_and_starts_the_path_early():
    text = inverter_deck(Steps())
    assert ".options klu" in text
    # the fall of Y needs A high first: one change, then the edge a full settle later
    assert "let tm = 5e-10+1*settle" in text
    assert "let t_a_1 = 5e-10+0*settle" in text


def test_reference_deck_waits_a_full_settle_before_the_first_change():
    text = inverter_deck(REFERENCE)
    assert ".options klu" not in text
    assert "let tm = settle+1*settle" in text
    assert "let tm = settle+0*settle" in text


@pytest.mark.parametrize("steps, message", [(Steps(first_settle="none"), "first settle 'none'"),
                                            (Steps(solver="umfpack"), "solver 'umfpack'")])
def test_unknown_settings_are_refused(steps, message):
    with pytest.raises(CharacteriseError, match=message):
        inverter_deck(steps)


def old_rule(transition, load):
    """The step of the reference settings as the characteriser had it: the larger of the two terms, clamped."""
    return min(max(max(transition / 20, 200 * load), 1e-12), 10e-12)


@pytest.mark.parametrize("transition", [1e-11, 2.30506e-11, 1.22474e-10, 2e-10, 2.1e-10, 1.5e-9])
@pytest.mark.parametrize("load", [5e-16, 9.52061e-15, 5e-14, 5.1e-14, 1.81284e-13])
def test_reference_step_is_the_old_rule(transition, load):
    assert largest_step(transition, load, 1, REFERENCE) == pytest.approx(old_rule(transition, load))


@pytest.mark.parametrize("transition, load, step", [
    (1e-11, 5e-16, 3e-12),                # the floor, not the twentieth of 10 ps
    (6.2e-11, 5e-16, 3.1e-12),            # just past the floor
    (1.5e-9, 5e-16, 10e-12),              # a slow input is held to the ceiling
    (1e-11, 4.9e-14, 9.8e-12),            # a large load just under the ceiling
    (1e-11, 1.81284e-13, 10e-12),         # the largest load at the ceiling
])
def test_default_step_just_either_side_of_its_limits(transition, load, step):
    assert largest_step(transition, load, 1, Steps()) == pytest.approx(step)


def test_the_load_term_scales_with_drive():
    assert largest_step(1e-11, 4e-14, 2, Steps()) == pytest.approx(4e-12)
    assert largest_step(1e-11, 4e-14, 1, Steps()) == pytest.approx(8e-12)


@pytest.mark.parametrize("steps", [Steps(), REFERENCE], ids=["default", "reference"])
def test_deck_works_out_the_step_that_the_rule_gives(tmp_path, steps):
    # the deck's control lines, run by ngspice itself without models, against largest_step
    text = inverter_deck(steps)
    block = text.split("foreach tin ", 1)[1].split("let t_a_", 1)[0].splitlines()[1:]
    points = [(1e-11, 5e-16), (1.5e-9, 5e-16), (1e-11, 4.9e-14), (1e-11, 1.81284e-13), (6.2e-11, 1e-15)]
    control = ["* step rule", "v1 a 0 0", "r1 a 0 1", ".control"]
    for transition, load in points:
        control += [f"let tin = {transition:g}", f"let load = {load:g}"]
        control += [line.replace("$load", "load").replace("$tin", "tin") for line in block]
        control.append('echo "step=$&tmax"')
    control += [".endc", ".end", ""]
    (tmp_path / "rule.sp").write_text("\n".join(control))
    result = subprocess.run(["ngspice", "-b", "rule.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = [float(value) for value in re.findall(r"^step=(\S+)", result.stdout, re.M)]
    assert found == pytest.approx([largest_step(transition, load, 1, steps) for transition, load in points])


def test_two_cells_come_out_as_with_the_reference_settings(tmp_path):
    # INVX1 and DAND2X1 at tt on the netlists that make characterise extracted, once with each setting, to within 1 %
    cells = ["INVX1", "DAND2X1"]
    libraries = {}
    for name, steps in (("reference", REFERENCE), ("default", Steps())):
        build = tmp_path / name
        for folder in ("lef", "extracted"):
            (build / folder).mkdir(parents=True)
            for cell in cells:
                shutil.copy(ROOT / "build" / folder / f"{cell}.{'lef' if folder == 'lef' else 'spice'}", build / folder)
        characterise.characterise(cells, [TYPICAL_NAME], build, 2, os.environ["PDK_ROOT"], "test",
                                  cells_dir=ROOT / "cells", progress=lambda line: None, steps=steps)
        libraries[name] = libread.read(build / "lib" / f"galder_{TYPICAL_NAME}.lib")
    for cell in cells:
        worst = libcompare.worst(libcompare.compare(libraries["reference"], libraries["default"], cell))
        assert worst.share <= libcompare.SHARE, worst.line()
