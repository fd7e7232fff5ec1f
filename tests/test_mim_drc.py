import os
import re
import shutil
import subprocess

import pytest

from locan.primitives import mim
from locan.primitives.mim import MimParams

TIMEOUT = 120
CHECK = """
drc style drc(full)
drc on
select top cell
drc check
drc catchup
puts "DRC_COUNT [drc listall count total]"
puts "DRC_WHY [drc listall why]"
quit -noprompt
"""


def array(w, l, counts, dummies):
    return MimParams(mim.cell_name(w, l, counts, dummies), "cap_mim_m3_1", w=w, l=l, counts=counts, dummies=dummies)


# EDGE CASES
CASES = [
    array(1, 1, (1,), False),
    array(1, 1, (1, 1), True),
    array(1, 3.46, (1, 1, 4), True),        # six met3.3c errors before the strips were lengthened
    array(1, 3.46, (1, 1, 4), False),
    array(1, 3.46, (1, 4, 1), False),       # holes in the last column without a ring
    array(1, 2.72, (1, 1), True),           # strips just not wide
    array(1, 2.725, (1, 2, 2, 1), True),    # strips just wide
    array(1.11, 3.46, (1,), True),          # widest unit whose strips are lengthened
    array(1, 30, (1, 2, 2, 1), True),
    array(30, 1, (1, 2, 2, 1), True),
    array(30, 1, (1, 1), False),
    array(30, 30, (1,), True),
    array(30, 30, (1, 1), False),
    array(30, 30, (1, 1, 4), False),
]


def drc(tmp_path, params):
    """Magic's full-style DRC count of the drawn cell and its list of rules with error boxes."""
    if not shutil.which("magic"):
        pytest.fail("magic is not on PATH")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set")
    script = mim.draw_mim(params).tcl(mag_dir=str(tmp_path), gds_dir=str(tmp_path))
    if "select clear" not in script:
        pytest.fail("the cell's Tcl has no 'select clear' line to cut the save off at")
    (tmp_path / "drc.tcl").write_text(script.split("select clear")[0] + CHECK)
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                                 f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc", "drc.tcl"],
                                cwd=tmp_path, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"magic ran past {TIMEOUT} s on {params.name}")
    log = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"magic exited with {result.returncode}:\n{log}")
    if 'DRC style is now "drc(full)"' not in log:
        pytest.fail(f"magic did not switch to the full DRC style:\n{log}")
    count = re.search(r"^DRC_COUNT (\d+)$", result.stdout, re.MULTILINE)
    why = re.search(r"^DRC_WHY (.*)$", result.stdout, re.MULTILINE)
    if not count or not why:
        pytest.fail(f"no DRC count in magic's output:\n{log}")
    return int(count[1]), why[1]


@pytest.mark.parametrize("params", CASES, ids=lambda params: params.name)
def test_edge_arrays_pass_full_drc(tmp_path, params):
    count, why = drc(tmp_path, params)
    assert count == 0, why


def test_old_tab_spacing_is_caught(tmp_path, monkeypatch):
    # Without the lengthened strips the failing array comes back with its six met3.3c boxes.
    monkeypatch.setattr(mim, "WIDE_SPACE", 0)
    count, why = drc(tmp_path, array(1, 3.46, (1, 1, 4), True))
    assert count == 6 and "met3.3c" in why, why


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception, match="magic is not on PATH"):
        drc(tmp_path, CASES[0])
