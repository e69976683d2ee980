"""Hold SNM post script."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "snm.py"

spec = importlib.util.spec_from_file_location("snm", SCRIPT)
snm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm)

STEP = 0.002


def inverter(vin, supply, low, high):
    """Piecewise-linear inverter: output at supply up to low, falling straight to 0 at high."""
    return supply * np.clip((high - vin) / (high - low), 0.0, 1.0)


def write_curve(path, sweep, response, header="v-sweep v(xdut.qb)"):
    lines = [header] + [f" {x:.7e}  {y:.7e}" for x, y in zip(sweep, response)]
    path.write_text("\n".join(lines) + "\n")


def write_butterfly(folder, supply, first, second):
    """first maps Q to QB, second maps QB to Q; each is (low, high) of a PWL inverter."""
    sweep = np.linspace(0.0, supply, int(round(supply / STEP)) + 1)
    write_curve(folder / "snm_q.txt", sweep, inverter(sweep, supply, *first))
    write_curve(folder / "snm_qb.txt", sweep, inverter(sweep, supply, *second), "v-sweep v(xdut.q)")


def run_script(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def printed_snm(result):
    figures = [line for line in result.stdout.splitlines() if line.startswith("hold_snm_mv = ")]
    assert len(figures) == 1
    return float(figures[0].split("=")[1])


# Hand results for a 1 V butterfly of PWL inverters
# With both inverters falling from 0.3 V to 0.7 V, the largest square has its lower-left
# corner at (0, 0.7) and its upper-right corner at (0.3, 1.0), so each lobe is 0.3 V.
# With the second inverter moved to 0.2 .. 0.6 V, the lobe with Q low peaks on the
# diagonal QB = Q + 0.6 at 0.5 - 0.6 / 3.5 = 23/70 V and the lobe with Q high on
# QB = Q - 0.7 at 0.8 / 3.5 = 16/70 V.

def test_symmetric_butterfly(tmp_path):
    write_butterfly(tmp_path, 1.0, (0.3, 0.7), (0.3, 0.7))
    q_low, q_high = snm.hold_snm(tmp_path)
    print(f"lobes {q_low:.4f} V, {q_high:.4f} V")
    assert q_low == pytest.approx(0.3, abs=2e-3)
    assert q_high == pytest.approx(0.3, abs=2e-3)
    assert printed_snm(run_script(tmp_path)) == pytest.approx(300.0, abs=2.0)


def test_ideal_inverters_give_half_supply(tmp_path):
    write_butterfly(tmp_path, 1.08, (0.539, 0.541), (0.539, 0.541))
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert printed_snm(result) == pytest.approx(539.0, abs=3.0)


@pytest.mark.parametrize("first, second, low_lobe, high_lobe", [
    ((0.3, 0.7), (0.2, 0.6), 23 / 70, 16 / 70),
    ((0.2, 0.6), (0.3, 0.7), 16 / 70, 23 / 70),
], ids=["low_first", "high_first"])
def test_unequal_lobes(tmp_path, first, second, low_lobe, high_lobe):
    write_butterfly(tmp_path, 1.0, first, second)
    q_low, q_high = snm.hold_snm(tmp_path)
    print(f"lobe with Q low {q_low:.4f} V, with Q high {q_high:.4f} V")
    assert q_low == pytest.approx(low_lobe, abs=2e-3)
    assert q_high == pytest.approx(high_lobe, abs=2e-3)
    assert printed_snm(run_script(tmp_path)) == pytest.approx(1e3 * 16 / 70, abs=2.0)


def test_monostable_cell_gives_zero(tmp_path):
    # second inverter stuck high, so Q can only sit high
    supply = 1.0
    sweep = np.linspace(0.0, supply, 501)
    write_curve(tmp_path / "snm_q.txt", sweep, inverter(sweep, supply, 0.3, 0.7))
    write_curve(tmp_path / "snm_qb.txt", sweep, 0.9 + 0.1 * inverter(sweep, supply, 0.3, 0.7))
    q_low, q_high = snm.hold_snm(tmp_path)
    print(f"lobe with Q low {q_low:.4f} V, with Q high {q_high:.4f} V")
    assert q_low == 0.0
    assert q_high > 0.2
    assert printed_snm(run_script(tmp_path)) == 0.0


def test_missing_file(tmp_path):
    write_butterfly(tmp_path, 1.0, (0.3, 0.7), (0.3, 0.7))
    (tmp_path / "snm_qb.txt").unlink()
    with pytest.raises(snm.ButterflyError):
        snm.hold_snm(tmp_path)
    assert run_script(tmp_path).returncode != 0


def test_empty_file(tmp_path):
    write_butterfly(tmp_path, 1.0, (0.3, 0.7), (0.3, 0.7))
    (tmp_path / "snm_q.txt").write_text("")
    with pytest.raises(snm.ButterflyError):
        snm.hold_snm(tmp_path)
    assert run_script(tmp_path).returncode != 0


def test_header_only(tmp_path):
    write_butterfly(tmp_path, 1.0, (0.3, 0.7), (0.3, 0.7))
    (tmp_path / "snm_q.txt").write_text(" v-sweep v(xdut.qb)\n")
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("value", ["nan(ind)", "nan", "inf", "1.2e-01 3.0e-01"])
def test_garbled_line(tmp_path, value):
    write_butterfly(tmp_path, 1.0, (0.3, 0.7), (0.3, 0.7))
    path = tmp_path / "snm_qb.txt"
    lines = path.read_text().splitlines()
    lines[100] = f" 1.9800000e-01  {value}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(snm.ButterflyError):
        snm.hold_snm(tmp_path)
    assert run_script(tmp_path).returncode != 0


def test_short_sweep(tmp_path):
    write_butterfly(tmp_path, 1.0, (0.3, 0.7), (0.3, 0.7))
    path = tmp_path / "snm_q.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:300]) + "\n")
    assert run_script(tmp_path).returncode != 0


def test_no_folder():
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
