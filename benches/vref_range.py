#!/usr/bin/env python3
"""VREF range table from the read bench's sweep."""

import argparse
import csv
import math
import sys
from pathlib import Path

PARAMETER = "vref_below_vdd_mv"
WINDOW_MIN_MV = 150.0
ROWS = {
    "sense_window": ("window", "mV"),
    "read_access": ("access", "ns"),
    "read_access_stretch": ("access", "ns"),
}


class RangeError(Exception):
    pass


def number_list(text, name):
    try:
        values = [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise RangeError(f"unreadable {name} '{text}'") from None
    if not values or len(set(values)) != len(values):
        raise RangeError(f"{name} '{text}' must name each step once")
    return values


def parse_where(where):
    words = where.split()
    if not words:
        raise RangeError("empty 'where'")
    settings = {}
    for word in words[1:]:
        if "=" not in word:
            raise RangeError(f"unreadable setting '{word}' in '{where}'")
        name, value = word.split("=", 1)
        settings[name] = value
    if PARAMETER not in settings:
        raise RangeError(f"no {PARAMETER} in '{where}'")
    try:
        step = float(settings[PARAMETER])
    except ValueError:
        raise RangeError(f"unreadable {PARAMETER} in '{where}'") from None
    return words[0], step


def read_values(path, corners, steps):
    """Window (mV) and access (ns), keyed by corner and then step."""
    path = Path(path)
    if not path.is_file():
        raise RangeError(f"{path}: missing")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise RangeError(f"{path}: not a values table (header {reader.fieldnames})")
        for number, line in enumerate(reader, start=2):
            if line.get("row") not in ROWS:
                continue
            place = f"{path}:{number}"
            figure, unit = ROWS[line["row"]]
            if line.get("unit") != unit:
                raise RangeError(f"{place}: unit '{line.get('unit')}', expected {unit}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RangeError(f"{place}: unreadable value '{line.get('value')}'") from None
            if not math.isfinite(value):
                raise RangeError(f"{place}: value {value} is not finite")
            try:
                corner, step = parse_where(line.get("where") or "")
            except RangeError as error:
                raise RangeError(f"{place}: {error}") from None

            # Two rows judge the access figure, so a second copy must agree with the first.
            figures = found.setdefault(corner, {}).setdefault(step, {})
            earlier = figures.setdefault(figure, value)
            if not math.isclose(earlier, value, rel_tol=1e-9):
                raise RangeError(f"{place}: {figure} at {corner}, VDD - {step:g} mV is both {earlier} and {value}")

    missing = [f"{figure} at {corner}, VDD - {step:g} mV"
               for corner in corners for step in steps for figure in ("window", "access")
               if figure not in found.get(corner, {}).get(step, {})]
    if missing:
        raise RangeError(f"{path}: no " + ", ".join(missing))
    return {corner: {step: found[corner][step] for step in steps} for corner in corners}


def worst_windows(values, steps):
    """Least window over the corners at each step, with the corner that sets it."""
    worst = {}
    for step in steps:
        corner = min(values, key=lambda name: values[name][step]["window"])
        worst[step] = (values[corner][step]["window"], corner)
    return worst


def edge(inside, outside, worst):
    """Step at which the worst window crosses the limit, linear between two steps."""
    window_in, window_out = worst[inside][0], worst[outside][0]
    return inside + (WINDOW_MIN_MV - window_in) / (window_out - window_in) * (outside - inside)


def window_range(worst):
    """Best step and the run of steps around it where every corner holds the limit.

    Steps are mV below VDD, so the list runs from the lowest VREF to the highest.
    """
    order = sorted(worst, reverse=True)
    best = max(order, key=lambda step: worst[step][0])
    summary = {"best": best, "best_window": worst[best][0], "best_corner": worst[best][1]}
    if worst[best][0] < WINDOW_MIN_MV:
        return summary

    # grow the run outward from the best step
    first = last = order.index(best)
    while first > 0 and worst[order[first - 1]][0] >= WINDOW_MIN_MV:
        first -= 1
    while last < len(order) - 1 and worst[order[last + 1]][0] >= WINDOW_MIN_MV:
        last += 1
    summary["low"], summary["high"] = order[first], order[last]
    summary["low_edge"] = edge(order[first], order[first - 1], worst) if first > 0 else None
    summary["high_edge"] = edge(order[last], order[last + 1], worst) if last < len(order) - 1 else None
    summary["apart"] = [step for index, step in enumerate(order)
                        if not first <= index <= last and worst[step][0] >= WINDOW_MIN_MV]
    return summary


def vref(step):
    return f"VDD - {step:g} mV"


def markdown(values, steps, summary, worst, command, commit):
    corners = list(values)
    order = sorted(steps, reverse=True)
    lines = [
        "# VREF range",
        "",
        "The read bench was run at each corner with its 50 Ohm reference source stepped below VDD "
        f"(`{command}`, commit {commit}). It simulates the extracted column, with the control, decoder, "
        "write drivers and VREF network on their schematics. Each figure is the worst over the bench's "
        "two rows, both data levels and both unselected patterns.",
        "",
    ]

    # range in words
    if "low" in summary:
        text = (f"The sense window holds at least {WINDOW_MIN_MV:g} mV at every corner for VREF from "
                f"{vref(summary['low'])} to {vref(summary['high'])} at the steps that were run.")
        edges = []
        for name, side in (("low_edge", "lower"), ("high_edge", "upper")):
            if summary[name] is None:
                text += f" The {side} end is the end of the sweep, so the window may hold beyond it."
            else:
                edges.append(f"{side} edge near {vref(round(summary[name]))}")
        if edges:
            text += " Linear interpolation of the worst window between steps puts the " + " and the ".join(edges) + "."
        if summary["apart"]:
            text += (" The window also holds at " + ", ".join(vref(step) for step in summary["apart"])
                     + ", which lie apart from that range.")
    else:
        text = f"No step holds a sense window of {WINDOW_MIN_MV:g} mV at every corner."
    text += (f" The largest worst window, {summary['best_window']:.1f} mV at {summary['best_corner']}, "
             f"comes at {vref(summary['best'])}.")
    lines += [text, "", "## Sense window", ""]

    # window table
    lines.append("| VREF | " + " | ".join(corners) + " | Worst |")
    lines.append("|---|" + "---|" * (len(corners) + 1))
    for step in order:
        cells = " | ".join(f"{values[corner][step]['window']:.1f} mV" for corner in corners)
        window, corner = worst[step]
        lines.append(f"| {vref(step)} | {cells} | {window:.1f} mV ({corner}) |")

    # access table
    lines += ["", "## Read access, RWL to latched data", ""]
    lines.append("| VREF | " + " | ".join(corners) + " |")
    lines.append("|---|" + "---|" * len(corners))
    for step in order:
        cells = " | ".join(f"{values[corner][step]['access']:.3f} ns" for corner in corners)
        lines.append(f"| {vref(step)} | {cells} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the sweep")
    parser.add_argument("table", help="Markdown file to write")
    parser.add_argument("--corners", required=True)
    parser.add_argument("--steps", required=True, help="mV below VDD, with commas between them")
    parser.add_argument("--command", required=True, help="the signoff sim command of the sweep")
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)

    # read the sweep and find the range
    try:
        corners = [name for name in args.corners.split(",") if name.strip()]
        if not corners or len(set(corners)) != len(corners):
            raise RangeError(f"corners '{args.corners}' must name each corner once")
        steps = number_list(args.steps, "steps")
        values = read_values(args.values, corners, steps)
        worst = worst_windows(values, steps)
        summary = window_range(worst)
        table = markdown(values, steps, summary, worst, args.command, args.commit)
    except (RangeError, OSError, csv.Error) as error:
        print(f"vref_range: {error}", file=sys.stderr)
        return 1
    print(f"vref_range: read {len(corners)} corners at {len(steps)} steps from {args.values}", file=sys.stderr)

    # write the table
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text(table)
    print(f"vref_range: wrote {args.table}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
