#!/usr/bin/env python3
# weyrbl model plots and table

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("typical", "slow", "fast", "sf", "fs")


def load_results(folder):
    """model.json of every corner under signoff's spec/model folder."""
    results = {}
    for corner in CORNERS:
        path = Path(folder) / corner / "model.json"
        if not path.exists():
            raise SystemExit(f"plot_margin: no model result for {corner} at {path}")
        results[corner] = json.loads(path.read_text())
    return results


def worst_corner(results):
    """The corner with the least margin at the drawn height."""
    return min(results, key=lambda corner: results[corner]["heights"]["16"]["margin"])


def table(results):
    rows = [
        ("Agreement with the extracted column (mV)", lambda r: 1e3 * r["agreement"], "{:.1f}"),
        ("Window of a 0, 16 cells (mV)", lambda r: 1e3 * r["heights"]["16"]["levels"]["0"]["window"], "{:.0f}"),
        ("Window of a 1, 16 cells (mV)", lambda r: 1e3 * r["heights"]["16"]["levels"]["1"]["window"], "{:.0f}"),
        ("RBL capacitance, 16 cells (fF)", lambda r: 1e15 * r["bitline_capacitance"], "{:.1f}"),
        ("Read current at VREF (uA)", lambda r: 1e6 * r["read_current"], "{:.1f}"),
        ("Read current sigma (%)", lambda r: 100 * r["read_sigma"], "{:.1f}"),
        ("Offset sigma (mV)", lambda r: 1e3 * r["offset_sigma"], "{:.2f}"),
        ("Systematic offset, others at 0 / 1 (mV)",
         lambda r: (1e3 * r["offset_systematic"]["0"], 1e3 * r["offset_systematic"]["1"]), "{:+.1f} / {:+.1f}"),
        ("Input noise estimate (mV rms)", lambda r: 1e3 * r["noise"], "{:.2f}"),
        ("VREFI error (mV)", lambda r: 1e3 * r["reference_error"], "{:.1f}"),
        ("Margin, 16 cells (mV)", lambda r: 1e3 * r["heights"]["16"]["margin"], "{:.0f}"),
        ("Margin, 128 cells (mV)", lambda r: 1e3 * r["heights"]["128"]["margin"], "{:.0f}"),
        ("log10 failure per bit, 128 cells", lambda r: r["heights"]["128"]["log10_failure_bit"], "{:.1f}"),
    ]
    lines = ["| Term | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for title, value, form in rows:
        cells = []
        for corner in CORNERS:
            figure = value(results[corner])
            cells.append(form.format(*figure) if isinstance(figure, tuple) else form.format(figure))
        lines.append(f"| {title} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def plot_margin(result, corner, path):
    heights = sorted(int(height) for height in result["heights"])
    entries = [result["heights"][str(height)] for height in heights]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for level, style in (("0", "o-"), ("1", "s-")):
        upper.plot(heights, [1e3 * entry["levels"][level]["margin"] for entry in entries], style,
                   label=f"read {level}")
    upper.set_ylabel("margin (mV)")
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.legend()
    upper.grid(True, alpha=0.3)
    lower.plot(heights, [entry["log10_failure_bit"] for entry in entries], "o-", label="per bit")
    lower.plot(heights, [entry["log10_failure_macro"] for entry in entries], "s--", label="per macro (16 bits a row)")
    lower.set_ylabel("log10 failure rate")
    lower.set_xlabel("cells on one RBL")
    lower.set_ylim(max(-60, min(entry["log10_failure_bit"] for entry in entries) - 5), 1)
    lower.legend()
    lower.grid(True, alpha=0.3)
    upper.set_title(f"weyrbl read margin, model at {corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_read(folder, corner, path):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for stored, colour in ((0, "tab:blue"), (1, "tab:red")):
        data = np.loadtxt(Path(folder) / corner / f"column_s{stored}_u{1 - stored}.txt")
        time = 1e9 * data[:, 0]
        window = (time > 5.5) & (time < 13)
        axis.plot(time[window], data[window, 1], color=colour, label=f"RBL, read {stored}")
        if stored == 0:
            axis.plot(time[window], data[window, 3], color="black", linestyle="--", label="VREFI")
            axis.plot(time[window], data[window, 5], color="grey", linewidth=0.8, label="SAEG")
        axis.plot(time[window], data[window, 7], color=colour, linestyle=":", label=f"Q, read {stored}")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"Extracted column read at {corner}, worst unselected data")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_margin.py SPEC_MODEL_FOLDER IMAGE_FOLDER")
    folder, images = sys.argv[1], Path(sys.argv[2])
    results = load_results(folder)
    corner = worst_corner(results)
    print(f"worst corner: {corner}")
    plot_margin(results[corner], corner, images / "model_margin.png")
    plot_read(folder, corner, images / "read_waveform.png")
    print(table(results))


if __name__ == "__main__":
    main()
