"""SAE phase table script."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sae_phase.py"
sys.path.insert(0, str(ROOT / "benches"))
import sae_phase  # noqa: E402

PHASES = "2n,2.5n,3n,3.5n,4n"
WINDOWS = {"typical": {2.0: 120.0, 2.5: 200.0, 3.0: 250.0, 3.5: 252.0, 4.0: 253.0},
           "slow": {2.0: 60.0, 2.5: 170.0, 3.0: 236.0, 3.5: 238.0, 4.0: 239.0}}


def write_sweep(path, skip=None):
    """A values table as signoff sim writes it, less the rows whose where is skip."""
    rows = ["row,where,value,unit,netlist"]
    for corner, steps in WINDOWS.items():
        for phase, window in steps.items():
            where = f"{corner} sae_phase={phase:g}n"
            if where == skip:
                continue
            rows += [f"read_access,{where},{2.5 + phase / 10:.4f},ns,schematic",
                     f"sense_window,{where},{window},mV,schematic",
                     f"read_access_stretch,{where},{2.5 + phase / 10:.4f},ns,schematic"]
    path.write_text("\n".join(rows) + "\n")
    return path


def run(values, table, corners="typical,slow", phases=PHASES):
    result = subprocess.run([sys.executable, str(SCRIPT), str(values), str(table), "--corners", corners,
                             "--phases", phases, "--command", "signoff sim ...", "--commit", "abc1234"],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_known_sweep(tmp_path):
    print("a sweep with every step gives the earliest phase interpolated and the latest run")
    table = tmp_path / "sae_phase.md"
    assert run(write_sweep(tmp_path / "values.csv"), table).returncode == 0
    text = table.read_text()
    # typical crosses 150 mV 5/8 of the way from 2.5 ns back to 2.0 ns, slow 20/110 of the way
    assert "| typical | 2.5 ns | 2.19 ns | 4 ns, the end of the sweep |" in text
    assert "| slow | 2.5 ns | 2.41 ns | 4 ns, the end of the sweep |" in text
    assert "| 2.5 ns | 200.0 mV | 170.0 mV |" in text


def test_missing_step(tmp_path):
    print("a corner without a figure at one step stops the script")
    result = run(write_sweep(tmp_path / "values.csv", skip="slow sae_phase=4n"), tmp_path / "table.md")
    assert result.returncode != 0 and "slow, SAE at 4 ns" in result.stderr


@pytest.mark.parametrize("phases", ["2.5,3n", "2.5n,2.5n,3n", "x"])
def test_bad_phases(tmp_path, phases):
    print(f"phases {phases!r} stop the script")
    assert run(write_sweep(tmp_path / "values.csv"), tmp_path / "table.md", phases=phases).returncode != 0


def test_nominal_miss():
    print("a corner that misses at the nominal phase has no range")
    assert sae_phase.phase_range({2.5: 200.0, 3.0: 140.0, 3.5: 220.0}) is None


def test_range_runs_from_the_nominal_step():
    print("a step that holds apart from the nominal run does not widen the range")
    summary = sae_phase.phase_range({2.0: 180.0, 2.5: 120.0, 3.0: 200.0, 3.5: 210.0})
    assert summary["earliest"] == 3.0 and summary["latest"] == 3.5 and summary["last_step"]
    assert summary["earliest_edge"] == pytest.approx(3.0 - 50.0 / 80.0 * 0.5)
