# =============================================================================
# test_rf_ok.py            rf_ok verdict against the LNA limits
# =============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "rf_ok.py"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
CASES = ROOT / "tests" / "cases"


def run(figures, limits=LIMITS):
    text = "".join(f"{name} = {value}\n" for name, value in figures)
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--limits", str(limits)],
        input=text, capture_output=True, text=True, check=False,
    )


def verdict(s21, nf):
    result = run([("s21_db", s21), ("nf_db", nf)])
    assert result.returncode == 0, result.stderr
    return result.stdout


# -----------------------------------------------------------------------------
# Limits of the project copy
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("s21, nf, expected", [
    ("9.99", "4.0", "rf_ok = 0\n"),
    ("10.01", "4.0", "rf_ok = 1\n"),
    ("12.0", "4.99", "rf_ok = 1\n"),
    ("12.0", "5.01", "rf_ok = 0\n"),
    ("10.0", "5.0", "rf_ok = 1\n"),
    ("9.99", "5.01", "rf_ok = 0\n"),
])
def test_limits_of_the_project_copy(s21, nf, expected):
    assert verdict(s21, nf) == expected


def run_file(name, limits=LIMITS):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--limits", str(limits)],
        input=(CASES / name).read_text(), capture_output=True, text=True, check=False,
    )


def test_other_figures_of_the_bench_are_read():
    result = run([("s11_db", "-12.0"), ("s21_db", "11.0"), ("nf_db", "3.0"), ("k_min", "1.5")])
    assert result.returncode == 0, result.stderr
    assert result.stdout == "rf_ok = 1\n"


def test_every_figure_of_a_bench_run():
    result = run_file("lna_rf_figures_good.out")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "rf_ok = 1\n"


def test_default_limits_are_the_project_copy():
    result = subprocess.run(
        [sys.executable, str(SCRIPT)],
        input="s21_db = 9.99\nnf_db = 4.0\n", capture_output=True, text=True, check=False,
        cwd=ROOT / "tests",
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout == "rf_ok = 0\n"


# -----------------------------------------------------------------------------
# Figures that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [
    [("s21_db", "12.0")],
    [("nf_db", "4.0")],
    [],
])
def test_missing_figure_fails(figures):
    result = run(figures)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "is missing" in result.stderr


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1e999", "NaN"])
def test_non_finite_figure_fails(value):
    for figures in ([("s21_db", value), ("nf_db", "4.0")], [("s21_db", "12.0"), ("nf_db", value)]):
        result = run(figures)
        assert result.returncode != 0
        assert result.stdout == ""
        assert "not a finite number" in result.stderr


def test_figure_given_twice_fails():
    result = run([("s21_db", "12.0"), ("nf_db", "4.0"), ("s21_db", "9.0")])
    assert result.returncode != 0
    assert "given twice" in result.stderr


@pytest.mark.parametrize("text", [
    "s21_db = 12.0\nnf_db 4.0\n",
    "s21_db = 12.0\n\nnf_db = 4.0\n",
    "s21_db = 12.0\nnf_db = 4.0\n# note\n",
    "s21_db = 12.0 dB\nnf_db = 4.0\n",
])
def test_unparsed_line_fails(text):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), "--limits", str(LIMITS)],
        input=text, capture_output=True, text=True, check=False,
    )
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not 'name = number'" in result.stderr


def test_extra_line_of_a_bench_run_fails():
    result = run_file("lna_rf_figures_extra.out")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "line 10 names no figure of the rf bench: 'foo = bar'" in result.stderr


@pytest.mark.parametrize("name, value", [
    ("foo", "bar"),
    ("foo", "1.0"),
    ("rf_ok", "1"),
    ("S21_db", "12.0"),
    ("s21", "12.0"),
])
def test_unknown_figure_fails(name, value):
    result = run([("s21_db", "12.0"), ("nf_db", "4.0"), (name, value)])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "names no figure of the rf bench" in result.stderr


@pytest.mark.parametrize("name", ["s11_db", "k_min", "delta_max", "idd_ma", "match_ghz",
                                  "nf_2g44_db", "nf_sp_2g44_db"])
@pytest.mark.parametrize("value", ["nan", "inf", "bar", "1.5x", ""])
def test_other_figure_not_finite_fails(name, value):
    result = run([("s21_db", "12.0"), ("nf_db", "4.0"), (name, value)])
    assert result.returncode != 0
    assert result.stdout == ""


# -----------------------------------------------------------------------------
# Limits files that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("lna_limits_garbled.toml", "not valid TOML"),
    ("lna_limits_no_nf.toml", "0 rows named nf"),
    ("lna_limits_text_min.toml", "min of row s21 is not a number"),
    ("nokit_limits.toml", "cannot read limits file"),
])
def test_bad_limits_file_fails(name, message):
    result = run([("s21_db", "12.0"), ("nf_db", "4.0")], CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr

