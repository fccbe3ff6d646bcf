"""Two characterisations of the same cells set side by side, table entry by table entry."""

import argparse
import sys
from dataclasses import dataclass

from ..views import libread

TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power", "cycle_power")
SHARE = 0.01
TIME_FLOOR_NS = 0.0005


@dataclass(frozen=True)
class Difference:
    cell: str
    where: str          # the group path of the table or attribute
    entry: str          # [row, column] of a table, or the attribute's name
    first: float
    second: float
    share: float        # how far apart, as a share of what the kind of figure is judged against

    def line(self):
        return (f"{self.cell} {self.where} {self.entry}: {self.first:g} against {self.second:g}, "
                f"{self.share:.2%} apart")


def tables(group, path=""):
    """Every group with a values table under group, keyed by its path of kinds, related pins and conditions."""
    found = {}
    for child in group.groups:
        label = child.kind + (f"({child.name})" if child.name else "")
        extra = [f"{key}={child.attributes[key]}" for key in ("related_pin", "when") if key in child.attributes]
        where = f"{path}/{label}" + (f"[{', '.join(extra)}]" if extra else "")
        if "values" in child.attributes:
            if where in found:
                raise libread.LibertyReadError(f"two tables at {where}")
            found[where] = child
        for key, value in tables(child, where).items():
            if key in found:
                raise libread.LibertyReadError(f"two tables at {key}")
            found[key] = value
    return found


def values(table, where):
    try:
        rows = [libread.numbers(row) for row in table.attributes["values"][0]]
    except (KeyError, IndexError, ValueError):
        raise libread.LibertyReadError(f"cannot read the values of {where}") from None
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise libread.LibertyReadError(f"the values of {where} are not a table")
    return rows


def share(kind, first, second, largest):
    """How far apart two entries are, against what their kind is judged by: a delay or slew against itself, with
    0.5 ps counted as nothing; an energy against the largest entry of its table, because internal energy is a small
    difference of large supply and load charges and crosses zero."""
    gap = abs(first - second)
    if kind in TIME_TABLES:
        return 0.0 if gap <= TIME_FLOOR_NS else gap / max(abs(first), abs(second))
    if kind in ENERGY_TABLES:
        return gap / largest if largest else (0.0 if gap == 0 else float("inf"))
    return gap / max(abs(first), abs(second)) if gap else 0.0


def cycles(read):
    """The tables as read, where a group's rise and fall energy tables give way to their sum, entry by entry: the
    energy of a cycle, which is what the sign-off's arcs check judges. A fall energy alone is a few fJ at most and
    moves by more than 1 % of itself with the instant at which a run's time steps happen to fall."""
    found = {}
    for where, pair in read.items():
        parent, _, name = where.rpartition("/")
        kind = name.split("(")[0]
        partner = next((other for other in read if other.rpartition("/")[0] == parent
                        and other.rpartition("/")[2].split("(")[0] == {"rise_power": "fall_power",
                                                                        "fall_power": "rise_power"}.get(kind)), None)
        if partner is None:
            found[where] = pair
        elif kind == "rise_power":
            if len(read[partner][0]) != len(pair[0]) or len(read[partner][0][0]) != len(pair[0][0]):
                raise libread.LibertyReadError(f"the rise and fall energy of {parent} are not of one size")
            found[f"{parent}/cycle_power"] = tuple(
                [[x + y for x, y in zip(rise, fall)] for rise, fall in zip(pair[side], read[partner][side])]
                for side in (0, 1))
    return found


def compare(first, second, cell):
    """Every entry of the cell's tables, pin capacitances and leakage, as Differences; a table, pin or state that
    only one of the two has fails and names it."""
    one, other = libread.cell(first, cell), libread.cell(second, cell)
    differences = []
    left, right = tables(one), tables(other)
    if set(left) != set(right):
        only = sorted(set(left) ^ set(right))
        raise libread.LibertyReadError(f"{cell}: the table {only[0]} is in one characterisation only")
    read = {}
    for where in sorted(left):
        a, b = values(left[where], where), values(right[where], where)
        if len(a) != len(b) or len(a[0]) != len(b[0]):
            raise libread.LibertyReadError(f"{cell}: {where} is {len(a)} by {len(a[0])} in one and "
                                           f"{len(b)} by {len(b[0])} in the other")
        read[where] = (a, b)
    for where, (a, b) in cycles(read).items():
        kind = where.rsplit("/", 1)[-1].split("(")[0]
        largest = max(abs(value) for row in a + b for value in row)
        for row, (line_a, line_b) in enumerate(zip(a, b)):
            for column, (x, y) in enumerate(zip(line_a, line_b)):
                differences.append(Difference(cell, where, f"[{row}, {column}]", x, y, share(kind, x, y, largest)))
    pins_one = {pin.name: pin for pin in one.children("pin")}
    pins_other = {pin.name: pin for pin in other.children("pin")}
    if set(pins_one) != set(pins_other):
        raise libread.LibertyReadError(f"{cell}: the pins differ, {sorted(pins_one)} against {sorted(pins_other)}")
    for name in sorted(pins_one):
        if "capacitance" in pins_one[name].attributes:
            x, y = libread.capacitance(one, name), libread.capacitance(other, name)
            differences.append(Difference(cell, f"/pin({name})", "capacitance", x, y, share("capacitance", x, y, 0)))
    leak_one = {group.attributes.get("when", ""): group for group in one.children("leakage_power")}
    leak_other = {group.attributes.get("when", ""): group for group in other.children("leakage_power")}
    if set(leak_one) != set(leak_other):
        raise libread.LibertyReadError(f"{cell}: the leakage states differ")
    for when in sorted(leak_one):
        try:
            x, y = float(leak_one[when].attributes["value"]), float(leak_other[when].attributes["value"])
        except (KeyError, ValueError):
            raise libread.LibertyReadError(f"{cell}: cannot read the leakage when {when}") from None
        differences.append(Difference(cell, f"/leakage_power[when={when}]", "value", x, y, share("leakage", x, y, 0)))
    return differences


def worst(differences):
    """The difference that lies furthest apart; the first of equals."""
    if not differences:
        raise ValueError("nothing was compared")
    return max(differences, key=lambda difference: difference.share)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galder.verify.libcompare")
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        first, second = libread.read(args.first), libread.read(args.second)
        failed = 0
        for cell in args.cells:
            found = worst(compare(first, second, cell))
            verdict = "within" if found.share <= SHARE else "past"
            failed += verdict == "past"
            print(f"libcompare {verdict} {SHARE:.0%}: {found.line()}")
    except libread.LibertyReadError as error:
        print(f"libcompare: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
