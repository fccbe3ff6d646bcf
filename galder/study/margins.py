import csv
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from .grid import StudyError

HEADER = ["row", "where", "value", "unit", "netlist"]
SPEC_KEYS = {"name", "figure", "min", "max", "unit", "about", "at", "samples"}
# the delay rows keep 20 % of their limit at the corners that carry a Liberty
LIBERTY_PROCESSES = {"tt", "ss", "ff"}
DELAY_SHARE = 0.8
TOLERANCE = 1e-9


class FigureError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    low: float = None
    high: float = None
    samples: int = 0
    places: tuple = ()      # every where that the run's values.csv must hold

    @property
    def delay(self):
        """A row with an upper limit in ps, judged at each corner rather than over samples."""
        return self.high is not None and self.unit == "ps" and not self.samples

    @property
    def limit(self):
        return self.high if self.high is not None else self.low

    def slack(self, value):
        """The room left to the limit as a share of it; below zero outside."""
        shares = []
        if self.low is not None:
            shares.append((value - self.low) / (abs(self.low) or 1))
        if self.high is not None:
            shares.append((self.high - value) / (abs(self.high) or 1))
        return min(shares)


@dataclass
class Margins:
    worst: dict = field(default_factory=dict)       # row -> the figure with the least slack
    slack: dict = field(default_factory=dict)       # row -> its slack
    failures: list = field(default_factory=list)    # why the point misses the choice rule, in row order

    @property
    def tightest(self):
        name = min(self.slack, key=self.slack.get)
        return self.slack[name], name


def _label(value):
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def margin_rows(specs, corners, source="the limits"):
    """Each [[spec]] row with the places that its run fills: every corner and at combination, or each sample at
    the typical corners."""
    names = [corner["name"] for corner in corners]
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    result = []
    for spec in specs:
        extra = sorted(set(spec) - SPEC_KEYS)
        if extra:
            raise StudyError(f"{source}: the row {spec.get('name')} has {extra[0]}, which the study cannot place")
        if "min" not in spec and "max" not in spec:
            raise StudyError(f"{source}: the row {spec.get('name')} has no limit")
        samples = int(spec.get("samples", 0))
        if samples:
            places = [f"{corner} sample {number}" for corner in typical for number in range(1, samples + 1)]
        else:
            at = spec.get("at", {})
            axes = [[(key, value) for value in (values if isinstance(values, list) else [values])]
                    for key, values in at.items()]
            places = [" ".join([corner] + [f"{key}={_label(value)}" for key, value in combination])
                      for corner in names for combination in itertools.product(*axes)]
        result.append(Row(spec["name"], spec.get("unit", ""), spec.get("min"), spec.get("max"), samples,
                          tuple(places)))
    return result


def read_values(path, rows):
    """The figures of the rows by place; a missing file, a row or place that is not there, or a value that is no
    finite number fails and names it."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    table = list(csv.reader(lines))
    if not table or table[0] != HEADER:
        raise FigureError(f"{path}: the first line is not '{','.join(HEADER)}'")
    wanted = {row.name for row in rows}
    found = {}
    for number, words in enumerate(table[1:], start=2):
        if len(words) != len(HEADER):
            raise FigureError(f"{path}:{number}: cannot read '{lines[number - 1]}'")
        name, where, value = words[:3]
        if name not in wanted:
            continue
        try:
            figure = float(value)
        except ValueError:
            figure = math.nan
        if not math.isfinite(figure):
            raise FigureError(f"{path}:{number}: the figure of {name} at {where} is '{value}', no number")
        found.setdefault(name, {})[where] = figure
    for row in rows:
        for place in row.places:
            if place not in found.get(row.name, {}):
                raise FigureError(f"{path}: no figure of {row.name} at {place}")
    return {row.name: {place: found[row.name][place] for place in row.places} for row in rows}


def judge(rows, figures, processes):
    """Each row's worst figure and slack, and every miss of the choice rule: a figure outside its limit, or a delay
    row past DELAY_SHARE of its limit at a corner with a Liberty."""
    margins = Margins()
    for row in rows:
        values = figures[row.name]
        worst = min(values, key=lambda place: row.slack(values[place]))
        margins.worst[row.name] = values[worst]
        margins.slack[row.name] = row.slack(values[worst])
        for place, value in values.items():
            if row.slack(value) < -TOLERANCE:
                unit = f" {row.unit}" if row.unit else ""
                margins.failures.append(f"{row.name} {value:g}{unit} at {place}, outside its limit of {row.limit:g}")
            elif row.delay and processes.get(place.split()[0]) in LIBERTY_PROCESSES \
                    and value > DELAY_SHARE * row.high * (1 + TOLERANCE):
                margins.failures.append(f"{row.name} {value:g} ps at {place}, past {DELAY_SHARE * 100:g} % of its "
                                        f"limit of {row.high:g} ps")
    return margins
