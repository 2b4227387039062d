"""Run top and trim, then each block's shortest bench, at every crossing of crossings.toml.

Every run is one `signoff sim` of one bench at one crossing, on one thread. Its folder under
build/crossings/ keeps signoff's table, values and logs, and run.json names the commit and the
crossing, so that crossings/report.py can write doc/crossings.rst from them. --mismatch runs top
at the three corners over a few mismatch samples instead, into build/crossings/top_mismatch.
"""

import argparse
import json
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/crossings.toml"
OUT = ROOT / "build" / "crossings"

# the whole modulator, longest first, then the shortest bench of each block
WHOLE = ["top", "trim"]
BLOCKS = ["startup", "bias_leg", "bias_step", "int1_loop", "int2_loop", "cmp", "clkgen", "bootsw_sfdr", "noise", "headroom"]
CORNERS = "typical,slow,fast"


def crossings():
    with open(ROOT / CONFIG, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return [dict(corner, res=corner.get("res", "typ"), cap=corner.get("cap", "typ")) for corner in corners]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode:
        return "unknown"
    return head.stdout.strip() + ("-dirty" if dirty.stdout.strip() else "")


def record_run(command, folder, label, **fields):
    """Run one signoff sim into folder, and write its log and run.json there."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (folder / "sim.log").write_text(result.stdout + result.stderr)
    record = dict(returncode=result.returncode, seconds=round(seconds, 1), command=" ".join(command), **fields)
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{label}: exit {result.returncode}, {seconds:.0f} s", flush=True)
    return result.returncode


def simulate(bench, corner, revision):
    folder = OUT / bench / corner["name"]
    # The loop and start-up rows sweep temperature at every corner; a crossing has its own.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "--samples", "0",
               "--at", f"temp={corner['temp']}", "-j", "1", "--out", str(folder)]
    return record_run(command, folder, f"{bench} {corner['name']}", bench=bench, commit=revision, **corner)


def mismatch(samples, cores, revision):
    """top at the three corners, nominal and over mismatch samples, in one signoff sim."""
    folder = OUT / "top_mismatch"
    command = ["signoff", "sim", CONFIG, "top", "--corner", CORNERS, "--samples", str(samples),
               "-j", str(cores), "--out", str(folder)]
    return record_run(command, folder, "top over mismatch", bench="top", commit=revision, samples=samples)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--benches", nargs="+", default=WHOLE + BLOCKS, help="benches to run, in order")
    parser.add_argument("--crossings", nargs="+", help="crossing names, all by default")
    parser.add_argument("--parallel", type=int, default=2, help="simulations at once")
    parser.add_argument("--mismatch", type=int, metavar="SAMPLES",
                        help="run top over this many mismatch samples at each corner instead")
    args = parser.parse_args()
    revision = commit()
    if args.mismatch is not None:
        if args.mismatch < 2:
            sys.exit("--mismatch takes 2 samples or more")
        sys.exit(1 if mismatch(args.mismatch, args.parallel, revision) else 0)

    corners = crossings()
    if args.crossings:
        unknown = set(args.crossings) - {corner["name"] for corner in corners}
        if unknown:
            sys.exit(f"unknown crossings: {', '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner["name"] in args.crossings]

    # One queue, so that the long whole-modulator runs start first and the short ones fill in.
    with ThreadPoolExecutor(args.parallel) as pool:
        jobs = [pool.submit(simulate, bench, corner, revision) for bench in args.benches for corner in corners]
        failed = sum(1 for job in jobs if job.result() != 0)
    print(f"{failed} runs exited non-zero; crossings/report.py lists every row that was missed")


if __name__ == "__main__":
    main()
