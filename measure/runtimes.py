"""Run time of every tool run of a finished sign-off, as the README's table."""

import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from .table import MeasureError, run

CORNERS = ("typical", "slow", "fast")
NESTED = re.compile(r"\bsignoff\s+run\b")


def births(paths):
    """{path: creation time} where the file system keeps one (stat's %W; 0 where it does not)."""
    if not paths:
        return {}
    done = subprocess.run(["stat", "-c", "%W", *map(str, paths)], capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"stat failed: {done.stderr.strip()[:200]}")
    found = done.stdout.split()
    if len(found) != len(paths):
        raise MeasureError(f"stat gave {len(found)} birth times for {len(paths)} files")
    return {path: float(value) for path, value in zip(paths, found)}


def tool_runs(folder):
    """(log, seconds) of every tool run under folder.

    signoff writes LOG.cmd as it queues a tool and the tool writes LOG from its start until it
    ends. A run that waited for a free core was queued long before it started (the drawn
    modulator's DRC waited 49 minutes behind its top run), so a run starts when its LOG was
    created, where the file system keeps that time and it lies between the two; otherwise at
    LOG.cmd. A fault reruns signoff itself, whose own log is left out because the runs inside it
    are counted.
    """
    pairs = []
    for command in sorted(Path(folder).rglob("*.log.cmd")):
        log = command.with_suffix("")
        if not log.exists():
            raise MeasureError(f"{log}: missing, so its run never finished")
        if NESTED.search(command.read_text(errors="replace")):
            continue
        pairs.append((command, log))
    born = births([log for _, log in pairs])
    for command, log in pairs:
        queued, ended = command.stat().st_mtime, log.stat().st_mtime
        if ended < queued:
            raise MeasureError(f"{log}: written before its command")
        started = born[log] if queued <= born[log] <= ended else queued
        yield log, ended - started


def corner_of(point):
    """The corner of a run folder such as slow_temp_-20 or typical_sample_3."""
    for corner in CORNERS:
        if point == corner or point.startswith(corner + "_"):
            return corner
    return None


def label_of(parts):
    """Table row and corner of a run, from its folder's path inside a configuration's output."""
    if len(parts) >= 3 and parts[0] == "spec":
        return parts[1], corner_of(parts[2])
    if len(parts) >= 2 and parts[0] == "faults":
        fault = "fault " + parts[1].removeprefix("clean-") + (" (clean)" if parts[1].startswith("clean-") else "")
        if len(parts) >= 6 and parts[2] == "run" and parts[3] == "spec":
            return f"{fault}: {parts[4]}", corner_of(parts[5])
        return fault, None
    return "/".join(parts[:2]) or "(top)", None


def configurations(root):
    """Every configuration's output folder under root; none is an error."""
    root = Path(root)
    found = sorted(p for p in root.iterdir() if (p / ".signoff").exists()) if root.is_dir() else []
    if not found:
        raise MeasureError(f"{root}: no sign-off output (a folder with .signoff) in it")
    return found


def wall_time(root):
    """Seconds from the first tool run's start to the last one's end, over every configuration."""
    spans = [(log.stat().st_mtime - seconds, log.stat().st_mtime)
             for configuration in configurations(root) for log, seconds in tool_runs(configuration)]
    if not spans:
        raise MeasureError(f"{root}: no tool run recorded")
    return max(end for _, end in spans) - min(start for start, _ in spans)


def collect(root):
    """{(configuration, row): {corner: [seconds of each run folder]}} of every configuration under root."""
    rows = defaultdict(lambda: defaultdict(dict))
    for configuration in configurations(root):
        for log, seconds in tool_runs(configuration):
            parts = log.parent.relative_to(configuration).parts
            row, corner = label_of(parts)
            runs = rows[(configuration.name, row)][corner]
            runs[log.parent] = runs.get(log.parent, 0.0) + seconds
    if not rows:
        raise MeasureError(f"{root}: no tool run recorded")
    return {key: {corner: list(runs.values()) for corner, runs in corners.items()} for key, corners in rows.items()}


def span(seconds):
    if not seconds:
        return ""
    low, high = round(min(seconds)), round(max(seconds))
    return f"{low} s" if low == high else f"{low} to {high} s"


def minutes(seconds):
    return f"{seconds / 60:.1f} min"


def table(rows):
    """Markdown table: runs, each corner's range of run times and the row's sum; the last line sums all.

    A run at no corner (a patch, a layout check) counts in Runs and Sum only.
    """
    several = len({configuration for configuration, _ in rows}) > 1
    lines = ["| Bench | Runs | " + " | ".join(c.capitalize() for c in CORNERS) + " | Sum |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    total, count = 0.0, 0
    for (configuration, row), corners in sorted(rows.items(), key=lambda item: (item[0][1].startswith("fault"), item[0])):
        everything = [s for runs in corners.values() for s in runs]
        name = f"{configuration}: {row}" if several else row
        cells = [span(corners.get(corner, [])) for corner in CORNERS]
        lines.append(f"| {name} | {len(everything)} | " + " | ".join(cells) + f" | {minutes(sum(everything))} |")
        total += sum(everything)
        count += len(everything)
    lines.append(f"| All runs | {count} | " + " | " * len(CORNERS) + f"{minutes(total)} ({total / 3600:.2f} h) |")
    return "\n".join(lines), total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff", help="signoff's output folder")
    parser.add_argument("--hours", type=float, help="fail when the sum is over this many hours")
    args = parser.parse_args()
    text, total = table(collect(args.root))
    print(text)
    print(f"Wall time from the first run's start to the last run's end: {minutes(wall_time(args.root))}")
    if args.hours is not None and total > args.hours * 3600:
        print(f"the runs took {total / 3600:.2f} h, over {args.hours} h", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main)
