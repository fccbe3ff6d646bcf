"""The synthesiser's test cases and regression cases: lay each one out in its own process, then grade signoff's
report of them, the test cases as a count of those clean in drc and lvs and the regression cases each on its own."""
import argparse
import csv
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import pending

CONFIG = Path("signoff/cases.toml")
REPORT = Path("build/signoff/cases/report.json")
BUILD = Path("build/cases")
CLEAN_BAR = 20
KEY = "plan:cases:clean"
GRADED = ("drc", "lvs")
EACH = ("drc", "lvs", "pex", "lef", "original")
EACH_KEY = "plan:regression:"
FIELDS = ("case", "status", "sites", "attempts", "seconds", "peak_mb", "reason")
ROUTED = re.compile(r"routed in \d+ round\(s\), (\d+) sites$")


class CaseError(Exception):
    pass


def case_names(config=CONFIG):
    """The cases of the configuration's library, in its order."""
    config = Path(config)
    try:
        values = tomllib.loads(config.read_text())
        names = values["library"]["cells"]
    except FileNotFoundError:
        raise CaseError(f"{config}: no such configuration") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CaseError(f"{config}: no [library] cells list ({error})") from None
    if not names or not all(isinstance(name, str) for name in names):
        raise CaseError(f"{config}: [library] cells must be a list of cell names")
    return list(names)


# synthesis

def attempts_of(log):
    """(attempts tried, sites of the one that routed or None) from a synthesis log."""
    if not log.is_file():
        return 0, None
    lines = [line for line in log.read_text().splitlines() if line.startswith("attempt ")]
    found = ROUTED.search(lines[-1]) if lines else None
    return len(lines), int(found[1]) if found else None


def synthesise(netlists, build=BUILD, jobs=1, galder=None, out=None):
    """Lay out every netlist in a process of its own, at most jobs at once, so that one case that fails or crashes
    costs only itself. Prints a line for each case as it ends, writes build/synth/summary.csv and returns its rows."""
    out = out or sys.stdout
    build = Path(build)
    (build / "synth").mkdir(parents=True, exist_ok=True)
    command = galder or [sys.executable, "-m", "galder"]
    # the largest first, so that the longest case does not run on alone at the end
    waiting = sorted((Path(netlist) for netlist in netlists), key=lambda netlist: -devices_in(netlist))
    running, rows = {}, []
    while waiting or running:
        while waiting and len(running) < max(1, jobs):
            netlist = waiting.pop(0)
            errors = (build / "synth" / f"{netlist.stem}.err").open("w")
            process = subprocess.Popen([*command, "synth", "--build", str(build), str(netlist)],
                                       stdout=subprocess.DEVNULL, stderr=errors)
            errors.close()
            running[process.pid] = (netlist, process, time.monotonic())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        netlist, process, started = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(status)
        row = _summary(build, netlist, process.returncode, time.monotonic() - started, usage.ru_maxrss)
        rows.append(row)
        print(f"{row['case']}: {row['status']} in {row['seconds']} s, {row['attempts']} attempt(s)", file=out,
              flush=True)
    rows.sort(key=lambda row: [Path(netlist).stem for netlist in netlists].index(row["case"]))
    with (build / "synth" / "summary.csv").open("w", newline="") as file:
        writer = csv.DictWriter(file, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return rows


def devices_in(netlist):
    """The device lines of a netlist, as a measure of how long it takes to lay out; 0 where it cannot be read."""
    try:
        return sum(1 for line in Path(netlist).read_text().splitlines() if line[:1].lower() in ("x", "m"))
    except (OSError, UnicodeDecodeError):
        return 0


def _summary(build, netlist, code, seconds, peak_kb):
    name = netlist.stem
    tried, sites = attempts_of(build / "synth" / f"{name}.log")
    errors = (build / "synth" / f"{name}.err").read_text().strip().splitlines()
    reason = ""
    if code != 0:
        reason = errors[-1] if errors else f"galder synth exited with {code} and said nothing"
    return {"case": name, "status": "laid out" if code == 0 else "failed", "sites": sites or "",
            "attempts": tried, "seconds": f"{seconds:.1f}", "peak_mb": f"{peak_kb / 1024:.0f}", "reason": reason}


def read_summary(path):
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no synthesis summary; run the cases' synthesis first")
    with path.open(newline="") as file:
        rows = list(csv.DictReader(file))
    if not rows or set(FIELDS) - set(rows[0]):
        raise CaseError(f"{path}: not a synthesis summary (columns {', '.join(FIELDS)})")
    return {row["case"]: row for row in rows}


# grading

def read_report(path, required=GRADED):
    """The items of each check of a signoff report, as CHECK to a list of (name, status, text)."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"{path}: no signoff report")
    try:
        checks = json.loads(path.read_text())["checks"]
        found = {check: [(item["name"], item["status"], item.get("text", "")) for item in body["items"]]
                 for check, body in checks.items()}
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CaseError(f"{path}: not JSON ({error})") from None
    except (KeyError, TypeError, AttributeError) as error:
        raise CaseError(f"{path}: not a signoff report, no checks with items ({error!r})") from None
    for check in required:
        if check not in found:
            raise CaseError(f"{path}: the report has no {check} section")
    return found


def items_of(items, case):
    return [(name, status, text) for name, status, text in items if name == case or name.startswith(case + "/")]


def grade(names, checks, synthesis=None, deciding=GRADED):
    """(clean cases, {case: failing items}) where a clean case has items in drc and lvs and all of its items in the
    deciding checks pass. Every failing item of every check run is listed, and a case with no item in drc or lvs
    misses."""
    synthesis = synthesis or {}
    clean, misses = [], {}
    for case in names:
        failing = []
        row = synthesis.get(case)
        if row is None and synthesis:
            failing.append(("synthesis", case, "not in the synthesis summary"))
        elif row and row["status"] != "laid out":
            failing.append(("synthesis", case, row["reason"]))
        for check, items in checks.items():
            mine = items_of(items, case)
            if check in GRADED and not mine:
                failing.append((check, case, "no item in the report"))
            failing += [(check, name, text) for name, status, text in mine if status != "pass"]
        graded = [entry for entry in failing if entry[0] in deciding or entry[0] == "synthesis"]
        if graded:
            misses[case] = failing
        else:
            clean.append(case)
            if failing:
                misses[case] = failing
    return clean, misses


def table(names, clean, synthesis, heading="drc+lvs"):
    """The results table: per case, clean or not, width in sites, attempts used and synthesis time."""
    lines = [f"{'case':<16} {heading:<8} {'sites':>5} {'attempts':>8} {'seconds':>7} {'peak MB':>7}"]
    for case in names:
        row = synthesis.get(case, {})
        lines.append(f"{case:<16} {'clean' if case in clean else 'miss':<8} {row.get('sites', ''):>5} "
                     f"{row.get('attempts', ''):>8} {row.get('seconds', ''):>7} {row.get('peak_mb', ''):>7}")
    return "\n".join(lines)


def judge(config=CONFIG, report=REPORT, summary=BUILD / "synth" / "summary.csv", pending_list=pending.PENDING,
          out=sys.stdout):
    """Print the results and every miss; return what is wrong with the count, or None."""
    names = case_names(config)
    synthesis = read_summary(summary)
    clean, misses = grade(names, read_report(report), synthesis)
    print(table(names, clean, synthesis), file=out)
    for case, failing in misses.items():
        graded = "miss" if case not in clean else "clean in drc and lvs, but"
        print(f"{graded} {case}:", file=out)
        for check, item, text in failing:
            print(f"    {check} {item}: {text}", file=out)
    reached = f"{len(clean)} of {len(names)}"
    print(f"{reached} cases clean in drc and lvs (the bar is {CLEAN_BAR})", file=out)
    return pending.judge(KEY, len(clean) >= CLEAN_BAR, reached, pending_list)


def judge_each(config, report, summary, pending_list=pending.PENDING, out=sys.stdout):
    """Print the results and every miss; return what is wrong, one line for each problem.

    A case is clean when it was laid out, has items in drc and lvs, and every item of it in every check passes.
    One that is not clean passes only while the pending list holds the row plan:regression:CASE."""
    names = case_names(config)
    synthesis = read_summary(summary)
    checks = read_report(report, EACH)
    clean, misses = grade(names, checks, synthesis, deciding=tuple(checks))
    print(table(names, clean, synthesis, heading="checks"), file=out)
    for case, failing in misses.items():
        print(f"miss {case}:", file=out)
        for check, item, text in failing:
            print(f"    {check} {item}: {text}", file=out)

    listed = {key[len(EACH_KEY):]: reason for key, reason in pending.rows(pending_list).items()
              if key.startswith(EACH_KEY)}
    problems = []
    for case in names:
        key = EACH_KEY + case
        if case in clean and case in listed:
            problems.append(f"{case} is clean, but {pending_list} still has the row {key}: remove the row")
        elif case not in clean and case not in listed:
            problems.append(f"{case} is not clean, and {pending_list} has no row {key}")
    for name in listed:
        if name not in names:
            problems.append(f"{pending_list} has the row {EACH_KEY}{name}, but {name} is not a case of {config}")

    standing = [case for case in names if case not in clean and case in listed]
    for case in standing:
        print(f"listed miss {case}: {listed[case]}", file=out)
    print(f"{len(clean)} of {len(names)} cases clean in {', '.join(EACH)}, {len(standing)} listed miss(es)", file=out)
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m galder.verify.cases")
    steps = parser.add_subparsers(dest="step", required=True)
    lay = steps.add_parser("synth", help="lay out every case, one process each")
    lay.add_argument("netlists", nargs="+")
    lay.add_argument("--build", default=str(BUILD))
    lay.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    marks = steps.add_parser("grade", help="grade signoff's report of the cases")
    marks.add_argument("--config", default=str(CONFIG))
    marks.add_argument("--report", default=str(REPORT))
    marks.add_argument("--summary", default=str(BUILD / "synth" / "summary.csv"))
    marks.add_argument("--pending", default=str(pending.PENDING))
    marks.add_argument("--each", action="store_true",
                       help="grade every case on its own, each miss on its row plan:regression:CASE")
    args = parser.parse_args(argv)

    try:
        if args.step == "synth":
            started = time.monotonic()
            rows = synthesise(args.netlists, args.build, args.jobs)
            failed = [row["case"] for row in rows if row["status"] != "laid out"]
            peak = max(float(row["peak_mb"]) for row in rows)
            print(f"{len(rows) - len(failed)} of {len(rows)} cases laid out in {time.monotonic() - started:.0f} s "
                  f"on {args.jobs} worker(s), largest process {peak:.0f} MB"
                  + (f"; failed: {', '.join(failed)}" if failed else ""))
            return 0
        if args.each:
            problems = judge_each(args.config, args.report, args.summary, args.pending)
        else:
            problem = judge(args.config, args.report, args.summary, args.pending)
            problems = [problem] if problem else []
    except (CaseError, pending.PendingError) as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"cases: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
