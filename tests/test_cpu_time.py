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
    log, seconds, untimed = cpu_time.longest(tmp_path)
    assert log.parent.name == "run2"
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
