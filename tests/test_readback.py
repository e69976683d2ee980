"""Readback post script."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "readback.py"

VDD = 1.2
BITS = 16
STEP_NS = 0.1
EDGE_NS = 0.2

# Two reads: word 3 then word 9, each latched while SAEG is high
READS = [(20.0, 3, 0xA5C3), (40.0, 9, 0x5A3C)]
SAEG_HIGH = [(15.0, 17.0), (35.0, 37.0)]
STOP_NS = 50.0


def ramp(time, edges, start_level):
    """Logic wave with linear EDGE_NS transitions at the given times."""
    wave = np.full_like(time, float(start_level))
    level = start_level
    for edge in sorted(edges):
        level = 1 - level
        wave = np.where(time >= edge + EDGE_NS, level, wave)
        inside = (time > edge) & (time < edge + EDGE_NS)
        fraction = (time[inside] - edge) / EDGE_NS
        wave[inside] = (1 - level) + (2 * level - 1) * fraction
    return VDD * wave


def q_edges(bit, words):
    """Edge times of Q<bit>, switching inside each SAEG window to the word read there."""
    level, edges = 0, []
    for (start, _), word in zip(SAEG_HIGH, words):
        wanted = (word >> bit) & 1
        if wanted != level:
            edges.append(start + 0.5)
            level = wanted
    return edges


def write_case(folder, words=None, extra_edges=None, order=None, stop_ns=STOP_NS, saeg=SAEG_HIGH,
               bumps=None):
    """Write readback.txt and expect.txt in folder; return the expect path."""
    words = words or [word for _, _, word in READS]
    extra_edges = extra_edges or {}
    bumps = bumps or {}
    time = np.round(np.arange(0.0, stop_ns + STEP_NS / 2, STEP_NS), 6) * 1e-9
    columns = {"time": time}
    for bit in range(BITS):
        edges = sorted(q_edges(bit, words) + extra_edges.get(bit, []))
        columns[f"v(q{bit})"] = ramp(time * 1e9, edges, 0)
        if bit in bumps:
            start, end, height = bumps[bit]
            columns[f"v(q{bit})"] += height * ramp(time * 1e9, [start, end], 0)
    columns["v(xarr.saeg)"] = ramp(time * 1e9, [edge for window in saeg for edge in window], 0)
    names = ["time"] + (order or [name for name in columns if name != "time"])
    lines = [" ".join(names)]
    for row in range(len(time)):
        lines.append(" ".join(f"{columns[name][row]:.8e}" for name in names))
    (folder / "readback.txt").write_text("\n".join(lines) + "\n")

    expect = folder / "expect.txt"
    text = ["# sample time in ns, address, expected word", f"stop_ns {STOP_NS:g}"]
    text += [f"{sample:g} {address} {word:04x}" for sample, address, word in READS]
    expect.write_text("\n".join(text) + "\n")
    return expect


def run_script(folder, expect, vdd=VDD, extra=()):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)}
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    result = subprocess.run([sys.executable, str(SCRIPT), str(expect), *extra],
                            capture_output=True, text=True, env=environment)
    print(result.stdout, result.stderr)
    return result


def figures(result):
    assert result.returncode == 0
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = int(value)
    return values


def test_all_correct(tmp_path):
    result = run_script(tmp_path, write_case(tmp_path))
    assert figures(result) == {"reads_checked": 2, "read_errors": 0, "stray_edges": 0, "bit_errors": 0}


def test_one_wrong_bit(tmp_path):
    words = [READS[0][2], READS[1][2] ^ (1 << 7)]
    result = run_script(tmp_path, write_case(tmp_path, words=words))
    assert figures(result) == {"reads_checked": 2, "read_errors": 1, "stray_edges": 0, "bit_errors": 1}


def test_wrong_bits_counted_per_bit(tmp_path):
    words = [READS[0][2] ^ 0x0003, READS[1][2] ^ 0x8000]
    result = run_script(tmp_path, write_case(tmp_path, words=words))
    assert figures(result)["read_errors"] == 3


def test_stray_edge_between_windows(tmp_path):
    # a glitch of Q5 after the first window, back before the second
    result = run_script(tmp_path, write_case(tmp_path, extra_edges={5: [25.0, 27.0]}))
    values = figures(result)
    assert values["read_errors"] == 0
    assert values["stray_edges"] == 2
    assert values["bit_errors"] == 2


def test_stray_edge_flips_a_read(tmp_path):
    # Q0 of word 3 is 1; it drops after the window, through the sample, and recovers
    result = run_script(tmp_path, write_case(tmp_path, extra_edges={0: [18.0, 30.0]}))
    assert figures(result) == {"reads_checked": 2, "read_errors": 1, "stray_edges": 2, "bit_errors": 3}


# Q2 is 0 in word 3 and 1 in word 9, so it rises only in the second window (35 .. 37 ns).
# Each crossing lies 0.1 ns after the edge time, and so does each SAEG crossing.
@pytest.mark.parametrize("edges, stray", [
    ([15.5, 16.5], 0),
    ([16.5, 17.5], 1),
    ([34.5, 36.0], 1),
    ([44.0, 46.0], 2),
])
def test_edges_against_saeg_window(tmp_path, edges, stray):
    result = run_script(tmp_path, write_case(tmp_path, extra_edges={2: edges}))
    assert figures(result) == {"reads_checked": 2, "read_errors": 0, "stray_edges": stray, "bit_errors": stray}


# A bump of Q2 between the windows counts only if it passes half of SIGNOFF_VDD.
# The last case reads 1.2 V waves against a 1.0 V supply.
@pytest.mark.parametrize("height, vdd, stray", [(0.4, VDD, 0), (0.6, VDD, 2), (0.45, 1.0, 2)])
def test_partial_bump_against_half_supply(tmp_path, height, vdd, stray):
    result = run_script(tmp_path, write_case(tmp_path, bumps={2: (25.0, 27.0, height)}), vdd=vdd)
    assert figures(result)["stray_edges"] == stray


def test_edges_before_first_window_are_settling(tmp_path):
    result = run_script(tmp_path, write_case(tmp_path, extra_edges={2: [5.0, 6.0]}))
    assert figures(result)["bit_errors"] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_column_order(tmp_path, reverse):
    names = [f"v(q{bit})" for bit in range(BITS)] + ["v(xarr.saeg)"]
    if reverse:
        names = names[::-1]
    words = [READS[0][2] ^ (1 << 15), READS[1][2]]
    result = run_script(tmp_path, write_case(tmp_path, words=words, order=names))
    assert figures(result)["read_errors"] == 1


def test_missing_waves(tmp_path):
    expect = write_case(tmp_path)
    (tmp_path / "readback.txt").unlink()
    assert run_script(tmp_path, expect).returncode != 0


def test_missing_expect(tmp_path):
    write_case(tmp_path)
    assert run_script(tmp_path, tmp_path / "nothing.txt").returncode != 0


def test_empty_waves(tmp_path):
    expect = write_case(tmp_path)
    (tmp_path / "readback.txt").write_text("")
    assert run_script(tmp_path, expect).returncode != 0


def test_header_only_waves(tmp_path):
    expect = write_case(tmp_path)
    path = tmp_path / "readback.txt"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    assert run_script(tmp_path, expect).returncode != 0


def test_garbled_waves(tmp_path):
    expect = write_case(tmp_path)
    path = tmp_path / "readback.txt"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path, expect).returncode != 0


def test_short_row(tmp_path):
    expect = write_case(tmp_path)
    path = tmp_path / "readback.txt"
    lines = path.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert run_script(tmp_path, expect).returncode != 0


def test_run_ends_early(tmp_path):
    expect = write_case(tmp_path, stop_ns=45.0)
    assert run_script(tmp_path, expect).returncode != 0


def test_missing_saeg(tmp_path):
    names = [f"v(q{bit})" for bit in range(BITS)]
    expect = write_case(tmp_path, order=names)
    assert run_script(tmp_path, expect).returncode != 0


def test_saeg_never_rises(tmp_path):
    assert run_script(tmp_path, write_case(tmp_path, saeg=[])).returncode != 0


def test_empty_expect(tmp_path):
    expect = write_case(tmp_path)
    expect.write_text("")
    assert run_script(tmp_path, expect).returncode != 0


def test_garbled_expect(tmp_path):
    expect = write_case(tmp_path)
    expect.write_text(f"stop_ns {STOP_NS:g}\n20 3 zz\n")
    assert run_script(tmp_path, expect).returncode != 0


def test_no_supply(tmp_path):
    assert run_script(tmp_path, write_case(tmp_path), vdd=None).returncode != 0


def add_hold(folder, edges):
    """Append an ISO-like column that is high between the given edges."""
    path = folder / "readback.txt"
    lines = path.read_text().splitlines()
    time = np.array([float(line.split()[0]) for line in lines[1:]])
    hold = ramp(time * 1e9, edges, 0)
    lines = [lines[0] + " v(xarr.iso)"] + [f"{line} {value:.8e}" for line, value in zip(lines[1:], hold)]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("q_edges_ns, stray", [
    ([21.0, 24.0], 0),
    ([21.0, 30.0], 0),
    ([21.0, 38.0], 1),
    ([18.0, 21.0], 1),
])
def test_edges_while_held(tmp_path, q_edges_ns, stray):
    print("Q edges from ISO's rise to the first SAEG after its fall are allowed, and no others")
    expect = write_case(tmp_path, extra_edges={5: q_edges_ns})
    add_hold(tmp_path, [20.0, 26.0])
    values = figures(run_script(tmp_path, expect, extra=("--hold", "v(xarr.iso)")))
    assert values["stray_edges"] == stray


def test_hold_signal_missing(tmp_path):
    print("a hold signal that the waveform lacks stops the script")
    result = run_script(tmp_path, write_case(tmp_path), extra=("--hold", "v(xarr.iso)"))
    assert result.returncode != 0
