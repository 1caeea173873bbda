#!/usr/bin/env python3
"""Wall time and peak memory of size and predict"""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

DESIGN = "designs/rauch_2m.toml"
FOLDER = Path("build/bench")


def measure(command):
    """Run one command in a child of its own and return its wall time (s) and peak resident memory (MB)."""
    done = subprocess.run([sys.executable, __file__, "--child", *command], capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"bench: {' '.join(command)} failed:\n{done.stdout}{done.stderr}")
    wall, peak = done.stdout.split()[-2:]
    return float(wall), float(peak)


def child(command):
    start = time.monotonic()
    done = subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    wall = time.monotonic() - start
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        raise SystemExit(done.returncode)

    # the largest peak of the command and of the workers it forked, each on its own
    peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024
    print(f"{wall:.3f} {peak:.1f}")


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--child":
        child(sys.argv[2:])
        return
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args()
    if not (Path(args.tables) / "index.json").is_file():
        raise SystemExit(f"bench: {args.tables} is not built, run make tables first")
    FOLDER.mkdir(parents=True, exist_ok=True)
    point, prediction = FOLDER / "rauch_2m.json", FOLDER / "rauch_2m.csv"
    module = [sys.executable, "-m", "sawless_sizer.cli"]

    # size first, so predict reads the point that this run wrote
    rows = []
    for jobs in sorted({args.jobs, 1}, reverse=True):
        for step, command in (("size", [*module, "size", DESIGN, "--tables", args.tables, "--out", str(point)]),
                              ("predict", [*module, "predict", str(point), "--tables", args.tables,
                                           "--out", str(prediction)])):
            print(f"bench: {step} --jobs {jobs} ...", flush=True)
            wall, peak = measure([*command, "--jobs", str(jobs)])
            rows.append((step, jobs, wall, peak))

    # one table of the results
    print(f"bench: {'command':<8} {'jobs':>4} {'wall s':>8} {'peak MB':>8}")
    for step, jobs, wall, peak in rows:
        print(f"bench: {step:<8} {jobs:>4} {wall:>8.1f} {peak:>8.0f}")
    for jobs in sorted({args.jobs, 1}, reverse=True):
        total = sum(wall for _, used, wall, _ in rows if used == jobs)
        print(f"bench: size and predict with --jobs {jobs} together {total:.1f} s")


if __name__ == "__main__":
    main()
