"""VREF range table script."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "vref_range.py"
CASES = ROOT / "tests" / "cases"
STEPS = (400.0, 300.0, 250.0, 200.0, 100.0)

sys.path.insert(0, str(ROOT / "benches"))
import vref_range  # noqa: E402


def summarize(name, corners=("slow", "fast"), steps=STEPS):
    values = vref_range.read_values(CASES / name, corners, steps)
    worst = vref_range.worst_windows(values, steps)
    return values, worst, vref_range.window_range(worst)


def run_script(tmp_path, values, steps="400,300,250,200,100"):
    table = tmp_path / "vref_range.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(values), str(table), "--corners", "slow,fast",
                             "--steps", steps, "--command", "signoff sim read", "--commit", "abc1234"],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, table


def test_known_values():
    values, worst, _ = summarize("vref_range_known.csv")
    assert values["slow"][300.0] == {"window": 190.0, "access": 3.5}
    assert values["fast"][100.0] == {"window": 160.0, "access": 3.3}
    assert worst == {400.0: (140.0, "slow"), 300.0: (185.0, "fast"), 250.0: (210.0, "fast"),
                     200.0: (200.0, "slow"), 100.0: (120.0, "slow")}


def test_known_range():
    _, _, summary = summarize("vref_range_known.csv")
    print(summary)
    assert (summary["best"], summary["best_window"], summary["best_corner"]) == (250.0, 210.0, "fast")
    assert (summary["low"], summary["high"]) == (300.0, 200.0)
    assert summary["low_edge"] == pytest.approx(400 - 100 * 10 / 45)
    assert summary["high_edge"] == pytest.approx(137.5)
    assert summary["apart"] == []


@pytest.mark.parametrize("name", ["vref_range_known.csv", "vref_range_reversed.csv"])
@pytest.mark.parametrize("corners", [("slow", "fast"), ("fast", "slow")])
@pytest.mark.parametrize("steps", [STEPS, STEPS[::-1]])
def test_range_in_both_orders(name, corners, steps):
    _, worst, summary = summarize(name, corners, steps)
    assert worst[300.0] == (185.0, "fast") and worst[200.0] == (200.0, "slow")
    assert (summary["best"], summary["low"], summary["high"]) == (250.0, 300.0, 200.0)


def test_range_open_at_the_sweep_end():
    worst = {300.0: (160.0, "slow"), 250.0: (180.0, "fast"), 200.0: (140.0, "slow")}
    summary = vref_range.window_range(worst)
    assert (summary["low"], summary["high"], summary["low_edge"]) == (300.0, 250.0, None)
    assert summary["high_edge"] == pytest.approx(212.5)


def test_no_step_holds():
    summary = vref_range.window_range({300.0: (120.0, "slow"), 200.0: (149.0, "fast")})
    assert summary["best"] == 200.0
    assert "low" not in summary


def test_table(tmp_path):
    result, table = run_script(tmp_path, CASES / "vref_range_known.csv")
    assert result.returncode == 0
    text = table.read_text()
    assert "from VDD - 300 mV to VDD - 200 mV" in text
    assert "near VDD - 378 mV and the upper edge near VDD - 138 mV" in text
    assert "210.0 mV at fast, comes at VDD - 250 mV" in text
    assert "| VDD - 400 mV | 140.0 mV | 170.0 mV | 140.0 mV (slow) |" in text
    assert "| VDD - 100 mV | 3.900 ns | 3.300 ns |" in text


def test_missing_step_fails():
    with pytest.raises(vref_range.RangeError, match="no window at fast, VDD - 200 mV"):
        summarize("vref_range_missing_step.csv")


def test_step_not_run_fails():
    with pytest.raises(vref_range.RangeError, match="VDD - 150 mV"):
        summarize("vref_range_known.csv", steps=STEPS + (150.0,))


def test_run_without_the_parameter_fails():
    with pytest.raises(vref_range.RangeError, match="no vref_below_vdd_mv in 'typical temp=25.0'"):
        summarize("leakage_known.csv")


def test_garbled_value_fails():
    with pytest.raises(vref_range.RangeError, match="unreadable value '1.9.0'"):
        summarize("vref_range_garbled.csv")


def test_non_finite_value_fails():
    with pytest.raises(vref_range.RangeError, match="not finite"):
        summarize("vref_range_nan.csv")


def test_not_a_table_fails(tmp_path):
    result, table = run_script(tmp_path, CASES / "sta_fast.log")
    assert result.returncode != 0
    assert not table.exists()


def test_missing_file_fails(tmp_path):
    result, table = run_script(tmp_path, tmp_path / "values.csv")
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not table.exists()


def test_garbled_steps_fail(tmp_path):
    result, table = run_script(tmp_path, CASES / "vref_range_known.csv", steps="400,3OO,250")
    assert result.returncode != 0
    assert not table.exists()
