# =============================================================================
# test_offset_prediction.py  predicted offset sigma against the Monte Carlo
# =============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "offset_prediction.py"

HEADER = "row,where,value,unit,netlist\n"
SIGMA_ROW = 'offset_sigma,"tt vdd=1.62, sigma of 40 samples",{value},mV,schematic\n'
OTHER_ROW = 'offset,"tt vdd=1.62, 3sigma of 40 samples",9.2,mV,schematic\n'


def run(tmp_path, predicted="2.0", sigma="2.0", values=None, sizing=None):
    sizing_path = tmp_path / "sizing.out"
    values_path = tmp_path / "values.csv"
    sizing_path.write_text(sizing if sizing is not None else
                           f"# sizing.out\nsigma_pair_mv     = 1.9\nsigma_predicted_mv= {predicted}\n")
    values_path.write_text(values if values is not None else
                           HEADER + OTHER_ROW + SIGMA_ROW.format(value=sigma))
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--sizing", str(sizing_path), "--values", str(values_path)],
        capture_output=True, text=True, check=False,
    )


# -----------------------------------------------------------------------------
# Limits, just past each one
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("sigma, status", [
    ("2.6998", 0),
    ("2.7002", 1),
    ("1.3002", 0),
    ("1.2998", 1),
    ("4.0", 1),
    ("1.0", 1),
])
def test_ratio_limits(tmp_path, sigma, status):
    result = run(tmp_path, predicted="2.0", sigma=sigma)
    assert result.returncode == status, result.stderr


def test_figures_are_printed(tmp_path):
    result = run(tmp_path, predicted="2.5", sigma="2.6")
    assert result.returncode == 0, result.stderr
    assert result.stdout == ("sigma_predicted_mv = 2.5000\nsigma_monte_carlo_mv = 2.6000\n"
                             "ratio = 1.0400\n")


def test_prediction_over_the_monte_carlo_fails_the_other_way(tmp_path):
    assert run(tmp_path, predicted="4.0", sigma="2.0").returncode == 1
    assert run(tmp_path, predicted="2.0", sigma="4.0").returncode == 1


# -----------------------------------------------------------------------------
# Missing and garbled inputs
# -----------------------------------------------------------------------------

def test_missing_values_file(tmp_path):
    sizing = tmp_path / "sizing.out"
    sizing.write_text("sigma_predicted_mv = 2.0\n")
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--sizing", str(sizing), "--values", str(tmp_path / "none.csv")],
        capture_output=True, text=True, check=False,
    )
    assert result.returncode == 2
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("values, message", [
    (HEADER + OTHER_ROW, "holds 0 values of row offset_sigma"),
    (HEADER + SIGMA_ROW.format(value="2.0") + SIGMA_ROW.format(value="2.1"), "holds 2 values"),
    (HEADER + SIGMA_ROW.format(value="nan"), "not a finite number"),
    (HEADER + SIGMA_ROW.format(value="-2.0"), "not a positive finite number"),
    (HEADER + 'offset_sigma,"tt vdd=1.62, sigma of 30 samples",2.0,mV,schematic\n', "not the sigma of 40 samples"),
    ("garbled\n", "has no row, where and value columns"),
    ("", "has no row, where and value columns"),
])
def test_garbled_values(tmp_path, values, message):
    result = run(tmp_path, values=values)
    assert result.returncode == 2
    assert message in result.stderr


@pytest.mark.parametrize("sizing, message", [
    ("sigma_pair_mv = 1.9\n", "gives sigma_predicted_mv 0 times"),
    ("sigma_predicted_mv = 2.0\nsigma_predicted_mv = 2.1\n", "gives sigma_predicted_mv 2 times"),
    ("sigma_predicted_mv = two\n", "not a finite number"),
    ("sigma_predicted_mv = 0\n", "not a positive finite number"),
])
def test_garbled_sizing(tmp_path, sizing, message):
    result = run(tmp_path, sizing=sizing)
    assert result.returncode == 2
    assert message in result.stderr
