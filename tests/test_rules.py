"""Layout rule script."""

import math
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)
BOUNDARY = (189, 0)

TOP = "weyrbl_column"
ORIENTATIONS = [(turn, mirror) for mirror in (False, True) for turn in range(4)]
FOUR_WAYS = [(0, False), (1, False), (2, True), (3, True)]


def write_layout(path, boxes, turn=0, mirror=False, top=TOP):
    """Write (layer, x0, y0, x1, y1) boxes into one cell, turned by quarter turns."""
    library = gdstk.Library()
    cell = library.new_cell(top)
    for layer, x0, y0, x1, y1 in boxes:
        shape = gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])
        if mirror:
            shape.mirror((0, 1))
        shape.rotate(turn * math.pi / 2)
        cell.add(shape)
    library.write_gds(str(path))
    return path


def check(tmp_path, capsys, boxes, turn=0, mirror=False):
    """Run the script in this process; return the figure and the violation lines."""
    path = write_layout(tmp_path / "case.gds", boxes, turn, mirror)
    assert rules.main([str(path)]) == 0
    lines = capsys.readouterr().out.strip().splitlines()
    assert lines[-1].startswith("rule_violations = ")
    violations = [line for line in lines if " at (" in line]
    assert int(lines[-1].split("=")[1]) == len(violations)
    return len(violations), violations


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


# Layout pieces

def tie(x, y=0.0):
    """Contacted substrate tie, 1 um square, with its lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def wide_pair(layer, width, space, length=3.0, run=2.0, neighbour=0.2):
    """A wide line and a narrow neighbour that faces it over the given run."""
    return [(layer, 0, 0, width, length),
            (layer, width + space, 0.5, width + space + neighbour, 0.5 + run)]


# LU.b

@pytest.mark.parametrize("turn, mirror", FOUR_WAYS)
@pytest.mark.parametrize("distance, expected", [(19.0, 0), (21.0, 1)])
def test_tie_distance_from_far_edge(tmp_path, capsys, turn, mirror, distance, expected):
    # The near edge is 2 um closer, so 21 um fails only when the far edge is measured
    boxes = [(ACTIV, 0, 0, 2, 1)] + tie(distance)
    count, violations = check(tmp_path, capsys, boxes, turn, mirror)
    assert count == expected
    if expected:
        assert violations[0].startswith("LU.b")
        assert f"{distance:.3f} um" in violations[0]


@pytest.mark.parametrize("length, expected", [(38.0, 0), (40.0, 1)])
def test_inner_point_between_two_ties(tmp_path, capsys, length, expected):
    # Both ends of the strip lie within 3.1 um of a tie. The farthest point is on its lower
    # edge, where a = x + 0.5 from the left tie equals the distance to the raised right tie.
    boxes = [(ACTIV, 0, 0, length, 1)] + tie(-1.5) + tie(length + 0.5, 3.0)
    count, violations = check(tmp_path, capsys, boxes)
    assert count == expected
    farthest = ((length + 1) ** 2 + 9) / (2 * (length + 1))
    if expected:
        assert f"{farthest:.3f} um" in violations[0]
        assert f"({farthest - 0.5:.3f}, 0.000)" in violations[0]


def test_tie_needs_a_contact(tmp_path, capsys):
    boxes = [(ACTIV, 0, 0, 2, 1)] + [box for box in tie(5) if box[0] != CONT]
    assert check(tmp_path, capsys, boxes)[0] == 1


def test_tie_in_nwell_does_not_count(tmp_path, capsys):
    boxes = [(ACTIV, 0, 0, 2, 1), (NWELL, 3, -1, 8, 2)] + tie(5)
    assert check(tmp_path, capsys, boxes)[0] == 1


def test_nwell_tie_is_not_checked(tmp_path, capsys):
    boxes = [(ACTIV, 0, 0, 2, 1), (NWELL, -1, -1, 3, 2)] + tie(50)
    assert check(tmp_path, capsys, boxes)[0] == 0


# Wide-metal spacing

@pytest.mark.parametrize("turn, mirror", ORIENTATIONS)
@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_space(tmp_path, capsys, turn, mirror, space, expected):
    count, violations = check(tmp_path, capsys, wide_pair(METAL1, 0.4, space, neighbour=0.16), turn, mirror)
    assert count == expected
    if expected:
        assert violations[0].startswith("M1.e")
        assert "space 0.210 um over a run of 2.000 um" in violations[0]


@pytest.mark.parametrize("width, expected", [(0.28, 0), (0.32, 1)])
def test_metal1_wide_threshold(tmp_path, capsys, width, expected):
    assert check(tmp_path, capsys, wide_pair(METAL1, width, 0.21, neighbour=0.16))[0] == expected


@pytest.mark.parametrize("turn, mirror", ORIENTATIONS)
@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal2_parallel_run(tmp_path, capsys, turn, mirror, run, expected):
    count, violations = check(tmp_path, capsys, wide_pair(METAL2, 0.5, 0.2, run=run), turn, mirror)
    assert count == expected
    if expected:
        assert violations[0].startswith("M2.e")


@pytest.mark.parametrize("turn, mirror", FOUR_WAYS)
@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL3, "M3.f")])
@pytest.mark.parametrize("space, run, expected", [(0.5, 11.0, 1), (0.7, 11.0, 0), (0.5, 9.5, 0)])
def test_ten_micron_lines(tmp_path, capsys, turn, mirror, layer, rule, space, run, expected):
    boxes = wide_pair(layer, 10.5, space, length=12.0, run=run, neighbour=0.3)
    count, violations = check(tmp_path, capsys, boxes, turn, mirror)
    assert count == expected
    if expected:
        assert violations[0].startswith(rule)


def test_line_behind_a_neighbour_is_shielded(tmp_path, capsys):
    # The neighbour breaks M1.e and M1.f; the third line is 0.56 um away, but only through it
    boxes = [(METAL1, 0, 0, 10.5, 12), (METAL1, 10.7, 0, 10.86, 12), (METAL1, 11.06, 0, 11.22, 12)]
    count, violations = check(tmp_path, capsys, boxes)
    assert count == 2
    assert sorted(line.split()[0] for line in violations) == ["M1.e", "M1.f"]
    assert all("space 0.200 um" in line for line in violations)


def test_two_wide_lines_are_reported_once(tmp_path, capsys):
    boxes = [(METAL1, 0, 0, 0.5, 3), (METAL1, 0.71, 0, 1.21, 3)]
    assert check(tmp_path, capsys, boxes)[0] == 1


def test_jog_in_the_neighbour_keeps_the_run(tmp_path, capsys):
    # Two 0.6 um stretches at 0.20 and 0.21 um of one neighbour make one run of 1.2 um
    boxes = [(METAL2, 0, 0, 0.5, 3), (METAL2, 0.7, 0.5, 0.9, 1.1), (METAL2, 0.71, 1.1, 0.91, 1.7)]
    count, violations = check(tmp_path, capsys, boxes)
    assert count == 1
    assert "space 0.200 um over a run of 1.200 um" in violations[0]


@pytest.mark.parametrize("space, run, covered, expected", [
    (4.0, 55.0, False, 1), (5.5, 55.0, False, 0), (4.0, 45.0, False, 0), (4.0, 55.0, True, 0)])
def test_topmetal2_wide_space(tmp_path, capsys, space, run, covered, expected):
    boxes = wide_pair(TOPMETAL2, 6.0, space, length=60.0, run=run, neighbour=2.0)
    if covered:
        boxes.append((IND, -1, -1, 20, 61))
    count, violations = check(tmp_path, capsys, boxes)
    assert count == expected
    if expected:
        assert violations[0].startswith("TM2.bR")


# Command line

def test_command_prints_the_figure_last(tmp_path):
    path = write_layout(tmp_path / "column.gds", wide_pair(METAL1, 0.4, 0.21, neighbour=0.16))
    for arguments in ([path], [path, TOP]):
        result = run_script(*arguments)
        assert result.returncode == 0, result.stderr
        assert result.stdout.strip().splitlines()[-1] == "rule_violations = 1"


def garbled(folder):
    path = folder / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    return [path]


def truncated(folder):
    path = write_layout(folder / "whole.gds", tie(0))
    data = path.read_bytes()
    cut = folder / "truncated.gds"
    cut.write_bytes(data[:len(data) // 2])
    return [cut]


def no_such_cell(folder):
    return [write_layout(folder / "column.gds", tie(0)), "nocell"]


def empty_cell(folder):
    return [write_layout(folder / "empty.gds", [(BOUNDARY, 0, 0, 5, 5)])]


def two_tops(folder):
    library = gdstk.Library()
    for name in ("first", "second"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    path = folder / "two.gds"
    library.write_gds(str(path))
    return [path]


@pytest.mark.parametrize("make", [lambda folder: [folder / "missing.gds"], garbled, truncated,
                                  no_such_cell, empty_cell, two_tops],
                         ids=["missing", "garbled", "truncated", "no_such_cell", "empty", "two_tops"])
def test_bad_input_fails_without_a_figure(tmp_path, make):
    result = run_script(*make(tmp_path))
    assert result.returncode != 0
    assert "rule_violations" not in result.stdout
    assert result.stderr.strip()
