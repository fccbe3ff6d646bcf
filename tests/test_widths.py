import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SITE = 0.48
KIT_LEF = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"


def sites(text, macro):
    match = re.search(rf"^MACRO {macro}\n(?:.*\n)*?\s*SIZE\s+([\d.]+)\s+BY", text, re.M)
    assert match, f"no MACRO {macro} with a SIZE"
    return round(float(match[1]) / SITE)


def widths_table():
    text = (ROOT / "doc" / "cells.rst").read_text()
    section = text[text.index("\nWidths\n------\n"):]
    rows = re.findall(r"^([A-Z][A-Z0-9]+)\s+(\d+)\s+(\S+)(?:\s+(\d+)\s+([\d.]+))?\s*$", section, re.M)
    summary = re.search(r"take (\d+) sites\s+against (\d+), a ratio of ([\d.]+)\.", section)
    return rows, summary


def test_widths_table_matches_both_lefs():
    assert KIT_LEF.is_file(), f"no sky130hs LEF at {KIT_LEF}; is FLOW_HOME set?"
    rows, summary = widths_table()
    cells = sorted(path.stem for path in (ROOT / "cells").glob("*.spice"))
    assert sorted(row[0] for row in rows) == cells
    kit = KIT_LEF.read_text()
    ours = theirs = 0
    for cell, width, twin, twin_width, ratio in rows:
        assert int(width) == sites((ROOT / "lef" / f"{cell}.lef").read_text(), cell), cell
        if twin == "none":
            continue
        assert int(twin_width) == sites(kit, f"sky130_fd_sc_hs__{twin}"), twin
        assert ratio == f"{int(width) / int(twin_width):.2f}", cell
        ours, theirs = ours + int(width), theirs + int(twin_width)
    assert summary, "no summed ratio under the widths table"
    assert (int(summary[1]), int(summary[2]), summary[3]) == (ours, theirs, f"{ours / theirs:.2f}")
