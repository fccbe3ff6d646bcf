import csv
import io
import itertools
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import replace
from pathlib import Path

from ..netlist import SynthError
from ..template import load
from ..views import fo4
from ..views.characterise import CharacteriseError
from . import config, grid, margins
from .choose import TIE, TYPICAL, Outcome, choose, mark_front
from .grid import StudyError
from .margins import FigureError

FO4_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
SITE_LEF = "lef/galder_site.lef"
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.M)
TIE_TEXT = f"{TIE * 100:g} %"
DELAY_TEXT = f"{margins.DELAY_SHARE * 100:g} %"


class StepError(Exception):
    def __init__(self, status, reason):
        super().__init__(reason)
        self.status = status


def shown(path):
    """A path from the project's root where it lies inside it, as the configurations take them."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    failed = [line for line in lines if line.startswith(("FAIL", "SIGNOFF ERROR", "galder:"))]
    return (failed or lines or ["no output"])[-1]


def command(arguments, log):
    """Runs one step with its output in log; the exit status and the line that says why it failed."""
    with open(log, "w") as out:
        status = subprocess.run(arguments, stdout=out, stderr=subprocess.STDOUT).returncode
    return status, last_line(Path(log).read_text(errors="replace"))


def synthesise(netlist, folder):
    status, line = command([sys.executable, "-m", "galder", "synth", str(netlist), "--build", str(folder)],
                           folder / "synth.out")
    if status != 0:
        raise StepError("synth", line)


def signoff(step, arguments, folder, passing=(0,)):
    status, line = command(["signoff", *arguments], folder / f"{step}.log")
    if status not in passing:
        raise StepError(step, f"signoff {arguments[0]} exited with {status}: {line}")


def sites(lef):
    match = SIZE.search(Path(lef).read_text())
    if not match:
        raise StepError("synth", f"{lef} has no SIZE")
    width = float(match[1]) / (load().site_width / 1000)
    if abs(width - round(width)) > 1e-6:
        raise StepError("synth", f"{lef} is {match[1]} um wide, no whole number of sites")
    return round(width)


def arcs(cell, arrivals):
    """The cell's FO4 bench with the data inputs in every order of arrival, by the inputs in the roles of the
    bench's own (the first arrives last); the bench itself comes first."""
    bench = fo4.BENCHES.get(cell)
    if bench is None or not bench.data:
        raise StudyError(f"{cell} has no FO4 bench with a DATA edge")
    unknown = [pin for pin in arrivals if pin != bench.input and pin not in dict(bench.sides)]
    if unknown:
        raise StudyError(f"{unknown[0]} is no input of the FO4 bench of {cell}")
    pins = [bench.input] + [pin for pin in arrivals if pin != bench.input]
    result = {}
    for order in itertools.permutations(pins):
        mapping = dict(zip(pins, order))
        label = "".join(order)
        if list(order) == pins:
            result[label] = bench
            continue
        result[label] = replace(bench, input=mapping[bench.input],
                                sides=tuple((mapping.get(pin, pin), level) for pin, level in bench.sides),
                                figures=tuple(replace(figure, pin=mapping.get(figure.pin, figure.pin))
                                              for figure in bench.figures),
                                label=f"{cell}_{'_'.join(order)}")
    return result


def bench_figures(outcome, benches, netlist, folder, cores, pdk_root):
    """The slowest DATA-edge arc and the bench's other edge at each corner, and the energy at tt."""
    bench = next(iter(benches.values()))
    other = next(figure.name for figure in bench.figures if figure.name != bench.data)

    def corner(name):
        return fo4.run_benches(list(benches.values()), {bench.cell: netlist}, name, folder / "fo4" / name, pdk_root)

    try:
        with ThreadPoolExecutor(max_workers=max(1, min(cores, len(FO4_CORNERS)))) as pool:
            results = list(pool.map(corner, FO4_CORNERS))
    except (fo4.BenchError, CharacteriseError) as error:
        raise StepError("fo4", str(error)) from None
    for result in results:
        delays = {label: result.delays[(arc.key, arc.data)] for label, arc in benches.items()}
        slowest = max(delays, key=delays.get)
        outcome.data[result.corner], outcome.arcs[result.corner] = delays[slowest], slowest
        outcome.other[result.corner] = result.delays[(bench.key, other)]
        if result.corner == TYPICAL:
            outcome.energy = result.energy[bench.key]


def run_point(study, point, folder, rows, judged, processes, cores, pdk_root):
    """One point from its netlist to its figures; a step that fails ends it with the step and the reason."""
    began = time.monotonic()
    outcome = Outcome(point)
    cell = study.cell
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        netlist = folder / f"{cell}.spice"
        try:
            grid.write_netlist(study, point, netlist)
        except SynthError as error:
            raise StepError("synth", str(error)) from None
        shutil.copyfile(study.netlist.with_suffix(".toml"), folder / f"{cell}.toml")

        # layout
        synthesise(netlist, folder)
        outcome.sites = sites(folder / "lef" / f"{cell}.lef")

        # sign-off of the margins
        configuration = folder / f"{point.name}.toml"
        configuration.write_text(config.text(f"size-{cell}-{point.name}", cell, shown(folder), SITE_LEF, rows))
        signoff("validate", ["validate", str(configuration)], folder)
        signoff("extract", ["extract", str(configuration), cell, "--to", str(folder / "extracted"),
                            "--out", str(folder / "extract"), "-j", str(cores)], folder)
        # a row out of its limit fails the run with 1, and is a figure of the point
        signoff("spec", ["run", str(configuration), "--only", "spec", "-j", str(cores),
                         "--out", str(folder / "signoff")], folder, passing=(0, 1))
        try:
            figures = margins.read_values(folder / "signoff" / "spec" / "values.csv", judged)
        except FigureError as error:
            raise StepError("values", str(error)) from None
        outcome.margins = margins.judge(judged, figures, processes)

        # FO4 bench
        bench_figures(outcome, arcs(cell, study.arrivals), folder / "extracted" / f"{cell}.spice", folder, cores,
                      pdk_root)
    except StepError as error:
        outcome.status, outcome.reason = error.status, " ".join(str(error).split())
    except Exception as error:
        outcome.status, outcome.reason = "error", " ".join(f"{type(error).__name__}: {error}".split())
    outcome.seconds = time.monotonic() - began
    return outcome


def commit(exclude):
    """The commit of the tree, with -dirty where it differs from it (the study's own CSV aside)."""
    paths = ["."] if Path(shown(exclude)).is_absolute() else [".", f":!{shown(exclude)}"]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        differs = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *paths], capture_output=True).returncode
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    if differs not in (0, 1):
        return "unknown"
    return head.stdout.strip() + ("-dirty" if differs else "")


def _ps(value):
    return "" if value is None else f"{value * 1e12:.2f}"


def columns(study, judged):
    names = ["point", *study.parameters, "status", "reason", "width_sites"]
    names += [f"data_{corner[:2]}_ps" for corner in FO4_CORNERS] + [f"data_arc_{corner[:2]}" for corner in FO4_CORNERS]
    names += [f"other_{corner[:2]}_ps" for corner in FO4_CORNERS] + ["energy_tt_fJ"]
    for row in judged:
        names.append(f"{row.name}_{row.unit}" if row.unit else row.name)
        names.append(f"{row.name}_{'max' if row.high is not None else 'min'}")
    return names + ["tightest_margin", "tightest_row", "rule", "front", "chosen"]


def table(study, outcomes, judged, generated):
    """The study's CSV: the lines that say how it was made, then a row per point."""
    benches = fo4.BENCHES[study.cell]
    other = next(figure.name for figure in benches.figures if figure.name != benches.data)
    text = io.StringIO()
    text.write(f"# generated by {generated}\n")
    roles = next(iter(arcs(study.cell, study.arrivals)))
    text.write(f"# data: the FO4 {benches.data} edge, the slowest arc over the data inputs arriving last (arc: the "
               f"inputs in the roles of the bench's {roles}, the first arriving last); other: the {other} edge; "
               f"tightest_margin: the least slack of any row as a share of its limit\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(columns(study, judged))
    for outcome in outcomes:
        line = [outcome.point.name]
        line += [value if isinstance(value, str) else grid.size_text(value) for value in outcome.point.values.values()]
        line += [outcome.status, outcome.reason, "" if outcome.sites is None else outcome.sites]
        line += [_ps(outcome.data.get(corner)) for corner in FO4_CORNERS]
        line += [outcome.arcs.get(corner, "") for corner in FO4_CORNERS]
        line += [_ps(outcome.other.get(corner)) for corner in FO4_CORNERS]
        line.append("" if outcome.energy is None else f"{outcome.energy * 1e15:.3f}")
        for row in judged:
            line.append(f"{outcome.margins.worst[row.name]:.6g}" if outcome.margins else "")
            line.append(f"{row.limit:g}")
        if outcome.ok:
            share, name = outcome.margins.tightest
            rule = "yes" if not outcome.margins.failures else "no: " + outcome.margins.failures[0] + (
                f" (and {len(outcome.margins.failures) - 1} more)" if len(outcome.margins.failures) > 1 else "")
            line += [f"{share:.4f}", name, rule]
        else:
            line += ["", "", f"no: the {outcome.status} step failed"]
        line += ["yes" if outcome.front else "no", "yes" if outcome.chosen else "no"]
        writer.writerow(line)
    return text.getvalue()


def described(outcome):
    values = ", ".join(f"{name} {value if isinstance(value, str) else grid.size_text(value)}"
                       for name, value in outcome.point.values.items())
    return f"{outcome.point.name} ({values})"


def progress(outcome):
    if not outcome.ok:
        return f"{described(outcome)}: {outcome.status} failed: {outcome.reason} ({outcome.seconds:.0f} s)"
    share, name = outcome.margins.tightest
    verdict = "meets the rule" if outcome.qualifies else f"misses the rule: {outcome.margins.failures[0]}"
    return (f"{described(outcome)}: {outcome.sites} sites, DATA {outcome.delay * 1e12:.1f} ps at tt "
            f"({outcome.arcs[TYPICAL]}), tightest margin {share:.3f} ({name}), {verdict} ({outcome.seconds:.0f} s)")


def size(study_path, build, output, jobs, pdk_root, generated, configuration="signoff/galder.toml",
         limits="signoff/galder.limits.toml", cell=None):
    """Every point of the study in a pool of jobs workers, ranked and written to output; the outcomes in the
    grid's order and the chosen one, or none."""
    began = time.monotonic()
    study = grid.load(study_path)
    if cell and study.cell != cell:
        raise StudyError(f"{study.path}: a study of {study.cell}, not {cell}")
    points = grid.points(study)
    rows = config.rows(study.cell, configuration, limits)
    judged = margins.margin_rows(rows.specs, rows.corners, limits)
    processes = {corner["name"]: corner.get("process") for corner in rows.corners}
    arcs(study.cell, study.arrivals)
    workers = max(1, min(jobs, len(points)))
    cores = max(1, jobs // workers)
    folder = Path(build) / study.cell
    print(f"size {study.cell}: {len(points)} points from {study.path}, {workers} at a time", flush=True)

    finished = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_point, study, point, folder / point.name, rows, judged, processes, cores,
                               pdk_root) for point in points]
        for future in as_completed(futures):
            outcome = future.result()
            finished[outcome.point.name] = outcome
            print(progress(outcome), flush=True)
    outcomes = [finished[point.name] for point in points]

    mark_front(outcomes)
    chosen, tied = choose(outcomes)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    stamp = commit(output)
    output.write_text(table(study, outcomes, judged, f"{generated} at commit {stamp}"))

    failed = [outcome for outcome in outcomes if not outcome.ok]
    meeting = [outcome for outcome in outcomes if outcome.qualifies]
    front = [outcome.point.name for outcome in outcomes if outcome.front]
    print(f"size {study.cell}: {len(outcomes) - len(failed)} of {len(outcomes)} points judged, {len(failed)} failed, "
          f"{len(meeting)} meet the rule; not beaten in delay, margin and width together: {', '.join(front) or 'none'}")
    if chosen:
        share, name = chosen.margins.tightest
        why = f"the fastest of the {len(meeting)} points that meet the rule"
        if len(tied) > 1:
            why = (f"the narrowest of {', '.join(outcome.point.name for outcome in tied)}, within "
                   f"{TIE_TEXT} of the fastest of the {len(meeting)} points that meet the rule")
        print(f"chosen: {described(chosen)}: DATA {chosen.delay * 1e12:.1f} ps at tt, {chosen.sites} sites, tightest "
              f"margin {share:.3f} ({name}); {why}")
    else:
        print(f"chosen: none; no point holds every margin row with its delay rows at {DELAY_TEXT} of their limits or "
              f"less at tt, ss and ff, and passes the mismatch rows")
    print(f"size {study.cell}: {output} at commit {stamp}, {time.monotonic() - began:.0f} s", flush=True)
    return outcomes, chosen
