# =============================================================================
# test_lna_layout.py       built LNA layout against sizing.out
# =============================================================================
# Reads the built cell (build/mag/lna.mag), the netlist that signoff extract
# writes for it (build/extracted/lna.spice) and lna/parasitics.out. A
# missing build file fails the test.

import math
import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIZING = ROOT / "lna" / "sizing.out"
MAG = ROOT / "build" / "mag" / "lna.mag"
NETLIST = ROOT / "build" / "extracted" / "lna.spice"
GDS = ROOT / "build" / "gds" / "lna.gds"
PARASITICS = ROOT / "lna" / "parasitics.out"
SPIRAL_NAME = re.compile(r"^crescent_spiral_n(\d+)_d(\d+(?:p\d+)?)_w(\d+(?:p\d+)?)_s(\d+(?:p\d+)?)(?:_l(\d+(?:p\d+)?))?$")


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def number(text):
    return float(text.replace("p", "."))


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def read(path):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; build the LNA and run signoff extract first")
    return path.read_text()


@pytest.fixture(scope="module")
def sizing():
    values, shapes, resistors, mims = {}, {}, {}, {}
    for line in read(SIZING).splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "spiral_shape":
            shapes[words[1]] = {key: float(value) for key, value in zip(words[2::2], words[3::2])}
        elif words[0] == "spiral_r":
            resistors[words[1]] = {key: float(value) for key, value in zip(words[2::2], words[3::2])}
        elif words[0] == "spiral":
            values[f"nets_{words[1]}"] = (words[2], words[3])
        elif words[0] == "mim":
            mims[words[1]] = {"units": int(words[2]) * int(words[3]), "w": float(words[4]), "l": float(words[5])}
        elif len(words) == 3 and words[1] == "=":
            values[words[0]] = float(words[2])
    return {"values": values, "shapes": shapes, "resistors": resistors, "mims": mims}


@pytest.fixture(scope="module")
def devices():
    inside = False
    result = []
    for line in read(NETLIST).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == "lna":
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
        if not inside or words[0][0] not in "XxRr":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        result.append({"name": words[0], "nets": nets[:-1], "model": nets[-1],
                       "settings": {key: spice_number(value) for key, value in settings.items()}})
    if not result:
        pytest.fail("no devices in the extracted netlist")
    return result


# -----------------------------------------------------------------------------
# Devices read back from the extracted netlist
# -----------------------------------------------------------------------------

def fingers(devices, gate, channel):
    return [device for device in devices if device["model"] == "sky130_fd_pr__nfet_01v8"
            and device["nets"][1] == gate and sorted((device["nets"][0], device["nets"][2])) == channel]


@pytest.mark.parametrize("gate, channel", [("g1", ["s1", "x1"]), ("vcas", ["d2", "x1"])])
def test_input_and_cascode_fingers(sizing, devices, gate, channel):
    found = fingers(devices, gate, channel)
    values = sizing["values"]
    assert len(found) == values["m1_fingers"]
    for device in found:
        assert math.isclose(device["settings"]["w"], values["m1_finger_um"], rel_tol=1e-6)
        assert math.isclose(device["settings"]["l"], values["m1_length_um"], rel_tol=1e-6)


@pytest.mark.parametrize("name, nets", [("cadd", ["g1", "s1"]), ("cin", ["n_in", "rfin"]), ("cout", ["d2", "rfout"])])
def test_capacitor_units(sizing, devices, name, nets):
    found = [device for device in devices if device["model"] == "sky130_fd_pr__cap_mim_m3_1"
             and sorted(device["nets"][:2]) == nets]
    mim = sizing["mims"][name]
    assert len(found) == mim["units"]
    for device in found:
        assert math.isclose(device["settings"]["w"], mim["w"], abs_tol=1e-3)
        assert math.isclose(device["settings"]["l"], mim["l"], abs_tol=1e-3)


def chain_length(devices, first, second):
    pieces = [device for device in devices if device["model"] == "sky130_fd_pr__res_generic_m5"]
    net, length, width = first, 0.0, set()
    used = set()
    while net != second:
        step = [piece for piece in pieces if piece["name"] not in used and net in piece["nets"]]
        if not step:
            pytest.fail(f"no res_generic_m5 chain from {first} to {second}")
        piece = step[0]
        used.add(piece["name"])
        length += piece["settings"]["l"]
        width.add(piece["settings"]["w"])
        net = piece["nets"][1] if piece["nets"][0] == net else piece["nets"][0]
    return length, width


@pytest.mark.parametrize("name", ["ls", "lg", "ld"])
def test_spiral_winding_in_the_netlist(sizing, devices, name):
    first, second = sizing["values"][f"nets_{name}"]
    length, width = chain_length(devices, first, second)
    resistor = sizing["resistors"][name]
    assert width == {resistor["w"]}
    assert math.isclose(length, resistor["l"], rel_tol=0.005)


# -----------------------------------------------------------------------------
# Spiral geometry read back from the built cell
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["ls", "lg", "ld"])
def test_spiral_geometry_in_the_cell(sizing, name):
    uses = dict(re.findall(r"^use (\S+)\s+(\S+)\s*$", read(MAG), re.M))
    cells = [cell for cell, instance in uses.items() if instance == name]
    assert len(cells) == 1, f"no single instance {name} in lna.mag"
    match = SPIRAL_NAME.match(cells[0])
    assert match, cells[0]
    turns, diameter, width, spacing, lead = match.groups()
    shape = sizing["shapes"][name]
    assert (int(turns), number(diameter), number(width), number(spacing), number(lead or "10")) == \
        (shape["turns"], shape["diameter"], shape["width"], shape["spacing"], shape["lead"])


# -----------------------------------------------------------------------------
# rfin's C against the drawn areas
# -----------------------------------------------------------------------------
# rfin is met4: its port wire and Cin's top plate. Where that met4 lies over
# Cin's met3 bottom plate its C goes to n_in; the rest sees the substrate
# with the tech file's met4 area and perimeter C. The measurement runs under
# $PYTHON_EXE, which has KLayout's module.

MEASURE = r"""
import sys, klayout.db as db
layout = db.Layout(); layout.read(sys.argv[1]); top = layout.cell("lna"); top.flatten(True)
m3 = db.Region(top.begin_shapes_rec(layout.find_layer(70, 20)))
m4 = db.Region(top.begin_shapes_rec(layout.find_layer(71, 20))).merged()
label = [shape.text for layer in layout.layer_indexes() for shape in top.shapes(layer).each()
         if shape.is_text() and shape.text.string == "rfin" and layout.get_info(layer).layer == 71]
point = db.Region(db.Box(label[0].x - 1, label[0].y - 1, label[0].x + 1, label[0].y + 1))
net = m4.interacting(point)
over = (net & m3).merged()
free = (net - m3).merged()
shared = free.edges().inside_part(over.sized(1)).length()
print(free.area() * layout.dbu ** 2, (free.perimeter() - shared) * layout.dbu)
"""


def tech_coefficient(kind):
    path = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:3] == [kind, "allm4", "metal4"] and len(words) == 4:
            return float(words[3]) * 1e-18
    pytest.fail(f"no {kind} of allm4 in {path}")


def test_rfin_c_against_a_hand_calculation():
    python = os.environ.get("PYTHON_EXE", "")
    if not python:
        pytest.fail("PYTHON_EXE is not set; it must name a python3 with the klayout module")
    if not GDS.is_file():
        pytest.fail("build/gds/lna.gds is missing; build the LNA first")
    result = subprocess.run([python, "-c", MEASURE, str(GDS)], capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    area, perimeter = (float(value) for value in result.stdout.split())
    hand = area * tech_coefficient("defaultareacap") + perimeter * tech_coefficient("defaultperimeter")
    extracted = [float(line.split()[2]) for line in read(PARASITICS).splitlines() if line.startswith("cground rfin ")]
    assert len(extracted) == 1
    assert abs(hand - extracted[0]) < 0.3 * extracted[0], (hand, extracted[0])
