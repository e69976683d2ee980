#!/usr/bin/env python3
"""SAE phase table from the read bench's sweep."""

import argparse
import csv
import math
import sys
from pathlib import Path

PARAMETER = "sae_phase"
WINDOW_MIN_MV = 150.0
NOMINAL_NS = 3.0
ROWS = {
    "sense_window": ("window", "mV"),
    "read_access": ("access", "ns"),
    "read_access_stretch": ("access", "ns"),
}


class PhaseError(Exception):
    pass


def nanoseconds(text):
    """A phase as the sweep gives it (2.5n), in ns."""
    text = text.strip()
    if not text.endswith("n"):
        raise PhaseError(f"phase '{text}' is not in ns")
    try:
        value = float(text[:-1])
    except ValueError:
        raise PhaseError(f"unreadable phase '{text}'") from None
    if not math.isfinite(value):
        raise PhaseError(f"phase '{text}' is not finite")
    return value


def phase_list(text):
    phases = [nanoseconds(word) for word in text.split(",") if word.strip()]
    if not phases or len(set(phases)) != len(phases):
        raise PhaseError(f"phases '{text}' must name each step once")
    return sorted(phases)


def parse_where(where):
    words = where.split()
    if not words:
        raise PhaseError("empty 'where'")
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(settings) != len(words) - 1:
        raise PhaseError(f"unreadable setting in '{where}'")
    if PARAMETER not in settings:
        raise PhaseError(f"no {PARAMETER} in '{where}'")
    return words[0], nanoseconds(settings[PARAMETER])


def read_values(path, corners, phases):
    """Window (mV) and access (ns), keyed by corner and then phase in ns."""
    path = Path(path)
    if not path.is_file():
        raise PhaseError(f"{path}: missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise PhaseError(f"{path}: not a values table (header {reader.fieldnames})")
        for number, line in enumerate(reader, start=2):
            if line.get("row") not in ROWS:
                continue
            place = f"{path}:{number}"
            figure, unit = ROWS[line["row"]]
            if line.get("unit") != unit:
                raise PhaseError(f"{place}: unit '{line.get('unit')}', expected {unit}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PhaseError(f"{place}: unreadable value '{line.get('value')}'") from None
            if not math.isfinite(value):
                raise PhaseError(f"{place}: value {value} is not finite")
            try:
                corner, phase = parse_where(line.get("where") or "")
            except PhaseError as error:
                raise PhaseError(f"{place}: {error}") from None
            figures = found.setdefault(corner, {}).setdefault(phase, {})
            earlier = figures.setdefault(figure, value)
            if not math.isclose(earlier, value, rel_tol=1e-9):
                raise PhaseError(f"{place}: {figure} at {corner}, SAE at {phase:g} ns is both {earlier} and {value}")

    missing = [f"{figure} at {corner}, SAE at {phase:g} ns"
               for corner in corners for phase in phases for figure in ("window", "access")
               if figure not in found.get(corner, {}).get(phase, {})]
    if missing:
        raise PhaseError(f"{path}: no " + ", ".join(missing))
    return {corner: {phase: found[corner][phase] for phase in phases} for corner in corners}


def phase_range(windows):
    """Earliest and latest phase of the run of steps around the nominal phase that holds the window.

    windows maps phase (ns) to window (mV). The earliest edge is interpolated against the step
    before it, when there is one. Returns None when the nominal step itself misses.
    """
    phases = sorted(windows)
    if NOMINAL_NS not in windows:
        raise PhaseError(f"the sweep has no step at the nominal {NOMINAL_NS:g} ns")
    start = phases.index(NOMINAL_NS)
    if windows[NOMINAL_NS] < WINDOW_MIN_MV:
        return None
    first = last = start
    while first > 0 and windows[phases[first - 1]] >= WINDOW_MIN_MV:
        first -= 1
    while last < len(phases) - 1 and windows[phases[last + 1]] >= WINDOW_MIN_MV:
        last += 1
    earliest_edge = None
    if first > 0:
        inside, outside = phases[first], phases[first - 1]
        earliest_edge = inside + (WINDOW_MIN_MV - windows[inside]) / (windows[outside] - windows[inside]) * (outside - inside)
    return {"earliest": phases[first], "latest": phases[last], "earliest_edge": earliest_edge,
            "last_step": last == len(phases) - 1}


def markdown(values, phases, command, commit):
    corners = list(values)
    lines = [
        "# SAE phase",
        "",
        "The read bench was run at each corner with SAE rising the given time after CLK at the pins "
        f"(`{command}`, commit {commit}). It simulates the extracted column, with the other blocks on "
        "their schematics. Each figure is the worst over the bench's two rows, both data levels and both "
        "unselected patterns.",
        "",
        "| Corner | Earliest phase run | Earliest, interpolated | Latest phase run |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        summary = phase_range({phase: values[corner][phase]["window"] for phase in phases})
        if summary is None:
            lines.append(f"| {corner} | none: the nominal phase misses {WINDOW_MIN_MV:g} mV | | |")
            continue
        edge = "below the sweep" if summary["earliest_edge"] is None else f"{summary['earliest_edge']:.2f} ns"
        latest = f"{summary['latest']:g} ns" + (", the end of the sweep" if summary["last_step"] else "")
        lines.append(f"| {corner} | {summary['earliest']:g} ns | {edge} | {latest} |")

    lines += ["", "## Sense window", "", "| SAE after CLK | " + " | ".join(corners) + " |",
              "|---|" + "---|" * len(corners)]
    for phase in phases:
        lines.append(f"| {phase:g} ns | " + " | ".join(f"{values[corner][phase]['window']:.1f} mV" for corner in corners) + " |")
    lines += ["", "## Read access, RWL to latched data", "", "| SAE after CLK | " + " | ".join(corners) + " |",
              "|---|" + "---|" * len(corners)]
    for phase in phases:
        lines.append(f"| {phase:g} ns | " + " | ".join(f"{values[corner][phase]['access']:.3f} ns" for corner in corners) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the sweep")
    parser.add_argument("table", help="Markdown file to write")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--phases", required=True, help="SAE phases after CLK, such as 2.5n, with commas between them")
    parser.add_argument("--command", required=True, help="the signoff sim command of the sweep")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    # read the sweep
    try:
        corners = [name for name in args.corners.split(",") if name.strip()]
        if not corners or len(set(corners)) != len(corners):
            raise PhaseError(f"corners '{args.corners}' must name each corner once")
        phases = phase_list(args.phases)
        values = read_values(args.values, corners, phases)
        table = markdown(values, phases, args.command, args.commit)
    except (PhaseError, OSError, csv.Error) as error:
        print(f"sae_phase: {error}", file=sys.stderr)
        return 1
    print(f"sae_phase: read {len(corners)} corners at {len(phases)} phases from {args.values}", file=sys.stderr)

    # write the table
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text(table)
    print(f"sae_phase: wrote {args.table}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
