#!/usr/bin/env python3
"""Hold SNM from the butterfly of one bitcell."""

# Method: each lobe's largest square has its opposite corners on the two curves along a line
# of slope 1, so the curves are rotated by 45 degrees and the side is half the largest
# separation along that line (Seevinck, List and Lohstroh, IEEE JSSC 1987).

import os
import sys

import numpy as np

FILES = ("snm_q.txt", "snm_qb.txt")
MIN_POINTS = 20
GRID_POINTS = 4001


class ButterflyError(Exception):
    pass


def read_curve(path):
    if not os.path.isfile(path):
        raise ButterflyError(f"{path}: missing")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    if not lines:
        raise ButterflyError(f"{path}: empty")

    # skip the wrdata header
    if not _is_number(lines[0][1][0]):
        lines = lines[1:]

    rows = []
    for number, fields in lines:
        if len(fields) != 2 or not all(_is_number(field) for field in fields):
            raise ButterflyError(f"{path}: line {number} is not two numbers: {' '.join(fields)!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < MIN_POINTS:
        raise ButterflyError(f"{path}: {len(rows)} points, at least {MIN_POINTS} expected")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ButterflyError(f"{path}: values that are not finite")
    sweep, response = data[:, 0], data[:, 1]
    if np.any(np.diff(sweep) <= 0):
        raise ButterflyError(f"{path}: the swept voltage does not rise steadily")
    return sweep, response


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def lobes(sweep_q, qb_of_q, sweep_qb, q_of_qb):
    """Return the largest squares (V) of the lobe where Q is low and of the lobe where Q is high."""
    supply = sweep_q[-1]

    # check both sweeps span the supply
    for sweep in (sweep_q, sweep_qb):
        if abs(sweep[0]) > 0.01 * supply or abs(sweep[-1] - supply) > 0.01 * supply:
            raise ButterflyError(f"sweeps do not both run from 0 to {supply:.3f} V")
    for response in (qb_of_q, q_of_qb):
        if response.min() < -0.1 * supply or response.max() > 1.1 * supply:
            raise ButterflyError("an inverter output lies outside the supply range")

    # rotate both curves by 45 degrees
    # In (Q, QB) the first curve is (x, f(x)) and the second (g(y), y). Along d = Q - QB both
    # are single-valued when the inverters are monotonic, and s = Q + QB is the position on
    # each line of slope 1.
    d_first, s_first = sweep_q - qb_of_q, sweep_q + qb_of_q
    d_second, s_second = (q_of_qb - sweep_qb)[::-1], (q_of_qb + sweep_qb)[::-1]
    if np.any(np.diff(d_first) <= 0) or np.any(np.diff(d_second) <= 0):
        raise ButterflyError("an inverter curve is not monotonic")

    # separation along each line of slope 1
    low, high = max(d_first[0], d_second[0]), min(d_first[-1], d_second[-1])
    if high - low < 0.5 * supply:
        raise ButterflyError("the two curves overlap over too small a range to form a butterfly")
    d = np.linspace(low, high, GRID_POINTS)
    gap = (np.interp(d, d_first, s_first) - np.interp(d, d_second, s_second)) / 2

    # split into lobes
    # A gap under 0.5 % of the supply counts as a crossing, so that round-off near the
    # stable points and the trip point makes no lobe of its own.
    floor = 0.005 * supply
    signs = np.where(gap > floor, 1, np.where(gap < -floor, -1, 0))
    runs = []
    for sign in signs[signs != 0]:
        if not runs or runs[-1] != sign:
            runs.append(int(sign))
    if len(runs) > 2 or not runs:
        shape = "no lobe" if not runs else f"{len(runs)} lobes of sign {runs}"
        raise ButterflyError(f"the curves do not form a butterfly ({shape})")

    # take a missing lobe as zero
    # A cell that has lost one stable state gives a single lobe, and its hold SNM is zero
    # rather than unmeasured. The lobe with Q low lies where the first curve is above.
    lobe = {sign: float(np.abs(gap[signs == sign]).max()) if sign in runs else 0.0 for sign in (1, -1)}
    return lobe[1], lobe[-1]


def hold_snm(folder):
    sweep_q, qb_of_q = read_curve(os.path.join(folder, FILES[0]))
    sweep_qb, q_of_qb = read_curve(os.path.join(folder, FILES[1]))
    return lobes(sweep_q, qb_of_q, sweep_qb, q_of_qb)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("snm: no run folder (set SIGNOFF_DIR or give it as the argument)", file=sys.stderr)
        return 2
    try:
        q_low, q_high = hold_snm(folder)
    except ButterflyError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"snm: lobe with Q low {1e3 * q_low:.1f} mV, lobe with Q high {1e3 * q_high:.1f} mV")
    print(f"hold_snm_mv = {1e3 * min(q_low, q_high):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
