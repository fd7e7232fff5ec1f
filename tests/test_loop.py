import copy
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from locan.sizing import loop
from locan.sizing.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


# NETLIST

def test_every_role_of_the_core_has_its_own_cell():
    names = [params.name for params in loop.cells(loop.CHOSEN).values()]
    assert len(names) == len(set(names))


def test_two_roles_on_one_cell_are_refused():
    same = replace(loop.CHOSEN, bias_sink=loop.CHOSEN.load)
    with pytest.raises(loop.FitError, match="share a cell"):
        loop.cells(same)


def test_quiet_roles_lose_their_mismatch_and_no_other():
    text = loop.core_netlist(loop.CHOSEN, quiet=("saturation_mirror",))
    parts = loop.cells(loop.CHOSEN)
    mirror = parts["saturation_mirror"].name
    head = text.index(f".subckt {mirror} ")
    assert text[text.index("\n", head) + 1:].startswith(".param mismatch_factor=0\n")
    assert text.count("mismatch_factor=0") == 1


def test_core_holds_the_planned_nodes():
    text = loop.core_netlist(loop.CHOSEN)
    assert f".subckt {loop.SUBCKT} {loop.PORTS}" in text
    assert "XC2 PG1 A D2 VSS" in text and "XC3 PG2 A D3 VSS" in text, "both nMOS cascodes have their gates on A"
    assert "VREF" not in text.split("XC2")[1].split("\n")[0], "no cascode gate on VREF (review finding 10)"


def test_drain_capacitor_only_in_its_lever():
    assert "XCD2" not in loop.core_netlist(loop.CHOSEN)
    assert "XCD2 D2 VSS" in loop.core_netlist(loop.CAPPED)


def test_pmos_bulks_are_ports_of_every_cell():
    # a bulk named vdd inside a subcircuit of our own would be a local net
    text = loop.core_netlist(loop.CHOSEN)
    devices = [line for line in text.splitlines() if "sky130_fd_pr__pfet" in line]
    assert devices
    for line in devices:
        assert line.split()[4] == "B", line


def test_plain_style_has_no_cascode_bias():
    plain = loop.STYLES[2][1]
    assert "bias_diode" not in loop.cells(plain)
    assert "XPB" not in loop.core_netlist(plain)


def test_nodeset_counts_negative_guesses_from_vdd():
    line = loop.nodeset({"a": 0.7, "pg1": -0.5}, 1.4)
    assert line == ".nodeset v(a)=0.7000 v(pg1)=0.9000"


# DEVICE TABLE

def show_entry(vds, vdsat):
    return {"id": 1e-9, "vgs": 0.5, "vds": vds, "vth": 0.4, "vdsat": vdsat, "gm": 1e-8, "cgg": 1e-14}


def test_drain_devices_keep_the_drain_end_of_each_stack():
    core = loop.CHOSEN
    stack = core.sat.stack
    devices = {f"m.xcore.xm34.xm1_1_{k}": show_entry(0.01 * k, 0.05) for k in range(1, stack + 1)}
    devices["m.xcore.xm34.xdummy_0_0"] = show_entry(0.0, 0.05)
    devices["m.xuser.x1_1"] = show_entry(0.0, 0.05)
    kept = loop.drain_devices(core, devices)
    assert list(kept) == ["xm34.xm1_1"]
    assert kept["xm34.xm1_1"]["vds"] == pytest.approx(0.01 * stack)


def test_drain_devices_tell_bottom_from_cascode():
    core = loop.CHOSEN
    stack = core.mirror_sat.stack
    devices = {f"m.xcore.xpt.xm2_3_{k}": show_entry(-0.1 * k, -0.05) for k in range(1, 2 * stack + 1)}
    kept = loop.drain_devices(core, devices)
    assert set(kept) == {"xpt.xm2_3.bottom", "xpt.xm2_3.cascode"}
    assert kept["xpt.xm2_3.cascode"]["vds"] == pytest.approx(-0.1 * 2 * stack)


def test_a_name_cut_short_by_ngspice_is_refused():
    with pytest.raises(MeasureError, match="no position"):
        loop.drain_devices(loop.CHOSEN, {"m.xcore.xpt.xm2_8_": show_entry(0.3, 0.1)})


def test_a_device_of_no_known_cell_is_refused():
    with pytest.raises(MeasureError, match="no known cell"):
        loop.drain_devices(loop.CHOSEN, {"m.xcore.xq1.x1_1": show_entry(0.3, 0.1)})


def test_a_table_without_core_devices_is_refused():
    with pytest.raises(MeasureError):
        loop.drain_devices(loop.CHOSEN, {"m.xuser.x1_1": show_entry(0.3, 0.1)})


# BUDGET VERDICTS

def fake():
    """A result and figures shaped as study() and figures_of() return them, every budget met."""
    corners = loop.CORNERS
    temps = {c: {"temperatures": [-40, 27, 85], "vref": [0.74, 0.7401, 0.7401], "slope": 1e-6, "box_tc": 10.0}
             for c in corners}
    line = {t: {"line": 0.1, "slope": 1e-3, "psrr": -60.0, "gain": 1e-3} for t in (-40, 27, 85)}
    rooms = {c: {"vref": 0.74, "idd": 100e-9, "isub": 10e-9} for c in corners}
    charge = {c: {"simulated": 60e-6, "predicted": 50e-6, "slew": 1e4, "fastest": 1e4} for c in corners}
    headroom = {c: {"worst": ("xm34.xm1_1", 0.15), "shift": -0.001} for c in ("ss", "sf", "fs")}
    result = {"done": {("branches",): {"sum": 100e-9}, **{("cold", c): {"isub": 1e-9} for c in corners}},
              "settling": {c: {"t63": 30e-6, "t99": 100e-6, "tau_ac": 20e-6} for c in corners}, "slowest": "ss",
              "spread": {c: (0.74, 0.01, 0.015) for c in corners}, "groups": {"one": 0.01, "two": 0.01},
              "area": {"one": 10000.0}}
    figures = {"temps": temps, "lines": {c: copy.deepcopy(line) for c in corners}, "rooms": rooms,
               "charge": charge, "headroom": headroom}
    return result, figures


def verdicts(result, figures):
    return {row[0]: row[5] for row in loop.budget_rows(result, figures)}


def test_every_budget_of_the_fake_is_met():
    result, figures = fake()
    assert all(met in (True, None) for met in verdicts(result, figures).values())


@pytest.mark.parametrize("quantity, change", [
    ("closed-loop time constant", lambda r, f: r["settling"]["fs"].update(t63=40.1e-6)),
    ("mismatch spread sigma/mu", lambda r, f: r["spread"].update(sf=(0.74, 0.0156, 0.0211))),
    ("total supply current", lambda r, f: f["rooms"]["ff"].update(idd=120.1e-9)),
    ("residual slope", lambda r, f: f["temps"]["sf"].update(slope=-0.0501e-3)),
    ("dV_REF/dVDD", lambda r, f: f["lines"]["fs"][85].update(slope=-3.01e-3)),
    ("lowest VDD", lambda r, f: f["headroom"]["sf"].update(worst=("xpt.xm0_1.bottom", 0.099))),
    ("lowest VDD", lambda r, f: f["headroom"]["fs"].update(shift=0.00201)),
    ("VREF charge-up", lambda r, f: f["charge"]["ss"].update(simulated=80.1e-6)),
    ("area", lambda r, f: r["area"].update(two=5000.1)),
])
def test_a_figure_just_past_its_budget_is_not_met(quantity, change):
    result, figures = fake()
    change(result, figures)
    assert verdicts(result, figures)[quantity] is False


@pytest.mark.parametrize("quantity, change", [
    ("closed-loop time constant", lambda r, f: r["settling"]["fs"].update(t63=39.9e-6)),
    ("mismatch spread sigma/mu", lambda r, f: r["spread"].update(sf=(0.74, 0.0155, 0.0209))),
    ("total supply current", lambda r, f: f["rooms"]["ff"].update(idd=119.9e-9)),
    ("lowest VDD", lambda r, f: f["headroom"]["sf"].update(worst=("xpt.xm0_1.bottom", 0.101))),
])
def test_a_figure_just_inside_its_budget_is_met(quantity, change):
    result, figures = fake()
    change(result, figures)
    assert verdicts(result, figures)[quantity] is True


def test_the_worst_corner_is_named_whichever_order():
    for order in (("tt", "fs"), ("fs", "tt")):
        result, figures = fake()
        result["settling"][order[0]]["t63"] = 35e-6
        result["settling"][order[1]]["t63"] = 31e-6
        row = next(row for row in loop.budget_rows(result, figures) if row[0] == "closed-loop time constant")
        assert row[4] == order[0]


def test_the_steepest_line_is_found_whichever_order():
    for first, second in ((-2e-3, 1e-3), (1e-3, -2e-3)):
        _, figures = fake()
        figures["lines"]["ss"][-40]["slope"] = first
        figures["lines"]["ff"][85]["slope"] = second
        corner, temp, value = loop.worst_line(figures["lines"])
        assert value == pytest.approx(2e-3)
        assert (corner, temp) == (("ss", -40) if abs(first) > abs(second) else ("ff", 85))


def test_slowest_corner_is_the_longest_one_percent_time():
    settling = {"tt": {"t99": 90e-6}, "ss": {"t99": 95e-6}, "fs": {"t99": 60e-6}}
    assert loop.slowest(settling) == "ss"
    settling["fs"]["t99"] = 96e-6
    assert loop.slowest(settling) == "fs"


# AREA

def test_cell_area_agrees_with_signoff_at_one_cell():
    # the generator's box against Magic's box of the same listed cell in the primitives' sign-off
    drawn = loop.cell_area(loop.area_check_params())
    assert drawn == pytest.approx(loop.AREA_CHECK[1], rel=0.1)


# THE COMMITTED DESIGN FILE

def committed():
    return tomllib.loads((ROOT / "design" / "vref.toml").read_text())


def test_design_file_holds_the_chosen_sizes():
    text = (ROOT / "design" / "vref.toml").read_text()
    assert text.splitlines()[0] == f"# {loop.GENERATED}"
    saved = committed()
    figures = {"point": {key: 1.0 for key in loop.POINT_NAMES + ("isub",)}, "bound": ("x", 1e-9),
               "ibias_nominal": 1e-9, "ibias_range": (1e-9, 2e-9), "compliance": 1.0}
    fresh = tomllib.loads(loop.design_text(loop.CHOSEN, figures))
    for key in ("pair", "ratios", "device", "cells"):
        assert saved[key] == fresh[key], key


def test_committed_operating_point_is_the_chosen_core_s(tmp_path):
    point = loop.operating_point(loop.CHOSEN, loop.Condition(), tmp_path / "op")
    saved = committed()["operating_point"]
    for key in ("va", "vb", "vref", "pg1", "pg2", "vcp"):
        assert point[key] == pytest.approx(saved[key], abs=2e-3), key
    assert point["idd"] * 1e9 == pytest.approx(saved["supply_nA"], rel=0.01)
    assert point["isub"] * 1e9 == pytest.approx(saved["subthreshold_nA"], rel=0.01)
