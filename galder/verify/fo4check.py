"""The FO4 bench's figures at one point each beside a second source: the cell's own Liberty, the kit's Liberty
for its inverter, and the hand energy of INVX1. A check that misses passes only while signoff/pending holds its
row, plan:fo4:check:CELL:FIGURE, stating how far apart the two figures are."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ..views import libread
from ..views.characterise import CharacteriseError, Corner
from ..views.fo4 import BENCHES, LOADS, BenchError, read_csv
from . import pending

# one point of each kind of figure set beside a second source: the cell's own Liberty, the kit's, and the hand
# energy; (cell, figure, output, related pin, output edge, when)
OWN_CHECKS = (("INVX1", "rise", "Y", "A", "rise", None), ("INVX1", "fall", "Y", "A", "fall", None),
              ("DAND2X1", "evaluate", "X", "A", "rise", "CLK & B"))
KIT_CHECKS = (("sky130_fd_sc_hd__inv_1", "rise", "Y", "A", "rise", None),
              ("sky130_fd_sc_hd__inv_1", "fall", "Y", "A", "fall", None))
KEY = "plan:fo4:check:"
DELAY_TOLERANCE = 0.10
ENERGY_TOLERANCE = 0.25
ENERGY_CELL = "INVX1"


@dataclass(frozen=True)
class Check:
    key: str
    met: bool
    reached: str
    line: str


def judged(checks, pending_list=pending.PENDING):
    """(passed, line) for each check: a miss passes only while its row stands and states how far apart it is,
    and a row of a check that is met, or of no check at all, fails."""
    found = []
    for check in checks:
        problem = pending.judge(check.key, check.met, check.reached, pending_list)
        state = "pass" if check.met else "listed miss" if problem is None else "FAIL"
        found.append((problem is None, f"{state}: {check.line}" + (f"; {problem}" if problem else "")))
    keys = {check.key for check in checks}
    for key in sorted(pending.rows(pending_list)):
        if key.startswith(KEY) and key not in keys:
            found.append((False, f"FAIL: {pending_list} has the row {key}, which names no check"))
    return found


def _thresholds(library):
    """Table transitions are 20 to 80 % times, as the bench measures them, in every library that it reads."""
    wanted = {"slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80, "slew_derate_from_library": 1}
    for key, value in wanted.items():
        found = library.attributes.get(key)
        try:
            off = found is None or abs(float(found) - value) > 1e-9
        except ValueError:
            off = True
        if off:
            raise BenchError(f"{library.name}: {key} is {found}, where the FO4 check reads {value}")


def liberty_lines(result, library, checks, tolerance=DELAY_TOLERANCE):
    """Each bench delay beside its Liberty table at the bench's input slew and FO4 load."""
    _thresholds(library)
    lines = []
    for cell, figure, output, related, edge, when in checks:
        group = libread.cell(library, cell)
        table = libread.delay_table(group, output, related, edge, when)
        load = LOADS * libread.capacitance(group, BENCHES[cell].input)
        key = (cell, figure)
        if key not in result.delays:
            raise BenchError(f"{cell}: no {figure} figure at {result.corner} to set beside its Liberty")
        slew = result.slews[key] * 1e9
        want, got = table.at(slew, load), result.delays[key] * 1e9
        apart = abs(got - want) / want
        lines.append(Check(f"{KEY}{cell}:{figure}", apart <= tolerance, f"{apart:.1%} apart",
                           f"{cell} {figure} at {result.corner}: bench {got * 1e3:.1f} ps, {library.name} "
                           f"{want * 1e3:.1f} ps at {slew * 1e3:.1f} ps and {load * 1e3:.2f} fF, apart {apart:.1%} "
                           f"(at most {tolerance:.0%})"))
    return lines


def energy_line(result, library, vdd, cell=ENERGY_CELL, tolerance=ENERGY_TOLERANCE):
    """Energy per cycle beside (C_load + C_own) V^2, with the four loads' input capacitance for C_load and the
    cell's own input capacitance for C_own, the self-load of an inverter taken as equal to its input's."""
    if cell not in result.energy:
        raise BenchError(f"{cell}: no energy per cycle at {result.corner}")
    own = libread.capacitance(libread.cell(library, cell), BENCHES[cell].input) * 1e-12
    hand = (LOADS * own + own) * vdd ** 2
    got = result.energy[cell]
    apart = abs(got - hand) / hand
    return Check(f"{KEY}{cell}:energy", apart <= tolerance, f"{apart:.1%} apart",
                 f"{cell} energy per cycle at {result.corner}: bench {got * 1e15:.2f} fJ, (C_load + C_own) V^2 "
            f"{hand * 1e15:.2f} fJ with C_load {LOADS * own * 1e15:.2f} fF and C_own {own * 1e15:.2f} fF, "
            f"apart {apart:.1%} (at most {tolerance:.0%})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galder.verify.fo4check")
    parser.add_argument("--build", default="build", help="the build folder, with fo4/fo4.csv and lib/")
    parser.add_argument("--corner", default="tt_025C_1v80", help="the corner of the checks")
    args = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("fo4: PDK_ROOT is not set", file=sys.stderr)
        return 1
    build = Path(args.build)
    try:
        corner = Corner.parse(args.corner)
        results = read_csv(build / "fo4" / "fo4.csv")
        if corner.name not in results:
            raise BenchError(f"{build / 'fo4' / 'fo4.csv'} has no figures at {corner.name}")
        typical = results[corner.name]
        own = libread.read(build / "lib" / f"galder_{corner.name}.lib")
        kit = libread.read(Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
                           / f"sky130_fd_sc_hd__{corner.name}.lib")
        checks = liberty_lines(typical, own, OWN_CHECKS) + liberty_lines(typical, kit, KIT_CHECKS)
        checks.append(energy_line(typical, own, corner.vdd))
        verdicts = judged(checks)
    except (BenchError, CharacteriseError, libread.LibertyReadError, pending.PendingError) as error:
        print(f"fo4: {error}", file=sys.stderr)
        return 1
    for _, line in verdicts:
        print(f"fo4 check {line}")
    failed = sum(1 for passed, _ in verdicts if not passed)
    met = sum(1 for check in checks if check.met)
    print(f"fo4: {met} of {len(checks)} checks met, {failed} failing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
