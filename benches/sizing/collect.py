import datetime
import re
import sys
from pathlib import Path

VDD = {"ss": 1.6, "tt": 1.8}
POINTS = [(corner, temperature) for corner in ("ss", "tt") for temperature in (-40, 25, 100)]

# row: comparison, bound, unit of the bound (VDD, s or a count)
LIMITS = {
    "hold": (">=", 0.9, "VDD"),
    "hold_low": ("<=", 0.1, "VDD"),
    "release": ("<=", 400e-12, "s"),
    "charge_sharing": (">=", 0.7, "VDD"),
    "charge_sharing_out": ("<=", 0.1, "VDD"),
    "contention": ("<=", 200e-12, "s"),
    "function": ("==", 0, "steps"),
}

VECTORS = {
    "DAND2X1": {
        "hold": "ab", "charge_sharing": "a", "charge_sharing_out": "a", "contention": "ab ba", "function": "steps",
    },
    "DAND2X2": {
        "hold": "ab", "charge_sharing": "a", "charge_sharing_out": "a", "contention": "ab ba", "function": "steps",
    },
    "RNCL2W11OF2X1": {
        "hold": "a b", "hold_low": "a b", "release": "ab ba reset", "charge_sharing": "a", "charge_sharing_out": "a",
        "contention": "ab ba", "function": "steps",
    },
    "NCL2W111OF3X1": {
        "hold": "a b c", "hold_low": "a b c", "release": "a b c", "charge_sharing": "a b", "charge_sharing_out": "a b",
        "contention": "ab ba ac ca bc cb", "function": "steps",
    },
}

STUDY = [("RNCL2W11OF2X1", row, vector, "ss", 100)
         for vector in ("removed_b_low", "removed_b_0v", "intact_b_0v") for row in ("study_z_max", "study_q_fall")]

FIGURE = re.compile(r"(([A-Z][A-Z0-9]*)\.(\w+)\.(\w+)\.(ss|tt)\.(-?\d+)) = (\S+)")


class FigureError(Exception):
    pass


MODES = {
    "schematic": ("sizing", "schematic netlists from cells/ with 1.5 fF on Z, 0.3 fF on each internal stack node "
                            "and 5 fF on the output (10 fF on X2 cells)"),
    "extracted": ("sizing_extracted", "extracted netlists from build/extracted/ with their own junction and wire "
                                      "capacitance and 5 fF on the output (10 fF on X2 cells)"),
}


def expected(mode="schematic"):
    names = [(cell, row, vector, corner, temperature)
             for cell, rows in VECTORS.items() for row, vectors in rows.items() for vector in vectors.split()
             for corner, temperature in POINTS]
    # the study deck runs on the schematic only
    return names + STUDY if mode == "schematic" else names


def read(text, source="log"):
    """{(cell, row, vector, corner, temperature): value} from every line that names a cell; None stands for never."""
    return scan(text, {key[0] for key in expected()}, FIGURE, parse, source)


def scan(text, cells, pattern, parse, source):
    """Every line that names one of the cells must match pattern, whose groups are the name, then cell, row,
    vector, corner and temperature, then the value."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not any(f"{cell}." in line for cell in cells):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise FigureError(f"{source}:{number}: garbled figure line: {line.strip()[:120]}")
        key = match[2], match[3], match[4], match[5], int(match[6])
        if key in figures:
            raise FigureError(f"{source}:{number}: {match[1]} printed twice")
        figures[key] = parse(match[7], key, f"{source}:{number}")
    return figures


def parse(word, key, where):
    if word == "never" and key[1] == "study_q_fall":
        return None
    try:
        return float(word)
    except ValueError:
        raise FigureError(f"{where}: {'.'.join(map(str, key))} has no number: {word}") from None


def meets(key, value):
    cell, row, vector, corner, temperature = key
    comparison, bound, unit = LIMITS[row]
    if unit == "VDD":
        bound = round(bound * VDD[corner], 3)
    return {">=": value >= bound, "<=": value <= bound, "==": value == bound}[comparison]


def limit(row):
    comparison, bound, unit = LIMITS[row]
    if unit == "VDD":
        return f"{comparison} {bound} VDD"
    return f"{comparison} {show(row, bound)}"


def show(row, value):
    if value is None:
        return "never"
    if row in ("release", "contention"):
        return f"{value * 1e12:.0f} ps"
    if row == "study_q_fall":
        return f"{value * 1e6:.2f} us"
    if row == "function":
        return f"{value:.0f}"
    return f"{value:.3f} V"


def columns(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in rows]


def table(figures, commit, date, mode="schematic"):
    names = expected(mode)
    missing = [key for key in names if key not in figures]
    if missing:
        raise FigureError(f"{len(missing)} figures missing, first {'.'.join(map(str, missing[0]))}")
    extra = [key for key in figures if key not in names]
    if extra:
        raise FigureError(f"unexpected figure {'.'.join(map(str, extra[0]))}")
    margins = [("cell", "row", "vector", *(f"{corner} {temperature}" for corner, temperature in POINTS), "limit", "verdict")]
    failed = 0
    for cell, rows in VECTORS.items():
        for row, vectors in rows.items():
            for vector in vectors.split():
                keys = [(cell, row, vector, corner, temperature) for corner, temperature in POINTS]
                misses = [f"{key[3]} {key[4]}" for key in keys if not meets(key, figures[key])]
                failed += len(misses)
                verdict = "FAIL at " + ", ".join(misses) if misses else "pass"
                margins.append((cell, row, vector, *(show(row, figures[key]) for key in keys), limit(row), verdict))
    folder, netlists = MODES[mode]
    target = folder.replace("_", "-")
    source = provenance(commit)
    lines = [f"# generated by `make {target}` from the ngspice logs in build/{folder}; do not edit",
             f"# run on {date} {source}", f"# {netlists}", "", *columns(margins)]
    if mode == "schematic":
        study = [("cell", "row", "vector", "corner", "temp", "value")]
        study += [(*key[:4], str(key[4]), show(key[1], figures[key])) for key in STUDY]
        lines += ["", *columns(study)]
    return "\n".join(lines) + "\n", failed


def provenance(commit):
    """The source of a run, from the commit that make passes (with -dirty for a changed tree)."""
    if commit.endswith("-dirty"):
        return f"on the working tree over commit {commit.removesuffix('-dirty')}"
    return f"at commit {commit}"


def gather(logs, read):
    """The figures of every deck's log, each printed once, and the date of the newest log."""
    figures = {}
    for log in logs:
        if not log.is_file():
            raise FigureError(f"missing log {log}")
        found = read(log.read_text(), log.parent.name)
        twice = figures.keys() & found.keys()
        if twice:
            raise FigureError(f"{log.parent.name}: {'.'.join(map(str, min(twice)))} printed by two decks")
        figures.update(found)
    return figures, datetime.date.fromtimestamp(max(log.stat().st_mtime for log in logs)).isoformat()


def main(argv):
    if len(argv) < 4 or argv[0] not in MODES:
        print(f"usage: collect.py {'|'.join(MODES)} COMMIT OUTPUT LOG...", file=sys.stderr)
        return 2
    mode, commit, output, logs = argv[0], argv[1], Path(argv[2]), [Path(name) for name in argv[3:]]
    try:
        figures, date = gather(logs, read)
        text, failed = table(figures, commit, date, mode)
    except (FigureError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    if failed:
        print(f"sizing: {failed} figures miss their limits, see {output}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
