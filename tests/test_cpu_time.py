"""Tests of the longest-run CPU report."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cpu_time  # noqa: E402


def make_log(folder, *seconds):
    folder.mkdir(parents=True)
    lines = ["Circuit: * run"] + [f"Total analysis time (seconds) = {value}" for value in seconds]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_longest_is_picked_in_both_orders(tmp_path, order):
    values = {1: (12.5,), 2: (30.0, 40.0)}
    for name in order:
        make_log(tmp_path / f"run{name}", *values[name])
    folder, seconds, untimed = cpu_time.longest(tmp_path)
    assert folder.name == "run2"
    assert seconds == pytest.approx(70.0)
    assert untimed == 0


def test_untimed_log_is_counted(tmp_path):
    make_log(tmp_path / "timed", 5.0)
    make_log(tmp_path / "untimed")
    _, seconds, untimed = cpu_time.longest(tmp_path)
    assert seconds == pytest.approx(5.0)
    assert untimed == 1


def test_no_logs_fail(tmp_path):
    result = subprocess.run([sys.executable, "benches/cpu_time.py", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_no_timing_fails(tmp_path):
    make_log(tmp_path / "untimed")
    with pytest.raises(SystemExit):
        cpu_time.longest(tmp_path)


@pytest.mark.parametrize("order", [("typical", "slow"), ("slow", "typical")])
def test_bench_totals_add_corners_in_both_orders(tmp_path, order):
    values = {"typical": (60.0,), "slow": (90.0, 30.0)}
    for corner in order:
        make_log(tmp_path / "macro" / "spec" / "read" / corner, *values[corner])
    make_log(tmp_path / "macro" / "spec" / "energy" / "typical", 6.0)
    totals = cpu_time.by_bench(tmp_path)
    assert totals == {"macro/energy": (6.0, 1), "macro/read": (pytest.approx(180.0), 2)}


def test_command_deck_logs_count_with_their_run(tmp_path):
    folder = tmp_path / "macro" / "spec" / "model" / "typical"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model: running macro_read.sp\n")
    (folder / "macro_read.log").write_text("Total analysis time (seconds) = 120.0\n")
    (folder / "post.log").write_text("bit_errors = 0\n")
    totals = cpu_time.by_bench(tmp_path)
    assert totals == {"macro/model": (pytest.approx(120.0), 1)}
    folder, seconds, untimed = cpu_time.longest(tmp_path)
    assert folder.name == "typical" and seconds == pytest.approx(120.0) and untimed == 0


def test_report_lists_every_bench(tmp_path):
    make_log(tmp_path / "macro" / "spec" / "read" / "slow", 600.0)
    make_log(tmp_path / "macro" / "spec" / "snm" / "slow_sample_1", 3.0)
    result = subprocess.run([sys.executable, "benches/cpu_time.py", str(tmp_path)], capture_output=True,
                            text=True, check=True)
    assert "macro/read: 10.0 CPU minutes in 1 runs" in result.stdout
    assert "macro/snm: 0.1 CPU minutes in 1 runs" in result.stdout
    assert "all benches: 10.1 CPU minutes" in result.stdout
