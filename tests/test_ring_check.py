# =============================================================================
# test_ring_check.py       guard-ring check on drawn and built cases
# =============================================================================

import ast
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "ring_check.py"
GENERATOR = ROOT / "tests" / "cases" / "ring_cases.py"
BUILT = ROOT / "build" / "gds"
RING_CELL = "crescent_ring_crescent_mos_n_w5_nf8_l0p15"
MOS_CELL = "crescent_mos_n_w5_nf8_l0p15"
TOP = "ring_case"
DEVICE = "cell:crescent_mos_case"

FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9]+)$")


# The check needs KLayout's Python module, which $PYTHON_EXE has. The
# Makefile sets it to python3 when it is unset.
def python():
    value = os.environ.get("PYTHON_EXE", "")
    if not value:
        pytest.fail("PYTHON_EXE is not set; the ring check runs with it")
    return value


def run(gds, top=TOP, device=DEVICE, net="vss", extra=()):
    devices = [device] if isinstance(device, str) else device
    options = [word for name in devices for word in ("--device", name)]
    return subprocess.run(
        [python(), str(SCRIPT), str(gds), top, *options, "--net", net, *extra],
        capture_output=True, text=True, check=False, cwd=ROOT,
    )


def figures(output):
    result = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in result, f"{match.group(1)} printed twice"
            result[match.group(1)] = int(match.group(2))
    return result


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("ring_cases")
    ring_gds = BUILT / f"{RING_CELL}.gds"
    if not ring_gds.is_file():
        pytest.fail(f"{ring_gds} is missing; run make build first")
    result = subprocess.run(
        [python(), str(GENERATOR), str(outdir), "--built", str(ring_gds), RING_CELL],
        capture_output=True, text=True, check=False, cwd=ROOT,
    )
    assert result.returncode == 0, result.stderr
    return outdir


# -----------------------------------------------------------------------------
# Closed rings
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, device, enclosed", [
    ("closed", DEVICE, 1),
    ("closed", "instance:core", 1),
    ("closed", "label:M1", 1),
    ("touching", DEVICE, 1),
    ("two_inside", DEVICE, 2),
    ("two_inside", ["instance:left", "instance:right"], 2),
    ("two_inside", ["instance:left", DEVICE], 2),
    ("second_outside", "instance:left", 1),
    ("nested_inner_open", DEVICE, 1),
    ("nested_outer_open", DEVICE, 1),
    ("ring_in_subcell", DEVICE, 1),
    ("net_on_met2", DEVICE, 1),
])
def test_closed_ring_passes(cases, case, device, enclosed):
    result = run(cases / f"{case}.gds", device=device)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"ring_gaps": 0, "ring_enclosed": enclosed, "ring_closed": 1}
    assert "fail:" not in result.stdout


def test_built_ring_cell_passes():
    result = run(BUILT / f"{RING_CELL}.gds", RING_CELL, f"cell:{MOS_CELL}", "B")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"ring_gaps": 0, "ring_enclosed": 1, "ring_closed": 1}
    assert "sides with mcon      4 of 4" in result.stdout


# -----------------------------------------------------------------------------
# Rings that must fail
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, gaps, enclosed, reason", [
    ("tap_gap", 1, 1, "the p+ tap loop has 1 gap(s)"),
    ("tap_gaps_two", 2, 1, "the p+ tap loop has 2 gap(s)"),
    ("li_gap", 1, 1, "the li1 over the loop has 1 gap(s)"),
    ("met1_gap", 1, 1, "the met1 over the loop has 1 gap(s)"),
    ("stack_apart", 2, 1, "li1 and met1 do not overlap all along the loop"),
    ("licon_side", 1, 1, "1 side(s) without licon from tap to li1"),
    ("mcon_side", 1, 1, "1 side(s) without mcon from li1 to met1"),
    ("wrong_net", 0, 1, "the ring carries vdd, not vss"),
    ("joined_nets", 0, 1, "the ring joins vss to vdd"),
    ("partly_outside", 0, 0, "1 of 1 device pieces reach outside the hole"),
    ("partly_outside_right", 0, 0, "1 of 1 device pieces reach outside the hole"),
    ("second_outside", 0, 1, "1 of 2 device pieces reach outside the hole"),
    ("second_outside_first", 0, 1, "1 of 2 device pieces reach outside the hole"),
    ("second_outside_unnamed", 0, 1, "1 of 2 device pieces reach outside the hole"),
])
def test_broken_ring_fails(cases, case, gaps, enclosed, reason):
    result = run(cases / f"{case}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures(result.stdout) == {"ring_gaps": gaps, "ring_enclosed": enclosed, "ring_closed": 0}
    assert f"fail: {reason}\n" in result.stdout


@pytest.mark.parametrize("case", ["no_ring", "n_tap_ring"])
def test_no_ring_fails(cases, case):
    result = run(cases / f"{case}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures(result.stdout) == {"ring_closed": 0}
    assert "fail: no loop of p+ tap, li1 or met1 around the device\n" in result.stdout


@pytest.mark.parametrize("device", ["instance:right", ["instance:right", "instance:left"]])
def test_device_outside_by_name_fails(cases, device):
    result = run(cases / "second_outside.gds", device=device)
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures(result.stdout)["ring_closed"] == 0


def test_bare_mos_cell_fails():
    result = run(BUILT / f"{MOS_CELL}.gds", MOS_CELL, f"cell:{MOS_CELL}", "B")
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures(result.stdout) == {"ring_closed": 0}


@pytest.mark.parametrize("case, reason", [
    ("built_tap_gap", "the p+ tap loop has 1 gap(s)"),
    ("built_met1_gap", "the met1 over the loop has 1 gap(s)"),
])
def test_cut_built_ring_fails(cases, case, reason):
    result = run(cases / f"{case}.gds", RING_CELL, f"cell:{MOS_CELL}", "B")
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures(result.stdout) == {"ring_gaps": 1, "ring_enclosed": 1, "ring_closed": 0}
    assert f"fail: {reason}\n" in result.stdout


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "nokit.gds")
    assert result.returncode == 2
    assert "ring_closed" not in result.stdout
    assert "no GDS file" in result.stderr


@pytest.mark.parametrize("content", [b"", b"not a stream file\n", b"\x00\x06\x00\x02\x00"])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(path)
    assert result.returncode == 2
    assert "ring_closed" not in result.stdout
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("top, device, net, message", [
    ("nocell", DEVICE, "vss", "holds no cell nocell"),
    (TOP, "cell:nocell", "vss", "the layout holds no cell nocell"),
    (TOP, "instance:nodevice", "vss", "no instance named nodevice"),
    (TOP, "label:nodevice", "vss", "no diffusion label nodevice"),
    (TOP, "label:M9", "vss", "label M9 at 8000,8000 lies on no diffusion"),
    (TOP, DEVICE, "gnd", "no label gnd in the top cell"),
])
def test_unknown_name_fails(cases, top, device, net, message):
    result = run(cases / "label_off_diffusion.gds", top, device, net)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "ring_closed" not in result.stdout
    assert message in result.stderr


def test_placement_without_diffusion_fails(cases):
    result = run(cases / "ring_in_subcell.gds", device="instance:guard")
    assert result.returncode == 2
    assert "placement guard of cell ring_holder holds no diffusion" in result.stderr


def test_cell_not_placed_fails(cases):
    result = run(cases / "ring_in_subcell.gds", "ring_holder", DEVICE)
    assert result.returncode == 2
    assert "cell crescent_mos_case is not placed under ring_holder" in result.stderr


@pytest.mark.parametrize("device", ["crescent_mos_case", "net:vss", "cell:", "box:0,0,1,1"])
def test_device_not_named_by_kind_fails(cases, device):
    result = run(cases / "closed.gds", device=device)
    assert result.returncode == 2
    assert "ring_closed" not in result.stdout


# -----------------------------------------------------------------------------
# Device terminals on the ring net
# -----------------------------------------------------------------------------
# One terminal of a device is on the ring and the other is labelled out. The
# device's body keeps the nets apart, and without it they are joined.

@pytest.mark.parametrize("case", ["mos_apart", "poly_resistor", "mim_apart", "met5_resistor"])
def test_device_between_nets_passes(cases, case):
    result = run(cases / f"{case}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == {"ring_gaps": 0, "ring_enclosed": 1, "ring_closed": 1}
    assert "top-cell labels vss\n" in result.stdout


@pytest.mark.parametrize("case", ["mos_no_gate", "poly_no_marker", "mim_no_plate", "met5_no_marker"])
def test_device_body_missing_joins_nets(cases, case):
    result = run(cases / f"{case}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert figures(result.stdout) == {"ring_gaps": 0, "ring_enclosed": 1, "ring_closed": 0}
    assert "fail: the ring joins vss to out\n" in result.stdout


# -----------------------------------------------------------------------------
# Bench mode and the extracted netlist
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("case, closed", [("closed", 1), ("tap_gap", 0), ("no_ring", 0), ("wrong_net", 0)])
def test_bench_exits_zero_with_verdict(cases, case, closed):
    result = run(cases / f"{case}.gds", extra=["--bench"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["ring_closed"] == closed


def test_bench_fails_on_missing_gds(tmp_path):
    result = run(tmp_path / "nokit.gds", extra=["--bench"])
    assert result.returncode == 2
    assert "ring_closed" not in result.stdout


def test_bench_fails_on_missing_cell(cases):
    result = run(cases / "closed.gds", device="cell:nocell", extra=["--bench"])
    assert result.returncode == 2
    assert "ring_closed" not in result.stdout


@pytest.mark.parametrize("netlist", ["ring_netlist_good.spice", "ring_netlist_continued.spice"])
def test_netlist_with_ring_port_passes(cases, netlist):
    result = run(cases / "closed.gds", extra=["--netlist", str(ROOT / "tests" / "cases" / netlist)])
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["ring_closed"] == 1


@pytest.mark.parametrize("netlist, message", [
    ("ring_netlist_no_port.spice", "vss is not a port of ring_case"),
    ("ring_netlist_other_cell.spice", "has no subcircuit ring_case"),
    ("nokit.spice", "cannot read netlist"),
])
def test_netlist_without_ring_port_fails(cases, netlist, message):
    for extra in ([], ["--bench"]):
        path = ROOT / "tests" / "cases" / netlist
        result = run(cases / "closed.gds", extra=["--netlist", str(path), *extra])
        assert result.returncode == 2, result.stdout + result.stderr
        assert "ring_closed" not in result.stdout
        assert message in result.stderr


def test_garbled_netlist_fails(cases, tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_bytes(b"\xff\xfe.subckt ring_case vss\n")
    result = run(cases / "closed.gds", extra=["--netlist", str(path), "--bench"])
    assert result.returncode == 2
    assert "ring_closed" not in result.stdout


# -----------------------------------------------------------------------------
# Layer numbers against the kit
# -----------------------------------------------------------------------------

def test_layers_are_the_kits():
    root = os.environ.get("PDK_ROOT", "")
    deck = pathlib.Path(root) / "sky130A" / "libs.tech" / "klayout" / "lvs" / "sky130.lvs"
    assert root and deck.is_file(), f"no kit LVS deck {deck}"
    pattern = re.compile(r"^\s*(\w+)\s*=\s*(?:input|polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)")
    kit = {}
    for line in deck.read_text().splitlines():
        match = pattern.match(line)
        if match:
            kit.setdefault(match.group(1), (int(match.group(2)), int(match.group(3))))
    result = subprocess.run(
        [python(), "-c",
         "import sys; sys.path.insert(0, 'tools'); import ring_check as r; "
         "print(repr((r.LAYERS, r.BODIES, {k: v[0] for k, v in r.LABELS.items()})))"],
        capture_output=True, text=True, check=True, cwd=ROOT,
    )
    layers, bodies, labels = ast.literal_eval(result.stdout)
    for name, numbers in {**layers, **bodies, **labels}.items():
        assert kit.get(name) == numbers, f"{name}: {numbers} here, {kit.get(name)} in the kit"
