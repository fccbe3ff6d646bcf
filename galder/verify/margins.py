import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..views.characterise import CharacteriseError, Corner

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\w+)\s*=\s*({NUMBER})\s*$", re.M)
HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^(\S+)(?: temp=(-?\d+(?:\.\d+)?))?$")
RAMP = 100e-12 / 0.6

# the CLK edge lifts Z of the held DAND2X1 by 0.018 VDD, so a bench that took the greatest Z for the least
# would miss the hand figure by more than this; a halved or complemented figure misses it by about 0.5 VDD
HOLD_TOLERANCE = 0.005

# the two contention decks simulate the same circuit and agree to well under 1%; 5% still fails a factor of 2
# and a delay taken from the first input instead of the last, which adds 1 ns
CONTENTION_TOLERANCE = 0.05

# the hand release leaves out the charge of the stack's inner node and the pfets' current during the last half
# of the input ramp, which pull opposite ways; 30% is left for them and still fails a factor of 2 either way
RELEASE_TOLERANCE = 0.3

# Z is forced to VDD (1 - deficit), finest near the rail where the keeper holds it
DEFICITS = [0, 1e-6, 2e-6, 5e-6, 1e-5, 2e-5, 5e-5, 1e-4, 2e-4, 5e-4, 1e-3, 2e-3, 5e-3, 0.01, 0.02, 0.05] \
    + [k / 20 for k in range(2, 21)]


class MarginError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    corner: Corner
    temperature: float

    @classmethod
    def parse(cls, where):
        match = WHERE.fullmatch(where)
        if not match:
            raise MarginError(f"'{where}' is not a corner with an optional temp=")
        try:
            corner = Corner.parse(match[1])
        except CharacteriseError as error:
            raise MarginError(str(error)) from None
        return cls(corner, float(match[2]) if match[2] else corner.temperature)


@dataclass(frozen=True)
class Comparison:
    name: str
    where: str
    bench: float
    hand: float
    unit: str
    tolerance: float
    relative: bool
    method: str

    @property
    def error(self):
        if self.relative:
            if self.bench <= 0 or self.hand <= 0:
                return math.inf
            return max(self.bench / self.hand, self.hand / self.bench) - 1
        return abs(self.bench - self.hand)

    @property
    def passed(self):
        return self.error <= self.tolerance

    def line(self):
        allowed = f"{self.tolerance:.0%}" if self.relative else f"{self.tolerance:g} {self.unit}"
        found = f"{self.error:.1%}" if self.relative else f"{self.error:.3g} {self.unit}"
        verdict = "pass" if self.passed else "FAIL"
        return (f"{self.name:<30} {self.where:<24} bench {self.bench:<12.6g} hand {self.hand:<12.6g} {self.unit:<4} "
                f"apart {found} (at most {allowed})  {verdict}  [{self.method}]")


# signoff's figures

def read_values(path):
    """{(row, where): value} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing; run `signoff run signoff/galder.toml` first")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADER:
        raise MarginError(f"{path}: the header is {rows[0] if rows else 'missing'}, not {HEADER}")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise MarginError(f"{path}:{number}: {len(row)} fields, not {len(HEADER)}")
        try:
            value = float(row[2])
        except ValueError:
            raise MarginError(f"{path}:{number}: '{row[2]}' is not a number") from None
        if not math.isfinite(value):
            raise MarginError(f"{path}:{number}: {row[0]} at {row[1]} is {row[2]}")
        if (row[0], row[1]) in values:
            raise MarginError(f"{path}:{number}: {row[0]} at {row[1]} appears twice")
        values[(row[0], row[1])] = value
    return values


def bench_figure(values, row, where):
    if (row, where) not in values:
        raise MarginError(f"signoff's values hold no figure of {row} at {where}")
    return values[(row, where)]


# ngspice

def setup_lines(pdk_root, netlist, point, vdd):
    return [f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {point.corner.process}",
            f".include {Path(netlist).resolve()}",
            f".temp {point.temperature:g}",
            f".param vdd={vdd:g}"]


def run_deck(folder, deck, setup):
    """Run one deck in its own folder, next to the setup.inc that it includes, and return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "setup.inc").write_text("\n".join(setup) + "\n")
    deck = Path(deck)
    result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MarginError(f"ngspice exited with {result.returncode} on {deck}; see {folder / 'ngspice.log'}")
    return result.stdout


def printed(text, names):
    found = {}
    for name, value in PRINTED.findall(text):
        if name in names:
            if name in found:
                raise MarginError(f"ngspice printed {name} twice")
            found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MarginError(f"ngspice printed no {', '.join(missing)}")
    return found


def points(text, label, width):
    """The numbers of each line that ngspice echoed as `label n1 n2 ...`, width numbers a line."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != [label]:
            continue
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise MarginError(f"ngspice printed '{line.strip()}', which is not {label} and numbers") from None
        if len(row) != width:
            raise MarginError(f"ngspice printed '{line.strip()}', not {width} numbers after {label}")
        rows.append(row)
    if not rows:
        raise MarginError(f"ngspice printed no {label} lines")
    return rows


def joined(first, second):
    """Rows of (x, a, b) from rows of (x, a) and (x, b) with the same x values."""
    seconds = {row[0]: row[1] for row in second}
    if sorted(seconds) != sorted(row[0] for row in first) or len(seconds) != len(second):
        raise MarginError("the two sweeps of ngspice do not cover the same points")
    return [(x, a, seconds[x]) for x, a in first]


# extracted netlists

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str


def devices(text, cell):
    found, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0] in "Xx":
            if len(words) < 6:
                raise MarginError(f"{cell}: '{line.strip()}' is not a device line")
            found.append(Device(words[0].lower(), *(net(word) for word in words[1:4]), words[5]))
    if not found:
        raise MarginError(f"no .subckt {cell} with devices")
    return found


def net(node):
    """The net of a node of the extracted netlist: with resistance, the pieces of net z are z__ and more."""
    return node.split("__", 1)[0]


def on_net(found, name, kind):
    """The devices of kind (pfet or nfet) with a drain or source on the net name."""
    return [device for device in found if kind in device.model and name in (device.drain, device.source)]


def extracted(folder, cell):
    netlist = Path(folder) / f"{cell}.spice"
    if not netlist.is_file():
        raise MarginError(f"{netlist} is missing; run `make characterise` first")
    return netlist


def probe(device):
    return f"@m.xdut.{device.name}.m{device.model}[id]"


# hand figures

def equilibrium(rows):
    """Where a node let go at the highest voltage of (volts, up, down) rows settles: the first voltage below it
    at which the current up has grown to the current down."""
    rows = sorted(rows, reverse=True)
    if rows[0][1] >= rows[0][2]:
        return rows[0][0]
    for (high, up_high, down_high), (low, up_low, down_low) in zip(rows, rows[1:]):
        net_high, net_low = up_high - down_high, up_low - down_low
        if net_low >= 0:
            return high - (high - low) * net_high / (net_high - net_low)
    raise MarginError(f"the current down exceeds the current up from {rows[0][0]:g} V to {rows[-1][0]:g} V")


def charge_time(rows):
    """Seconds to charge a node from the first to the last voltage of (volts, amperes, farads) rows."""
    rows = sorted(rows)
    if len(rows) < 2:
        raise MarginError("charging needs two points or more")
    for volts, amperes, farads in rows:
        if amperes <= 0 or farads <= 0:
            raise MarginError(f"at {volts:g} V the charging current is {amperes:g} A and the capacitance {farads:g} F")
    return sum((high - low) * (c_low / i_low + c_high / i_high) / 2
               for (low, i_low, c_low), (high, i_high, c_high) in zip(rows, rows[1:]))


# the three checks

def hold_deck(found, vdd):
    pullups = on_net(found, "z", "pfet")
    keeper = [device for device in pullups if device.gate == "X"]
    others = [device for device in pullups if device.gate != "X"]
    stack = on_net(found, "z", "nfet")
    if len(keeper) != 1 or not others or not stack:
        raise MarginError(f"DAND2X1 has {len(keeper)} keepers, {len(others)} other pfets and {len(stack)} nfets on Z")
    volts = " ".join(f"{vdd * (1 - deficit):.9g}" for deficit in DEFICITS)
    up = " + ".join(f"abs({probe(device)})" for device in others)
    down = " + ".join(f"abs({probe(device)})" for device in stack)
    return "\n".join([
        "* DAND2X1 hold: keeper, precharge and stack currents with Z forced, CLK high and A = B = 0.2 VDD",
        ".include setup.inc",
        "vpwr vpwr 0 {vdd}",
        "vlow low 0 {0.2*vdd}",
        "vclk clk 0 {vdd}",
        "xdut low low clk 0 0 vpwr vpwr x DAND2X1",
        "vz xdut.z 0 {vdd}",
        ".control",
        "set num_threads=1",
        f"compose forced values {volts}",
        "let k = 0",
        "while k < length(forced)",
        "  let volts = forced[k]",
        "  alter vz dc = volts",
        "  op",
        f"  let keeper = abs({probe(keeper[0])})",
        f"  let up = {up}",
        f"  let down = {down}",
        '  echo "point $&volts $&keeper $&up $&down"',
        "  destroy all",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end", ""])


def check_hold(values, pdk_root, netlists, folder):
    row, where = "hold_DAND2X1", "ss_100C_1v60"
    point = Point.parse(where)
    vdd = point.corner.vdd
    netlist = extracted(netlists, "DAND2X1")
    deck = Path(folder) / "hold" / "hold_op.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(hold_deck(devices(netlist.read_text(), "DAND2X1"), vdd))
    rows = points(run_deck(deck.parent, deck, setup_lines(pdk_root, netlist, point, vdd)), "point", 4)
    kept = equilibrium([(volts, keeper + up, down) for volts, keeper, up, down in rows])
    unkept = equilibrium([(volts, up, down) for volts, keeper, up, down in rows])
    comparison = Comparison(row, where, bench_figure(values, row, where), kept / vdd, "VDD", HOLD_TOLERANCE, False,
                            "Z where keeper and precharge leakage meet stack leakage, op runs")
    return comparison, f"without the keeper the same op runs settle Z at {unkept:.4f} V ({unkept / vdd:.4f} VDD)"


def check_contention(values, pdk_root, netlists, folder, deck):
    row, where = "contention_DAND2X1", "ss_100C_1v60"
    point = Point.parse(where)
    netlist = extracted(netlists, "DAND2X1")
    text = run_deck(Path(folder) / "contention", deck, setup_lines(pdk_root, netlist, point, point.corner.vdd))
    second = printed(text, ["fall_a_ps", "fall_b_ps", "fall_ps"])
    return Comparison(row, where, bench_figure(values, row, where), second["fall_ps"], "ps", CONTENTION_TOLERANCE, True,
                      f"second deck {Path(deck).name}, A last {second['fall_a_ps']:.1f} ps, "
                      f"B last {second['fall_b_ps']:.1f} ps"), None


def check_release(values, pdk_root, netlists, folder, deck):
    row, where = "release_RNCL2W11OF2X1", "ss_100C_1v60 temp=-40"
    point = Point.parse(where)
    netlist = extracted(netlists, "RNCL2W11OF2X1")
    text = run_deck(Path(folder) / "release", deck, setup_lines(pdk_root, netlist, point, point.corner.vdd))
    rows = sorted(joined(points(text, "current", 2), points(text, "capacitance", 2)))
    half = point.corner.vdd / 2
    if rows[0][0] != 0 or not math.isclose(rows[-1][0], half, rel_tol=1e-3):
        raise MarginError(f"the release deck swept Z over {rows[0][0]:g} to {rows[-1][0]:g} V, not 0 to {half:g} V")
    charging = charge_time(rows)
    charge = sum((high[0] - low[0]) * (low[2] + high[2]) / 2 for low, high in zip(rows, rows[1:]))
    hand = (RAMP / 2 + charging) * 1e12
    return Comparison(row, where, bench_figure(values, row, where), hand, "ps", RELEASE_TOLERANCE, True,
                      f"half the input ramp {RAMP / 2 * 1e12:.1f} ps + Z's {charge * 1e15:.2f} fC to 0.5 VDD over "
                      f"the precharge stack's current, {charging * 1e12:.1f} ps"), None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galder.verify.margins",
                                     description="compare margin figures of a signoff run with hand figures")
    parser.add_argument("--values", default="build/signoff/galder/spec/values.csv")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--folder", default="build/margins")
    parser.add_argument("--benches", default="benches/margins")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("margins: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        values = read_values(args.values)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    benches = Path(args.benches)
    checks = [("hold", lambda: check_hold(values, pdk_root, args.netlists, args.folder)),
              ("contention", lambda: check_contention(values, pdk_root, args.netlists, args.folder,
                                                      benches / "second_contention_DAND2X1.sp")),
              ("release", lambda: check_release(values, pdk_root, args.netlists, args.folder,
                                                benches / "release_charge_RNCL2W11OF2X1.sp"))]
    failed = 0
    for name, check in checks:
        try:
            comparison, note = check()
        except MarginError as error:
            print(f"{name}: {error}  FAIL")
            failed += 1
            continue
        print(comparison.line())
        if note:
            print(f"  {note}")
        failed += not comparison.passed
    print(f"margins: {len(checks) - failed} of {len(checks)} hand comparisons pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
