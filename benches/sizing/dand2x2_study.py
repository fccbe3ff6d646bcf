import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import collect  # noqa: E402
from collect import FigureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
LOG = "build/sizing/dand2x2_study/ngspice.log"

VDD = 1.6
TEMPERATURES = (100, -40)
PRECHARGE = (0.42, 0.64, 0.84, 1.12)
EVALUATE = (0.42, 0.64)
KEEPER = (0.5, 0.63, 1.0)
ROWS = ("evaluate", "precharge", "contention_ab", "contention_ba")

CONTENTION_LIMIT = 200e-12
CONTENTION_SHARE = 0.8
HOLD_LIMIT = 0.9
TIE = 0.05

FIGURE = re.compile(r"DAND2X2\.(\w+)\.(p\d{3}_n\d{3}_k\d{3})\.ss\.(-?\d+) = (\S+)")


def name(precharge, evaluate, keeper):
    return f"p{round(precharge * 100):03d}_n{round(evaluate * 100):03d}_k{round(keeper * 100):03d}"


POINTS = [name(precharge, evaluate, keeper) for precharge in PRECHARGE for evaluate in EVALUATE for keeper in KEEPER]


def sizes(point):
    precharge, evaluate, keeper = (int(word[1:]) / 100 for word in point.split("_"))
    return precharge, evaluate, keeper


def read(text, source="log"):
    """{(row, point, temperature): value} from every line that names DAND2X2."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "DAND2X2." not in line:
            continue
        where = f"{source}:{number}"
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise FigureError(f"{where}: garbled figure line: {line.strip()[:120]}")
        row, point, temperature, word = match[1], match[2], int(match[3]), match[4]
        figure = f"DAND2X2.{row}.{point}.ss.{temperature}"
        if row not in (*ROWS, "hold") or point not in POINTS or temperature not in TEMPERATURES:
            raise FigureError(f"{where}: unexpected figure {figure}")
        key = row, point, temperature
        if key in figures:
            raise FigureError(f"{where}: {figure} printed twice")
        try:
            figures[key] = float(word)
        except ValueError:
            raise FigureError(f"{where}: {figure} has no number: {word}") from None
    return figures


def summarise(figures):
    """{point: (slower edge, worst contention, lowest hold or None)}; hold runs only on some points."""
    wanted = [(row, point, temperature) for point in POINTS for row in ROWS for temperature in TEMPERATURES]
    held = {point for row, point, temperature in figures if row == "hold"}
    wanted += [("hold", point, temperature) for point in POINTS if point in held for temperature in TEMPERATURES]
    missing = [key for key in wanted if key not in figures]
    if missing:
        row, point, temperature = missing[0]
        raise FigureError(f"{len(missing)} figures missing, first DAND2X2.{row}.{point}.ss.{temperature}")
    summary = {}
    for point in POINTS:
        slower = max(figures[row, point, temperature]
                     for row in ("evaluate", "precharge") for temperature in TEMPERATURES)
        contention = max(figures[row, point, temperature]
                         for row in ("contention_ab", "contention_ba") for temperature in TEMPERATURES)
        hold = min(figures["hold", point, temperature] for temperature in TEMPERATURES) if point in held else None
        summary[point] = slower, contention, hold
    return summary


def width(point):
    precharge, evaluate, keeper = sizes(point)
    return precharge + 3 * evaluate


def keeper_columns(point):
    precharge, evaluate, keeper = sizes(point)
    return math.ceil(round((keeper + 0.33) / 0.48, 6))


def failures(slower, contention, hold):
    reasons = []
    if contention > CONTENTION_SHARE * CONTENTION_LIMIT:
        reasons.append(f"contention over {picoseconds(CONTENTION_SHARE * CONTENTION_LIMIT)} ps")
    if hold is not None and hold < round(HOLD_LIMIT * VDD, 3):
        reasons.append(f"hold under {HOLD_LIMIT * VDD:.2f} V")
    return reasons


def choose(summary):
    """The chosen point and the points within the tie that the rule compares with it."""
    passing = {point: figures for point, figures in summary.items() if not failures(*figures)}
    if not passing:
        raise FigureError("no point meets every limit with contention within 80 % of 200 ps")
    fastest = min(figures[0] for figures in passing.values())
    tied = sorted(point for point, figures in passing.items() if figures[0] <= fastest * (1 + TIE))
    unheld = [point for point in tied if passing[point][2] is None]
    if unheld:
        raise FigureError(f"hold not run on {', '.join(unheld)}, within {TIE:.0%} of the fastest; "
                          "add them to holds in dand2x2_study.spice")
    chosen = min(tied, key=lambda point: (width(point), keeper_columns(point), passing[point][0], point))
    return chosen, tied


def drawn():
    """Precharge width, evaluate width and keeper length of cells/DAND2X2.spice."""
    devices = {}
    for line in (ROOT / "cells" / "DAND2X2.spice").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("XMPC", "XMNA", "XMPK"):
            devices[words[0]] = {key: float(value) for key, value in
                                 (word.split("=") for word in words[6:] if "=" in word)}
    return devices["XMPC"]["w"], devices["XMNA"]["w"], devices["XMPK"]["l"]


def picoseconds(value):
    return f"{value * 1e12:.0f}"


def columns(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]


def table(figures, commit, date, drawn_sizes=None):
    summary = summarise(figures)
    chosen, tied = choose(summary)
    heading = ["precharge", "evaluate", "keeper"]
    for row in ROWS:
        heading += [f"{row} {temperature}" for temperature in TEMPERATURES]
    heading += [f"hold {temperature}" for temperature in TEMPERATURES]
    heading += ["slower", "verdict"]
    rows = [tuple(heading)]
    for point in POINTS:
        slower, contention, hold = summary[point]
        words = [f"{size:.2f}" for size in sizes(point)]
        words += [picoseconds(figures[row, point, temperature]) for row in ROWS for temperature in TEMPERATURES]
        if hold is None:
            words += ["-"] * len(TEMPERATURES)
        else:
            words += [f"{figures['hold', point, temperature]:.3f}" for temperature in TEMPERATURES]
        reasons = failures(slower, contention, hold)
        if point == chosen:
            verdict = "chosen"
        elif reasons:
            verdict = " and ".join(reasons)
        elif point in tied:
            verdict = "tie"
        else:
            verdict = "pass"
        rows.append((*words, picoseconds(slower), verdict))

    source = collect.provenance(commit)
    precharge, evaluate, keeper = sizes(chosen)
    lines = [
        f"# generated by `make sizing-study` (benches/sizing/dand2x2_study.py) from the ngspice log in "
        f"{Path(LOG).parent}; do not edit",
        f"# run on {date} {source}",
        "# schematic copy of DAND2X2 with layout junctions and 1.5 fF on Z, ss 1.60 V at 100 C and -40 C, loaded by "
        "four A inputs of its own sizes and 3 fF of wire",
        "# delays and the slower of evaluate and precharge in ps, hold (the lowest Z over 1 ms) in V, "
        "'-' where hold was not run",
        "",
        *columns(rows),
        "",
        f"The rule takes the points whose contention is within {CONTENTION_SHARE:.0%} of "
        f"{picoseconds(CONTENTION_LIMIT)} ps and whose hold is at least {HOLD_LIMIT} VDD, then those within {TIE:.0%} "
        "of the fastest slower edge, then the narrowest of these (precharge plus three evaluate widths, "
        "then the columns of the keeper gate), then the fastest.",
        f"Chosen: precharge {precharge:.2f}, evaluate {evaluate:.2f}, keeper 0.42/{keeper:.2f}, "
        f"slower edge {picoseconds(summary[chosen][0])} ps, contention {picoseconds(summary[chosen][1])} ps, "
        f"hold {summary[chosen][2]:.3f} V.",
    ]
    if drawn_sizes is not None:
        precharge, evaluate, keeper = drawn_sizes
        verdict = "the same" if drawn_sizes == sizes(chosen) else "different"
        lines.append(f"cells/DAND2X2.spice has precharge {precharge:.2f}, evaluate {evaluate:.2f}, "
                     f"keeper 0.42/{keeper:.2f}, {verdict}.")
    return "\n".join(lines) + "\n", chosen


def main(argv):
    if len(argv) != 3:
        print("usage: dand2x2_study.py COMMIT OUTPUT LOG", file=sys.stderr)
        return 2
    commit, output, log = argv[0], Path(argv[1]), Path(argv[2])
    try:
        figures, date = collect.gather([log], read)
        text, chosen = table(figures, commit, date, drawn())
    except (FigureError, OSError) as error:
        print(f"dand2x2_study: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    print(f"dand2x2_study: chosen {chosen}, see {output}")
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
