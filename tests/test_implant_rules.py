import os
import re
import shutil
import subprocess

import gdstk
import pytest

LVTN = {"layer": 125, "datatype": 44}
SITE = 0.48
# the lvtn of a 0.74 um lvt finger on gate column 1, gate from y = 0.27 to 1.01, under the 0.18 enclosure
FINGER = (0.465, 0.975)
# x of each arrangement, far enough apart that the deck sees them alone
PLACES = {"own_extent": 0, "site_extent": 20, "standing_back": 40, "library": 60}


def implant(cell, x0, x1, bottom, top, flipped):
    """An lvtn shape of a cell in the row above the shared VGND edge, or of a flipped one below it."""
    y0, y1 = (-top, -bottom) if flipped else (bottom, top)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), **LVTN))


def arrangements():
    cell = gdstk.Cell("RAILS")
    x = PLACES["own_extent"]
    # reaching the edge over its own run, the flipped neighbour one site over
    implant(cell, x + FINGER[0], x + FINGER[1], 0, 1.19, False)
    implant(cell, x + FINGER[0] + SITE, x + FINGER[1] + SITE, 0, 1.19, True)
    x = PLACES["site_extent"]
    # reaching the edge over whole sites, the flipped neighbour's implant starting where this one ends
    implant(cell, x, x + 2 * SITE, 0, 1.19, False)
    implant(cell, x + 2 * SITE, x + 4 * SITE, 0, 1.19, True)
    x = PLACES["standing_back"]
    # 0.135 from the edge, as a 0.74 finger under the gate contacts needs, facing the library's 0.19
    implant(cell, x + FINGER[0], x + FINGER[1], 0.135, 1.235, False)
    implant(cell, x + FINGER[0], x + FINGER[1], 0.19, 1.005, True)
    x = PLACES["library"]
    implant(cell, x + FINGER[0], x + FINGER[1], 0.19, 1.005, False)
    implant(cell, x + FINGER[0], x + FINGER[1], 0.19, 1.005, True)
    return cell


def flagged(report):
    """Rule names by arrangement, from the deck's report."""
    found = {name: set() for name in PLACES}
    text = report.read_text()
    for rule, values in re.findall(r"<item>.*?<category>'?([^<']+)'?</category>.*?<values>(.*?)</values>", text, re.S):
        x = float(re.search(r"\(([-\d.]+),", values)[1])
        name = min(PLACES, key=lambda key: abs(PLACES[key] - x))
        found[name].add(rule)
    return found


def test_rail_arrangements_of_a_full_row_lvt_finger(tmp_path):
    root = os.environ.get("PDK_ROOT")
    deck = f"{root}/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" if root else None
    if not deck or not os.path.isfile(deck) or not shutil.which("klayout"):
        pytest.fail("the kit's KLayout deck (PDK_ROOT) and klayout on PATH are needed")
    library = gdstk.Library()
    library.add(arrangements())
    library.write_gds(tmp_path / "rails.gds")
    report = tmp_path / "rails.xml"
    run = subprocess.run(["klayout", "-b", "-r", deck, "-rd", f"input={tmp_path / 'rails.gds'}", "-rd", "top_cell=RAILS",
                          "-rd", f"report={report}", "-rd", "feol=true"], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and report.is_file(), run.stdout[-2000:] + run.stderr[-2000:]
    found = flagged(report)
    assert "lvtn.1a" in found["own_extent"]
    assert {"lvtn.1a", "lvtn.2"} <= found["site_extent"]
    assert found["standing_back"] == {"lvtn.2"}
    assert found["library"] == set()
