# =============================================================================
# rf_ok.py                 joint s21 and nf verdict of one rf run
# =============================================================================

import argparse
import math
import pathlib
import re
import sys
import tomllib

DEFAULT_LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "lna.limits.toml"

# figure name, limits row, bound
CHECKS = (
    ("s21_db", "s21", "min"),
    ("nf_db", "nf", "max"),
)

# every figure that the rf bench prints ahead of rf_ok
FIGURES = (
    "s21_db", "s11_db", "nf_db", "k_min", "delta_max", "idd_ma",
    "match_ghz", "nf_2g44_db", "nf_sp_2g44_db",
)

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$")


class RfOkError(Exception):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def finite_number(text, what):
    if not NUMBER.match(text):
        raise RfOkError(f"{what} is not a finite number ({text!r})")
    value = float(text)
    if not math.isfinite(value):
        raise RfOkError(f"{what} is not a finite number ({text!r})")
    return value


def finite_limit(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RfOkError(f"{what} is not a number ({value!r})")
    if not math.isfinite(value):
        raise RfOkError(f"{what} is not finite ({value!r})")
    return float(value)


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise RfOkError(f"cannot read limits file {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise RfOkError(f"limits file {path} is not valid TOML: {error}") from None

    rows = table.get("spec")
    if not isinstance(rows, list):
        raise RfOkError(f"limits file {path} has no [[spec]] rows")
    limits = {}
    for figure, name, bound in CHECKS:
        matches = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
        if len(matches) != 1:
            raise RfOkError(f"limits file {path} has {len(matches)} rows named {name}, expected one")
        if bound not in matches[0]:
            raise RfOkError(f"row {name} of {path} has no {bound}")
        limits[figure] = (bound, finite_limit(matches[0][bound], f"{bound} of row {name}"))
    return limits


# A missing or non-finite figure is an error and never rf_ok = 0, because a
# crashed sample would then pass as one of the misses that mc_yield allows.
# Every line must be a known figure with a finite value, so a bench that
# prints something new or garbled fails here rather than being half read.
def read_figures(text):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match:
            raise RfOkError(f"figure line {number} is not 'name = number': {line.strip()!r}")
        name, value = match.groups()
        if name not in FIGURES:
            raise RfOkError(f"figure line {number} names no figure of the rf bench: {line.strip()!r}")
        if name in figures:
            raise RfOkError(f"figure {name} is given twice")
        figures[name] = finite_number(value, f"figure {name}")
    for figure, _, _ in CHECKS:
        if figure not in figures:
            raise RfOkError(f"figure {figure} is missing")
    return figures


# -----------------------------------------------------------------------------
# Verdict
# -----------------------------------------------------------------------------

def rf_ok(figures, limits):
    for figure, (bound, limit) in limits.items():
        value = figures[figure]
        if bound == "min" and value < limit:
            return 0
        if bound == "max" and value > limit:
            return 0
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(description="rf_ok of one rf run")
    parser.add_argument("--limits", default=str(DEFAULT_LIMITS), help="limits file (TOML)")
    arguments = parser.parse_args(argv)
    try:
        limits = read_limits(arguments.limits)
        figures = read_figures(sys.stdin.read())
    except RfOkError as error:
        print(f"rf_ok.py: {error}", file=sys.stderr)
        return 1
    print(f"rf_ok = {rf_ok(figures, limits)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
