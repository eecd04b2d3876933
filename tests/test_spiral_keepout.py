# =============================================================================
# test_spiral_keepout.py   spiral keep-out check on written test layouts
# =============================================================================
# The check needs KLayout's Python module, so it runs under $PYTHON_EXE,
# which must be set; pytest itself may run under another python3.

import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "spiral_keepout.py"
CASES = ROOT / "tests" / "cases" / "keepout_cases.py"
LAYERS = ["--winding", "72/20", "--marker", "72/13"]


def python_exe():
    path = os.environ.get("PYTHON_EXE", "")
    if not path:
        pytest.fail("PYTHON_EXE is not set; it must name a python3 with the klayout module")
    return path


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("keepout")
    result = subprocess.run([python_exe(), str(CASES), str(folder)],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    return folder


def check(path, *extra, cell="top"):
    return subprocess.run([python_exe(), str(TOOL), str(path), "--cell", cell, *LAYERS, *extra],
                          capture_output=True, text=True, check=False)


# -----------------------------------------------------------------------------
# Distance just past the keep-out
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, code", [
    ("beside_99p9", 1),
    ("beside_100p1", 0),
    ("diagonal_99p9", 1),
    ("diagonal_100p1", 0),
])
def test_shape_near_a_winding(cases, name, code):
    result = check(cases / f"{name}.gds")
    assert result.returncode == code, result.stdout + result.stderr


# The octagon's vertices sit on the 1 nm grid, so the diagonal gap reads
# within a nanometre of its drawn value.
def test_the_reported_distance_is_the_gap(cases):
    result = check(cases / "diagonal_99p9.gds")
    gaps = [float(line.split(" lies ")[1].split()[0]) for line in result.stdout.splitlines() if " lies " in line]
    assert len(gaps) == 1 and abs(gaps[0] - 99.9) <= 0.002


# -----------------------------------------------------------------------------
# Two spirals, both ways round
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["large_first", "small_first"])
def test_spirals_too_close_fail_from_both_sides(cases, order):
    result = check(cases / f"pair_99p9_{order}.gds", "--spirals", "2")
    assert result.returncode == 1
    failing = {line.split(" at ")[0].split()[-1] for line in result.stdout.splitlines() if "lies 99.900 um" in line}
    assert failing == {"crescent_spiral_a", "crescent_spiral_b"}


@pytest.mark.parametrize("order", ["large_first", "small_first"])
def test_spirals_far_enough_pass(cases, order):
    result = check(cases / f"pair_100p1_{order}.gds", "--spirals", "2")
    assert result.returncode == 0, result.stdout + result.stderr


# -----------------------------------------------------------------------------
# Under a winding, the spiral's own shapes and its lead
# -----------------------------------------------------------------------------

def test_element_under_a_winding_fails(cases):
    result = check(cases / "under_winding.gds")
    assert result.returncode == 1
    assert "lies 0.000 um from the winding" in result.stdout


def test_own_underpass_and_lead_pass(cases):
    assert check(cases / "alone.gds").returncode == 0


def test_wire_at_the_lead_end_passes(cases):
    assert check(cases / "at_lead_end.gds").returncode == 0


def test_foreign_shape_on_the_lead_inside_the_keep_out_fails(cases):
    assert check(cases / "on_lead.gds").returncode == 1


def test_id_marker_fails_unless_ignored(cases):
    assert check(cases / "id_mark.gds").returncode == 1
    assert check(cases / "id_mark.gds", "--ignore", "81/14").returncode == 0


def test_winding_layers_cannot_be_ignored(cases):
    assert check(cases / "alone.gds", "--ignore", "72/20").returncode == 1


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "none.gds")
    assert result.returncode == 1
    assert "no GDS file" in result.stderr


def test_unknown_cell_fails(cases):
    result = check(cases / "alone.gds", cell="nocell")
    assert result.returncode == 1
    assert "has no cell 'nocell'" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream file\n")
    assert check(path).returncode == 1


def test_layout_without_spirals_fails(cases):
    result = check(cases / "no_spiral.gds")
    assert result.returncode == 1
    assert "holds no spiral" in result.stderr


def test_wrong_spiral_count_fails(cases):
    result = check(cases / "alone.gds", "--spirals", "3")
    assert result.returncode == 1
    assert "holds 1 spirals, expected 3" in result.stderr


def test_bad_layer_fails(cases):
    result = subprocess.run([python_exe(), str(TOOL), str(cases / "alone.gds"), "--cell", "top",
                             "--winding", "72", "--marker", "72/13"],
                            capture_output=True, text=True, check=False)
    assert result.returncode == 1
