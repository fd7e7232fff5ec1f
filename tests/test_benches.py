import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from locan.primitives import benches, cells, composed, values

ROOT = Path(__file__).resolve().parents[1]
MEASURED = benches.measured()


def committed_rows():
    rows = {}
    for path in (ROOT / "signoff").glob("primitives-*.values.toml"):
        rows.update({row["name"]: row for row in tomllib.loads(path.read_text())["spec"]})
    return rows


def test_committed_benches_are_current(tmp_path):
    for path, text in benches.outputs(tmp_path).items():
        committed = ROOT / path.relative_to(tmp_path)
        assert committed.is_file(), f"{committed} is missing, run python3 -m locan.primitives.benches"
        assert committed.read_text() == text, f"{committed} is not what the generator writes now"


@pytest.mark.parametrize("group", cells.GROUPS)
def test_configuration_includes_the_rows_of_its_group(group):
    config = tomllib.loads((ROOT / "signoff" / f"primitives-{group}.toml").read_text())
    values = str(benches.values_file(group))
    assert (values in config["include"]) == bool(benches.measured_in(group))
    if benches.measured_in(group):
        rows = tomllib.loads((ROOT / values).read_text())["spec"]
        assert {row["cell"] for row in rows} == {params.name for params in benches.measured_in(group)}


def test_every_passive_cell_is_measured():
    kinds = {type(params).__name__ for params in MEASURED}
    assert {"MimParams", "ResParams", "RingedParams"} <= kinds
    assert [params.name for params in MEASURED] == [params.name for params in cells.CELLS
                                                    if params in MEASURED]


@pytest.mark.parametrize("params", MEASURED, ids=lambda params: params.name)
def test_deck_drives_every_port_in_netlist_order(params):
    deck = benches.deck(params).splitlines()
    assert deck[0] and not deck[0].startswith("*")
    dut = next(line for line in deck if line.startswith("Xdut "))
    assert dut.split()[1:-1] == [name.lower() for name in cells.draw(params).port_names()]
    assert dut.split()[-1] == params.name
    assert ".option gmin=1e-15" in deck


@pytest.mark.parametrize("params", MEASURED, ids=lambda params: params.name)
def test_rows_hold_the_hand_values(params):
    rows = committed_rows()
    for name, typical in benches.figures(params, "nom").items():
        spread = [benches.figures(params, level)[name] for level in values.LEVELS]
        corner = rows[f"{params.name}_{name}"]
        assert corner["min"] < min(spread) and max(spread) < corner["max"]
        assert corner["min"] == pytest.approx(min(spread) * 0.99, rel=1e-5)
        assert corner["max"] == pytest.approx(max(spread) * 1.01, rel=1e-5)
        hand = rows[f"{params.name}_{name}_hand"]
        assert hand["corners"] == ["tt"]
        assert hand["min"] == pytest.approx(typical * 0.95, rel=1e-5)
        assert hand["max"] == pytest.approx(typical * 1.05, rel=1e-5)


def test_ratio_rows_bound_the_count_ratio():
    rows = committed_rows()
    ratioed = [params for params in MEASURED if benches.is_mim(params) and len(params.counts) > 1]
    assert ratioed
    for params in ratioed:
        for index, count in enumerate(params.counts[1:], start=2):
            row = rows[f"{params.name}_ratio_t{index}"]
            ratio = count / params.counts[0]
            assert row["min"] == pytest.approx(ratio * 0.995, rel=1e-5)
            assert row["max"] == pytest.approx(ratio * 1.005, rel=1e-5)


def test_string_of_ten_segments():
    string = next(params for params in MEASURED if params.name == "locan_res_xhigh_w0p35_l13p5_s10")
    segment = values.xhigh_segment_ohm(0.35, 13.66)
    assert benches.figures(string, "nom")["r_end"] == pytest.approx(10 * segment / 1000)


def test_corner_levels_come_from_the_limits_file():
    assert benches.corner_levels() == {"tt": ("nom", "nom"), "ss": ("high", "high"), "ff": ("low", "low")}


# EACH DECK ON THE GENERATOR'S OWN NETLIST

def deck_figures(tmp_path, params):
    """Runs the deck on the cell's schematic netlist at the kit's typical corner: {figure: value}."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    lines = benches.deck(params).splitlines()
    end = lines.index(".option gmin=1e-15")
    netlist = cells.module_of(params).netlist(params)
    text = "\n".join([lines[0], f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt", netlist,
                      *lines[1:end], *lines[end:]])
    deck = tmp_path / "deck.sp"
    deck.write_text(text + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.mark.parametrize("params", [params for params in MEASURED if not isinstance(params, composed.RingedParams)],
                         ids=lambda params: params.name)
def test_deck_reads_the_hand_value_off_the_schematic(tmp_path, params):
    # the schematic has no wiring, so the deck must return the hand value itself: a wrong
    # factor of 2 pi, a swapped plate or a sign would show here far beyond 0.1 %
    found = deck_figures(tmp_path, params)
    expected = dict(benches.figures(params, "nom"), **benches.ratios(params))
    assert set(found) == set(expected), found
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name
