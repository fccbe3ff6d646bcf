import argparse
import sys
from pathlib import Path

from . import synth, write
from .netlist import SynthError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="galder", description="Galder cell-layout synthesiser")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("synth", help="lay out cells/CELL.spice into build/")
    one.add_argument("netlists", nargs="+")
    one.add_argument("--build", default="build")
    one.add_argument("--backend", choices=("auto", "laygo2", "gdstk"), default="auto")
    site = commands.add_parser("site", help="write the SITE LEF")
    site.add_argument("path")
    args = parser.parse_args(argv)

    if args.command == "site":
        write.site_lef(args.path, "galder site")
        return 0
    failed = 0
    for spice in args.netlists:
        try:
            result = synth.synthesise(spice, args.build, args.backend)
        except (SynthError, RuntimeError, OSError) as error:
            name, text = Path(spice).stem, str(error)
            print(f"galder: {text if text.startswith(name + ':') else f'{name}: {text}'}", file=sys.stderr)
            failed += 1
            continue
        print(f"{result.name}: {result.sites} sites; {result.attempts[-1]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
