"""Ratios of MIM arrays from Magic's extraction of the drawn layout and the hand unit value.

Sign-off simulates the listed cells' extracted netlists; this works the same ratio out a
second way (hand capacitance of the units plus the wiring capacitance that Magic extracts)
and reaches arrays that are not listed, such as the binary set.
"""
import os
import re
import shutil
import subprocess

import pytest

from locan.primitives import mim, values
from locan.primitives.mim import MimParams

TIMEOUT = 300
SPREAD = 0.5                # percent, the ratio row's bound at tt
EXTRACT = """
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o extracted.spice
quit -noprompt
"""
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3}


def wiring_ff(tmp_path, params):
    """Extracted capacitance of each top-plate net to BOT, in fF: {"T1": ...}."""
    assert shutil.which("magic"), "magic is not on PATH"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    script = mim.draw_mim(params).tcl(mag_dir=str(tmp_path), gds_dir=str(tmp_path))
    assert "select clear" in script
    (tmp_path / "extract.tcl").write_text(script.split("select clear")[0] + EXTRACT)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc",
                             "extract.tcl"], cwd=tmp_path, capture_output=True, text=True, timeout=TIMEOUT)
    spice = tmp_path / "extracted.spice"
    assert result.returncode == 0 and spice.is_file(), result.stdout + result.stderr
    found = {}
    for line in spice.read_text().splitlines():
        if not line.startswith("C"):
            continue
        match = re.fullmatch(r"C\S+ (\S+) (\S+) ([0-9.e+-]+)([afp]?)", line.strip())
        assert match, f"unparsed capacitor line: {line}"
        nets, value, prefix = {match[1], match[2]}, float(match[3]), match[4]
        if "BOT" in nets and len(nets) == 2:
            (net,) = nets - {"BOT"}
            if re.fullmatch(r"T\d+", net):
                found[net] = value * SCALE[prefix] if prefix else value * 1e15
    return found


def ratio_errors(tmp_path, params):
    """Percent error of each net's ratio to T1 against the count ratio, T2 first."""
    unit = values.mim_unit_ff(params.w, params.l, "nom")
    wiring = wiring_ff(tmp_path, params)
    totals = [count * unit + wiring.get(f"T{index}", 0.0) for index, count in enumerate(params.counts, start=1)]
    return [100 * (totals[k] / totals[0] * params.counts[0] / params.counts[k] - 1) for k in range(1, len(totals))]


def array(w, counts, dummies=True):
    return MimParams(f"t_{w}_{'_'.join(map(str, counts))}", "cap_mim_m3_1", w=w, l=w, counts=counts, dummies=dummies)


HOLDING = [array(5, (1, 4)), array(10, (1, 8)), array(5, (1, 2)), array(5, (1, 4), dummies=False),
           array(20, (1, 2))]


@pytest.mark.parametrize("params", HOLDING, ids=lambda params: params.name)
def test_ratio_holds_in_extraction(tmp_path, params):
    errors = ratio_errors(tmp_path, params)
    assert all(abs(error) < SPREAD for error in errors), errors


@pytest.mark.xfail(strict=False, reason="listed miss locan:primitives:mim_binary_ratio: with three or four nets "
                   "of 5 um units, a net comes out about 0.6 % low against T1")
@pytest.mark.parametrize("params", [array(5, (1, 1, 2, 4)), array(5, (1, 2, 4))], ids=lambda params: params.name)
def test_binary_set_ratio_holds_in_extraction(tmp_path, params):
    errors = ratio_errors(tmp_path, params)
    assert all(abs(error) < SPREAD for error in errors), errors


def test_wiring_is_read_for_every_top_plate(tmp_path):
    wiring = wiring_ff(tmp_path, array(5, (1, 4)))
    assert set(wiring) == {"T1", "T2"}
    # the wiring is a small share of one unit, so a wrong prefix or a missing net shows
    assert all(0.05 < value < 5 for value in wiring.values()), wiring


def test_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mim, "draw_mim", lambda params: type("Empty", (), {"tcl": lambda self, **k: "quit\n"})())
    with pytest.raises(AssertionError):
        wiring_ff(tmp_path, array(5, (1, 4)))
