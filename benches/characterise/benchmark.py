"""Time and peak memory of characterising the built cells at both corners, in a scratch build folder."""
import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

SAMPLE_SECONDS = 0.1


def tree_rss(root):
    """Resident memory of root and its descendants, in kB, from /proc."""
    children = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            fields = (entry / "stat").read_text().rsplit(")", 1)[1].split()
            children.setdefault(int(fields[1]), []).append(int(entry.name))
        except (OSError, IndexError, ValueError):
            continue
    total, largest, stack = 0, 0, [root]
    while stack:
        pid = stack.pop()
        stack.extend(children.get(pid, []))
        try:
            for line in Path(f"/proc/{pid}/status").read_text().splitlines():
                if line.startswith("VmRSS:"):
                    rss = int(line.split()[1])
                    total += rss
                    largest = max(largest, rss)
        except OSError:
            continue
    return total, largest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--galder", default=".venv/bin/galder")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()

    with tempfile.TemporaryDirectory(prefix="galder-benchmark-") as scratch:
        for folder in ("lef", "extracted"):
            shutil.copytree(Path("build") / folder, Path(scratch) / folder)
        command = [args.galder, "characterise", "--corner", "tt_025C_1v80", "--corner", "ss_100C_1v60",
                   "-j", str(args.jobs), "--build", scratch, *args.cells]
        started = time.monotonic()
        process = subprocess.Popen(command)
        peak_total = peak_single = 0
        while process.poll() is None:
            total, largest = tree_rss(process.pid)
            peak_total, peak_single = max(peak_total, total), max(peak_single, largest)
            time.sleep(SAMPLE_SECONDS)
        elapsed = time.monotonic() - started
    if process.returncode != 0:
        print(f"benchmark: galder characterise exited with {process.returncode}", file=sys.stderr)
        return 1
    print(f"cells: {' '.join(args.cells)}")
    print(f"workers: {args.jobs}")
    print(f"wall time: {elapsed:.1f} s")
    print(f"peak resident memory, all processes: {peak_total / 1024:.0f} MB")
    print(f"peak resident memory, largest process: {peak_single / 1024:.0f} MB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
