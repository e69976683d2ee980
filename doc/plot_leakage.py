#!/usr/bin/env python3
"""Hold leakage against temperature."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow", "fast", "sf", "fs")
TEMPERATURES = (-40, 0, 25, 55, 85, 105)
ROWS = ("hold_leakage", "hold_leakage_hot")
UNIT = "nA"


class LeakageError(Exception):
    pass


def parse_where(where):
    words = where.split()
    if not words:
        raise LeakageError("empty 'where'")
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(settings) != len(words) - 1 or "temp" not in settings:
        raise LeakageError(f"no temperature in '{where}'")
    try:
        temperature = float(settings["temp"])
    except ValueError:
        raise LeakageError(f"unreadable temperature in '{where}'") from None
    return words[0], temperature


def read_leakage(path, corners=CORNERS, temperatures=TEMPERATURES):
    """Leakage per bit in nA, keyed by corner and then temperature."""
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"{path}: missing")
    found = {}
    with open(path, newline="") as handle:
        for number, line in enumerate(csv.DictReader(handle), start=2):
            if line.get("row") not in ROWS:
                continue
            place = f"{path}:{number}"
            if line.get("unit") != UNIT:
                raise LeakageError(f"{place}: unit '{line.get('unit')}', expected {UNIT}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise LeakageError(f"{place}: unreadable value '{line.get('value')}'") from None
            if not math.isfinite(value) or value <= 0:
                raise LeakageError(f"{place}: value {value} cannot be a leakage")
            try:
                corner, temperature = parse_where(line.get("where") or "")
            except LeakageError as error:
                raise LeakageError(f"{place}: {error}") from None

            # Both rows judge the same figure, so a second copy must agree with the first.
            earlier = found.setdefault(corner, {}).setdefault(temperature, value)
            if not math.isclose(earlier, value, rel_tol=1e-9):
                raise LeakageError(f"{place}: {corner} at {temperature:g} C is both {earlier} and {value}")

    missing = [f"{corner} at {temperature} C" for corner in corners for temperature in temperatures
               if temperature not in found.get(corner, {})]
    if missing:
        raise LeakageError(f"{path}: no leakage for " + ", ".join(missing))
    return {corner: {temperature: found[corner][temperature] for temperature in temperatures} for corner in corners}


def corner_supplies(limits):
    with open(limits, "rb") as handle:
        entries = tomllib.load(handle)["corner"]
    return {entry["name"]: entry["vdd"] for entry in entries}


def markdown_table(values, supplies):
    temperatures = list(next(iter(values.values())))
    lines = [
        "| Corner | Supply | " + " | ".join(f"{temperature:g} C" for temperature in temperatures) + " |",
        "|---|---|" + "---|" * len(temperatures),
    ]
    for corner, row in values.items():
        cells = " | ".join(f"{row[temperature]:.3g} nA" for temperature in temperatures)
        lines.append(f"| {corner} | {supplies[corner]:.2f} V | {cells} |")
    return "\n".join(lines)


def plot(values, supplies, path):
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    for corner, row in values.items():
        axes.plot(list(row), list(row.values()), marker="o", markersize=3, label=f"{corner}, {supplies[corner]:.2f} V")
    axes.set_yscale("log")
    axes.set_xlim(-45, 110)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Hold leakage per bit (nA)")
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default=ROOT / "build/leakage_temp/spec/values.csv")
    parser.add_argument("image", nargs="?", default=ROOT / "doc/img/leakage_temp.png")
    parser.add_argument("--limits", default=ROOT / "signoff/weyrbl.limits.toml")
    args = parser.parse_args(argv)

    # read the sweep and the corner supplies
    try:
        values = read_leakage(args.values)
        supplies = corner_supplies(args.limits)
        table = markdown_table(values, supplies)
    except (LeakageError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"plot_leakage: {error}", file=sys.stderr)
        return 1
    print(f"plot_leakage: read {len(CORNERS)} corners at {len(TEMPERATURES)} temperatures from {args.values}", file=sys.stderr)

    # print the table, then draw the plot
    print(table)
    plot(values, supplies, args.image)
    print(f"plot_leakage: wrote {args.image}, {Path(args.image).stat().st_size // 1024} kB", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
