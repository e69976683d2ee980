#!/usr/bin/env python3
"""Gate delay tables."""

import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "design" / "delay"
RUNS = OUT / "runs"
PLOT = ROOT / "doc" / "img" / "delay.png"

CORNERS = {
    "typical": ("tt", 1.20, 25),
    "slow": ("ss", 1.08, 105),
    "fast": ("ff", 1.32, 105),
    "sf": ("sf", 1.08, -40),
    "fs": ("fs", 1.32, -40),
}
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


class SimulationError(Exception):
    pass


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
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, text):
    """Run one deck in batch mode in its own folder; raise on any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    text = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
    for marker in ("Error", "error:", "Timestep too small", "failed"):
        if marker in text:
            raise SimulationError(f"{folder}: ngspice log holds '{marker}'")
    return text


def simulate(corner, cell):
    process, vdd, temp = CORNERS[corner]
    folder = RUNS / f"{cell}_{corner}"
    print(f"delay: {cell} at {corner} ({process}, {vdd:.2f} V, {temp} C)", flush=True)
    log = run_ngspice(folder, deck(cell, process, vdd, temp))

    # read every measure, each must have found its edge
    found = {}
    for match in re.finditer(r"^(rise|fall)(\d+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        found[(match.group(1), int(match.group(2)))] = float(match.group(3))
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

    cells = list(PINS)
    figure, axes = plt.subplots(1, len(cells), figsize=(13, 4.6), sharey=True)
    colours = plt.cm.viridis([0.0, 0.3, 0.6, 0.85])
    for axis, cell in zip(axes, cells):
        for colour, scale in zip(colours, SCALES):
            for corner, style in (("typical", "-o"), ("slow", "--s")):
                chosen = [row for row in rows if row["cell"] == cell and row["scale"] == scale
                          and row["corner"] == corner]
                worst = [max(row["rise_ps"], row["fall_ps"]) for row in chosen]
                axis.loglog([row["load_ff"] for row in chosen], worst, style, color=colour,
                            markersize=3, label=f"{scale}x, {corner}")
        axis.set_title(cell)
        axis.set_xlabel("load (fF)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("slower of rise and fall delay (ps)")
    axes[0].legend(fontsize=7, ncol=2)
    figure.suptitle(f"Gate delay at typical (tt, 1.20 V, 25 C, solid) and slow (ss, 1.08 V, 105 C, dashed), "
                    f"{EDGE_PS} ps input ramp")
    figure.text(0.01, 0.01, "Made by design/delay.py from ngspice transient runs on sg13_lv devices", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 0.95))
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=90)


def main():
    if "PDK_ROOT" not in os.environ:
        print("delay: PDK_ROOT is not set", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)

    # simulate every cell and corner, two runs at a time
    jobs = [(corner, cell) for corner in CORNERS for cell in PINS]
    rows = []
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            for result in pool.map(lambda job: simulate(*job), jobs):
                rows += result
    except SimulationError as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1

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
    print(f"delay: wrote {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
