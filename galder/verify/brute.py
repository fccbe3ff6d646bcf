import argparse
import itertools
import sys
import time
from dataclasses import dataclass
from fractions import Fraction
from functools import cache
from pathlib import Path

from .. import netlist
from ..layout import fold, synth
from ..layout.fold import Infeasible
from ..layout.order import Slot
from ..netlist import Device, SynthError
from . import pending

KEY = "plan:euler:brute_force"
BAR = Fraction(9, 10)
LARGEST = 8
SIZES = range(1, 7)
FOLDERS = ("cells", "tests/cases")
EDGE = "e"
NFET = "sky130_fd_pr__nfet_01v8"


class TooMany(Exception):
    pass


@dataclass(frozen=True)
class Best:
    breaks: int
    sequence: tuple
    tried: int


@dataclass(frozen=True)
class Comparison:
    name: str
    euler: tuple
    brute: Best

    @property
    def euler_breaks(self):
        return breaks(self.euler)

    @property
    def matched(self):
        return self.euler_breaks == self.brute.breaks


def breaks(sequence):
    """Neighbours in a row of oriented transistors that share no net."""
    return sum(1 for before, after in zip(sequence, sequence[1:]) if before.right != after.left)


def brute_force(fingers):
    """The fewest breaks over every order of the fingers and both orientations of each, the first sequence found
    with them, and how many sequences were tried."""
    if len(fingers) > LARGEST:
        raise TooMany(f"{len(fingers)} transistors: brute force tries n! 2^n sequences and stops at {LARGEST}")
    turns = [(Slot(finger, finger.drain, finger.source), Slot(finger, finger.source, finger.drain))
             for finger in fingers]
    left = set(range(len(fingers)))
    path = []
    fewest, chosen, tried = len(fingers), (), 0

    def walk(count):
        nonlocal fewest, chosen, tried
        if not left:
            tried += 1
            if count < fewest:
                fewest, chosen = count, tuple(path)
            return
        end = path[-1].right if path else None
        for index in sorted(left):
            left.discard(index)
            for slot in turns[index]:
                path.append(slot)
                walk(count + (end is not None and end != slot.left))
                path.pop()
            left.add(index)

    walk(0)
    return Best(fewest, chosen, tried)


def size(tree):
    return 1 if tree == EDGE else sum(size(child) for child in tree[1])


def text(tree):
    return tree if tree == EDGE else f"{tree[0]}({','.join(text(child) for child in tree[1])})"


@cache
def composed(kind, edges):
    """Trees of so many edges whose root is a series (S) or parallel (P) composition. Its children are an edge or
    the other kind, as a sorted multiset, so that each network comes once."""
    other = "P" if kind == "S" else "S"
    parts = [EDGE] + [tree for count in range(2, edges) for tree in composed(other, count)]
    found = []

    def pick(start, left, chosen):
        if not left:
            found.append((kind, tuple(chosen)))
            return
        for index in range(start, len(parts)):
            if size(parts[index]) <= left:
                pick(index, left - size(parts[index]), chosen + [parts[index]])

    pick(0, edges, [])
    return tuple(found)


def series_parallel(edges):
    """Every two-terminal series-parallel network of so many edges, as OEIS A000084 counts them."""
    return [EDGE] if edges == 1 else list(composed("S", edges) + composed("P", edges))


def wired(tree, top="Y", bottom="VGND"):
    """(drain, gate, source) of each transistor of a tree between two nets: inner nets n1, n2, ... and gates G1,
    G2, ... as a walk down the tree meets them."""
    found = []
    inner = itertools.count(1)

    def lay(tree, upper, lower):
        if tree == EDGE:
            found.append((upper, f"G{len(found) + 1}", lower))
        elif tree[0] == "P":
            for child in tree[1]:
                lay(child, upper, lower)
        else:
            nets = [upper] + [f"n{next(inner)}" for _ in tree[1][1:]] + [lower]
            for child, high, low in zip(tree[1], nets, nets[1:]):
                lay(child, high, low)

    lay(tree, top, bottom)
    return found


def devices_of(transistors):
    """A 420/150 nm nfet for each transistor, leaving the p row empty."""
    return [Device(f"XM{number}", "n", NFET, drain, gate, source, "VNB", 420, 150, number)
            for number, (drain, gate, source) in enumerate(transistors, start=1)]


def laid_out(devices):
    """Fingers and columns as synth lays a cell out first: folded at the first attempt, first of orders()."""
    attempt = synth.schedule(devices, 0)[0]
    height = (attempt.largest_n, attempt.largest_p)
    fingers = fold.fold(devices, *height)
    found = synth.column_orders(fingers, height)
    if not found:
        raise Infeasible("no column order aligns the two rows")
    return fingers, found[0]


def row_sequence(columns, row):
    """The slots of one row, left to right."""
    sequence = []
    for column in columns:
        slot, offset = column.part(row)
        if slot and not offset:
            sequence.append(slot)
    return tuple(sequence)


def compared(name, fingers, columns):
    """A comparison for each row of 1 to 6 fingers."""
    found = []
    for row in "np":
        members = [finger for finger in fingers if finger.kind == row]
        if len(members) in SIZES:
            found.append(Comparison(f"{name} {row} row", row_sequence(columns, row), brute_force(members)))
    return found


@cache
def series_parallel_comparisons():
    found = []
    for edges in SIZES:
        for tree in series_parallel(edges):
            fingers, columns = laid_out(devices_of(wired(tree)))
            found += compared(text(tree), fingers, columns)
    return tuple(found)


def folder_comparisons(folder):
    """Comparisons of every cell of a folder, and a line for each netlist that cannot be read, folded or ordered."""
    folder = Path(folder)
    netlists = sorted(folder.glob("*.spice"))
    if not netlists:
        return [], [f"{folder}: no netlist to compare"]
    found, failures = [], []
    for spice in netlists:
        # the reader's own errors name the file and line
        try:
            options = synth.options_for(spice)
            circuit = netlist.read(spice, devices_expected=not options.empty)
        except SynthError as error:
            failures.append(str(error))
            continue
        except UnicodeDecodeError as error:
            failures.append(f"{spice}: {error}")
            continue
        if options.empty:
            continue
        try:
            fingers, columns = laid_out(circuit.devices)
        except Infeasible as error:
            failures.append(f"{spice}: {error}")
            continue
        found += compared(str(spice), fingers, columns)
    return found, failures


def shown(sequence):
    """Nets and gates left to right, with | at each break."""
    words = []
    for before, slot in zip((None,) + sequence, sequence):
        if before is None:
            words.append(slot.left)
        elif before.right != slot.left:
            words += ["|", slot.left]
        words += [f"[{slot.gate}]", slot.right]
    return " ".join(words)


def rate(comparisons):
    matched = sum(1 for comparison in comparisons if comparison.matched)
    return matched, len(comparisons)


def verdict(matched, total, path):
    """The pending list's judgment on a match rate against the bar: None, or what is wrong."""
    fraction = Fraction(matched, total)
    return pending.judge(KEY, fraction >= BAR, f"{float(fraction):.1%}", path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galder.verify.brute",
                                     description="Euler ordering against brute force on diffusion breaks")
    parser.add_argument("--pending", default=str(pending.PENDING))
    parser.add_argument("folders", nargs="*", default=list(FOLDERS))
    arguments = parser.parse_args(argv)
    start = time.perf_counter()
    counts = [len(series_parallel(edges)) for edges in SIZES]
    print("series-parallel networks by transistors: "
          + ", ".join(f"{edges}: {count}" for edges, count in zip(SIZES, counts)) + f"; {sum(counts)} in all")
    sets = {"series-parallel": series_parallel_comparisons()}
    failures = []
    for folder in arguments.folders:
        sets[folder], lost = folder_comparisons(folder)
        failures += lost
    everything = [comparison for comparisons in sets.values() for comparison in comparisons]
    for comparison in everything:
        if not comparison.matched:
            print(f"mismatch {comparison.name}: Euler {comparison.euler_breaks} break(s), brute force "
                  f"{comparison.brute.breaks}")
            print(f"  Euler        {shown(comparison.euler)}")
            print(f"  brute force  {shown(comparison.brute.sequence)}")
    for name, comparisons in sets.items():
        matched, total = rate(comparisons)
        print(f"{name}: {matched} of {total} rows match" + (f", {matched / total:.1%}" if total else ""))
    matched, total = rate(everything)
    print(f"overall: {matched} of {total} rows match, {matched / total:.1%}, against a bar of {float(BAR):.0%}")
    for failure in failures:
        print(f"failure {failure}")
    try:
        message = verdict(matched, total, arguments.pending)
    except pending.PendingError as error:
        message = str(error)
    if message:
        print(message)
    print(f"took {time.perf_counter() - start:.1f} s")
    return 1 if message or failures else 0


if __name__ == "__main__":
    sys.exit(main())
