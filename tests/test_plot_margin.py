# Model plot and table script

import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "model" / "plot_margin.py"

spec = importlib.util.spec_from_file_location("plot_margin", SCRIPT)
plot_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_margin)


def height_result():
    levels = {"0": {"margin": 0.31}, "1": {"margin": 0.24}}
    tall = {"0": {"margin": -0.05}, "1": {"margin": 0.24}}
    return {"heights": {"16": {"levels": levels, "log10_failure_bit": -34.2, "log10_failure_macro": -31.8},
                        "128": {"levels": tall, "log10_failure_bit": -0.3, "log10_failure_macro": 0.0}}}


def test_height_table_known_rows():
    print("one row a height, sorted, margins in mV")
    lines = plot_margin.height_table(height_result(), "slow").splitlines()
    print("\n".join(lines))
    assert lines[0].startswith("| Cells on RBL at slow |")
    assert lines[2] == "| 16 | 310 | 240 | -34.2 | -31.8 |"
    assert lines[3] == "| 128 | -50 | 240 | -0.3 | 0.0 |"


def read_folder(folder, columns=18, first_run=True):
    time = np.arange(0, 56e-9, 20e-12)
    waves = [np.full_like(time, 0.5 * index) for index in range(columns // 2)]
    np.savetxt(folder / "macro_run1.txt", np.column_stack([column for wave in waves for column in (time, wave)]))
    macro = [{"row": 5, "stored": 0, "unselected": 0, "sense_at": 28.2e-9},
             {"row": 15, "stored": 1, "unselected": 0, "sense_at": 48.2e-9}]
    if not first_run:
        macro[1]["unselected"] = 1
    (folder / "blocks.json").write_text(json.dumps({"corner": "slow", "macro": macro}))


def test_read_plot_written(tmp_path):
    print("the macro's read is drawn to a small PNG")
    read_folder(tmp_path)
    plot_margin.plot_read(tmp_path, tmp_path / "read.png")
    size = (tmp_path / "read.png").stat().st_size
    print(f"{size} bytes")
    assert 5000 < size < 150000


def test_read_plot_refuses_missing_or_garbled(tmp_path):
    print("a waveform file of the wrong shape, a missing one or a run without its sense instants stops the plot")
    read_folder(tmp_path, columns=16)
    with pytest.raises(SystemExit):
        plot_margin.plot_read(tmp_path, tmp_path / "read.png")
    read_folder(tmp_path, first_run=False)
    with pytest.raises(SystemExit):
        plot_margin.plot_read(tmp_path, tmp_path / "read.png")
    (tmp_path / "macro_run1.txt").unlink()
    with pytest.raises(OSError):
        plot_margin.plot_read(tmp_path, tmp_path / "read.png")
