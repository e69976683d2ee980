#!/usr/bin/env python3
"""Longest simulation CPU time among signoff's run folders."""

import re
import sys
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


def longest(root):
    logs = sorted(Path(root).rglob("run.log"))
    if not logs:
        raise SystemExit(f"cpu_time: no run.log under {root}")
    times = {log: analysis_seconds(log) for log in logs}
    timed = {log: seconds for log, seconds in times.items() if seconds is not None}
    if not timed:
        raise SystemExit(f"cpu_time: no analysis time in {len(logs)} logs under {root}")
    log = max(timed, key=timed.get)
    return log, timed[log], len(logs) - len(timed)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: cpu_time.py FOLDER")
    log, seconds, untimed = longest(sys.argv[1])
    print(f"longest simulation: {seconds / 60:.1f} CPU minutes in {log.parent}")
    if untimed:
        print(f"{untimed} logs carry no analysis time")
