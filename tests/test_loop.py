import copy
import re
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from locan.sizing import extract, loop
from locan.sizing.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


# NETLIST

# the generator's netlists, so that these tests need no extraction
GEN = replace(loop.CHOSEN, extracted=False)


def test_every_role_of_the_core_has_its_own_cell():
    names = [params.name for params in loop.cells(GEN).values()]
    assert len(names) == len(set(names))


def test_every_cell_of_the_chosen_core_is_a_listed_primitive():
    from locan.primitives import cells as listed
    by_name = {params.name: params for params in listed.CELLS}
    for role, params in loop.cells(loop.CHOSEN).items():
        assert by_name.get(params.name) == params, role


def test_two_roles_on_one_cell_are_refused():
    same = replace(GEN, bias_sink=GEN.load)
    with pytest.raises(loop.FitError, match="share a cell"):
        loop.cells(same)


def test_quiet_roles_lose_their_mismatch_and_no_other():
    text = loop.core_netlist(GEN, quiet=("saturation_mirror",))
    parts = loop.cells(GEN)
    mirror = parts["saturation_mirror"].name
    head = text.index(f".subckt {mirror} ")
    assert text[text.index("\n", head) + 1:].startswith(".param mismatch_factor=0\n")
    assert text.count("mismatch_factor=0") == 1


def test_core_holds_the_planned_nodes():
    text = loop.core_netlist(GEN)
    assert f".subckt {loop.SUBCKT} {loop.PORTS}" in text
    assert "XC2 PG1 A D2 VSS" in text and "XC3 PG2 A D3 VSS" in text, "both nMOS cascodes have their gates on A"
    assert "VREF" not in text.split("XC2")[1].split("\n")[0], "no cascode gate on VREF (review finding 10)"


def test_drain_capacitor_in_the_chosen_core_and_not_in_its_lever():
    assert "XCD2 D2 VSS" in loop.core_netlist(GEN)
    bare = dict(loop.LEVERS)["no capacitor on the M2 drain"]
    assert "XCD2" not in loop.core_netlist(replace(bare, extracted=False))


def test_routing_allowance_on_every_routed_node_and_lumped_caps_added():
    text = loop.core_netlist(replace(GEN, lumped=(("A", "PG1", 1e-13),)))
    for node in loop.ROUTED:
        assert f"CR_{node} {node} VSS 3e-14" in text
    assert "CL1 A PG1 1e-13" in text
    assert "CR_" not in loop.core_netlist(replace(GEN, routing=0))


@pytest.mark.parametrize("label", [label for label, _ in loop.LEVERS + loop.STYLES])
def test_every_connection_gives_each_port_of_its_cell_one_net(label):
    core = replace(dict(loop.LEVERS + loop.STYLES)[label], extracted=False)
    parts = loop.cells(core)
    placed = loop.connections(core)
    assert len({instance for instance, _, _, _ in placed}) == len(placed)
    for instance, role, nets, _ in placed:
        ports = extract.subckt(loop.cell_text(parts[role]), parts[role].name)[0]
        assert len(nets) == len(ports), instance
        assert set(nets) <= set(loop.PORTS.split()) | {"D3"}, instance


def test_pmos_bulks_are_ports_of_every_cell():
    # a bulk named vdd inside a subcircuit of our own would be a local net
    text = loop.core_netlist(GEN)
    devices = [line for line in text.splitlines() if "sky130_fd_pr__pfet" in line]
    assert devices
    for line in devices:
        assert line.split()[4] == "B", line


def test_plain_style_has_no_cascode_bias():
    plain = replace(loop.STYLES[2][1], extracted=False)
    assert "bias_diode" not in loop.cells(plain)
    assert "XPB" not in loop.core_netlist(plain)


def test_nodeset_counts_negative_guesses_from_vdd():
    line = loop.nodeset({"a": 0.7, "pg1": -0.5}, 1.4)
    assert line == ".nodeset v(a)=0.7000 v(pg1)=0.9000"


# DEVICE TABLE

def show_entry(vds, vdsat):
    return {"id": 1e-9, "vgs": 0.5, "vds": vds, "vth": 0.4, "vdsat": vdsat, "gm": 1e-8, "cgg": 1e-14}


def device(name, drain, gate, source):
    return extract.Device(name, (drain, gate, source, "B"), "nfet_01v8", 0.42, 10.0)


def test_chains_join_a_stack_through_its_inner_nets_in_either_order():
    stack = [device("X0", "n1", "G", "S"), device("X1", "n2", "G", "n1"), device("X2", "D", "G", "n2")]
    for devices in (stack, stack[::-1]):
        found = loop.chains(devices, ["D", "G", "S", "B"])
        assert [sorted(d.name for d in chain) for chain in found] == [["X0", "X1", "X2"]]


def test_chains_split_at_a_change_of_gate_and_at_a_shared_net():
    devices = [device("X0", "n1", "G", "S"), device("X1", "D", "GC", "n1"),      # bottom and cascode
               device("X2", "m", "G", "S"), device("X3", "D", "G", "m"), device("X4", "D", "G", "m"),  # m carries 3
               device("X5", "S", "S", "S"), device("X6", "B", "B", "S")]          # tied-off dummies
    found = sorted(sorted(d.name for d in chain) for chain in loop.chains(devices, ["D", "G", "GC", "S", "B"]))
    assert found == [["X0"], ["X1"], ["X2"], ["X3"], ["X4"]]


def generator_show(core, vds_of):
    """A show table of every device of the generator core, with vds from vds_of(instance, device)."""
    table = {}
    for instance, role in loop.instance_roles(core).items():
        for dev in loop.cell_devices(core, role):
            # the show table prints a name cut to its column
            table[loop.device_name(instance, dev)[:loop.SHOW_WIDTH]] = show_entry(vds_of(instance, dev), 0.05)
    return table


def test_the_saturating_device_is_the_one_with_the_largest_drain_voltage_in_either_order():
    core = replace(loop.CHOSEN, extracted=False)
    for top in (True, False):
        # the last gate of each stack (drain end) against the first, in both orders
        def vds(instance, dev):
            position = int(dev.name.rsplit("_", 1)[1]) if dev.name.count("_") >= 2 else 1
            return 0.1 + (0.01 * position if top else -0.01 * position)
        kept = loop.saturating_devices(core, generator_show(core, vds))
        m1 = [label for label in kept if label.startswith("xm34.xm1_1_")]
        assert m1 == ([f"xm34.xm1_1_{core.sat.stack} (gate G1)"] if top else ["xm34.xm1_1_1 (gate G1)"])


def test_saturating_devices_keep_bottom_and_cascode_of_a_cascoded_mirror():
    core = replace(loop.CHOSEN, extracted=False)
    kept = loop.saturating_devices(core, generator_show(core, lambda instance, dev: -0.2))
    unit = [label for label in kept if label.startswith("xpt.xm0_1_")]
    assert sorted(label.split(" ", 1)[1] for label in unit) == ["(gate G)", "(gate GC)"]


def test_a_device_missing_from_the_show_table_is_refused():
    core = replace(loop.CHOSEN, extracted=False)
    table = generator_show(core, lambda instance, dev: 0.3)
    table.pop(next(name for name in table if name.startswith("m.xcore.xm34.xm1_1_1.")))
    with pytest.raises(MeasureError, match="lacks"):
        loop.saturating_devices(core, table)


def test_two_devices_that_print_alike_are_refused():
    with pytest.raises(MeasureError, match="one name"):
        loop.shown_names(["m.xcore.xpt.x1.msky130_fd_pr__a", "m.xcore.xpt.x1.msky130_fd_pr__b"])


def test_a_table_without_core_devices_is_refused():
    core = replace(loop.CHOSEN, extracted=False)
    with pytest.raises(MeasureError):
        loop.saturating_devices(core, {"m.xuser.x1_1": show_entry(0.3, 0.1)})


def test_m1_is_found_by_its_connections():
    core = replace(loop.CHOSEN, extracted=False)
    assert loop.sub_current(core) == "@m.xcore.xm12.xm1_1_1.msky130_fd_pr__nfet_g5v0d10v5[id]"


# NODE CAPACITANCE

def test_node_rows_count_a_coupling_on_both_nets():
    rows = loop.node_rows({("A", "PG1"): 2e-15, ("A", "VSS"): 5e-15, ("PG1", loop.INSIDE): 1e-15})
    assert rows["A"] == {"PG1": 2e-15, "VSS": 5e-15}
    assert rows["PG1"] == {"A": 2e-15, loop.INSIDE: 1e-15}
    assert set(rows) == set(loop.SIGNALS)


def test_lumped_capacitance_keeps_core_nets_only(monkeypatch):
    table = {("A", "PG1"): 2e-15, ("VDD", "VSS"): 9e-15, ("B", loop.INSIDE): 1e-15, ("B", "VDD"): 3e-15}
    monkeypatch.setattr(loop, "node_capacitance", lambda core: table)
    assert loop.lumped_capacitance(loop.CHOSEN) == (("A", "PG1", 2e-15), ("B", "VDD", 3e-15))


def test_placements_follow_the_core_subcircuit():
    found = {instance: nets for instance, _, nets in loop.placements(loop.CHOSEN)}
    assert found["xm12"] == ["A", "A", "D2", "B", "VSS", "VSS"]
    assert found["xcd2"] == ["D2", "VSS"]


# SCRATCH START-UP

def test_slowest_sample_is_the_lowest_cold_current_in_either_order():
    for first, second in ((1.1e-9, 1.3e-9), (1.3e-9, 1.1e-9)):
        release = {f"ss, {loop.COLD} C, 1.4 V, seed 3": first, f"sf, {loop.COLD} C, 1.4 V, seed 7": second,
                   f"ss, {loop.HOT} C, 1.4 V, seed 1": 0.5e-9, f"ss, {loop.COLD} C, 1.95 V, seed 2": 0.6e-9}
        assert loop.slowest_sample(release) == (("ss", 3, first) if first < second else ("sf", 7, second))


def test_slowest_sample_without_a_cold_sample_fails():
    with pytest.raises(MeasureError):
        loop.slowest_sample({f"ss, {loop.HOT} C, 1.4 V, seed 1": 1e-9})


def test_sense_copies_sit_on_the_core_nodes():
    lines = loop.sense_lines(loop.CHOSEN, loop.ALL_SENSES, 1.4)
    assert any(line.startswith("Xspg1 spg1 pg1 vdd vdd ") for line in lines)
    assert any(line.startswith("Xspg2 spg2 pg2 vdd vdd ") for line in lines)
    assert any(line.startswith("Xsb sb b 0 0 ") for line in lines)
    assert "Vsb sb 0 dc 0.9" in lines


# BUDGET VERDICTS

def start_run(settle=100e-6, isub=10e-9, settled=True):
    return {"settle": settle, "settled": settled, "release": 50e-6, "final": 0.74, "middle": 0.74,
            "running": 0.74, "isub": isub, "falling": False, "thresholds": {}, "clamp": True, "vd2": 0.3}


def fake():
    """A result and figures shaped as study() and figures_of() return them, every budget met."""
    corners = loop.CORNERS
    temps = {c: {"temperatures": [-40, 27, 85], "vref": [0.74, 0.7401, 0.7401], "slope": 1e-6, "box_tc": 10.0}
             for c in corners}
    line = {t: {"line": 0.1, "slope": 1e-3, "psrr": -60.0, "gain": 1e-3} for t in (-40, 27, 85)}
    rooms = {c: {"vref": 0.74, "idd": 100e-9, "isub": 10e-9} for c in corners}
    charge = {c: {"simulated": 60e-6, "predicted": 50e-6, "slew": 1e4, "fastest": 1e4} for c in corners}
    headroom = {f"{c}, {t} C": {"worst": ("xm34.x1 (gate G1)", 0.15), "shift": -0.001}
                for c in corners for t in (loop.COLD, loop.HOT)}
    starts = {start: start_run(isub=(80e-9 if start.temp == loop.HOT else 2e-9))
              for start in loop.start_matrix(loop.CHOSEN)}
    result = {"done": {("branches",): {"sum": 100e-9}, **{("cold", c): {"isub": 1e-9} for c in corners}},
              "settling": {c: {"t63": 30e-6, "t99": 100e-6, "tau_ac": 20e-6, "overshoot": 0.0} for c in corners},
              "slowest": "ss", "lumped": {"t63": 30e-6, "t99": 100e-6},
              "spread": {c: (0.74, 0.01, 0.015) for c in corners}, "groups": {"one": 0.01, "two": 0.01},
              "area": {"one": 10000.0}, "starts": starts, "sample": ("ss", 4, 1e-9), "sample_start": start_run()}
    figures = {"temps": temps, "lines": {c: copy.deepcopy(line) for c in corners}, "rooms": rooms,
               "charge": charge, "headroom": headroom}
    return result, figures


def set_start(result, corner, temp, vdd, **values):
    start = next(s for s in result["starts"] if (s.corner, s.temp, s.vdd) == (corner, temp, vdd))
    result["starts"][start].update(values)


def verdicts(result, figures):
    return {row[0]: row[5] for row in loop.budget_rows(result, figures)}


def test_every_budget_of_the_fake_is_met():
    result, figures = fake()
    assert all(met in (True, None) for met in verdicts(result, figures).values())


@pytest.mark.parametrize("quantity, change", [
    ("closed-loop time constant", lambda r, f: r["settling"]["fs"].update(t63=40.1e-6)),
    ("mismatch spread sigma/mu", lambda r, f: r["spread"].update(sf=(0.74, 0.0156, 0.0211))),
    ("core supply current", lambda r, f: f["rooms"]["ff"].update(idd=160.1e-9)),
    ("residual slope", lambda r, f: f["temps"]["sf"].update(slope=-0.0501e-3)),
    ("dV_REF/dVDD", lambda r, f: f["lines"]["fs"][85].update(slope=-3.01e-3)),
    ("lowest VDD", lambda r, f: f["headroom"]["sf, -40 C"].update(worst=("xpt.x3 (gate G)", 0.099))),
    ("lowest VDD", lambda r, f: f["headroom"]["fs, -40 C"].update(shift=0.00201)),
    ("lowest VDD at 85 C", lambda r, f: f["headroom"]["ss, 85 C"].update(worst=("xpt.x3 (gate G)", 0.099))),
    ("lowest VDD at 85 C", lambda r, f: f["headroom"]["fs, 85 C"].update(shift=-0.00201)),
    ("VREF charge-up", lambda r, f: f["charge"]["ss"].update(simulated=80.1e-6)),
    ("scratch-injector start-up", lambda r, f: set_start(r, "sf", loop.HOT, loop.VDD_HIGH, settle=150.1e-6)),
    ("scratch-injector start-up", lambda r, f: set_start(r, "fs", loop.COLD, loop.VDD_LOW, settled=False)),
    ("scratch-injector start-up", lambda r, f: r["sample_start"].update(settle=150.1e-6)),
    ("scratch injector", lambda r, f: set_start(r, "sf", loop.HOT, loop.VDD_LOW, isub=loop.INJECTOR * 1.001)),
])
def test_a_figure_just_past_its_budget_is_not_met(quantity, change):
    result, figures = fake()
    change(result, figures)
    assert verdicts(result, figures)[quantity] is False


@pytest.mark.parametrize("quantity, change", [
    ("closed-loop time constant", lambda r, f: r["settling"]["fs"].update(t63=39.9e-6)),
    ("mismatch spread sigma/mu", lambda r, f: r["spread"].update(sf=(0.74, 0.0155, 0.0209))),
    ("core supply current", lambda r, f: f["rooms"]["ff"].update(idd=159.9e-9)),
    ("lowest VDD", lambda r, f: f["headroom"]["sf, -40 C"].update(worst=("xpt.x3 (gate G)", 0.101))),
    ("lowest VDD at 85 C", lambda r, f: f["headroom"]["sf, 85 C"].update(worst=("xpt.x3 (gate G)", 0.101))),
    ("scratch-injector start-up", lambda r, f: set_start(r, "sf", loop.HOT, loop.VDD_HIGH, settle=149.9e-6)),
    ("scratch injector", lambda r, f: set_start(r, "sf", loop.HOT, loop.VDD_LOW, isub=loop.INJECTOR * 0.999)),
])
def test_a_figure_just_inside_its_budget_is_met(quantity, change):
    result, figures = fake()
    change(result, figures)
    assert verdicts(result, figures)[quantity] is True


def test_the_injector_is_judged_against_the_hot_current_at_1v4_only():
    result, figures = fake()
    set_start(result, "sf", loop.HOT, loop.VDD_HIGH, isub=loop.INJECTOR * 2)
    set_start(result, "sf", loop.COLD, loop.VDD_LOW, isub=loop.INJECTOR * 2)
    assert verdicts(result, figures)["scratch injector"] is True


def test_a_hot_headroom_miss_leaves_the_cold_row_met():
    result, figures = fake()
    figures["headroom"]["fs, 85 C"]["worst"] = ("xpt.x7 (gate GC)", -0.2)
    found = verdicts(result, figures)
    assert found["lowest VDD"] is True and found["lowest VDD at 85 C"] is False


def test_headroom_without_hot_runs_fails():
    result, figures = fake()
    figures["headroom"] = {label: run for label, run in figures["headroom"].items() if "85 C" not in label}
    with pytest.raises(MeasureError, match="no headroom run at 85 C"):
        loop.budget_rows(result, figures)


def test_the_area_of_cells_is_shown_and_not_judged():
    result, figures = fake()
    result["area"]["two"] = 20000.0
    assert verdicts(result, figures)["area"] is None


def test_the_slowest_start_is_named_whichever_order():
    for first, second in ((120e-6, 110e-6), (110e-6, 120e-6)):
        result, figures = fake()
        set_start(result, "fs", loop.COLD, loop.VDD_LOW, settle=first)
        set_start(result, "ss", loop.HOT, loop.VDD_HIGH, settle=second)
        row = next(row for row in loop.budget_rows(result, figures) if row[0] == "scratch-injector start-up")
        assert row[4] == ("fs, -40 C, 1.4 V" if first > second else "ss, 85 C, 1.95 V")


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
               "ibias_nominal": 1e-9, "ibias_range": (1e-9, 2e-9), "compliance": 1.0, "vd2_range": (0.3, 0.3)}
    fresh = tomllib.loads(loop.design_text(loop.CHOSEN, figures))
    for key in ("pair", "ratios", "device", "cells", "drawing"):
        assert saved[key] == fresh[key], key
    for key in ("injector_nA", "release_share", "hold_us", "senses"):
        assert saved["startup"][key] == fresh["startup"][key], key


def test_committed_operating_point_is_the_chosen_core_s(tmp_path, monkeypatch):
    # the chosen core of extracted cells, drawn and extracted in a folder of this test's own
    monkeypatch.setattr(loop, "EXTRACTOR", extract.Extractor(tmp_path / "cells"))
    point = loop.operating_point(loop.CHOSEN, loop.Condition(), tmp_path / "op")
    saved = committed()["operating_point"]
    for key in ("va", "vb", "vref", "pg1", "pg2", "vcp"):
        assert point[key] == pytest.approx(saved[key], abs=2e-3), key
    assert point["idd"] * 1e9 == pytest.approx(saved["supply_nA"], rel=0.01)
    assert point["isub"] * 1e9 == pytest.approx(saved["subthreshold_nA"], rel=0.01)


def test_committed_lumped_comparison_agrees_within_a_quarter():
    # the 1 % time of the extracted core against the generator core with the extracted capacitors lumped on
    text = (ROOT / "design" / "loop.txt").read_text()
    found = re.findall(r"\(1 % time ratio ([0-9.]+)\)", text)
    assert len(found) == 1
    assert 0.8 <= float(found[0]) <= 1.25
