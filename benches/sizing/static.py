import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import collect  # noqa: E402
from collect import FigureError  # noqa: E402

TEMPERATURES = (100, -40)
WINDOW = 0.10
HOLD_LIMIT = 5e-3

# fingers and sites are what `galder synth` makes of a copy of the cell with the candidate's widths
CANDIDATES = {
    "INVX4": ("fo4", [
        ("wp_0.74", "n 4 x 0.74, p 2.96 as 3 x 0.985", 7, 6),
        ("wp_0.84", "n 4 x 0.74, p 3.36 as 3 x 1.12", 7, 6),
        ("wp_0.94", "n 4 x 0.74, p 4 x 0.94", 8, 6),
        ("wp_1.00", "n 4 x 0.74, p 4 x 1.00", 8, 6),
        ("wp_1.12", "n 4 x 0.74, p 4 x 1.12", 8, 6),
    ]),
    "BUFX2": ("chain", [
        ("an_0.42_0.64", "AN n 0.42 p 0.64, X 2 x (0.74, 1.12)", 6, 5),
        ("an_0.52_0.79", "AN n 0.52 p 0.79, X 2 x (0.74, 1.12)", 6, 5),
        ("an_0.64_0.97", "AN n 0.64 p 0.97, X 2 x (0.74, 1.12)", 6, 5),
        ("an_0.74_1.12", "AN n 0.74 p 1.12, X 2 x (0.74, 1.12)", 6, 5),
    ]),
    "INCL1W11OF2X2": ("fo4", [
        ("wp_2x1.12", "p 2 x 1.12 each, n lvt 2 x 0.64 each", 8, 6),
        ("wp_3x1.12", "p 3 x 1.12 each, n lvt 2 x 0.64 each", 10, 8),
        ("wp_4x1.12", "p 4 x 1.12 each, n lvt 2 x 0.64 each", 12, 10),
    ]),
}

# TIEHILO has one size, 0.42/0.15 in both devices, 2 fingers in 4 sites
TIE = [("hold", "hi"), ("hold", "lo"), ("settle", "hi"), ("settle", "lo"), ("peak", "lo")]

# the cells/ netlist is run beside the candidates and named after the one whose figures it repeats
SAME = 1e-3

FIGURE = re.compile(r"(([A-Z][A-Z0-9]*)\.(\w+)\.([\w.]+)\.(ss)\.(-?\d+)) = (\S+)")

SETTINGS = [
    "Schematic netlists at ss 1.60 V, with 100 ps 20-80 % ramps at the head of every chain and delays from 50 % "
    "to 50 %.",
    "Wire estimate of 3 fF on every net between cells and 0.3 fF on each internal net (pa, AN).",
    "In fo4 the cell is driven by a copy of itself and drives four copies on A, with B at 0 V.",
    "In chain an INVX1 drives A and X drives four BUFX2 of the same size, timed from the INVX1 input to X.",
    f"Choice rule: the narrowest candidate in sites, then in fingers, whose slower edge is within {WINDOW:.0%} of "
    "the fastest candidate's, and the faster of candidates equal in both.",
    "The slower edge is the slower of rise and fall over 100 C and -40 C. The last column applies the rule at 100 C "
    "alone.",
    "TIEHILO has 0.42/0.15 devices and drives 10 INVX1 inputs and 3 fF on each of HI and LO while VPWR ramps from "
    "0 V to 1.60 V in 1 us.",
    "Hold is the largest distance from the rail between 2 us and 10 us, settle the last entry into 1 % of VDD from "
    "the start of the ramp, and peak the highest LO in the first 2 us.",
]


def expected():
    names = []
    for cell, (figure, candidates) in CANDIDATES.items():
        vectors = [candidate[0] for candidate in candidates] + ["cells"]
        names += [(cell, f"{figure}_{edge}", vector, "ss", temperature)
                  for vector in vectors for edge in ("rise", "fall") for temperature in TEMPERATURES]
    names += [("TIEHILO", row, vector, "ss", temperature) for row, vector in TIE for temperature in TEMPERATURES]
    return names


def name(key):
    return ".".join(map(str, key))


def read(text, source="log"):
    """{(cell, row, vector, corner, temperature): value} from every line that names one of the cells."""
    return collect.scan(text, {key[0] for key in expected()}, FIGURE, parse, source)


def parse(word, key, where):
    try:
        value = float(word)
    except ValueError:
        raise FigureError(f"{where}: {name(key)} has no number: {word}") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: {name(key)} has no number: {word}")
    # delays and settling times below zero mean that a measurement found the wrong edge
    if key[1] not in ("hold", "peak") and value <= 0:
        raise FigureError(f"{where}: {name(key)} is not a time: {word}")
    return value


def slower(figures, cell, vector, temperatures=TEMPERATURES):
    figure = CANDIDATES[cell][0]
    return max(figures[(cell, f"{figure}_{edge}", vector, "ss", temperature)]
               for edge in ("rise", "fall") for temperature in temperatures)


def choose(candidates, delays):
    """The chosen vector: narrowest (sites, then fingers) within the window of the fastest, then the faster."""
    fastest = min(delays.values())
    inside = [(sites, fingers, delays[vector], vector) for vector, _, fingers, sites in candidates
              if delays[vector] <= (1 + WINDOW) * fastest]
    return min(inside)[3]


def matching(figures, cell):
    figure, candidates = CANDIDATES[cell]
    keys = [(f"{figure}_{edge}", temperature) for edge in ("rise", "fall") for temperature in TEMPERATURES]
    found = [vector for vector, *_ in candidates
             if all(abs(figures[(cell, row, vector, "ss", temperature)] /
                        figures[(cell, row, "cells", "ss", temperature)] - 1) <= SAME for row, temperature in keys)]
    if not found:
        raise FigureError(f"{cell}: the cells/ netlist matches no candidate, add its sizes to the deck")
    return found[0]


def picoseconds(value):
    return f"{value * 1e12:.1f} ps"


def show(row, value):
    if row == "settle":
        return f"{value * 1e6:.3f} us"
    if row == "hold":
        return f"{value * 1e6:.2f} uV"
    return f"{value * 1e3:.0f} mV"


def columns(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]


def candidate_rows(figures):
    sizing = [("cell", "candidate", "devices", "fingers", "sites",
               *(f"{edge} {temperature}" for temperature in TEMPERATURES for edge in ("rise", "fall")),
               "slower", "over fastest", "note")]
    summary = [("cell", "chosen", "cells/ now", "over chosen", "100 C alone")]
    for cell, (figure, candidates) in CANDIDATES.items():
        delays = {vector: slower(figures, cell, vector) for vector, *_ in candidates}
        hot = {vector: slower(figures, cell, vector, (100,)) for vector, *_ in candidates}
        chosen, present, fastest = choose(candidates, delays), matching(figures, cell), min(delays.values())
        for vector, devices, fingers, sites in candidates:
            edges = [figures[(cell, f"{figure}_{edge}", vector, "ss", temperature)]
                     for temperature in TEMPERATURES for edge in ("rise", "fall")]
            notes = [word for word, wanted in (("chosen", vector == chosen), ("cells/", vector == present)) if wanted]
            sizing.append((cell, vector, devices, str(fingers), str(sites), *map(picoseconds, edges),
                           picoseconds(delays[vector]), f"{delays[vector] / fastest - 1:+.1%}", ", ".join(notes)))
        summary.append((cell, chosen, present, f"{delays[present] / delays[chosen] - 1:+.1%}",
                        choose(candidates, hot)))
    return sizing, summary


def tie_rows(figures):
    """The tie cell's rows and the number of hold figures past their limit."""
    failed = 0
    rows = [("cell", "row", "output", *(f"ss {temperature}" for temperature in TEMPERATURES), "limit", "verdict")]
    for row, vector in TIE:
        values = [figures[("TIEHILO", row, vector, "ss", temperature)] for temperature in TEMPERATURES]
        limit, verdict = "", ""
        if row == "hold":
            misses = [f"ss {temperature}" for temperature, value in zip(TEMPERATURES, values)
                      if abs(value) > HOLD_LIMIT]
            failed += len(misses)
            limit = f"<= {HOLD_LIMIT * 1e3:.0f} mV"
            verdict = "FAIL at " + ", ".join(misses) if misses else "pass"
        rows.append(("TIEHILO", row, vector.upper(), *(show(row, value) for value in values), limit, verdict))
    return rows, failed


def table(figures, commit, date):
    names = expected()
    missing = [key for key in names if key not in figures]
    if missing:
        raise FigureError(f"{len(missing)} figures missing, first {name(missing[0])}")
    extra = [key for key in figures if key not in names]
    if extra:
        raise FigureError(f"unexpected figure {name(extra[0])}")
    sizing, summary = candidate_rows(figures)
    tie, failed = tie_rows(figures)
    source = collect.provenance(commit)
    lines = ["# generated by `make sizing-static` (benches/sizing/static.py over the ngspice logs in "
             "build/sizing_static); do not edit", f"# run on {date} {source}", *(f"# {line}" for line in SETTINGS),
             "", *columns(sizing), "", *columns(summary), "", *columns(tie)]
    return "\n".join(lines) + "\n", failed


def main(argv):
    if len(argv) < 3:
        print("usage: static.py COMMIT OUTPUT LOG...", file=sys.stderr)
        return 2
    commit, output, logs = argv[0], Path(argv[1]), [Path(word) for word in argv[2:]]
    try:
        figures, date = collect.gather(logs, read)
        text, failed = table(figures, commit, date)
    except (FigureError, OSError) as error:
        print(f"sizing-static: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    if failed:
        print(f"sizing-static: {failed} figures miss their limits, see {output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
