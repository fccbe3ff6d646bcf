import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from galder.layout.fold import Infeasible
from galder.layout.route import ROUNDS, Grid, Router, contains, distance, spacing
from galder.template import load
from test_dynamic import NFET, cell, gates, layout, rects

ROOT = Path(__file__).resolve().parent.parent
HVT = "sky130_fd_pr__pfet_01v8_hvt"
MUTANTS = sorted(path.stem for path in (ROOT / "tests" / "mutants").glob("*.patch"))


def test_vertex_holds_the_resources_within_spacing():
    # a vertex used by one net holds every resource of its layer closer than the spacing rule
    grid, space = Grid([], 3), spacing()
    router = Router(grid, [])
    for vertex in [key for key in grid.resources if key[0] in ("li", "m1")]:
        [(layer, rect)] = grid.resources[vertex]
        router.used = {"B": {vertex}}
        for key, shapes in grid.resources.items():
            if key != vertex and any(kind == layer and distance(rect, other) < space[layer] for kind, other in shapes):
                assert router.holders(key, "A") == {"B"}, (vertex, key)


def test_rip_up_gives_up_after_its_rounds():
    # both nets take the vertex on track 4, so they cross in every round
    router = Router(Grid([], 1), ["A", "B"])
    groups = {"A": [{("li", 1, 4)}, {("li", 1, 2)}], "B": [{("li", 1, 4)}, {("li", 1, 6)}]}
    with pytest.raises(Infeasible, match=f"after {ROUNDS} rounds"):
        router.run(groups)
    assert router.history[("li", 1, 4)] == ROUNDS


def test_hvt_pfet_lies_under_hvtp(tmp_path):
    spice = cell(tmp_path, "INVHX1", [f"XN Y A VGND VNB {NFET} w=0.42 l=0.15",
                                      f"XP Y A VPWR VPB {HVT} w=0.42 l=0.15"], "A VGND VNB VPB VPWR Y")
    result = layout(spice)
    margin = load().rule["implant_gate_enclosure"]
    x0, y0, x1, y1 = max(gates(result), key=lambda rect: rect[1])
    implants = rects(result, "hvtp")
    assert len(implants) == 1 and contains(implants[0], (x0 - margin, y0 - margin, x1 + margin, y1 + margin))


def killer(patch):
    """The test that a patch names on its line 'Killed by: tests/FILE.py::TEST'."""
    for line in patch.read_text().splitlines():
        if line.startswith("--- "):
            break
        if line.startswith("Killed by: "):
            return line.removeprefix("Killed by: ").strip()
    raise AssertionError(f"{patch.name} names no killing test on a 'Killed by:' line")


def copy_of_package(target):
    for folder in ("galder", "tech", "tests"):
        shutil.copytree(ROOT / folder, target / folder, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", target)


def run_in(copy, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(copy))
    return subprocess.run([sys.executable, *arguments], cwd=copy, env=environment, capture_output=True, text=True)


def test_every_mutant_names_its_killer():
    assert MUTANTS
    for name in MUTANTS:
        test = killer(ROOT / "tests" / "mutants" / f"{name}.patch")
        path, _, function = test.partition("::")
        assert function and f"def {function}(" in (ROOT / path).read_text(), (name, test)


@pytest.mark.parametrize("name", MUTANTS)
def test_mutant_is_killed(tmp_path, name):
    patch = ROOT / "tests" / "mutants" / f"{name}.patch"
    copy = tmp_path / "copy"
    copy_of_package(copy)
    # the editable install of the checkout must not shadow the copy
    found = run_in(copy, "-c", "import galder; print(galder.__file__)")
    assert Path(found.stdout.strip()) == copy / "galder" / "__init__.py", found.stdout + found.stderr
    check = ["-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", killer(patch)]
    clean = run_in(copy, *check)
    assert clean.returncode == 0, clean.stdout + clean.stderr
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                              "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    mutated = run_in(copy, *check)
    assert mutated.returncode == 1, mutated.stdout + mutated.stderr
