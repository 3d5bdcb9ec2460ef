import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, PSD, NWELL, METAL1, METAL2, METAL4, TOPMETAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (50, 0), (134, 0)


def gds(tmp_path, shapes, name="case.gds"):
    """Writes boxes given as (layer, x1, y1, x2, y2) in um into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for number, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*number)).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def figures(path):
    result = subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if "=" in line and not line.startswith("note:"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


# Latch-up tie distance

def test_tie_distance_of_a_strip(tmp_path):
    # N+ strip 10 um long, tie 2 um to its west: the far corner is 12 um away
    path = gds(tmp_path, [(ACTIV, 0, 0, 10, 1)] + tie(-3, 0, -2, 1))
    assert figures(path)["lub_tie_distance_um"] == pytest.approx(12.0, abs=0.01)


def test_tie_distance_diagonal(tmp_path):
    # far corner (10, 5) from the tie corner (0, 0) is sqrt(125)
    path = gds(tmp_path, [(ACTIV, 0, 0, 10, 5)] + tie(-1, -1, 0, 0))
    assert figures(path)["lub_tie_distance_um"] == pytest.approx(math.hypot(10, 5), abs=0.01)


def test_tie_distance_takes_the_farther_area_in_either_order(tmp_path):
    near = [(ACTIV, 0, 0, 4, 1)]
    far = [(ACTIV, 30, 0, 31, 1)]
    ties = tie(-2, 0, -1, 1)
    first = figures(gds(tmp_path, near + far + ties, "a.gds"))["lub_tie_distance_um"]
    second = figures(gds(tmp_path, far + near + ties, "b.gds"))["lub_tie_distance_um"]
    assert first == second == pytest.approx(32.0, abs=0.01)


def test_tie_distance_takes_the_nearer_tie_in_either_order(tmp_path):
    area = [(ACTIV, 0, 0, 1, 1)]
    near, far = tie(3, 0, 4, 1), tie(40, 0, 41, 1)
    first = figures(gds(tmp_path, area + near + far, "a.gds"))["lub_tie_distance_um"]
    second = figures(gds(tmp_path, area + far + near, "b.gds"))["lub_tie_distance_um"]
    assert first == second == pytest.approx(3.0, abs=0.01)


def test_area_inside_a_well_is_not_counted(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1)] + tie(-2, 0, -1, 1) + [(ACTIV, 50, 0, 51, 1), (NWELL, 49, -1, 52, 2)]
    assert figures(gds(tmp_path, shapes))["lub_tie_distance_um"] == pytest.approx(2.0, abs=0.01)


def test_tie_inside_a_well_does_not_count(tmp_path):
    shapes = [(ACTIV, 0, 0, 1, 1)] + tie(2, 0, 3, 1) + [(NWELL, 1.5, -1, 3.5, 2)] + tie(-10, 0, -9, 1)
    assert figures(gds(tmp_path, shapes))["lub_tie_distance_um"] == pytest.approx(10.0, abs=0.01)


def test_no_tie_at_all_fails(tmp_path):
    path = gds(tmp_path, [(ACTIV, 0, 0, 1, 1)])
    result = subprocess.run([sys.executable, str(SCRIPT), path], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


# Wide-line spacing

# every case needs an N+ area and a tie, or the script refuses it
TIED = [(ACTIV, 100, 100, 101, 101)] + tie(102, 100, 103, 101)


def pair(number, width, space, run=2.0):
    """A line of the given width, and a thin neighbour beside it over the given run."""
    return [(number, 0, 0, run, width), (number, 0, width + space, run, width + space + 0.2)] + TIED


@pytest.mark.parametrize("width, counted", [(0.31, True), (0.30, False)])
def test_metal1_width_boundary(tmp_path, width, counted):
    value = figures(gds(tmp_path, pair(METAL1, width, 0.2)))["m1_wide_space_um"]
    assert value == pytest.approx(0.2 if counted else 0.44, abs=1e-3)


@pytest.mark.parametrize("run, counted", [(1.01, True), (0.99, False)])
def test_metal1_run_boundary(tmp_path, run, counted):
    value = figures(gds(tmp_path, pair(METAL1, 0.5, 0.2, run)))["m1_wide_space_um"]
    assert value == pytest.approx(0.2 if counted else 0.44, abs=1e-3)


@pytest.mark.parametrize("width, counted", [(0.40, True), (0.39, False)])
def test_metal2_width_boundary(tmp_path, width, counted):
    value = figures(gds(tmp_path, pair(METAL2, width, 0.21)))["m2_wide_space_um"]
    assert value == pytest.approx(0.21 if counted else 0.48, abs=1e-3)


@pytest.mark.parametrize("width, run, counted", [(10.01, 10.01, True), (10.0, 10.01, False), (10.01, 10.0, False)])
def test_metal4_huge_boundary(tmp_path, width, run, counted):
    value = figures(gds(tmp_path, pair(METAL4, width, 0.5, run)))["m4_huge_space_um"]
    assert value == pytest.approx(0.5 if counted else 1.2, abs=1e-3)


@pytest.mark.parametrize("width, run, counted", [(5.01, 50.01, True), (5.0, 50.01, False), (5.01, 50.0, False)])
def test_topmetal2_boundary(tmp_path, width, run, counted):
    value = figures(gds(tmp_path, pair(TOPMETAL2, width, 3.0, run)))["tm2_wide_space_um"]
    assert value == pytest.approx(3.0 if counted else 10.0, abs=1e-3)


def test_smallest_space_in_either_order(tmp_path):
    line = (METAL1, 0, 0, 5, 1)
    close = (METAL1, 0, 1.25, 5, 1.5)
    wider = (METAL1, 0, -0.6, 5, -0.4)
    first = figures(gds(tmp_path, [line, close, wider] + TIED, "a.gds"))["m1_wide_space_um"]
    second = figures(gds(tmp_path, [wider, line, close] + TIED, "b.gds"))["m1_wide_space_um"]
    assert first == second == pytest.approx(0.25, abs=1e-3)


def test_space_between_two_wide_lines_is_seen(tmp_path):
    shapes = [(METAL1, 0, 0, 5, 1), (METAL1, 0, 1.3, 5, 2.3)] + TIED
    assert figures(gds(tmp_path, shapes))["m1_wide_space_um"] == pytest.approx(0.3, abs=1e-3)


# Missing or unreadable input

def test_missing_gds_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds")], capture_output=True, text=True)
    assert result.returncode != 0


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\n" * 20)
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
