import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import rules  # noqa: E402

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "rules.py"
LAYERS = rules.layer_map()


def um(value):
    return int(round(value * 1000))


def write(tmp_path, shapes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*LAYERS[layer])
        cell.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    path = tmp_path / name
    layout.write(str(path))
    return path


def violations(path):
    return rules.check(path)[1]


# tie distance

def tie(x):
    return [("Activ", x, 0, x + 1, 1), ("pSD", x - 0.2, -0.2, x + 1.2, 1.2), ("Cont", x + 0.4, 0.4, x + 0.56, 0.56)]


def test_tie_within_reach_is_clean(tmp_path):
    path = write(tmp_path, tie(0) + [("Activ", 19.9, 0, 20.9, 1)])
    assert violations(path) == 0


def test_tie_out_of_reach_is_found(tmp_path):
    path = write(tmp_path, tie(0) + [("Activ", 20.1, 0, 21.1, 1)])
    lines, count = rules.check(path)
    assert count == 1
    assert any("N+ at (21.0" in line for line in lines)


def test_only_the_far_part_of_a_long_area_counts(tmp_path):
    path = write(tmp_path, tie(0) + [("Activ", 2, 0, 40, 1)])
    lines, count = rules.check(path)
    assert count == 1
    assert any("N+ at (21.0" in line for line in lines)


def test_far_area_is_found_in_either_order(tmp_path):
    near, far = ("Activ", 5, 0, 6, 1), ("Activ", -30, 0, -29, 1)
    first = write(tmp_path, tie(0) + [near, far], "first.gds")
    second = write(tmp_path, [far, near] + tie(0), "second.gds")
    assert violations(first) == violations(second) == 1


def test_tie_without_contact_is_no_tie(tmp_path):
    shapes = [shape for shape in tie(0) if shape[0] != "Cont"] + [("Activ", 5, 0, 6, 1)]
    assert violations(write(tmp_path, shapes)) == 1


def test_area_in_nwell_is_exempt(tmp_path):
    shapes = tie(0) + [("Activ", 40, 0, 41, 1), ("NWell", 39, -1, 42, 2)]
    assert violations(write(tmp_path, shapes)) == 0


# wide-line spacing

@pytest.mark.parametrize("layer, width, space, clean", [
    ("Metal1", 0.32, 0.21, False),
    ("Metal1", 0.32, 0.22, True),
    ("Metal1", 0.30, 0.20, True),
    ("Metal3", 0.40, 0.23, False),
    ("Metal3", 0.40, 0.24, True),
    ("Metal3", 0.39, 0.22, True),
])
def test_wide_line_space(tmp_path, layer, width, space, clean):
    shapes = [(layer, 0, 0, 5, width), (layer, 0, width + space, 5, width + space + 0.2)]
    assert (violations(write(tmp_path, shapes)) == 0) is clean


@pytest.mark.parametrize("run, clean", [(0.9, True), (1.1, False)])
def test_short_run_is_exempt(tmp_path, run, clean):
    shapes = [("Metal2", 0, 0, 5, 0.5), ("Metal2", 2, 0.7, 2 + run, 0.9)]
    assert (violations(write(tmp_path, shapes)) == 0) is clean


def test_wide_line_is_found_in_either_order(tmp_path):
    wide, narrow = ("Metal4", 0, 0, 5, 0.5), ("Metal4", 0, 0.7, 5, 0.9)
    first = write(tmp_path, [wide, narrow], "first.gds")
    second = write(tmp_path, [narrow, wide], "second.gds")
    assert violations(first) == violations(second) == 1


@pytest.mark.parametrize("space, run, clean", [(0.55, 12, False), (0.60, 12, True), (0.55, 9, True)])
def test_very_wide_lines(tmp_path, space, run, clean):
    shapes = [("Metal5", 0, 0, run, 11), ("Metal5", 0, 11 + space, run, 22 + space)]
    assert (violations(write(tmp_path, shapes)) == 0) is clean


@pytest.mark.parametrize("space, run, clean", [(4.9, 60, False), (5.0, 60, True), (4.9, 45, True)])
def test_top_metal(tmp_path, space, run, clean):
    shapes = [("TopMetal2", 0, 0, run, 6), ("TopMetal2", 0, 6 + space, run, 8 + space)]
    assert (violations(write(tmp_path, shapes)) == 0) is clean


# inputs that must fail

def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_clean_layout_exits_zero(tmp_path):
    result = run_script(write(tmp_path, tie(0) + [("Metal1", 0, 0, 5, 0.5)]))
    assert result.returncode == 0, result.stdout + result.stderr


def test_violation_exits_non_zero(tmp_path):
    result = run_script(write(tmp_path, [("Metal1", 0, 0, 5, 0.5), ("Metal1", 0, 0.6, 5, 0.8)]))
    assert result.returncode == 1


def test_missing_layout_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such layout" in result.stderr


def test_garbled_layout_fails():
    result = run_script(CASES / "garbled_layout.bin")
    assert result.returncode == 2
    assert "unreadable" in result.stderr


def test_empty_layout_fails(tmp_path):
    result = run_script(write(tmp_path, []))
    assert result.returncode == 2
