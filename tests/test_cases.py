import io
import json
import sys
from pathlib import Path

import pytest

from galder.verify import cases
from galder.verify.cases import CaseError

NAMES = [f"CASE{number:02d}" for number in range(1, 25)]


def report(clean, drop=(), lvs_missing=()):
    """A signoff report of the 24 cases in which the first `clean` pass drc and lvs and the rest fail drc."""
    checks = {}
    for check in ("drc", "lvs", "pex"):
        if check in drop:
            continue
        items = []
        for index, name in enumerate(NAMES):
            if check == "lvs" and name in lvs_missing:
                continue
            failing = check == "drc" and index >= clean
            items.append({"name": name, "status": "fail" if failing else "pass",
                          "text": "li.3: 1 violation at (0.5, 1.2)" if failing else "no violation"})
            if check == "lvs":
                items.append({"name": f"{name}/port_order", "status": "pass", "text": "ports in order"})
        checks[check] = {"status": "fail", "items": items}
    return {"verdict": "FAIL", "checks": checks}


def project(tmp_path, clean, row=None, **changes):
    config = tmp_path / "cases.toml"
    config.write_text("[library]\ncells = [" + ", ".join(f'"{name}"' for name in NAMES) + "]\n")
    (tmp_path / "report.json").write_text(json.dumps(report(clean, **changes)))
    summary = tmp_path / "summary.csv"
    summary.write_text(",".join(cases.FIELDS) + "\n"
                       + "".join(f"{name},laid out,6,1,2.5,87,\n" for name in NAMES))
    listed = tmp_path / "pending"
    listed.write_text("# open items\n" + (f"plan:cases:clean   {row}\n" if row else ""))
    return {"config": config, "report": tmp_path / "report.json", "summary": summary, "pending_list": listed}


def judged(paths):
    out = io.StringIO()
    return cases.judge(out=out, **paths), out.getvalue()


# the bar of 20 clean cases

def test_nineteen_clean_fail_without_the_row(tmp_path):
    problem, text = judged(project(tmp_path, 19))
    assert problem == "19 of 24 is short of the bar, and " + str(tmp_path / "pending") + " has no row plan:cases:clean"
    assert "19 of 24 cases clean in drc and lvs" in text


def test_nineteen_clean_stand_with_a_row_that_states_the_count(tmp_path):
    problem, _ = judged(project(tmp_path, 19, row="19 of 24 cases clean in drc and lvs; the rest are misses"))
    assert problem is None


def test_nineteen_clean_fail_with_a_row_that_states_another_count(tmp_path):
    problem, _ = judged(project(tmp_path, 19, row="18 of 24 cases clean"))
    assert "does not state the figure reached, 19 of 24" in problem


def test_twenty_clean_pass_without_the_row(tmp_path):
    problem, text = judged(project(tmp_path, 20))
    assert problem is None
    assert "20 of 24 cases clean" in text


def test_twenty_clean_fail_while_the_row_stands(tmp_path):
    problem, _ = judged(project(tmp_path, 20, row="20 of 24 cases clean"))
    assert "but 20 of 24 meets the bar: remove the row" in problem


# what is printed of a miss

def test_every_failing_item_of_a_miss_is_printed(tmp_path):
    _, text = judged(project(tmp_path, 23))
    assert "miss CASE24:\n    drc CASE24: li.3: 1 violation at (0.5, 1.2)\n" in text
    assert "miss CASE23" not in text


def test_a_case_with_no_lvs_item_misses(tmp_path):
    problem, text = judged(project(tmp_path, 24, lvs_missing=("CASE05",)))
    assert "miss CASE05:\n    lvs CASE05: no item in the report" in text
    assert "23 of 24 cases clean" in text
    assert problem is None


def test_a_case_that_did_not_synthesise_misses_with_its_reason(tmp_path):
    paths = project(tmp_path, 24)
    text = paths["summary"].read_text().replace("CASE07,laid out,6,1,2.5,87,",
                                                "CASE07,failed,,12,30.1,95,CASE07: every attempt failed")
    paths["summary"].write_text(text)
    _, printed = judged(paths)
    assert "miss CASE07:\n    synthesis CASE07: CASE07: every attempt failed" in printed
    assert "23 of 24 cases clean" in printed


def test_a_case_missing_from_the_summary_misses(tmp_path):
    paths = project(tmp_path, 24)
    paths["summary"].write_text("\n".join(line for line in paths["summary"].read_text().splitlines()
                                          if not line.startswith("CASE03,")) + "\n")
    _, printed = judged(paths)
    assert "synthesis CASE03: not in the synthesis summary" in printed


def test_a_failing_item_outside_drc_and_lvs_is_printed_but_keeps_the_case_clean(tmp_path):
    paths = project(tmp_path, 24)
    body = json.loads(paths["report"].read_text())
    body["checks"]["pex"]["items"][0] = {"name": "CASE01", "status": "fail", "text": "no capacitance"}
    paths["report"].write_text(json.dumps(body))
    _, printed = judged(paths)
    assert "clean in drc and lvs, but CASE01:\n    pex CASE01: no capacitance" in printed
    assert "24 of 24 cases clean" in printed


# inputs that must fail

def test_a_report_without_the_drc_section_fails(tmp_path):
    with pytest.raises(CaseError, match="the report has no drc section"):
        judged(project(tmp_path, 24, drop=("drc",)))


def test_a_report_without_the_lvs_section_fails(tmp_path):
    with pytest.raises(CaseError, match="the report has no lvs section"):
        judged(project(tmp_path, 24, drop=("lvs",)))


def test_a_garbled_report_fails(tmp_path):
    paths = project(tmp_path, 24)
    paths["report"].write_text('{"checks": {"drc": {"items": [{"nam')
    with pytest.raises(CaseError, match="not JSON"):
        judged(paths)


def test_a_report_whose_items_lack_a_status_fails(tmp_path):
    paths = project(tmp_path, 24)
    paths["report"].write_text(json.dumps({"checks": {"drc": {"items": [{"name": "CASE01"}]}}}))
    with pytest.raises(CaseError, match="not a signoff report"):
        judged(paths)


def test_no_report_fails(tmp_path):
    paths = project(tmp_path, 24)
    paths["report"].unlink()
    with pytest.raises(CaseError, match="no signoff report"):
        judged(paths)


def test_a_garbled_summary_fails(tmp_path):
    paths = project(tmp_path, 24)
    paths["summary"].write_text("case;status\n")
    with pytest.raises(CaseError, match="not a synthesis summary"):
        judged(paths)


def test_a_configuration_without_cells_fails(tmp_path):
    paths = project(tmp_path, 24)
    paths["config"].write_text("[library]\nlayout = 'x'\n")
    with pytest.raises(CaseError, match="no \\[library\\] cells list"):
        judged(paths)


def test_main_fails_on_a_garbled_report_without_a_traceback(tmp_path, capsys):
    paths = project(tmp_path, 24)
    paths["report"].write_text("SIGNOFF ERROR")
    code = cases.main(["grade", "--config", str(paths["config"]), "--report", str(paths["report"]),
                       "--summary", str(paths["summary"]), "--pending", str(paths["pending_list"])])
    assert code == 1
    assert "cases: " in capsys.readouterr().err


def test_main_passes_twenty_four_clean(tmp_path):
    paths = project(tmp_path, 24)
    assert cases.main(["grade", "--config", str(paths["config"]), "--report", str(paths["report"]),
                       "--summary", str(paths["summary"]), "--pending", str(paths["pending_list"])]) == 0


# the synthesis step, with a stand-in for galder synth

STAND_IN = """import sys
from pathlib import Path
build, netlist = Path(sys.argv[3]), Path(sys.argv[4])
text = netlist.read_text()
(build / "synth").mkdir(parents=True, exist_ok=True)
if text == "crash":
    raise IndexError("list index out of range")
if text == "fail":
    (build / "synth" / f"{netlist.stem}.log").write_text("attempt 1: n 0.74 um: nets still cross\\n")
    print(f"galder: {netlist.stem}: every attempt failed", file=sys.stderr)
    sys.exit(1)
(build / "synth" / f"{netlist.stem}.log").write_text(
    "attempt 1: n 0.74 um: nets still cross\\nattempt 2: p 0.56 um: routed in 7 round(s), 12 sites\\n")
"""


def test_synthesis_goes_on_past_a_failure_and_a_crash(tmp_path):
    script = tmp_path / "stand_in.py"
    script.write_text(STAND_IN)
    netlists = []
    for name, text in (("GOOD", "ok"), ("BAD", "fail"), ("BROKEN", "crash"), ("LAST", "ok")):
        netlists.append(tmp_path / f"{name}.spice")
        netlists[-1].write_text(text)
    rows = cases.synthesise(netlists, tmp_path / "build", jobs=2, galder=[sys.executable, str(script)])
    by_case = {row["case"]: row for row in rows}
    assert [row["case"] for row in rows] == ["GOOD", "BAD", "BROKEN", "LAST"]
    assert (by_case["GOOD"]["status"], by_case["GOOD"]["sites"], by_case["GOOD"]["attempts"]) == ("laid out", 12, 2)
    assert by_case["BAD"]["status"] == "failed"
    assert by_case["BAD"]["reason"] == "galder: BAD: every attempt failed"
    assert by_case["BAD"]["attempts"] == 1
    assert by_case["BROKEN"]["reason"] == "IndexError: list index out of range"
    assert by_case["LAST"]["status"] == "laid out"
    assert set(cases.read_summary(tmp_path / "build" / "synth" / "summary.csv")) == {"GOOD", "BAD", "BROKEN", "LAST"}


def test_the_largest_case_is_laid_out_first(tmp_path):
    script = tmp_path / "stand_in.py"
    script.write_text(STAND_IN)
    netlists = []
    for name, text in (("SMALL", "XA\n"), ("LARGE", "XA\nXB\nMC\n"), ("MIDDLE", "XA\nXB\n")):
        netlists.append(tmp_path / f"{name}.spice")
        netlists[-1].write_text(text)
    out = io.StringIO()
    rows = cases.synthesise(netlists, tmp_path / "build", galder=[sys.executable, str(script)], out=out)
    assert [line.split(":")[0] for line in out.getvalue().splitlines()] == ["LARGE", "MIDDLE", "SMALL"]
    assert [row["case"] for row in rows] == ["SMALL", "LARGE", "MIDDLE"]
    assert cases.devices_in(tmp_path / "NONE.spice") == 0


def test_the_synthesis_prints_a_line_for_every_case(tmp_path):
    script = tmp_path / "stand_in.py"
    script.write_text(STAND_IN)
    netlists = []
    for name, text in (("GOOD", "ok"), ("BAD", "fail")):
        netlists.append(tmp_path / f"{name}.spice")
        netlists[-1].write_text(text)
    out = io.StringIO()
    cases.synthesise(netlists, tmp_path / "build", galder=[sys.executable, str(script)], out=out)
    lines = sorted(out.getvalue().splitlines())
    assert len(lines) == 2
    assert lines[0].startswith("BAD: failed in ") and lines[0].endswith(" s, 1 attempt(s)")
    assert lines[1].startswith("GOOD: laid out in ") and lines[1].endswith(" s, 2 attempt(s)")


# the regression cases, each graded on its own

ROOT = Path(__file__).resolve().parent.parent
REGRESSIONS = ["GOOD", "BAD"]


def test_the_configuration_names_every_regression_netlist():
    netlists = sorted(path.stem for path in (ROOT / "tests" / "regressions").glob("*.spice"))
    assert cases.case_names(ROOT / "signoff" / "regressions.toml") == netlists


def regressions(tmp_path, failing=(), rows=(), drop=()):
    """A report of the regression cases in which the items named in failing, as (check, item), fail."""
    config = tmp_path / "regressions.toml"
    config.write_text("[library]\ncells = [" + ", ".join(f'"{name}"' for name in REGRESSIONS) + "]\n")
    items = {"drc": [""], "lvs": ["", "/port_order"], "pex": [""], "lef": ["/cover", "/pins", "/size"],
             "original": [""]}
    checks = {}
    for check, suffixes in items.items():
        if check in drop:
            continue
        checks[check] = {"status": "fail", "items": [
            {"name": name + suffix, "status": "fail" if (check, name + suffix) in failing else "pass",
             "text": f"{check} text of {name + suffix}"}
            for name in REGRESSIONS + ["TAP"] for suffix in suffixes]}
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "FAIL", "checks": checks}))
    summary = tmp_path / "summary.csv"
    summary.write_text(",".join(cases.FIELDS) + "\n"
                       + "".join(f"{name},laid out,9,1,4.5,90,\n" for name in REGRESSIONS))
    listed = tmp_path / "pending"
    listed.write_text("# open items\n" + "".join(f"plan:regression:{name}   {reason}\n" for name, reason in rows))
    return {"config": config, "report": tmp_path / "report.json", "summary": summary, "pending_list": listed}


def judged_each(paths):
    out = io.StringIO()
    return cases.judge_each(out=out, **paths), out.getvalue()


def test_clean_regression_cases_pass(tmp_path):
    problems, text = judged_each(regressions(tmp_path))
    assert problems == []
    assert "GOOD             clean        9        1     4.5      90" in text
    assert "2 of 2 cases clean in drc, lvs, pex, lef, original, 0 listed miss(es)" in text


def test_a_miss_with_its_row_passes(tmp_path):
    problems, text = judged_each(regressions(tmp_path, failing=[("drc", "BAD")],
                                             rows=[("BAD", "met1 spacing at the output")]))
    assert problems == []
    assert "miss BAD:\n    drc BAD: drc text of BAD\n" in text
    assert "listed miss BAD: met1 spacing at the output" in text


def test_a_miss_without_its_row_fails_naming_the_case(tmp_path):
    problems, _ = judged_each(regressions(tmp_path, failing=[("lvs", "BAD")]))
    assert problems == [f"BAD is not clean, and {tmp_path / 'pending'} has no row plan:regression:BAD"]


def test_a_clean_case_whose_row_stands_fails(tmp_path):
    problems, _ = judged_each(regressions(tmp_path, rows=[("GOOD", "no attempt routed")]))
    assert len(problems) == 1
    assert problems[0].startswith("GOOD is clean") and problems[0].endswith("remove the row")


def test_a_row_of_no_case_fails(tmp_path):
    problems, _ = judged_each(regressions(tmp_path, rows=[("GONE", "no attempt routed")]))
    assert len(problems) == 1
    assert "plan:regression:GONE, but GONE is not a case of" in problems[0]


@pytest.mark.parametrize("check, item", [("pex", "BAD"), ("lef", "BAD/cover"), ("original", "BAD")])
def test_a_case_clean_in_drc_and_lvs_but_failing_another_check_misses(tmp_path, check, item):
    problems, text = judged_each(regressions(tmp_path, failing=[(check, item)]))
    assert problems == [f"BAD is not clean, and {tmp_path / 'pending'} has no row plan:regression:BAD"]
    assert f"miss BAD:\n    {check} {item}: {check} text of {item}\n" in text
    assert "BAD              miss" in text


def test_a_regression_case_that_did_not_synthesise_misses(tmp_path):
    paths = regressions(tmp_path, rows=[("BAD", "no attempt routed")])
    paths["summary"].write_text(paths["summary"].read_text().replace(
        "BAD,laid out,9,1,4.5,90,", "BAD,failed,,12,60.2,95,BAD: every attempt failed"))
    problems, text = judged_each(paths)
    assert problems == []
    assert "miss BAD:\n    synthesis BAD: BAD: every attempt failed" in text


def test_a_report_without_one_of_the_five_checks_fails(tmp_path):
    with pytest.raises(CaseError, match="the report has no original section"):
        judged_each(regressions(tmp_path, drop=("original",)))


def test_a_missing_regression_report_fails(tmp_path):
    paths = regressions(tmp_path)
    paths["report"].unlink()
    with pytest.raises(CaseError, match="no signoff report"):
        judged_each(paths)


def test_a_garbled_regression_report_fails(tmp_path):
    paths = regressions(tmp_path)
    paths["report"].write_text('{"checks": {"drc": {"items": [{"nam')
    with pytest.raises(CaseError, match="not JSON"):
        judged_each(paths)


def test_a_garbled_regression_summary_fails(tmp_path):
    paths = regressions(tmp_path)
    paths["summary"].write_text("case;status\n")
    with pytest.raises(CaseError, match="not a synthesis summary"):
        judged_each(paths)


def test_main_grades_each_case_and_names_the_miss(tmp_path, capsys):
    paths = regressions(tmp_path, failing=[("drc", "BAD")])
    arguments = ["grade", "--each", "--config", str(paths["config"]), "--report", str(paths["report"]),
                 "--summary", str(paths["summary"]), "--pending", str(paths["pending_list"])]
    assert cases.main(arguments) == 1
    assert "cases: BAD is not clean" in capsys.readouterr().err
    paths["pending_list"].write_text("plan:regression:BAD   met1 spacing at the output\n")
    assert cases.main(arguments) == 0
