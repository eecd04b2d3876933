# =============================================================================
# offset_prediction.py     predicted offset sigma against the Monte Carlo
# =============================================================================

import argparse
import csv
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_SIZING = ROOT / "comparator" / "strongarm" / "sizing.out"
DEFAULT_VALUES = ROOT / "build" / "signoff" / "comparator" / "spec" / "values.csv"

# A 40-sample sigma reads within about 11 % of the true one (one sigma), so
# 35 % is three of those, and a prediction off by a factor of 2 still fails.
TOLERANCE = 0.35

NUMBER = re.compile(r"^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$")
SIZING_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class PredictionError(Exception):
    pass


def positive_number(text, what):
    if not NUMBER.match(text.strip()):
        raise PredictionError(f"{what} is not a finite number ({text!r})")
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise PredictionError(f"{what} is not a positive finite number ({text!r})")
    return value


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def read_prediction(path, key):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise PredictionError(f"cannot read {path}: {error}") from None
    values = [match.group(2) for match in map(SIZING_LINE.match, text.splitlines())
              if match and match.group(1) == key]
    if len(values) != 1:
        raise PredictionError(f"{path} gives {key} {len(values)} times, expected once")
    return positive_number(values[0], f"{key} of {path}")


# The one row of the figure in signoff's values.csv, which must carry the
# sample count that the row asks for.
def read_monte_carlo(path, row, samples):
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise PredictionError(f"cannot read {path}: {error}") from None
    except csv.Error as error:
        raise PredictionError(f"{path} is not a CSV table: {error}") from None
    if not table or not {"row", "where", "value"} <= set(table[0].keys()):
        raise PredictionError(f"{path} has no row, where and value columns")
    matches = [entry for entry in table if entry["row"] == row]
    if len(matches) != 1:
        raise PredictionError(f"{path} holds {len(matches)} values of row {row}, expected one")
    where = matches[0]["where"] or ""
    if f"sigma of {samples} samples" not in where:
        raise PredictionError(f"row {row} of {path} is not the sigma of {samples} samples ({where!r})")
    return positive_number(matches[0]["value"] or "", f"row {row} of {path}")


# -----------------------------------------------------------------------------
# Verdict
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="predicted offset sigma against the Monte Carlo")
    parser.add_argument("--sizing", default=str(DEFAULT_SIZING), help="sizing.out of the comparator")
    parser.add_argument("--values", default=str(DEFAULT_VALUES), help="values.csv of a signoff run")
    parser.add_argument("--row", default="offset_sigma")
    parser.add_argument("--key", default="sigma_predicted_mv")
    parser.add_argument("--samples", type=int, default=40)
    arguments = parser.parse_args(argv)
    try:
        predicted = read_prediction(arguments.sizing, arguments.key)
        measured = read_monte_carlo(arguments.values, arguments.row, arguments.samples)
    except PredictionError as error:
        print(f"offset_prediction.py: {error}", file=sys.stderr)
        return 2
    ratio = measured / predicted
    print(f"sigma_predicted_mv = {predicted:.4f}")
    print(f"sigma_monte_carlo_mv = {measured:.4f}")
    print(f"ratio = {ratio:.4f}")
    if abs(ratio - 1.0) > TOLERANCE:
        print(f"offset_prediction.py: the Monte Carlo sigma is {ratio:.3f} times the predicted one, "
              f"outside 1 +- {TOLERANCE}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
