#!/usr/bin/env python3
"""sg13_lv gm/ID tables."""

import csv
import math
import os
import shutil
import sys
from pathlib import Path

from ngspice_runs import CORNERS, SimulationError, report, run_all, run_ngspice, save_png

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "design" / "gmid"
RUNS = OUT / "runs"
PLOT = ROOT / "doc" / "img" / "gmid.png"

DEVICES = ("nmos", "pmos")
WIDTH_UM = 1.0
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0)
VGS_MAX = 1.32
VGS_STEP = 0.01
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol")
DIFFUSION_UM = 0.34
BOLTZMANN_OVER_CHARGE = 8.617333e-5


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
    report(f"gmid: {device} at {corner} ({process}, {vdd:.2f} V, {temp} C)")
    run_ngspice(folder, deck(device, process, vdd, temp), outputs=("sweep.txt",))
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

    # PSP gives cgg without the overlaps, so they are added back for the total gate load.
    rows = []
    limit = 1 / (BOLTZMANN_OVER_CHARGE * (temp + 273.15))
    for index, length in enumerate(LENGTHS_UM):
        value = {q: columns[f"@n.xm{index}.nsg13_lv_{device}[{q}]"] for q in QUANTITIES}
        current = np.abs(value["ids"])
        gate = np.abs(value["cgg"]) + np.abs(value["cgsol"]) + np.abs(value["cgdol"])
        if np.any(current <= 0) or np.any(value["gds"] <= 0):
            raise SimulationError(f"{folder}: L = {length} um has no drain current or gds somewhere")
        ratio = value["gm"] / current
        if np.any(ratio <= 0) or np.any(ratio > limit):
            raise SimulationError(f"{folder}: L = {length} um has gm/ID outside 0 .. q/kT = {limit:.1f} /V")
        for point in range(len(vgs)):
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
                "gm_id": ratio[point],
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


def summary(rows, density=1.0):
    """gm/ID, gm/gds and fT at one ID/W (uA/um) for every length, interpolated in log ID/W."""
    points = []
    for length in LENGTHS_UM:
        chosen = [row for row in rows if row["l_um"] == length]
        log_density = np.log([row["id_per_w_ua_um"] for row in chosen])
        if np.any(np.diff(log_density) <= 0):
            raise SimulationError(f"{rows[0]['device']} at {rows[0]['corner']}: ID does not rise with VGS")
        point = {key: rows[0][key] for key in ("device", "corner", "vdd", "temp")}
        point.update(l_um=length, id_per_w_ua_um=density)
        for key in ("vgs", "gm_id", "gm_gds", "ft_ghz"):
            point[key] = float(np.interp(np.log(density), log_density, [row[key] for row in chosen]))
        points.append(point)
    return points


def plot(tables):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 7})
    figure, axes = plt.subplots(2, 2, figsize=(8.0, 5.0))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(LENGTHS_UM)))
    for row_index, device in enumerate(DEVICES):
        for corner, style in (("typical", "-"), ("slow", "--")):
            rows = tables[(device, corner)]
            for colour, length in zip(colours, LENGTHS_UM):
                chosen = [row for row in rows if row["l_um"] == length and row["vgs"] > 0]
                label = f"L = {length} um" if corner == "typical" else None
                ratio = [row["gm_id"] for row in chosen]
                axes[row_index][0].semilogx([row["id_per_w_ua_um"] for row in chosen], ratio, style,
                                            color=colour, linewidth=0.9, label=label)
                axes[row_index][1].semilogy(ratio, [row["ft_ghz"] for row in chosen], style,
                                            color=colour, linewidth=0.9, label=label)
        axes[row_index][0].set_xlabel("ID/W (uA/um)")
        axes[row_index][0].set_ylabel("gm/ID (1/V)")
        axes[row_index][0].set_xlim(1e-4, 1e3)
        axes[row_index][1].set_xlabel("gm/ID (1/V)")
        axes[row_index][1].set_ylabel("gm/(2 pi Cgg) (GHz)")
        axes[row_index][1].set_ylim(1e-2, 1e2)
        for axis in axes[row_index]:
            axis.set_title(f"sg13_lv_{device}, W = {WIDTH_UM} um, |VDS| = VDD/2")
            axis.grid(True, which="both", alpha=0.3)
    axes[0][1].legend(fontsize=6)
    figure.suptitle("typical (tt, 1.20 V, 25 C) solid, slow (ss, 1.08 V, 105 C) dashed, "
                    "from design/gmid.py", fontsize=8)
    figure.tight_layout(rect=(0, 0, 1, 0.96))

    save_png(figure, PLOT)


def main():
    if "PDK_ROOT" not in os.environ:
        print("gmid: PDK_ROOT is not set", file=sys.stderr)
        return 2
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)

    # sweep every device and corner, two runs at a time
    jobs = [(corner, device) for corner in CORNERS for device in DEVICES]
    try:
        sweeps = run_all("gmid", jobs, sweep, noun="sweeps")
    except SimulationError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    tables = {(device, corner): rows for (corner, device), rows in sweeps.items()}

    # write one table per device and corner
    for (device, corner), rows in sorted(tables.items()):
        path = OUT / f"{device}_{corner}.csv"
        write_csv(path, rows)
        print(f"gmid: wrote {path.relative_to(ROOT)}")

    # summarize at 1 uA/um
    try:
        points = [point for key in sorted(tables) for point in summary(tables[key])]
    except SimulationError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    for point in points:
        print(f"  {point['device']:12s} {point['corner']:8s} L = {point['l_um']:4.2f} um at 1 uA/um: "
              f"VGS {point['vgs']:.3f} V, gm/ID {point['gm_id']:.1f} /V, gm/gds {point['gm_gds']:.1f}, "
              f"fT {point['ft_ghz']:.2f} GHz")
    path = OUT / "summary.csv"
    write_csv(path, points)
    print(f"gmid: wrote {path.relative_to(ROOT)}")

    plot(tables)
    print(f"gmid: wrote {PLOT.relative_to(ROOT)} ({PLOT.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
