"""Leakage table and plot script."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plot_leakage.py"
CASES = ROOT / "tests" / "cases"
CORNERS = ("typical", "fast")
TEMPERATURES = (-40, 25, 105)

spec = importlib.util.spec_from_file_location("plot_leakage", SCRIPT)
plot_leakage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_leakage)


def read(name):
    return plot_leakage.read_leakage(CASES / name, CORNERS, TEMPERATURES)


def test_known_values():
    values = read("leakage_known.csv")
    print(values)
    assert list(values) == ["typical", "fast"]
    assert values["typical"] == {-40: 0.0221, 25: 0.104, 105: 2.41}
    assert values["fast"] == {-40: 0.118, 25: 0.93, 105: 15.1}


def test_known_table():
    table = plot_leakage.markdown_table(read("leakage_known.csv"), {"typical": 1.2, "fast": 1.32})
    print(table)
    lines = table.splitlines()
    assert lines[0] == "| Corner | Supply | -40 C | 25 C | 105 C |"
    assert lines[3] == "| fast | 1.32 V | 0.118 nA | 0.93 nA | 15.1 nA |"


def test_missing_corner_fails():
    with pytest.raises(plot_leakage.LeakageError, match="fast at -40 C"):
        read("leakage_missing_corner.csv")


def test_garbled_value_fails():
    with pytest.raises(plot_leakage.LeakageError, match="unreadable value '0.9.3'"):
        read("leakage_garbled.csv")


def test_missing_file_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "values.csv"), str(tmp_path / "leakage.png")],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "leakage.png").exists()
