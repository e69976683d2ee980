#!/usr/bin/env python3
"""CPU time of each bench and the longest simulation among signoff's run folders."""

import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


def analysis_seconds(log):
    """The sum of every analysis time that one ngspice log reports."""
    total, found = 0.0, False
    for line in log.read_text(errors="replace").splitlines():
        match = PATTERN.match(line.strip())
        if match:
            total += float(match.group(1))
            found = True
    return total if found else None


def run_seconds(folder):
    """Analysis time of one run folder, over its own log and the logs of decks that a command ran."""
    times = [analysis_seconds(log) for log in sorted(folder.glob("*.log"))]
    times = [seconds for seconds in times if seconds is not None]
    return sum(times) if times else None


def run_folders(root):
    logs = [log for name in ("run.log", "command.log") for log in Path(root).rglob(name)]
    folders = sorted({log.parent for log in logs})
    if not folders:
        raise SystemExit(f"cpu_time: no run.log or command.log under {root}")
    return folders


def longest(root):
    folders = run_folders(root)
    times = {folder: run_seconds(folder) for folder in folders}
    timed = {log: seconds for log, seconds in times.items() if seconds is not None}
    if not timed:
        raise SystemExit(f"cpu_time: no analysis time in {len(folders)} run folders under {root}")
    folder = max(timed, key=timed.get)
    return folder, timed[folder], len(folders) - len(timed)


def by_bench(root):
    """CPU seconds and run count of each bench, keyed by its folder below root (config, fault, bench)."""
    totals = defaultdict(lambda: [0.0, 0])
    for folder in run_folders(root):
        seconds = run_seconds(folder)
        if seconds is None:
            continue
        bench = folder.parent.relative_to(root).as_posix().replace("/spec/", "/")
        totals[bench][0] += seconds
        totals[bench][1] += 1
    return {bench: tuple(values) for bench, values in sorted(totals.items())}


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: cpu_time.py FOLDER")
    root = Path(sys.argv[1])
    folder, seconds, untimed = longest(root)
    benches = by_bench(root)
    for bench, (total, runs) in benches.items():
        print(f"{bench}: {total / 60:.1f} CPU minutes in {runs} runs")
    print(f"all benches: {sum(total for total, _ in benches.values()) / 60:.1f} CPU minutes")
    print(f"longest run: {seconds / 60:.1f} CPU minutes in {folder}")
    if untimed:
        print(f"{untimed} run folders carry no analysis time")
