import argparse
import os
import shlex
import sys
import traceback
from pathlib import Path

from .block import blockcheck, completion, platform
from .layout import synth, write
from .study import run as study
from .views import cdl, characterise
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
    block = commands.add_parser("platform", help="write the block platform's technology LEF and template values")
    block.add_argument("kit", help="the kit's 3.33 um technology LEF")
    block.add_argument("folder")
    check = commands.add_parser("blockcheck", help="compare a routed block's database with its hand netlist")
    check.add_argument("arguments", nargs=argparse.REMAINDER, help="as for python -m galder.block.blockcheck")
    fanin = commands.add_parser("completion", help="check that a block's completion tree sees every output and domino input")
    fanin.add_argument("arguments", nargs=argparse.REMAINDER, help="as for python -m galder.block.completion")
    timing = commands.add_parser("characterise", help="write Liberty and Verilog from ngspice runs on the extracted cells")
    timing.add_argument("cells", nargs="+")
    timing.add_argument("--corner", action="append", dest="corners", required=True)
    timing.add_argument("-j", "--jobs", type=int, default=characterise.default_jobs())
    timing.add_argument("--build", default="build")
    library = commands.add_parser("cdl", help="write the library's CDL from the cells' netlists")
    library.add_argument("netlists", nargs="+")
    library.add_argument("--output", required=True)
    sizing = commands.add_parser("size", help="run the sizing study of a dynamic cell on its extracted layouts")
    sizing.add_argument("cell")
    sizing.add_argument("--study", help="the study file (default benches/sizing/CELL.study.toml)")
    sizing.add_argument("--build", default="build/size", help="the folder of the points' folders")
    sizing.add_argument("--output", help="the CSV (default benches/sizing/study-CELL.csv)")
    sizing.add_argument("-j", "--jobs", type=int, default=characterise.default_jobs())
    args = parser.parse_args(argv)

    if args.command == "size":
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("galder: PDK_ROOT is not set", file=sys.stderr)
            return 1
        words = ["galder", *(sys.argv[1:] if argv is None else argv)]
        try:
            outcomes, _ = study.size(args.study or f"benches/sizing/{args.cell}.study.toml", args.build,
                                     args.output or f"benches/sizing/study-{args.cell}.csv", args.jobs, pdk_root,
                                     shlex.join(words), cell=args.cell)
        except study.StudyError as error:
            print(f"galder: {error}", file=sys.stderr)
            return 1
        return 0 if all(outcome.ok for outcome in outcomes) else 1

    if args.command == "characterise":
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("galder: PDK_ROOT is not set", file=sys.stderr)
            return 1
        try:
            characterise.characterise(args.cells, args.corners, args.build, args.jobs, pdk_root, "galder characterise")
        except characterise.CharacteriseError as error:
            print(f"galder: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "cdl":
        try:
            cdl.write_cdl(args.netlists, args.output, "galder cdl")
        except SynthError as error:
            print(f"galder: {error}", file=sys.stderr)
            return 1
        return 0

    if args.command == "site":
        write.site_lef(args.path, "galder site")
        return 0
    if args.command == "platform":
        try:
            platform.write_platform(args.kit, args.folder, "galder platform")
        except platform.PlatformError as error:
            print(f"galder: {error}", file=sys.stderr)
            return 1
        return 0
    if args.command == "blockcheck":
        return blockcheck.main(args.arguments)
    if args.command == "completion":
        return completion.main(args.arguments)
    failed = 0
    for spice in args.netlists:
        try:
            result = synth.synthesise(spice, args.build, args.backend)
        except (SynthError, RuntimeError, OSError) as error:
            name, text = Path(spice).stem, str(error)
            print(f"galder: {text if text.startswith(name + ':') else f'{name}: {text}'}", file=sys.stderr)
            failed += 1
            continue
        except Exception as error:
            # a fault of the synthesiser: one line that a report can quote, and the next netlist goes on
            frame = traceback.extract_tb(error.__traceback__)[-1]
            print(f"galder: {Path(spice).stem}: internal error {type(error).__name__} at "
                  f"{Path(frame.filename).name}:{frame.lineno}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{result.name}: {result.sites} sites; {result.attempts[-1]}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
