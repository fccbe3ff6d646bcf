import argparse
import csv
import sys
from pathlib import Path

from matplotlib.figure import Figure

NEEDED = ("point", "status", "width_sites", "data_tt_ps", "tightest_margin", "front", "chosen")


class PlotError(Exception):
    pass


def read_study(path):
    """The rows of a study CSV after its comment lines; a missing file, column or figure of a judged point fails."""
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    reader = csv.DictReader(lines)
    missing = [name for name in NEEDED if name not in (reader.fieldnames or [])]
    if missing:
        raise PlotError(f"{path}: no column {missing[0]}")
    rows = list(reader)
    if not rows:
        raise PlotError(f"{path}: no point")
    for number, row in enumerate(rows, start=2):
        if row["status"] != "ok":
            continue
        try:
            row["delay"], row["margin"] = float(row["data_tt_ps"]), float(row["tightest_margin"])
            row["sites"] = int(row["width_sites"])
        except (TypeError, ValueError):
            raise PlotError(f"{path}: point {row['point']} has no figure to plot") from None
    return rows


def plot(path, output):
    """DATA delay at tt against the tightest margin, one marker per judged point sized by its width."""
    rows = read_study(path)
    judged = [row for row in rows if row["status"] == "ok"]
    cell = Path(path).stem.removeprefix("study-")
    figure = Figure(figsize=(6.4, 4.4))
    axes = figure.subplots()
    if judged:
        axes.scatter([row["margin"] for row in judged], [row["delay"] for row in judged],
                     s=[12 * row["sites"] for row in judged], color="0.6", label="point (area: width)")
        front = [row for row in judged if row["front"] == "yes"]
        axes.scatter([row["margin"] for row in front], [row["delay"] for row in front],
                     s=[12 * row["sites"] for row in front], facecolors="none", edgecolors="tab:blue", linewidths=1.5,
                     label="not beaten in delay, margin and width")
        for row in judged:
            if row["chosen"] == "yes":
                axes.scatter([row["margin"]], [row["delay"]], marker="*", s=220, color="tab:red",
                             label=f"chosen: {row['point']}")
            axes.annotate(row["point"], (row["margin"], row["delay"]), fontsize=6, xytext=(3, 3),
                          textcoords="offset points")
        axes.legend(fontsize=7)
    failed = len(rows) - len(judged)
    axes.set_title(f"{cell}: {len(judged)} points judged" + (f", {failed} failed" if failed else ""))
    axes.set_xlabel("tightest margin (least slack as a share of its limit)")
    axes.set_ylabel("DATA-edge FO4 delay at tt (ps)")
    axes.grid(alpha=0.3)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(output, dpi=150)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galder.study.plots")
    parser.add_argument("studies", nargs="+", help="study CSVs, such as benches/sizing/study-DAND2X1.csv")
    parser.add_argument("--output", default="build/sizing-plots")
    args = parser.parse_args(argv)
    failed = 0
    for study in args.studies:
        try:
            written = plot(study, Path(args.output) / f"{Path(study).stem}.png")
        except PlotError as error:
            print(f"sizing plots: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"sizing plots: {written}")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
