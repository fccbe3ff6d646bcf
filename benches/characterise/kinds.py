"""Time of one characterisation process of each cell with logic at tt, on its capacitance-only and its RC netlist,
and of one cell of each kind with the reference step settings, two processes at a time; then the time of the plan's
21 cells at three corners, projected from these."""
import argparse
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from galder.views import characterise
from galder.views.characterise import REFERENCE, Steps

CORNER = "tt_025C_1v80"
CORNERS = 3
KINDS = {"static": "INCL1W11OF2X2", "domino": "DAND2X1", "2-of-2": "RNCL2W11OF2X1", "2-of-3": "NCL2W111OF3X1"}
# the later cells of the plan by kind; an X4 drive or a set version is taken as fast as the cell of its kind
LATER = {"static": ["INCL1W11OF2X4", "SINCL1W11OF2X2", "INCLP1W11OF2X2"], "domino": ["DAND2X4"],
         "2-of-2": ["RNCL2W11OF2X4", "SNCL2W11OF2X1", "NCLP1W11OF2X1"],
         "2-of-3": ["NCL2W111OF3X4", "SNCL2W111OF3X1", "NCLP2W111OF3X1"]}
BUDGET_S = 22 * 60


def extract_c_only(cells, folder):
    """The cells extracted with capacitance only, through a configuration of their own, into folder."""
    config = folder / "c_only.toml"
    config.write_text("\n".join([
        'kind = "cells"', 'kit = "sky130"', "[library]", f"cells = {cells!r}".replace("'", '"'),
        'layout = "build/gds/{cell}.gds"', 'schematic = "cells/{cell}.spice"', 'parasitics = "c"', ""]))
    result = subprocess.run(["signoff", "extract", str(config), "--to", str(folder / "c"),
                             "--out", str(folder / "extract_c")], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"kinds: signoff extract failed:\n{result.stdout}{result.stderr}")


def timed(cell, netlist, steps, folder, pdk_root):
    loaded = characterise.load_cell(cell, Path("cells") / f"{cell}.toml", netlist)
    began = time.monotonic()
    characterise.run(loaded, characterise.Corner.parse(CORNER), folder, pdk_root, steps)
    return time.monotonic() - began


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build")
    args = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("kinds: PDK_ROOT is not set")
    build = Path(args.build)
    folder = build / "kinds"
    folder.mkdir(parents=True, exist_ok=True)
    library = tomllib.loads(Path("signoff/galder.toml").read_text())["library"]
    if library.get("parasitics") != "rc":
        sys.exit("kinds: signoff/galder.toml does not extract with parasitics = \"rc\"")
    cells = [name for name in library["cells"]
             if "logic" in tomllib.loads((Path("cells") / f"{name}.toml").read_text())]
    for cell in cells:
        if not (build / "extracted" / f"{cell}.spice").is_file():
            sys.exit(f"kinds: no {build / 'extracted' / cell}.spice; run make characterise first")
    extract_c_only(cells, folder)

    runs = [(cell, "c", Steps()) for cell in cells] + [(cell, "rc", Steps()) for cell in cells]
    runs += [(cell, "rc", REFERENCE) for cell in KINDS.values()]
    runs.sort(key=lambda run: run[0] not in KINDS.values())

    def one(run):
        cell, extraction, steps = run
        netlist = (folder / "c" if extraction == "c" else build / "extracted") / f"{cell}.spice"
        label = f"{extraction}-{'reference' if steps == REFERENCE else 'default'}"
        return run, timed(cell, netlist, steps, folder / label / cell, pdk_root)

    began = time.monotonic()
    with ThreadPoolExecutor(max_workers=2) as pool:
        seconds = {}
        for (cell, extraction, steps), value in pool.map(one, runs):
            label = f"{extraction}-{'reference' if steps == REFERENCE else 'default'}"
            seconds[(cell, label)] = value
            print(f"kinds {CORNER} {cell} {label} {value:.1f} s", flush=True)
    print(f"kinds: {len(runs)} processes in {time.monotonic() - began:.0f} s on {len(os.sched_getaffinity(0))} cores")

    for label in ("c-default", "rc-default"):
        present = sum(seconds[(cell, label)] for cell in cells) * CORNERS
        later = sum(seconds[(KINDS[kind], label)] * len(names) for kind, names in LATER.items()) * CORNERS
        count = (len(cells) + sum(len(names) for names in LATER.values())) * CORNERS
        wall = (present + later) / 2
        print(f"kinds projection {label}: {count} processes, {present:.0f} s for the {len(cells)} cells built and "
              f"{later:.0f} s for the later ones, {wall:.0f} s on two cores against {BUDGET_S} s")
    for kind, cell in KINDS.items():
        print(f"kinds speed-up {kind} {cell}: {seconds[(cell, 'rc-reference')]:.1f} s with the reference settings, "
              f"{seconds[(cell, 'rc-default')]:.1f} s with the default")


if __name__ == "__main__":
    main()
