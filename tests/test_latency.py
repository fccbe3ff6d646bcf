import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = ROOT / "build" / "platform"
DATABASE = ROOT / "build" / "block" / "ks4" / "6_final.odb"


def latency(tmp_path, platform=PLATFORM, completion="done"):
    script = tmp_path / "run.tcl"
    script.write_text(f"""\
read_db {DATABASE}
global_route
set platform {platform}
set results {tmp_path}
set completion {completion}
set input_slew 0.1
set output_load 0.005
source {ROOT / "block" / "latency.tcl"}
""")
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                         capture_output=True, text=True, cwd=tmp_path)
    report = tmp_path / "latency.txt"
    return run, report.read_text().splitlines() if report.exists() else None


def test_both_waves_at_every_corner(tmp_path):
    run, lines = latency(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    assert [line.split()[:2] for line in lines] == [
        [corner, wave] for corner in ("ff_n40C_1v95", "ss_100C_1v60", "tt_025C_1v80") for wave in ("data", "null")]
    figures = {tuple(line.split()[:2]): float(line.split()[2]) for line in lines}
    # fast, typical and slow in that order, and no figure off by a unit
    for wave in ("data", "null"):
        assert 1000 < figures[("ff_n40C_1v95", wave)] < figures[("tt_025C_1v80", wave)] \
            < figures[("ss_100C_1v60", wave)] < 10000


def test_platform_without_liberty_fails(tmp_path):
    platform = tmp_path / "platform"
    (platform / "lib").mkdir(parents=True)
    shutil.copy(PLATFORM / "rc.tcl", platform / "rc.tcl")
    run, lines = latency(tmp_path, platform=platform)
    assert run.returncode != 0 and lines is None
    assert f"no Liberty in {platform}/lib" in run.stdout + run.stderr


def test_output_without_path_fails(tmp_path):
    run, _ = latency(tmp_path, completion="reset_b")
    assert run.returncode != 0
    assert "no rise path to reset_b at ff_n40C_1v95" in run.stdout + run.stderr
