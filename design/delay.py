#!/usr/bin/env python3
"""Gate delay tables."""

import csv
import os
import re
import shutil
import sys
from pathlib import Path

from ngspice_runs import CORNERS, SimulationError, report, run_all, run_ngspice, save_png

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "design" / "delay"
RUNS = OUT / "runs"
PLOT = ROOT / "doc" / "img" / "delay.png"

SCALES = (1, 2, 4, 8)
LOADS_FF = (2, 5, 10, 20, 50)
EDGE_PS = 50
STOP_NS = 12
STEP_PS = 5

SUBCIRCUITS = """
* gates of unit size, widths scaled by k
.subckt inv a y vdd vss k=1
* minimum NMOS; PMOS twice as wide for roughly equal rise and fall
xn y a vss vss sg13_lv_nmos w={k*0.15u} l=0.13u as={k*0.15u*0.34u} ad={k*0.15u*0.34u} ps={2*(k*0.15u+0.34u)} pd={2*(k*0.15u+0.34u)}
xp y a vdd vdd sg13_lv_pmos w={k*0.30u} l=0.13u as={k*0.30u*0.34u} ad={k*0.30u*0.34u} ps={2*(k*0.30u+0.34u)} pd={2*(k*0.30u+0.34u)}
.ends inv

.subckt nand2 a b y vdd vss k=1
* stack of two at twice the inverter NMOS width
xna n1 a vss vss sg13_lv_nmos w={k*0.30u} l=0.13u as={k*0.30u*0.34u} ad={k*0.30u*0.34u} ps={2*(k*0.30u+0.34u)} pd={2*(k*0.30u+0.34u)}
xnb y b n1 vss sg13_lv_nmos w={k*0.30u} l=0.13u as={k*0.30u*0.34u} ad={k*0.30u*0.34u} ps={2*(k*0.30u+0.34u)} pd={2*(k*0.30u+0.34u)}
* parallel pull-ups at the inverter PMOS width
xpa y a vdd vdd sg13_lv_pmos w={k*0.30u} l=0.13u as={k*0.30u*0.34u} ad={k*0.30u*0.34u} ps={2*(k*0.30u+0.34u)} pd={2*(k*0.30u+0.34u)}
xpb y b vdd vdd sg13_lv_pmos w={k*0.30u} l=0.13u as={k*0.30u*0.34u} ad={k*0.30u*0.34u} ps={2*(k*0.30u+0.34u)} pd={2*(k*0.30u+0.34u)}
.ends nand2

.subckt nand3 a b c y vdd vss k=1
* stack of three at three times the inverter NMOS width
xna n1 a vss vss sg13_lv_nmos w={k*0.45u} l=0.13u as={k*0.45u*0.34u} ad={k*0.45u*0.34u} ps={2*(k*0.45u+0.34u)} pd={2*(k*0.45u+0.34u)}
xnb n2 b n1 vss sg13_lv_nmos w={k*0.45u} l=0.13u as={k*0.45u*0.34u} ad={k*0.45u*0.34u} ps={2*(k*0.45u+0.34u)} pd={2*(k*0.45u+0.34u)}
xnc y c n2 vss sg13_lv_nmos w={k*0.45u} l=0.13u as={k*0.45u*0.34u} ad={k*0.45u*0.34u} ps={2*(k*0.45u+0.34u)} pd={2*(k*0.45u+0.34u)}
* parallel pull-ups at the inverter PMOS width
xpa y a vdd vdd sg13_lv_pmos w={k*0.30u} l=0.13u as={k*0.30u*0.34u} ad={k*0.30u*0.34u} ps={2*(k*0.30u+0.34u)} pd={2*(k*0.30u+0.34u)}
xpb y b vdd vdd sg13_lv_pmos w={k*0.30u} l=0.13u as={k*0.30u*0.34u} ad={k*0.30u*0.34u} ps={2*(k*0.30u+0.34u)} pd={2*(k*0.30u+0.34u)}
xpc y c vdd vdd sg13_lv_pmos w={k*0.30u} l=0.13u as={k*0.30u*0.34u} ad={k*0.30u*0.34u} ps={2*(k*0.30u+0.34u)} pd={2*(k*0.30u+0.34u)}
.ends nand3
"""

# The switching input is the one next to VSS, the slowest of the stack, because the
# upper devices are already on and their internal nodes must be discharged too.
PINS = {"inv": "in y{n}", "nand2": "in vdd y{n}", "nand3": "in vdd vdd y{n}"}


def cases():
    return [(scale, load) for scale in SCALES for load in LOADS_FF]


def deck(cell, process, vdd, temp):
    """One transient with every size and load of one cell on a shared input ramp."""
    rise_at, fall_at = 1.0, 6.0
    edge = EDGE_PS * 1e-3
    lines = [
        f"* {cell} delay",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        ".option reltol=1e-4 method=gear",
        SUBCIRCUITS,
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pwl(0 0 {rise_at}n 0 {rise_at + edge:.3f}n {vdd} {fall_at}n {vdd} {fall_at + edge:.3f}n 0)",
    ]
    half = vdd / 2
    for number, (scale, load) in enumerate(cases()):
        lines.append(f"x{number} {PINS[cell].format(n=number)} vdd 0 {cell} k={scale}")
        lines.append(f"c{number} y{number} 0 {load}f")
        lines.append(f".meas tran fall{number} trig v(in) val={half:.4f} rise=1 targ v(y{number}) val={half:.4f} fall=1")
        lines.append(f".meas tran rise{number} trig v(in) val={half:.4f} fall=1 targ v(y{number}) val={half:.4f} rise=1")
    nodes = " ".join(f"y{number}" for number in range(len(cases())))
    lines += [
        ".control",
        "set num_threads=1",
        f"save in {nodes}",
        f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, cell):
    process, vdd, temp = CORNERS[corner]
    folder = RUNS / f"{cell}_{corner}"
    report(f"delay: {cell} at {corner} ({process}, {vdd:.2f} V, {temp} C)")
    log = run_ngspice(folder, deck(cell, process, vdd, temp))

    # read every measure, each must have found its edge
    found = {}
    for match in re.finditer(r"^(rise|fall)(\d+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        key = (match.group(1), int(match.group(2)))
        if key in found:
            raise SimulationError(f"{folder}: measure {key[0]}{key[1]} is printed twice")
        found[key] = float(match.group(3))
    rows = []
    for number, (scale, load) in enumerate(cases()):
        delay = {}
        for edge in ("rise", "fall"):
            value = found.get((edge, number))
            if value is None or not 0 < value < STOP_NS * 1e-9:
                raise SimulationError(f"{folder}: measure {edge}{number} missing or out of range")
            delay[edge] = value
        rows.append({
            "cell": cell, "corner": corner, "vdd": vdd, "temp": temp, "scale": scale, "load_ff": load,
            "rise_ps": 1e12 * delay["rise"], "fall_ps": 1e12 * delay["fall"],
        })
    return rows


def plot(rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    plt.rcParams.update({"font.size": 7})
    cells = list(PINS)
    figure, axes = plt.subplots(1, len(cells), figsize=(8.0, 5.0), sharey=True)
    colours = plt.cm.viridis([0.0, 0.3, 0.6, 0.85])
    for axis, cell in zip(axes, cells):
        for colour, scale in zip(colours, SCALES):
            for corner, style in (("typical", "-o"), ("slow", "--s")):
                chosen = [row for row in rows if row["cell"] == cell and row["scale"] == scale
                          and row["corner"] == corner]
                worst = [max(row["rise_ps"], row["fall_ps"]) for row in chosen]
                label = f"{scale}x" if corner == "typical" else None
                axis.loglog([row["load_ff"] for row in chosen], worst, style, color=colour,
                            linewidth=0.9, markersize=3, label=label)
        axis.set_title(cell)
        axis.set_xlabel("load (fF)")
        axis.set_xticks(LOADS_FF, [str(load) for load in LOADS_FF])
        axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
        axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("slower of rise and fall delay (ps)")
    axes[0].legend(fontsize=6)
    figure.suptitle(f"typical (tt, 1.20 V, 25 C) solid, slow (ss, 1.08 V, 105 C) dashed, "
                    f"{EDGE_PS} ps input ramp, from design/delay.py", fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.96))

    save_png(figure, PLOT)


def main():
    if "PDK_ROOT" not in os.environ:
        print("delay: PDK_ROOT is not set", file=sys.stderr)
        return 2
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)

    # simulate every cell and corner, two runs at a time
    jobs = [(corner, cell) for corner in CORNERS for cell in PINS]
    try:
        results = run_all("delay", jobs, simulate)
    except SimulationError as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    rows = [row for job in jobs for row in results[job]]

    # write the table
    path = OUT / "delay.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.4g}" if isinstance(value, float) else value
                             for key, value in row.items()})
    print(f"delay: wrote {path.relative_to(ROOT)} ({len(rows)} rows)")

    # print the 1x, 10 fF point per corner
    for row in rows:
        if row["scale"] == 1 and row["load_ff"] == 10:
            print(f"  {row['cell']:6s} 1x, 10 fF at {row['corner']:8s}: rise {row['rise_ps']:6.1f} ps, "
                  f"fall {row['fall_ps']:6.1f} ps")

    plot(rows)
    print(f"delay: wrote {PLOT.relative_to(ROOT)} ({PLOT.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
