# BIST runner results parsing

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load_runner():
    """Import tb/run_bist.py without leaving compiled files in tb/."""
    spec = importlib.util.spec_from_file_location("run_bist", ROOT / "tb" / "run_bist.py")
    module = importlib.util.module_from_spec(spec)
    writes = sys.dont_write_bytecode
    sys.dont_write_bytecode = True
    try:
        spec.loader.exec_module(module)
    finally:
        sys.dont_write_bytecode = writes
    return module


run_bist = load_runner()


def test_known_results():
    outcomes = run_bist.read_results(CASES / "bist_results_known.xml")
    assert [name for name, _, _ in outcomes] == ["test_clean", "test_system_port", "test_stuck_at_0", "test_alias_a2"]
    failed = {name: message for name, failing, message in outcomes if failing}
    assert failed == {"test_stuck_at_0": "fail_bits is 0008, not 0010", "test_alias_a2": "skipped"}


def test_missing_results(tmp_path):
    with pytest.raises(run_bist.ResultsError, match="no results file"):
        run_bist.read_results(tmp_path / "results.xml")


def test_garbled_results():
    with pytest.raises(run_bist.ResultsError, match="not readable XML"):
        run_bist.read_results(CASES / "bist_results_garbled.xml")


def test_results_of_another_format():
    with pytest.raises(run_bist.ResultsError, match="not cocotb's"):
        run_bist.read_results(CASES / "bist_results_not_junit.xml")


def test_empty_file(tmp_path):
    empty = tmp_path / "results.xml"
    empty.write_text("")
    with pytest.raises(run_bist.ResultsError):
        run_bist.read_results(empty)


def test_build_folder_follows_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_bist.build_folder() == tmp_path / "bist"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert run_bist.build_folder() == ROOT / "build" / "bist"
