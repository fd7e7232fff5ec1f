import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from locan.primitives import values
from locan.primitives.values import HandValueError

# kit library of each level: typical, both high, both low
LIBRARIES = {"nom": "tt", "high": "hh", "low": "ll"}
MIMS = [(5, 5), (10, 10), (10, 3)]
STRINGS = [(0.35, 10), (0.69, 4), (1.41, 10), (5.73, 2)]
BENCH_VOLTS = 0.01


def kit_values(tmp_path, library):
    """The same devices straight from the kit's models, one ngspice run."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    lines = ["hand values against the kit models",
             f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {library}"]
    for index, (w, l) in enumerate(MIMS):
        lines += [f"XC{index} t{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}", f"VC{index} t{index} 0 dc 0 ac 1"]
    for index, (w, l) in enumerate(STRINGS):
        model = f"sky130_fd_pr__res_xhigh_po_{w:.2f}".replace(".", "p")
        lines += [f"XR{index} r{index} 0 0 {model} l={l}", f"VR{index} r{index} 0 {BENCH_VOLTS}"]
    lines += [".option gmin=1e-15", ".control", "op"]
    for index in range(len(STRINGS)):
        lines += [f"let r{index} = {BENCH_VOLTS} / -i(VR{index})", f"print r{index}"]
    lines += ["ac lin 1 100k 100k"]
    for index in range(len(MIMS)):
        lines += [f"let c{index} = 1e15 * imag(-i(VC{index})) / (2 * pi * 1e5)", f"print c{index}"]
    lines += [".endc", ".end", ""]
    deck = tmp_path / f"{library}.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^([rc]\d+) = (\S+)$", result.stdout, re.M))
    assert len(found) == len(MIMS) + len(STRINGS), result.stdout
    return {name: float(value) for name, value in found.items()}


# AGAINST THE KIT MODELS

@pytest.mark.parametrize("level", values.LEVELS)
def test_hand_values_match_the_kit_models(tmp_path, level):
    simulated = kit_values(tmp_path, LIBRARIES[level])
    for index, (w, l) in enumerate(MIMS):
        assert values.mim_unit_ff(w, l, level) == pytest.approx(simulated[f"c{index}"], rel=1e-3), (w, l)
    for index, (w, l) in enumerate(STRINGS):
        assert values.xhigh_segment_ohm(w, l, level) == pytest.approx(simulated[f"r{index}"], rel=1e-3), (w, l)


# HAND FIGURES

def test_mim_unit_at_typical():
    assert values.mim_unit_ff(5, 5) == pytest.approx(2.0 * 5.15 ** 2)


def test_narrow_segment_has_crowding():
    width = 0.35 - 0.056 - 0.0672 * 0.34
    expected = 2000 * (10 - 0.0592) / width + 2 * 188.2 / (width + 1.41)
    assert values.xhigh_segment_ohm(0.35, 10) == pytest.approx(expected)


def test_corners_order_the_values():
    assert values.mim_unit_ff(5, 5, "low") < values.mim_unit_ff(5, 5) < values.mim_unit_ff(5, 5, "high")
    assert values.xhigh_segment_ohm(1.41, 10, "low") < values.xhigh_segment_ohm(1.41, 10) \
        < values.xhigh_segment_ohm(1.41, 10, "high")


@pytest.mark.parametrize("corner, key, expected", [
    ({"name": "tt"}, "res", "nom"),
    ({"name": "ss", "res": "high"}, "res", "high"),
    ({"name": "ff", "cap": "low"}, "cap", "low"),
])
def test_corner_level(corner, key, expected):
    assert values.level(corner, key) == expected


# BAD INPUT

@pytest.mark.parametrize("w, l", [(0, 5), (-1, 5), (5, math.nan), ("5", 5), (True, 5), (None, 5), (5, math.inf)])
def test_bad_mim_size_fails(w, l):
    with pytest.raises(HandValueError):
        values.mim_unit_ff(w, l)


@pytest.mark.parametrize("w, l", [(0.35, 0.05), (0.05, 10), (0, 10), (1.41, "10"), (math.nan, 10)])
def test_bad_segment_fails(w, l):
    with pytest.raises(HandValueError):
        values.xhigh_segment_ohm(w, l)


def test_unknown_level_fails():
    with pytest.raises(HandValueError, match="expected high or low"):
        values.level({"name": "odd", "res": "typical"}, "res")
    with pytest.raises(KeyError):
        values.mim_unit_ff(5, 5, "nokit")
