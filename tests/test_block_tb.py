import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = sorted(str(path) for path in (ROOT / "verilog").glob("*.v"))
SWAP = ROOT / "tests" / "faults" / "ks4_sum_rail_swapped.patch"


def simulate(tmp_path, netlist):
    binary = tmp_path / "ks4_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", "ks4_tb", "-o", str(binary),
                    str(ROOT / "block" / "ks4" / "ks4_tb.v"), str(netlist), *MODELS], check=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def test_hand_netlist_passes(tmp_path):
    run = simulate(tmp_path, ROOT / "block" / "ks4" / "ks4.v")
    assert run.returncode == 0, run.stdout
    assert "ks4_tb: 1024 waves checked (512 operand pairs), no miss" in run.stdout


def test_swapped_sum_rail_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "block" / "ks4", copy / "block" / "ks4")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(SWAP)], cwd=copy, check=True)
    run = simulate(tmp_path, copy / "block" / "ks4" / "ks4.v")
    assert run.returncode != 0
    assert "ks4_tb: miss at a=0 b=0 ci=0, DATA wave" in run.stdout
    assert "wrong sum or carry out" in run.stdout
