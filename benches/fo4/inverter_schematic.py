"""FO4 delay of INVX1 and of the kit's inv_1 on their schematics in ngspice, with the combined models at each
Liberty corner: the chain of the FO4 bench, so that the two cells are compared on the same models."""
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = {"tt_025C_1v80": ("tt", 1.8, 25), "ss_100C_1v60": ("ss", 1.6, 100), "ff_n40C_1v95": ("ff", 1.95, -40)}
CELLS = {"INVX1": "cells/INVX1.spice", "sky130_fd_sc_hd__inv_1": None}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
FIGURE = re.compile(r"^(rise|fall)\s*=\s*(\S+)", re.M)


def kit_inverter(pdk):
    text = (Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice").read_text()
    match = re.search(r"^\.subckt sky130_fd_sc_hd__inv_1 .*?^\.ends", text, re.M | re.S)
    if not match:
        raise SystemExit("fo4: the kit's netlist has no sky130_fd_sc_hd__inv_1")
    return match[0] + "\n"


def deck(pdk, corner, cell, netlist):
    process, vdd, temperature = CORNERS[corner]
    stages = ["x0 in 0 0 vpwr vpwr a0", "xdrv a0 0 0 vpwr vpwr n1", "xdut n1 0 0 vpwr vpwr n2"]
    stages += [f"xl{number} n2 0 0 vpwr vpwr l{number}" for number in range(1, 5)]
    half = vdd / 2
    return "\n".join([
        f"* FO4 of {cell} at {corner}",
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
        f".include {netlist}",
        f".temp {temperature}",
        f"vpwr vpwr 0 {vdd}",
        f"vin in 0 pulse(0 {vdd} 1n 50p 50p 2n 4n)",
        *[f"{stage} {cell}" for stage in stages],
        ".control", "set num_threads=1", "tran 1p 6n",
        f"meas tran fall trig v(n1) val={half} td=3n rise=1 targ v(n2) val={half} td=3n fall=1",
        f"meas tran rise trig v(n1) val={half} td=3n fall=1 targ v(n2) val={half} td=3n rise=1",
        ".endc", ".end", ""])


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    figures = {edge: float(value) * 1e12 for edge, value in FIGURE.findall(result.stdout)}
    if result.returncode != 0 or set(figures) != {"rise", "fall"}:
        raise SystemExit(f"fo4: {name} gave {sorted(figures)} (exit {result.returncode})\n{result.stdout[-1500:]}")
    return figures


def main():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("fo4: PDK_ROOT is not set", file=sys.stderr)
        return 1
    with tempfile.TemporaryDirectory(prefix="galder-fo4-") as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "kit.spice").write_text(kit_inverter(pdk))
        work = {f"{cell}_{corner}": deck(pdk, corner, cell, Path(netlist).resolve() if netlist else folder / "kit.spice")
                for corner in CORNERS for cell, netlist in CELLS.items()}
        with ThreadPoolExecutor(max_workers=min(len(work), os.cpu_count() or 1)) as pool:
            figures = dict(zip(work, pool.map(lambda item: run(folder, *item), work.items())))
    for corner in CORNERS:
        means = {}
        for cell in CELLS:
            found = figures[f"{cell}_{corner}"]
            means[cell] = (found["rise"] + found["fall"]) / 2
            print(f"fo4 schematic {corner} {cell} rise {found['rise']:.1f} ps fall {found['fall']:.1f} ps "
                  f"mean {means[cell]:.1f} ps")
        print(f"fo4 schematic {corner} INVX1 / inv_1 {means['INVX1'] / means['sky130_fd_sc_hd__inv_1']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
