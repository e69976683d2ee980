#!/usr/bin/env python3
"""sg13_lv gm/ID tables."""

import csv
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "design" / "gmid"
RUNS = OUT / "runs"
PLOT = ROOT / "doc" / "img" / "gmid.png"

CORNERS = {
    "typical": ("tt", 1.20, 25),
    "slow": ("ss", 1.08, 105),
    "fast": ("ff", 1.32, 105),
    "sf": ("sf", 1.08, -40),
    "fs": ("fs", 1.32, -40),
}
DEVICES = ("nmos", "pmos")
WIDTH_UM = 1.0
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0)
VGS_MAX = 1.32
VGS_STEP = 0.01
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
DIFFUSION_UM = 0.34


class SimulationError(Exception):
    pass


def deck(device, process, vdd, temp):
    """One DC sweep of VGS with every length in parallel, VDS at half the supply."""
    sign = 1 if device == "nmos" else -1
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    lines = [
        f"* sg13_lv_{device} gm/ID sweep",
        f".lib cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        ".option reltol=1e-4 method=gear",
        f"vd d 0 {sign * vdd / 2}",
        "vg g 0 0",
    ]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(
            f"xm{index} d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u "
            f"as={area:.4f}p ad={area:.4f}p ps={perimeter:.2f}u pd={perimeter:.2f}u"
        )
    vectors = " ".join(
        f"@n.xm{index}.nsg13_lv_{device}[{quantity}]"
        for index in range(len(LENGTHS_UM))
        for quantity in QUANTITIES
    )
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"save {vectors}",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        f"wrdata sweep.txt {vectors}",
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
    for marker in ("Error", "error:", "Timestep too small", "singular matrix"):
        if marker in text:
            raise SimulationError(f"{folder}: ngspice log holds '{marker}'")
    return text


def read_wrdata(path, expected):
    """Columns of a wrdata file by name; every expected name must be there and finite."""
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path}: too short")
    names = [name.lower() for name in lines[0].split()]
    data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    for name in expected:
        if name.lower() not in columns:
            raise SimulationError(f"{path}: no vector {name}")
        if not np.all(np.isfinite(columns[name.lower()])):
            raise SimulationError(f"{path}: {name} is not finite")
    return columns


def sweep(corner, device):
    process, vdd, temp = CORNERS[corner]
    folder = RUNS / f"{device}_{corner}"
    print(f"gmid: {device} at {corner} ({process}, {vdd:.2f} V, {temp} C)", flush=True)
    run_ngspice(folder, deck(device, process, vdd, temp))
    names = [
        f"@n.xm{index}.nsg13_lv_{device}[{quantity}]"
        for index in range(len(LENGTHS_UM))
        for quantity in QUANTITIES
    ]
    columns = read_wrdata(folder / "sweep.txt", names)
    sweep_name = next(iter(columns))
    vgs = np.abs(columns[sweep_name])
    if len(vgs) != int(round(VGS_MAX / VGS_STEP)) + 1:
        raise SimulationError(f"{folder}: {len(vgs)} sweep points")

    rows = []
    for index, length in enumerate(LENGTHS_UM):
        value = {q: columns[f"@n.xm{index}.nsg13_lv_{device}[{q}]"] for q in QUANTITIES}
        current = np.abs(value["ids"])
        gate = np.abs(value["cgg"]) + np.abs(value["cgsol"]) + np.abs(value["cgdol"])
        for point in range(len(vgs)):
            if current[point] <= 0:
                raise SimulationError(f"{folder}: no drain current at VGS = {vgs[point]:.2f} V")
            rows.append({
                "device": f"sg13_lv_{device}",
                "corner": corner,
                "vdd": vdd,
                "temp": temp,
                "w_um": WIDTH_UM,
                "l_um": length,
                "vgs": round(float(vgs[point]), 4),
                "id_a": current[point],
                "id_per_w_ua_um": 1e6 * current[point] / WIDTH_UM,
                "gm_id": value["gm"][point] / current[point],
                "gm_gds": value["gm"][point] / value["gds"][point],
                "cgg_f": gate[point],
                "ft_ghz": value["gm"][point] / (2 * math.pi * gate[point]) / 1e9,
            })
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def summary(rows):
    """gm/ID, gm/gds and fT at an ID/W of 1 uA/um, one line per length."""
    for length in LENGTHS_UM:
        chosen = [row for row in rows if row["l_um"] == length]
        density = np.array([row["id_per_w_ua_um"] for row in chosen])
        point = chosen[int(np.argmin(np.abs(np.log(density))))]
        print(f"  L = {length:4.2f} um at {point['id_per_w_ua_um']:.2f} uA/um: VGS {point['vgs']:.2f} V, "
              f"gm/ID {point['gm_id']:.1f} /V, gm/gds {point['gm_gds']:.1f}, fT {point['ft_ghz']:.2f} GHz")


def plot(tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(11, 8.5))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(LENGTHS_UM)))
    for row_index, device in enumerate(DEVICES):
        for corner, style in (("typical", "-"), ("slow", "--")):
            rows = tables[(device, corner)]
            for colour, length in zip(colours, LENGTHS_UM):
                chosen = [row for row in rows if row["l_um"] == length and row["vgs"] > 0]
                label = f"L = {length} um, {corner}"
                density = [row["id_per_w_ua_um"] for row in chosen]
                ratio = [row["gm_id"] for row in chosen]
                axes[row_index][0].semilogx(density, ratio, style, color=colour, label=label)
                axes[row_index][1].plot([row["vgs"] for row in chosen], ratio, style, color=colour, label=label)
        axes[row_index][0].set_xlabel("ID/W (uA/um)")
        axes[row_index][1].set_xlabel("|VGS| (V)")
        for axis in axes[row_index]:
            axis.set_ylabel("gm/ID (1/V)")
            axis.set_title(f"sg13_lv_{device}, W = {WIDTH_UM} um, |VDS| = VDD/2")
            axis.grid(True, which="both", alpha=0.3)
        axes[row_index][0].set_xlim(1e-4, 1e3)
    axes[0][1].legend(fontsize=7, ncol=2)
    figure.suptitle("gm/ID at typical (tt, 1.20 V, 25 C, solid) and slow (ss, 1.08 V, 105 C, dashed)")
    figure.text(0.01, 0.005, "Made by design/gmid.py from ngspice DC sweeps of the IHP SG13G2 PSP models",
                fontsize=8)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT, dpi=90)


def main():
    if "PDK_ROOT" not in os.environ:
        print("gmid: PDK_ROOT is not set", file=sys.stderr)
        return 2
    OUT.mkdir(parents=True, exist_ok=True)

    # sweep every device and corner, two runs at a time
    jobs = [(corner, device) for corner in CORNERS for device in DEVICES]
    tables = {}
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            for (corner, device), rows in zip(jobs, pool.map(lambda job: sweep(*job), jobs)):
                tables[(device, corner)] = rows
    except SimulationError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    # write tables and summary
    for (device, corner), rows in sorted(tables.items()):
        path = OUT / f"{device}_{corner}.csv"
        write_csv(path, rows)
        print(f"gmid: wrote {path.relative_to(ROOT)}")
        summary(rows)

    plot(tables)
    print(f"gmid: wrote {PLOT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
