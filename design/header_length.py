"""Periphery header: off current at fast and 105 C against on current at slow, by channel length.

A header must pass the periphery's read current at slow with a small drop, and leaks in retention
at fast and 105 C with VDDP collapsed. For each length the deck takes a 10 um sg13_lv PMOS:
- off: gate and source at 1.32 V, drain at 0.2 V (VDDP collapsed), ff models at 105 C;
- on: gate at 0, source at 1.08 V, drain 50 mV below it, ss models at 105 C.
The ratio of the two is what a header of a given strength leaks; the length that maximises it is
the header's best. Writes build/design/header_length/header_length.csv and prints the table.
"""

import csv
import re
import sys
from pathlib import Path

from ngspice_runs import SimulationError, report, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "design" / "header_length"
LENGTHS_UM = (0.13, 0.2, 0.3, 0.4, 0.5, 0.8)
WIDTH_UM = 10

CASES = {
    # name: (process, source volts, gate volts, drain volts)
    "off": ("ff", 1.32, 1.32, 0.2),
    "on": ("ss", 1.08, 0.0, 1.03),
}


def deck(case):
    process, source, gate, drain = CASES[case]
    lines = [f"* header PMOS {case} current against length (written by header_length.py)",
             f".lib cornerMOSlv.lib mos_{process}",
             ".temp 105",
             ".option reltol=1e-4",
             f"vs s 0 {source}",
             f"vg g 0 {gate}"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"vd{index} d{index} 0 {drain}")
        lines.append(f"xm{index} d{index} g s s sg13_lv_pmos w={WIDTH_UM}u l={length}u ng=1")
    lines += [".control", "op"]
    lines += [f"echo current {index} $&i(vd{index})" for index in range(len(LENGTHS_UM))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(case):
    text = run_ngspice(OUT / "runs" / case, deck(case))
    found = {int(index): abs(float(value))
             for index, value in re.findall(r"^current (\d+) (\S+)", text, re.M)}
    if set(found) != set(range(len(LENGTHS_UM))):
        raise SimulationError(f"header_length: the {case} run printed {len(found)} of {len(LENGTHS_UM)} currents")
    return [found[index] for index in range(len(LENGTHS_UM))]


def main():
    try:
        off = currents("off")
        on = currents("on")
    except SimulationError as error:
        report(f"header_length: {error}")
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    rows = [{"length_um": length, "off_na": off_a * 1e9, "on_ua": on_a * 1e6, "on_per_off": on_a / off_a}
            for length, off_a, on_a in zip(LENGTHS_UM, off, on)]
    with open(OUT / "header_length.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    report(f"length (um), off at fast 105 C (nA), on at slow 105 C (uA), on/off, for {WIDTH_UM} um")
    for row in rows:
        report(f"{row['length_um']:.2f} {row['off_na']:.2f} {row['on_ua']:.1f} {row['on_per_off']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
