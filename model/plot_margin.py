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
        ("Agreement with the macro's read (mV)", lambda r: 1e3 * r["agreement"], "{:.1f}"),
        ("Window of a 0, 16 cells, model / macro (mV)",
         lambda r: (1e3 * r["heights"]["16"]["levels"]["0"]["window"], 1e3 * r["macro_window"]["0"]), "{:.0f} / {:.0f}"),
        ("Window of a 1, 16 cells, model / macro (mV)",
         lambda r: (1e3 * r["heights"]["16"]["levels"]["1"]["window"], 1e3 * r["macro_window"]["1"]), "{:.0f} / {:.0f}"),
        ("RWL to the sense instant in the macro (ns)", lambda r: 1e9 * r["row_to_sense"], "{:.3f}"),
        ("RWL pulse in the macro (ns)", lambda r: 1e9 * r["row_width"], "{:.3f}"),
        ("RBL capacitance, 16 cells (fF)", lambda r: 1e15 * r["bitline_capacitance"], "{:.1f}"),
        ("Read current at VREF (uA)", lambda r: 1e6 * r["read_current"], "{:.1f}"),
        ("Read current sigma (%, threshold mismatch alone)", lambda r: 100 * r["read_sigma"], "{:.1f}"),
        ("Offset sigma (mV)", lambda r: 1e3 * r["offset_sigma"], "{:.2f}"),
        ("Systematic offset, others at 0 / 1 (mV)",
         lambda r: (1e3 * r["offset_systematic"]["0"], 1e3 * r["offset_systematic"]["1"]), "{:+.1f} / {:+.1f}"),
        ("Input noise estimate (mV rms)", lambda r: 1e3 * r["noise"], "{:.2f}"),
        ("VREFI in the macro on a read of 0 / 1 (V)",
         lambda r: (r["reference_level"]["0"], r["reference_level"]["1"]), "{:.4f} / {:.4f}"),
        ("VREFI error (mV)", lambda r: 1e3 * r["reference_error"], "{:.2f}"),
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


def height_table(result, corner):
    lines = [f"| Cells on RBL at {corner} | Margin of a 0 (mV) | Margin of a 1 (mV) | log10 failure per bit | "
             "log10 failure per macro |", "|---|---|---|---|---|"]
    for height in sorted(int(height) for height in result["heights"]):
        entry = result["heights"][str(height)]
        lines.append(f"| {height} | {1e3 * entry['levels']['0']['margin']:.0f} | "
                     f"{1e3 * entry['levels']['1']['margin']:.0f} | {entry['log10_failure_bit']:.1f} | "
                     f"{entry['log10_failure_macro']:.1f} |")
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


def plot_read(folder, path):
    """RWL, SAEG, VREFI and RBL of the macro's first run, a 0 read from row 5 and a 1 from row 15."""
    folder = Path(folder)
    data = np.loadtxt(folder / "macro_run1.txt")
    if data.ndim != 2 or data.shape[1] != 18:
        raise SystemExit(f"plot_margin: {folder / 'macro_run1.txt'} has the wrong shape")
    blocks = json.loads((folder / "blocks.json").read_text())
    starts = {5: 20e-9, 15: 40e-9}
    sense = [1e9 * (read["sense_at"] - starts[read["row"]]) for read in blocks["macro"]
             if read["unselected"] == 0 and read["stored"] == (read["row"] == 15)]
    if len(sense) != 2:
        raise SystemExit(f"plot_margin: {folder / 'blocks.json'} lacks the sense instants of the first run")
    figure, axis = plt.subplots(figsize=(6, 3.6))

    # both reads on the time of their own cycle
    for start, row_column, stored, colour in ((starts[5], 1, 0, "tab:blue"), (starts[15], 5, 1, "tab:red")):
        time = 1e9 * (data[:, 0] - start)
        window = (time > 5.5) & (time < 13)
        axis.plot(time[window], data[window, 13], color=colour, label=f"RBL, read {stored}")
        axis.plot(time[window], data[window, row_column], color=colour, linewidth=0.8, linestyle="--",
                  label=f"RWL of row {5 + 10 * stored}")
        if stored == 0:
            axis.plot(time[window], data[window, 9], color="grey", linewidth=0.8, label="SAEG")
            axis.plot(time[window], data[window, 11], color="black", linestyle=":", label="VREFI")
    axis.axvline(float(np.mean(sense)), color="green", linewidth=0.8, label="sense instant")
    axis.set_xlabel("time in the cycle (ns), CLK source rising at 5 ns")
    axis.set_ylabel("V")
    axis.set_title(f"Macro read at {blocks['corner']}, extracted column, column 0")
    axis.legend(fontsize=7, ncol=2, loc="center right", bbox_to_anchor=(1.0, 0.4))
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--read":
        plot_read(sys.argv[2], sys.argv[3])
        return
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_margin.py SPEC_MODEL_FOLDER IMAGE_FOLDER, or --read CORNER_FOLDER IMAGE")
    folder, images = sys.argv[1], Path(sys.argv[2])
    results = load_results(folder)
    corner = worst_corner(results)
    print(f"worst corner: {corner}")
    plot_margin(results[corner], corner, images / "model_margin.png")
    print(table(results))
    print()
    print(height_table(results[corner], corner))


if __name__ == "__main__":
    main()
