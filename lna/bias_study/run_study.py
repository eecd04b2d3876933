#!/usr/bin/env python3
# =============================================================================
# run_study.py             bias study of the LNA reference
# =============================================================================

import argparse
import collections
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
STUDY = ROOT / "lna" / "bias_study"

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------

WORKERS = 4

Reference = collections.namedtuple("Reference", "key title netlist subckt")
REFERENCES = [
    Reference("vbe_r", "Vbe/R", ROOT / "lna" / "bias.spice", "lna_bias"),
    Reference("beta", "beta multiplier", STUDY / "beta_multiplier.spice", "lna_bias_beta"),
]

Point = collections.namedtuple("Point", "name process res cap temp vdd")

BINDING = [
    Point(f"{process}_{vdd:.2f}", process, res, res, 27, vdd)
    for process, res in (("tt", "nom"), ("ss", "high"), ("ff", "low"))
    for vdd in (1.62, 1.80, 1.98)
]
CROSSINGS = [
    Point("ss_cold", "ss", "high", "high", -40, 1.62),
    Point("ff_hot", "ff", "low", "low", 85, 1.62),
    Point("ss_lowrc_1.62", "ss", "low", "low", 27, 1.62),
    Point("ss_lowrc_1.98", "ss", "low", "low", 27, 1.98),
    Point("ff_highrc_1.62", "ff", "high", "high", 27, 1.62),
    Point("ff_highrc_1.98", "ff", "high", "high", 27, 1.98),
]
COLD = [
    Point("tt_cold", "tt", "nom", "nom", -40, 1.62),
    Point("ff_cold", "ff", "low", "low", -40, 1.62),
]
TEMPERATURE_POINTS = [point for point in CROSSINGS + COLD if point.temp != 27]
RESISTOR_POINTS = [Point(f"tt_{temp}", "tt", "nom", "nom", temp, 1.80) for temp in (-40, 27, 85)]

# name: ramp time, stop time and step, in s
RAMPS = {
    "1us": (1e-6, 61e-6, 5e-9),
    "1ms": (1e-3, 1.3e-3, 0.5e-6),
}

# start-up verdicts
SETTLE_TOLERANCE = 0.01
STARTUP_LIMIT = 50e-9

# A bias node this far above vdd marks a false transient solution. The
# trapezoidal method gave one (vb1 at 3.3 V on a 0.87 V supply) on the 1 ms
# ramp of the beta multiplier at ss and -40 degC, so the ramps use gear.
OVERSHOOT_LIMIT = 0.1

# An operating point with less M1 current than this is the zero state.
RUNNING_CURRENT = 1e-3

OP_VECTORS = ["idd", "id1", "gm1", "vds1", "vdsat1", "id2", "pullup",
              "injector", "bias_vb1", "bias_cas", "mp1_vsd", "mp1_vdsat",
              "mn2_vds", "tail_gap", "vs1", "idref"]
RAMP_VECTORS = ["time", "vdd", "vb1", "vcas", "supply", "id1", "core",
                "pullup", "injector"]

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# -----------------------------------------------------------------------------
# Kit files
# -----------------------------------------------------------------------------


def kit_path(*parts):
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", *parts)
    if not path.is_file():
        raise RuntimeError(f"kit file missing: {path}")
    return path


# The same sections and order as the header that signoff writes for a corner.
def header(point):
    rescap = {"nom": "typical", "high": "high", "low": "low"}
    files = [
        kit_path("continuous", f"parameters_fet_{point.process}.spice"),
        kit_path("continuous", f"parameters_res_{point.res}.spice"),
        kit_path("continuous", f"parameters_cap_{point.cap}.spice"),
        kit_path("continuous", "models_global.spice"),
        kit_path("continuous", "models_fet.spice"),
        kit_path("continuous", "models_bjt.spice"),
        kit_path("continuous", "models_diodes.spice"),
        kit_path("continuous", "models_resistors.spice"),
        kit_path("continuous", "models_capacitors.spice"),
        kit_path("corners", f"{point.process}.spice"),
        kit_path("corners", point.process, "specialized_cells.spice"),
        kit_path("rescap", f"res_{rescap[point.res]}__cap_{rescap[point.cap]}.spice"),
        kit_path("rescap", f"res_{rescap[point.res]}__cap_{rescap[point.cap]}__lin.spice"),
    ]
    lines = [f"* {point.name}"]
    lines += [f".param {name}" for name in (
        "MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
        "process_mc_factor=1", "mismatch_factor=1")]
    lines += [f".include {path}" for path in files]
    lines += [".option seed=1", f".temp {point.temp}", f".param vdd={point.vdd}"]
    return "\n".join(lines) + "\n"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Body temperature coefficients of res_xhigh_po from the kit's model card.
# ngspice 45 drops them, because the body resistor's value depends on node
# voltages, so the kit device has a flat R over temperature in simulation.
def xhigh_body_coefficients(res):
    text = kit_path("continuous", "models_resistors.spice").read_text()
    block = re.search(r"\.subckt\s+sky130_fd_pr__res_xhigh_po\s(.*?)\.ends", text, re.S)
    if not block:
        raise RuntimeError("no sky130_fd_pr__res_xhigh_po subcircuit in the kit")
    body = block.group(1)
    model = re.search(
        rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*-\s*({NUMBER})\s*\*\s*"
        rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})",
        body)
    shrink = re.search(rf"leff\s*=\s*\{{\s*l\s*-\s*({NUMBER})\s*\}}", body)
    if not model or not shrink:
        raise RuntimeError("the kit's res_xhigh_po body model has an unexpected form")
    parameters = kit_path("continuous", f"parameters_res_{res}.spice").read_text()
    sheet = re.search(
        rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
        parameters)
    if not sheet:
        raise RuntimeError(f"no res_xhigh_po sheet resistance in parameters_res_{res}.spice")
    rs = float(sheet.group(1)) + float(sheet.group(2))
    tc1 = float(model.group(1)) - float(model.group(2)) * rs
    return tc1, float(model.group(3)), float(model.group(4)), float(shrink.group(1))


# Lengthens or shortens every res_xhigh_po body of the netlist by the factor
# that its model card's tc1 and tc2 give at the point's temperature.
def with_body_tc(text, point):
    tc1, tc2, tnom, shrink = xhigh_body_coefficients(point.res)
    delta = point.temp - tnom
    factor = 1 + tc1 * delta + tc2 * delta * delta
    count = 0

    def scale(match):
        nonlocal count
        count += 1
        length = float(match.group(2))
        return f"{match.group(1)}l={shrink + (length - shrink) * factor:.4f}"

    lines = []
    for line in text.splitlines():
        if re.search(r"\ssky130_fd_pr__res_xhigh_po_\w+\s", line) and not line.lstrip().startswith("*"):
            line = re.sub(r"(\s)l=([.0-9]+)", scale, line)
        lines.append(line)
    if count == 0:
        raise RuntimeError("no res_xhigh_po device found to scale")
    return "\n".join(lines) + "\n", factor


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# variant: "" as drawn, "tc" with the body tc applied, "dead" with the
# injector's gate at vss
Run = collections.namedtuple("Run", "reference point kind ramp variant")


def run_name(run):
    return ".".join(part for part in (run.reference.key, run.point.name, run.kind,
                                      run.ramp, run.variant) if part)


# Ties the injector's gate to vss, so that the start-up can never act.
def without_startup(text):
    lines = []
    count = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == "xmsi":
            words[2] = "vss"
            line = " ".join(words)
            count += 1
        lines.append(line)
    if count != 1:
        raise RuntimeError("no single injector xmsi in the netlist")
    return "\n".join(lines) + "\n"


def read_table(path, names):
    rows = []
    with open(path) as table:
        lines = table.read().split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if number == 0 and not re.match(r"^[-+.0-9]", words[0]):
            continue
        if len(words) != len(names) + (1 if names[0] != "time" else 0):
            raise RuntimeError(f"{path.name}: line {number + 1} has {len(words)} columns")
        values = [float(word) for word in words]
        if not all(math.isfinite(value) for value in values):
            raise RuntimeError(f"{path.name}: line {number + 1} is not finite")
        rows.append(values if names[0] == "time" else values[1:])
    if not rows:
        raise RuntimeError(f"{path.name} holds no data")
    return [dict(zip(names, row)) for row in rows]


def simulate(run, scratch):
    folder = scratch / run_name(run)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "header.spice").write_text(header(run.point))

    netlist = run.reference.netlist.read_text()
    factor = 1.0
    if run.variant == "tc":
        netlist, factor = with_body_tc(netlist, run.point)
    if run.variant == "dead":
        netlist = without_startup(netlist)
    (folder / "reference.spice").write_text(netlist)
    (folder / "dut.spice").write_text(
        ".include reference.spice\n"
        f"xbias vdd 0 vb1 vcas {run.reference.subckt}\n")

    if run.kind == "op":
        deck = "op.spice"
    elif run.kind == "resistor":
        deck = "resistor.spice"
    else:
        deck = "ramp.spice"
        ramp, stop, step = RAMPS[run.ramp]
        (folder / "ramp_settings.spice").write_text(
            f".param ramp={ramp:g}\n.option method=gear\n.tran {step:g} {stop:g} 0 {step:g} uic\n")
    shutil.copy(STUDY / deck, folder / deck)

    # No wall-clock limit is set, because limits go by count. ngspice's own
    # iteration limits and minimum time step bound each run, and a run that
    # reaches one fails on its log.
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise RuntimeError(f"ngspice exited with {process.returncode}")
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    for pattern in (r"(?im)^\s*error", r"(?i)fatal", r"(?i)aborted", r"(?i)timestep too small"):
        if re.search(pattern, log_text):
            raise RuntimeError(f"ngspice log matches '{pattern}'")

    if run.kind == "resistor":
        return read_table(folder / "resistor.dat", ["resistance"])[0]
    if run.kind == "op":
        values = read_table(folder / "op.dat", OP_VECTORS)[0]
        values["tc_factor"] = factor
        if values["id1"] < RUNNING_CURRENT:
            raise RuntimeError(f"operating point in the zero state (M1 {values['id1']:.3g} A)")
        return values
    trace = read_table(folder / "ramp.dat", RAMP_VECTORS)
    overshoot = max(max(row["vb1"], row["vcas"]) - row["vdd"] for row in trace)
    if overshoot > OVERSHOOT_LIMIT:
        raise RuntimeError(f"a bias node rose {overshoot:.2f} V above vdd, a false solution")
    return trace


def startup_figures(trace, op, ramp):
    final = trace[-1]
    settled = None
    for row in reversed(trace):
        if abs(row["id1"] - final["id1"]) > SETTLE_TOLERANCE * abs(final["id1"]):
            break
        settled = row["time"]
    start = next((row["vdd"] for row in trace if abs(row["core"]) >= 0.5 * abs(final["core"])), math.nan)
    error = (final["id1"] - op["id1"]) / op["id1"]
    static = abs(final["pullup"]) + abs(final["injector"])
    passed = abs(error) <= SETTLE_TOLERANCE and static <= STARTUP_LIMIT
    return {
        "start": start,
        "settled": settled - RAMPS[ramp][0],
        "error": error,
        "static": static,
        "peak": max(-row["supply"] for row in trace),
        "passed": passed,
    }


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------


def corner_words(point):
    if point.process == "tt":
        return "tt"
    return f"{point.process}, {point.res} R and C"


def op_table(results, reference, points):
    lines = [
        "| point | corner | temp (degC) | vdd (V) | M1 Id (mA) | M1 gm (mS) | Idd (mA) | bias (uA) | M1 Vds - Vdsat (mV) | M1 Vds - xmr Vds (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        values = results.get(Run(reference, point, "op", None, ""))
        if not isinstance(values, dict):
            lines.append(f"| {point.name} | {corner_words(point)} | {point.temp} | {point.vdd:.2f} | FAIL | FAIL | FAIL | FAIL | FAIL | FAIL |")
            continue
        lines.append(
            f"| {point.name} | {corner_words(point)} | {point.temp} | {point.vdd:.2f} "
            f"| {values['id1'] * 1e3:.3f} | {values['gm1'] * 1e3:.1f} | {values['idd'] * 1e3:.3f} "
            f"| {(values['idd'] - values['id2']) * 1e6:.0f} | {(values['vds1'] - values['vdsat1']) * 1e3:.0f} "
            f"| {values['tail_gap'] * 1e3:+.0f} |")
    return lines


def spread_table(results):
    typical = BINDING[1]
    lines = [
        "| reference | points | M1 Id (mA) | M1 Id vs tt, 1.80 V (%) | M1 gm (mS) | M1 gm vs tt, 1.80 V (%) | Idd max (mA) |",
        "|---|---|---|---|---|---|---|",
    ]
    for reference in REFERENCES:
        base = results.get(Run(reference, typical, "op", None, ""))
        for label, points in (("nine binding", BINDING), ("crossings", CROSSINGS)):
            values = [results.get(Run(reference, point, "op", None, "")) for point in points]
            if not isinstance(base, dict) or not all(isinstance(value, dict) for value in values):
                lines.append(f"| {reference.title} | {label} | FAIL | FAIL | FAIL | FAIL | FAIL |")
                continue
            currents = [value["id1"] for value in values]
            gms = [value["gm1"] for value in values]
            lines.append(
                f"| {reference.title} | {label} "
                f"| {min(currents) * 1e3:.3f} to {max(currents) * 1e3:.3f} "
                f"| {(min(currents) / base['id1'] - 1) * 100:+.1f} to {(max(currents) / base['id1'] - 1) * 100:+.1f} "
                f"| {min(gms) * 1e3:.1f} to {max(gms) * 1e3:.1f} "
                f"| {(min(gms) / base['gm1'] - 1) * 100:+.1f} to {(max(gms) / base['gm1'] - 1) * 100:+.1f} "
                f"| {max(value['idd'] for value in values) * 1e3:.3f} |")
    return lines


def headroom_table(results):
    lines = [
        "| reference | point | vb1 (V) | vcas (V) | MP1 Vsd (mV) | MP1 Vdsat (mV) | MN2 Vds (mV) |",
        "|---|---|---|---|---|---|---|",
    ]
    points = [point for point in BINDING + CROSSINGS if point.vdd < 1.7]
    for reference in REFERENCES:
        for point in points:
            values = results.get(Run(reference, point, "op", None, ""))
            if not isinstance(values, dict):
                lines.append(f"| {reference.title} | {point.name} | FAIL | FAIL | FAIL | FAIL | FAIL |")
                continue
            lines.append(
                f"| {reference.title} | {point.name} | {values['bias_vb1']:.3f} | {values['bias_cas']:.3f} "
                f"| {values['mp1_vsd'] * 1e3:.0f} | {abs(values['mp1_vdsat']) * 1e3:.0f} "
                f"| {values['mn2_vds'] * 1e3:.0f} |")
    return lines


def tc_table(results):
    lines = [
        "| reference | point | body R factor | M1 Id (mA) | M1 gm (mS) | Idd (mA) | M1 Vds - Vdsat (mV) | M1 Id, flat R (mA) | Idd, flat R (mA) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for reference in REFERENCES:
        for point in TEMPERATURE_POINTS:
            corrected = results.get(Run(reference, point, "op", None, "tc"))
            flat = results.get(Run(reference, point, "op", None, ""))
            if not isinstance(corrected, dict) or not isinstance(flat, dict):
                lines.append(f"| {reference.title} | {point.name} | FAIL | FAIL | FAIL | FAIL | FAIL | FAIL | FAIL |")
                continue
            lines.append(
                f"| {reference.title} | {point.name} | {corrected['tc_factor']:.3f} "
                f"| {corrected['id1'] * 1e3:.3f} | {corrected['gm1'] * 1e3:.1f} "
                f"| {corrected['idd'] * 1e3:.3f} | {(corrected['vds1'] - corrected['vdsat1']) * 1e3:.0f} "
                f"| {flat['id1'] * 1e3:.3f} | {flat['idd'] * 1e3:.3f} |")
    return lines


def resistor_table(results):
    lines = [
        "| temp (degC) | simulated R (kohm) | model card R (kohm) |",
        "|---|---|---|",
    ]
    runs = [Run(REFERENCES[0], point, "resistor", None, "") for point in RESISTOR_POINTS]
    base = results.get(runs[1])
    tc1, tc2, tnom, _ = xhigh_body_coefficients("nom")
    for run in runs:
        values = results.get(run)
        if not isinstance(values, dict) or not isinstance(base, dict):
            lines.append(f"| {run.point.temp} | FAIL | FAIL |")
            continue
        delta, origin = run.point.temp - tnom, 27 - tnom
        card = base["resistance"] * (1 + tc1 * delta + tc2 * delta * delta) / (1 + tc1 * origin + tc2 * origin * origin)
        lines.append(f"| {run.point.temp} | {values['resistance'] / 1e3:.2f} | {card / 1e3:.2f} |")
    return lines


def startup_table(results):
    misses = 0
    lines = [
        "| reference | point | ramp | core at half current at vdd (V) | M1 Id within 1 % after the ramp (us) | end vs operating point (%) | start-up current at end (nA) | peak Idd (mA) | started |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for reference in REFERENCES:
        for point in BINDING + CROSSINGS + COLD:
            op = results.get(Run(reference, point, "op", None, ""))
            for ramp in RAMPS:
                trace = results.get(Run(reference, point, "ramp", ramp, ""))
                if not isinstance(op, dict) or not isinstance(trace, list):
                    lines.append(f"| {reference.title} | {point.name} | {ramp} | FAIL | FAIL | FAIL | FAIL | FAIL | no |")
                    misses += 1
                    continue
                figures = startup_figures(trace, op, ramp)
                misses += not figures["passed"]
                lines.append(
                    f"| {reference.title} | {point.name} | {ramp} | {figures['start']:.2f} | {figures['settled'] * 1e6:+.1f} "
                    f"| {figures['error'] * 100:+.2f} | {figures['static'] * 1e9:.2f} "
                    f"| {figures['peak'] * 1e3:.2f} | {'yes' if figures['passed'] else 'no'} |")

    # The check must see a reference that never starts.
    chosen, point = REFERENCES[0], BINDING[1]
    op = results.get(Run(chosen, point, "op", None, ""))
    trace = results.get(Run(chosen, point, "ramp", "1us", "dead"))
    if isinstance(op, dict) and isinstance(trace, list):
        figures = startup_figures(trace, op, "1us")
        seen = figures["error"] < -0.99
        lines += ["", f"With the injector's gate at vss, {chosen.subckt} at {point.name} ends the 1us ramp "
                  f"with M1 at {trace[-1]['id1']:.3g} A ({figures['error'] * 100:+.1f} % against its operating point), "
                  f"{'so the check sees a dead start-up' if seen else 'which the check does not see as a dead start-up'}."]
        misses += not seen
    else:
        lines += ["", "The run with the injector's gate at vss failed."]
        misses += 1
    return lines, misses


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="Bias study of the LNA reference.")
    parser.add_argument("--output", default=str(ROOT / "build" / "bias_study"),
                        help="folder for the tables (default build/bias_study)")
    parser.add_argument("--scratch", help="folder for the runs (default a new temporary folder)")
    arguments = parser.parse_args()

    output = pathlib.Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    scratch = pathlib.Path(arguments.scratch or tempfile.mkdtemp(prefix="bias_study."))
    scratch.mkdir(parents=True, exist_ok=True)

    runs = []
    for reference in REFERENCES:
        for point in BINDING + CROSSINGS + COLD:
            runs.append(Run(reference, point, "op", None, ""))
            for ramp in RAMPS:
                runs.append(Run(reference, point, "ramp", ramp, ""))
        for point in TEMPERATURE_POINTS:
            runs.append(Run(reference, point, "op", None, "tc"))
    runs += [Run(REFERENCES[0], point, "resistor", None, "") for point in RESISTOR_POINTS]
    runs.append(Run(REFERENCES[0], BINDING[1], "ramp", "1us", "dead"))

    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(simulate, run, scratch): run for run in runs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future]
            try:
                results[run] = future.result()
            except Exception as problem:
                results[run] = None
                failures.append(f"{run_name(run)}: {problem}")

    tables = []
    for reference in REFERENCES:
        tables += [f"## {reference.title} ({reference.subckt})", ""]
        tables += op_table(results, reference, BINDING + CROSSINGS) + [""]
    tables += ["## Spread", ""] + spread_table(results) + [""]
    tables += ["## Core headroom at 1.62 V", ""] + headroom_table(results) + [""]
    tables += ["## res_xhigh_po over temperature", ""] + resistor_table(results) + [""]
    tables += ["## Temperature points with the kit's body tc of res_xhigh_po", ""] + tc_table(results) + [""]
    startup, misses = startup_table(results)
    tables += ["## Start-up", ""] + startup + [""]
    (output / "tables.md").write_text("\n".join(tables))

    with open(output / "values.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["reference", "point", "variant"] + OP_VECTORS + ["tc_factor"])
        for run in runs:
            values = results.get(run)
            if run.kind == "op" and isinstance(values, dict):
                writer.writerow([run.reference.key, run.point.name, run.variant]
                                + [f"{values[name]:.6e}" for name in OP_VECTORS]
                                + [f"{values['tc_factor']:.6f}"])

    print("\n".join(tables))
    print(f"runs: {len(runs)}, failed: {len(failures)}, start-up checks missed: {misses}, folders in {scratch}")
    for failure in sorted(failures):
        print(f"FAIL {failure}")
    return 1 if failures or misses else 0


if __name__ == "__main__":
    sys.exit(main())
