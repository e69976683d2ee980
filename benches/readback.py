#!/usr/bin/env python3
"""Count read errors and stray Q edges in a whole-array run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

BITS = 16


class ReadbackError(Exception):
    pass


def load_waves(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    if not lines or not lines[0].strip():
        raise ReadbackError(f"{path} is empty")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows:
        raise ReadbackError(f"{path} has no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ReadbackError(f"{path} has a garbled row: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ReadbackError(f"{path} has rows of another width than its {len(names)} names")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ReadbackError(f"{path} has time running backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def load_expect(path):
    """(stop time, [(sample time, address, word)]) in seconds."""
    path = Path(path)
    if not path.is_file():
        raise ReadbackError(f"no expectation file {path}")
    stop, reads = None, []
    for line in path.read_text().split("\n"):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "stop_ns":
                stop = float(words[1]) * 1e-9
            else:
                reads.append((float(words[0]) * 1e-9, int(words[1]), int(words[2], 16)))
        except (IndexError, ValueError):
            raise ReadbackError(f"{path}: garbled line {line!r}") from None
    if stop is None or not reads:
        raise ReadbackError(f"{path} gives no stop time or no reads")
    return stop, reads


def crossings(time, wave, level):
    """Times at which wave crosses level, either way, linearly interpolated."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def windows(time, wave, level):
    """(start, end) of each interval in which wave is above level."""
    edges = list(crossings(time, wave, level))
    if wave[0] > level:
        edges.insert(0, time[0])
    if len(edges) % 2:
        edges.append(time[-1])
    return list(zip(edges[0::2], edges[1::2]))


def check(waves, stop, reads, vdd, saeg="v(xarr.saeg)", hold=None):
    """Read errors (wrong bits at the sample instants) and stray edges (Q edges outside SAEG high).

    With hold naming a signal, Q edges from its rise to the first SAEG after its fall are allowed,
    since Q is forced to 0 while ISO is high and left to the output latches after it.
    """
    time = waves.get("time")
    if time is None:
        raise ReadbackError("the waveform has no time column")
    if time[-1] < stop * (1 - 1e-6):
        raise ReadbackError(f"the run ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    wanted = [f"v(q{bit})" for bit in range(BITS)] + [saeg] + ([hold] if hold else [])
    missing = [name for name in wanted if name not in waves]
    if missing:
        raise ReadbackError(f"the waveform lacks {', '.join(missing)}")
    level = vdd / 2
    read_errors = 0
    for sample, address, word in reads:
        got = sum(int(np.interp(sample, time, waves[f"v(q{bit})"]) > level) << bit for bit in range(BITS))
        wrong = bin(got ^ word).count("1")
        if wrong:
            print(f"read of word {address} at {sample * 1e9:.1f} ns: {got:04x}, expected {word:04x}")
        read_errors += wrong
    sense = windows(time, waves[saeg], level)
    if not sense:
        raise ReadbackError("SAEG never rises")
    allowed = list(sense)
    if hold:
        for start, end in windows(time, waves[hold], level):
            following = [window[0] for window in sense if window[0] >= end]
            allowed.append((start, following[0] if following else time[-1]))
    stray = 0
    for bit in range(BITS):
        for edge in crossings(time, waves[f"v(q{bit})"], level):
            if edge > sense[0][0] and not any(start <= edge <= end for start, end in allowed):
                print(f"Q{bit} moves at {edge * 1e9:.2f} ns outside SAEG")
                stray += 1
    return read_errors, stray


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("expect", help="expected reads, from make_stimulus.py")
    parser.add_argument("--waves", default="readback.txt", help="wrdata file in the run folder")
    parser.add_argument("--vdd", type=float, default=None, help="supply; default $SIGNOFF_VDD")
    parser.add_argument("--hold", help="vector whose high time, up to the next SAEG, allows Q edges (the retention bench's ISO)")
    args = parser.parse_args(argv)
    try:
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        stop, reads = load_expect(args.expect)
        waves = load_waves(folder / args.waves)
        read_errors, stray = check(waves, stop, reads, vdd, hold=args.hold.lower() if args.hold else None)
    except (ReadbackError, KeyError, ValueError) as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    print(f"reads_checked = {len(reads)}")
    print(f"read_errors = {read_errors}")
    print(f"stray_edges = {stray}")
    print(f"bit_errors = {read_errors + stray}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
