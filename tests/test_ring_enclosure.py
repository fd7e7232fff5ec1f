import json
import os
import subprocess
from pathlib import Path

import pytest

from locan.checks import ring_enclosure
from locan.primitives import cells, composed

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
REAL = "locan_pair_nfet_g5v0d10v5_w2_l2_n8_d_ptap"
REAL_STRING = "locan_res_xhigh_w0p35_l13p5_s10_ptap"
TIMEOUT = 120           # s


def python_exe():
    value = os.environ.get("PYTHON_EXE")
    assert value, "PYTHON_EXE is not set, it must name a Python that has the klayout module"
    assert Path(value).is_file(), f"PYTHON_EXE={value} does not exist"
    return value


def run(command, cwd=ROOT):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)


def run_check(gds, sidecar):
    result = run([python_exe(), "-m", "locan.checks.ring_enclosure", str(gds), str(sidecar)])
    result.lines = result.stdout.splitlines()
    return result


def verdicts(text):
    found = {}
    for line in text.splitlines():
        fields = line.split("  ")
        if len(fields) >= 3 and fields[1] in ring_enclosure.RING_FOR:
            found[fields[0]] = fields[2].split(" ")[0].rstrip(":").lower()
    return found


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    outdir = tmp_path_factory.mktemp("rings")
    result = run([python_exe(), str(CASES / "ring_cases.py"), str(outdir)])
    assert result.returncode == 0, result.stdout + result.stderr
    return outdir


def real_views(cell=REAL):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    sidecar = ROOT / "build" / "tags" / f"{cell}.json"
    for path in (gds, sidecar):
        assert path.is_file(), f"{path} is missing, run make first"
    return gds, sidecar


# GEOMETRY

HOLE = [(0, 0), (0, 100), (100, 100), (100, 0)]
NOTCHED = [(0, 0), (0, 100), (40, 100), (40, 30), (60, 30), (60, 100), (100, 100), (100, 0)]


@pytest.mark.parametrize("points, box, inside", [
    (HOLE, (0, 0, 100, 100), True),
    (HOLE, (10, 10, 90, 90), True),
    (HOLE, (-1, 10, 50, 50), False),
    (HOLE, (10, 10, 101, 50), False),
    (HOLE, (200, 200, 300, 300), False),
    (NOTCHED, (0, 0, 40, 100), True),
    (NOTCHED, (40, 30, 60, 100), False),
    (NOTCHED, (30, 20, 70, 40), False),
    (NOTCHED, (0, 0, 100, 30), True),
], ids=["whole", "within", "left", "right", "apart", "beside notch", "notch", "across notch", "below notch"])
def test_box_inside_polygon(points, box, inside):
    assert ring_enclosure.box_inside(box, points) == inside


# ENCLOSURE

def test_nmos_on_hole_edge_passes(cases):
    result = run_check(cases / "nmos_in_ptap.gds", cases / "nmos_in_ptap.json")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "XM1  nmos  inside ptap ring XRING" in result.lines
    assert result.lines[-1] == "ring check: PASS (1 device)"


def test_pmos_in_nwell_ring_passes(cases):
    result = run_check(cases / "pmos_in_nwell.gds", cases / "pmos_in_nwell.json")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "XP1  pmos  inside nwell ring XNRING" in result.lines
    assert result.lines[-1] == "ring check: PASS (1 device)"


def test_nmos_one_step_into_ring_fails(cases):
    result = run_check(cases / "nmos_on_ptap.gds", cases / "nmos_on_ptap.json")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "XM1  nmos  OUTSIDE: no closed ptap ring holds it" in result.lines
    assert result.lines[-1] == "ring check: FAIL (XM1 outside)"


def test_ring_with_gap_fails(cases):
    result = run_check(cases / "ptap_gap.gds", cases / "ptap_gap.json")
    assert result.returncode == 1, result.stdout + result.stderr
    opened = [line for line in result.lines if line.startswith("XRING")]
    assert len(opened) == 1 and "does not close" in opened[0] and "gap" in opened[0], result.stdout
    assert "ring XRING open" in result.lines[-1]


def test_nmos_in_nwell_ring_only_fails(cases):
    result = run_check(cases / "nmos_in_nwell.gds", cases / "nmos_in_nwell.json")
    assert result.returncode == 1, result.stdout + result.stderr
    assert ("XM1  nmos  OUTSIDE: no closed ptap ring holds it (it sits only in nwell ring XNRING)"
            in result.lines)
    assert result.lines[-1] == "ring check: FAIL (XM1 outside)"


@pytest.mark.parametrize("sidecar", ["two_nmos_inside_first", "two_nmos_outside_first"])
def test_second_nmos_outside_fails(cases, sidecar):
    result = run_check(cases / "two_nmos.gds", cases / f"{sidecar}.json")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "XM1  nmos  inside ptap ring XRING" in result.lines
    assert "XM2  nmos  OUTSIDE: no closed ptap ring holds it" in result.lines
    assert result.lines[-1] == "ring check: FAIL (XM2 outside)"


# RESISTORS

def test_resistors_are_guarded_by_ptap():
    assert ring_enclosure.RING_FOR["resistor"] == "ptap"


def test_resistor_in_ptap_ring_passes(cases):
    result = run_check(cases / "resistor_in_ptap.gds", cases / "resistor_in_ptap.json")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "XR1  resistor  inside ptap ring XRING" in result.lines
    assert result.lines[-1] == "ring check: PASS (1 device)"


def test_resistor_outside_ptap_ring_fails(cases):
    result = run_check(cases / "resistor_outside_ptap.gds", cases / "resistor_outside_ptap.json")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "XR1  resistor  OUTSIDE: no closed ptap ring holds it" in result.lines
    assert result.lines[-1] == "ring check: FAIL (XR1 outside)"


def test_resistor_in_nwell_ring_only_fails(cases):
    result = run_check(cases / "resistor_in_nwell.gds", cases / "resistor_in_nwell.json")
    assert result.returncode == 1, result.stdout + result.stderr
    assert ("XR1  resistor  OUTSIDE: no closed ptap ring holds it (it sits only in nwell ring XNRING)"
            in result.lines)


def test_resistor_missing_from_gds_fails(cases):
    result = run_check(cases / "resistor_in_ptap.gds", cases / "ghost_resistor.json")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "XR1  resistor  inside ptap ring XRING" in result.lines
    missing = [line for line in result.lines if "MISSING" in line]
    assert len(missing) == 1 and missing[0].startswith("XGHOST  resistor  MISSING"), result.stdout
    assert "no resistor body lies inside" in missing[0]
    assert result.lines[-1] == "ring check: FAIL (XGHOST missing from the GDS)"


# BAD INPUT

@pytest.mark.parametrize("device", ["ghost_device", "pmos_tag_on_nmos", "resistor_tag_on_nmos"])
def test_device_missing_from_gds_fails(cases, device):
    result = run_check(cases / "nmos_in_ptap.gds", cases / f"{device}.json")
    assert result.returncode == 1, result.stdout + result.stderr
    missing = [line for line in result.lines if "MISSING" in line]
    assert len(missing) == 1 and "the GDS lacks this device" in missing[0], result.stdout
    assert "missing from the GDS" in result.lines[-1]


@pytest.mark.parametrize("gds, sidecar, message", [
    ("nmos_in_ptap.gds", "absent.json", "no sidecar"),
    ("nmos_in_ptap.gds", "garbled.json", "is not JSON"),
    ("nmos_in_ptap.gds", "no_rings_key.json", "has no 'rings'"),
    ("nmos_in_ptap.gds", "sensitive_not_bool.json", "'sensitive' must be a bool"),
    ("nmos_in_ptap.gds", "no_devices.json", "nothing to check"),
    ("nmos_in_ptap.gds", "wrong_cell.json", "has no cell no_such_cell"),
    ("absent.gds", "nmos_in_ptap.json", "no GDS"),
    ("garbled.json", "nmos_in_ptap.json", "cannot read GDS"),
])
def test_bad_input_is_an_error(cases, gds, sidecar, message):
    result = run_check(cases / gds, cases / sidecar)
    assert result.returncode == 2, result.stdout + result.stderr
    assert len(result.lines) == 1 and result.lines[0].startswith("error: "), result.stdout
    assert message in result.lines[0]


def test_without_klayout_is_an_error(cases):
    # Blocking the module in sys.modules makes its import fail in any Python.
    script = ("import runpy, sys; sys.modules['klayout'] = None; "
              "runpy.run_module('locan.checks.ring_enclosure', run_name='__main__')")
    result = run([python_exe(), "-c", script, str(cases / "nmos_in_ptap.gds"), str(cases / "nmos_in_ptap.json")])
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stdout.startswith("error: klayout is not importable")


def test_runs_as_a_script(cases, tmp_path):
    result = run([python_exe(), str(ROOT / "locan" / "checks" / "ring_enclosure.py"),
                  str(cases / "pmos_in_nwell.gds"), str(cases / "pmos_in_nwell.json")], cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "ring check: PASS (1 device)"


# SECOND METHOD

def compare(gds, sidecar):
    check = run_check(gds, sidecar)
    assert check.returncode in (0, 1), check.stdout + check.stderr
    region = run([python_exe(), str(CASES / "region_enclosure.py"), str(gds), str(sidecar)])
    assert region.returncode == 0, region.stdout + region.stderr
    by_region = dict(line.split("  ") for line in region.stdout.splitlines())

    tags = json.loads(Path(sidecar).read_text())
    names = {device["name"] for device in tags["devices"] if device["sensitive"] is True}
    by_check = verdicts(check.stdout)
    assert set(by_check) == names and set(by_region) == names, check.stdout + region.stdout
    assert by_check == by_region, f"check:\n{check.stdout}\nregion boolean:\n{region.stdout}"
    return by_check


@pytest.mark.parametrize("gds, sidecar, outside", [
    ("nmos_in_ptap", "nmos_in_ptap", set()),
    ("nmos_on_ptap", "nmos_on_ptap", {"XM1"}),
    ("two_nmos", "two_nmos_inside_first", {"XM2"}),
    ("two_nmos", "two_nmos_outside_first", {"XM2"}),
    ("resistor_in_ptap", "resistor_in_ptap", set()),
    ("resistor_outside_ptap", "resistor_outside_ptap", {"XR1"}),
])
def test_region_boolean_agrees_on_cases(cases, gds, sidecar, outside):
    found = compare(cases / f"{gds}.gds", cases / f"{sidecar}.json")
    assert {name for name, verdict in found.items() if verdict == "outside"} == outside


def test_region_boolean_agrees_on_built_pair():
    gds, sidecar = real_views()
    compare(gds, sidecar)


def test_region_boolean_agrees_on_built_string():
    gds, sidecar = real_views(REAL_STRING)
    found = compare(gds, sidecar)
    assert found and set(found.values()) == {"inside"}


def test_region_boolean_agrees_on_built_pair_with_device_on_ring(tmp_path):
    # Stretching one box to the ring's outer edge gives the comparison an
    # outside verdict on the real geometry as well.
    gds, sidecar = real_views()
    tags = json.loads(sidecar.read_text())
    ring = tags["rings"][0]
    device = next(device for device in tags["devices"] if device["sensitive"] is True)
    device["bbox_um"][0] = ring["outer_um"][0]
    stretched = tmp_path / "stretched.json"
    stretched.write_text(json.dumps(tags))
    found = compare(gds, stretched)
    assert found[device["name"]] == "outside"


# MAKE TARGET

def make_check_rings(cells, folder):
    return run(["make", "--no-print-directory", "check-rings", f"RINGED={' '.join(cells)}",
                f"RING_GDS={folder}", f"RING_TAGS={folder}"])


def test_make_target_passes_on_the_composed_cells():
    ringed = [params for params in cells.CELLS if isinstance(params, composed.RingedParams)]
    assert len(ringed) == 3
    result = run(["make", "--no-print-directory", "check-rings"])
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("ring check: PASS") == len(ringed)


def test_make_target_passes_a_device_just_inside(cases):
    result = make_check_rings(["nmos_in_ptap"], cases)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("name", ["nmos_on_ptap", "ptap_gap", "nmos_in_nwell", "resistor_outside_ptap",
                                  "no_such_case"])
def test_make_target_fails_on_planted_cases(cases, name):
    result = make_check_rings(["nmos_in_ptap", name], cases)
    assert result.returncode != 0
    assert "ring check: PASS" in result.stdout
