"""Where an ngspice process of the characteriser spends its time before the first table point: loading the
combined models once and twice in one process, and simulating a cell alone and beside idle cells."""
import argparse
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"


def decks(library, extracted):
    inverter = f"""* inverter
.lib {library} tt
.include {extracted / 'INVX1.spice'}
vpwr vpwr 0 1.8
va a 0 pulse(0 1.8 1n 50p 50p 2n 4n)
xdut a 0 0 vpwr vpwr y INVX1
c1 y 0 5f
"""
    idle = "".join(f".include {extracted / name}.spice\n" for name in ("NCL2W111OF3X1", "RNCL2W11OF2X1")) \
        + "vidle idle 0 1.8\n" + "".join(
            f"x{number} 0 0 0 0 0 idle idle q{number} NCL2W111OF3X1\n" if number % 2
            else f"x{number} 0 0 idle 0 0 idle idle q{number} RNCL2W11OF2X1\n" for number in range(1, 5))
    transient = ".control\nset num_threads=1\ntran 1p 20n\n.endc\n.end\n"
    return {
        "models loaded once, operating point": inverter + ".control\nset num_threads=1\nop\n.endc\n.end\n",
        "models loaded twice, operating point each": "* twice\n.control\nset num_threads=1\nsource inverter.cir\nop\n"
                                                     "source inverter.cir\nop\n.endc\n.end\n",
        "INVX1 alone, 20 ns transient": inverter + transient,
        "INVX1 beside four idle NCL gates, 20 ns transient": inverter + idle + transient,
    }, inverter + ".end\n"


def main():
    parser = argparse.ArgumentParser(prog="benches/characterise/models.py")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the extracted netlists")
    args = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("models: PDK_ROOT is not set", file=sys.stderr)
        return 1
    library = Path(pdk) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    extracted = Path(args.extracted).resolve()
    runs, circuit = decks(library, extracted)
    with tempfile.TemporaryDirectory(prefix="galder-models-") as scratch:
        folder = Path(scratch)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "inverter.cir").write_text(circuit)
        for number, (label, text) in enumerate(runs.items()):
            (folder / f"deck{number}.sp").write_text(text)
            began = time.monotonic()
            status = subprocess.run(["ngspice", "-b", f"deck{number}.sp"], cwd=folder, capture_output=True, text=True)
            seconds = time.monotonic() - began
            failed = any(line.lstrip().startswith("Error") for line in (status.stdout + status.stderr).splitlines())
            if status.returncode != 0 or failed:
                print(f"models: '{label}' failed:\n{status.stdout[-2000:]}{status.stderr[-2000:]}", file=sys.stderr)
                return 1
            print(f"models: {label}: {seconds:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
