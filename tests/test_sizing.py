import math
import os
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from locan.primitives import cells, matched
from locan.sizing import design, fit, model, units
from locan.sizing.fit import FitError

ROOT = Path(__file__).resolve().parents[1]
KQ = 8.617333262e-5


# EQUATIONS

def test_mobility_cancels_in_the_ideal_reference():
    current, reference = model.ideal()
    assert model.beta in current.free_symbols
    assert model.beta not in reference.free_symbols


def test_ideal_reference_against_hand_value():
    _, reference = model.ideal()
    values = {model.V_TH9: 0.5, model.eta: 2.2, model.kq: KQ, model.T: 300.15, model.N: 8, model.K: 4,
              model.k: 1, model.S3: 1 / 192, model.S9: 1 / 192}
    overdrive3 = 2.2 * KQ * 300.15 * math.log(8) / (1 - 1 / math.sqrt(4))
    assert float(reference.subs(values)) == pytest.approx(0.5 + overdrive3, rel=1e-12)


def test_zero_tc_ratio_in_closed_form():
    (ratio,) = model.zero_tc_ratio()
    values = {model.K_T: 0.7e-3, model.K: 4, model.S3: 1 / 192, model.S9: 1 / 192, model.eta: 2.2,
              model.k: 1, model.kq: KQ}
    hand = math.exp(0.7e-3 * (1 - 1 / math.sqrt(4)) / (2.2 * KQ))
    assert float(ratio.subs(values)) == pytest.approx(hand, rel=1e-12)
    _, reference = model.ideal()
    linear = reference.subs(model.V_TH9, model.V_TH9 - model.K_T * (model.T - model.T_0))
    slope = sp.diff(linear, model.T).subs(values).subs(model.N, hand)
    assert abs(float(slope)) < 1e-15


def test_core_equations_without_modulation_are_the_ideal_ones():
    delta, overdrive, current, reference = model.core_equations()
    values = {model.lam_sat: 0, model.lam_sub: 0, model.lam_p: 0, model.eta: 2.2, model.kq: KQ, model.T: 300.15,
              model.N: 8, model.K: 4, model.k: 1, model.n3: 1, model.n9: 1, model.factor: 4e-7,
              model.factor9: 4e-7, model.V_TH9: 0.5}
    overdrive3 = 2.2 * KQ * 300.15 * math.log(8) / 0.5
    assert float(reference.subs(values)) == pytest.approx(0.5 + overdrive3, rel=1e-12)
    assert float(current.subs(values)) == pytest.approx(4e-7 * overdrive3 ** 2, rel=1e-12)


def test_modulation_raises_the_drain_side_current():
    factor = model.clm(model.lam_sat, model.vdd - model.vsg7)
    assert float(factor.subs({model.lam_sat: 0.01, model.vdd: 1.8, model.vsg7: 0.9, model.vfit: 0.9})) == 1.0
    assert float(factor.subs({model.lam_sat: 0.01, model.vdd: 1.8, model.vsg7: 0.8, model.vfit: 0.9})) \
        == pytest.approx(1.001)


# FITS ON CURVES WRITTEN HERE

def square_curve(vth=0.5, factor=4e-7, temperature=27.0):
    gate = np.arange(0, 1.8001, 0.005)
    current = np.where(gate > vth, factor * (gate - vth) ** 2, 0) + 1e-15
    return fit.Curve(gate, current, temperature, 0.9)


def weak_curve(eta=1.8, v_ref=0.6, temperature=27.0):
    gate = np.arange(0, 1.8001, 0.005)
    current = 1e-9 * np.exp((gate - v_ref) / (eta * fit.thermal_volts(temperature)))
    return fit.Curve(gate, current, temperature, 0.9)


def test_square_fit_recovers_the_law():
    found = fit.square_fit(square_curve(), 5e-9, 5e-8)
    assert found.vth == pytest.approx(0.5, abs=1e-6)
    assert found.factor == pytest.approx(4e-7, rel=1e-5)
    assert found.error < 1e-5


def test_weak_fit_recovers_the_slope_factor():
    found = fit.weak_fit(weak_curve(temperature=-40.0), 0.4, 0.6)
    assert found.eta == pytest.approx(1.8, rel=1e-9)
    assert found.v_ref_current == pytest.approx(0.6, abs=1e-9)


def test_window_too_narrow_fails():
    curve = fit.Curve(np.array([0.1, 0.2, 0.3, 0.4]), np.array([1e-9, 2e-9, 4e-9, 8e-9]), 27.0, 0.9)
    with pytest.raises(FitError, match="at least 5"):
        fit.weak_fit(curve, 0.1, 0.4)


def test_narrow_window_is_widened_to_enough_points():
    found = fit.weak_fit(weak_curve(), 0.500, 0.505)
    assert found.points >= fit.MIN_POINTS


def test_modulation_from_three_drain_voltages():
    lam = 0.02
    gate = np.arange(0, 1.8001, 0.005)
    curves = {(27, drain): fit.Curve(gate, 1e-7 * (gate + 0.1) * (1 + lam * drain), 27.0, drain)
              for drain in fit.DRAIN_VOLTS}
    assert fit.modulation(curves, 27, 0.7) == pytest.approx(lam / (1 + 0.9 * lam), rel=1e-9)


def test_temperature_laws():
    temperatures = [-40, 0, 27, 85]
    law = fit.quadratic(temperatures, [0.5 - 1e-3 * (t - 27) + 2e-6 * (t - 27) ** 2 for t in temperatures])
    assert (law.a0, law.a1, law.a2) == pytest.approx((0.5, -1e-3, 2e-6), rel=1e-6)
    power = fit.power(temperatures, [3e-7 * ((t + 273.15) / 300.15) ** -1.5 for t in temperatures])
    assert (power.b0, power.exponent) == pytest.approx((3e-7, -1.5), rel=1e-9)


@pytest.mark.parametrize("values", [[0.5, math.nan, 0.4], [0.5, 0.4]])
def test_quadratic_refuses_bad_values(values):
    with pytest.raises(FitError):
        fit.quadratic(list(range(len(values))), values)


def test_power_refuses_a_negative_value():
    with pytest.raises(FitError):
        fit.power([-40, 27, 85], [1e-7, -1e-7, 2e-7])


def test_sweep_file_missing_or_garbled(tmp_path):
    with pytest.raises(FitError, match="no sweep"):
        fit.read_sweep(tmp_path / "none.txt", 27, 0.9, False)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.0 1e-12\n0.005 abc\n")
    with pytest.raises(FitError):
        fit.read_sweep(garbled, 27, 0.9, False)
    short = tmp_path / "short.txt"
    short.write_text("".join(f"{0.1 * i} {1e-9 * i} {i}\n" for i in range(10)))
    with pytest.raises(FitError, match="two finite columns"):
        fit.read_sweep(short, 27, 0.9, False)


def test_pmos_sweep_is_read_as_gate_drive(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("".join(f"{1.8 - 0.1 * i:.3f} {-1e-9 * (i + 1)}\n" for i in range(10)))
    curve = fit.read_sweep(path, 27, 0.9, True)
    assert curve.gate[0] == pytest.approx(0.0) and curve.gate[-1] == pytest.approx(0.9)
    assert curve.current[-1] == pytest.approx(1e-8)


# WALKS OF THE INJECTED CURRENT

def walk_file(tmp_path, last_injection=0.0, rows=3, walks=2, columns=5):
    lines = []
    for walk in range(walks):
        for step in range(rows):
            injection = last_injection if step == rows - 1 else 2e-8
            lines.append(" ".join([f"{injection:g}"] + [f"{walk + 0.1 * step:g}"] * (columns - 1)))
    path = tmp_path / "walk.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_walk_keeps_the_last_row_of_each_walk(tmp_path):
    rows = design.walked_points(walk_file(tmp_path), 3, 2)
    assert [row[1] for row in rows] == pytest.approx([0.2, 1.2])


def test_walk_that_does_not_end_at_zero_fails(tmp_path):
    with pytest.raises(FitError, match="does not end"):
        design.walked_points(walk_file(tmp_path, last_injection=1e-9), 3, 2)


def test_walk_with_a_row_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FitError, match="expected 3 walks"):
        design.walked_points(walk_file(tmp_path), 3, 3)
    path = walk_file(tmp_path)
    path.write_text(path.read_text().replace("1.2", "x", 1))
    with pytest.raises(FitError, match="not a row of numbers"):
        design.walked_points(path, 3, 2)


@pytest.mark.parametrize("line", ["Warning : Nodeset on non-existent node - xcore.a, ignored",
                                  "Error: could not find a valid modelname",
                                  "Error on line 12 : unknown subckt: xdut d g 0 0 nokit_unit"])
def test_log_that_names_a_missing_node_or_model_fails(line):
    with pytest.raises(FitError, match="ngspice says"):
        fit.check_log(f"Circuit: core\n{line}\nDoing analysis at TEMP = 27\n", "run")


def test_clean_log_passes():
    fit.check_log("Circuit: core\nDoing analysis at TEMP = 27\nNo. of Data Rows : 21\n", "run")


# CHOICE RULES

def figures(window=0.3, supply=100e-9, vref=0.7, **more):
    return {"sub": "a", "sat": "b", "window": window, "supply": supply, "vref": vref, **more}


def test_window_just_under_the_limit_is_rejected():
    assert "apart" in design.verdict(figures(window=design.WINDOW_MIN - 0.001))
    assert design.verdict(figures(window=design.WINDOW_MIN + 0.001)) is None


def test_supply_just_over_the_budget_is_rejected():
    assert "budget" in design.verdict(figures(supply=design.SUPPLY_BUDGET * 1.001))
    assert design.verdict(figures(supply=design.SUPPLY_BUDGET * 0.999)) is None


def test_pair_without_a_design_is_rejected():
    assert "no zero-slope design" in design.verdict(figures(failure="the slope keeps its sign"))


def test_highest_reference_is_chosen_in_either_order():
    low, high = figures(vref=0.6, sat="low"), figures(vref=0.7, sat="high")
    assert design.choose_pair([low, high])["sat"] == "high"
    assert design.choose_pair([high, low])["sat"] == "high"
    with pytest.raises(FitError):
        design.choose_pair([figures(window=0.1)])


class Stub:
    def __init__(self, box_tc, slope):
        self.box_tc, self.slope = box_tc, slope


@pytest.mark.parametrize("label, predicted, simulated, agrees", [
    ("N", Stub(50, 1e-5), Stub(99.9, 1e-4), True),
    ("N", Stub(50, 1e-5), Stub(100.1, 1e-4), False),
    ("N", Stub(50, 1e-5), Stub(24.9, 1e-4), False),
    ("N/2", Stub(500, -3e-4), Stub(500, -5.99e-4), True),
    ("N/2", Stub(500, -3e-4), Stub(500, -6.01e-4), False),
    ("2N", Stub(500, 3e-4), Stub(500, -3e-4), False),
    ("2N", Stub(500, 3e-4), Stub(500, 1.49e-4), False),
])
def test_agreement_limits(label, predicted, simulated, agrees):
    study = design.Study("a", "b", None, None, 0.0, predicted)
    assert design.Comparison(label, 8, study, simulated).agrees() is agrees


def test_tc_limit_is_the_specification_row():
    rows = tomllib.loads((ROOT / "signoff" / "vref.limits.toml").read_text())["spec"]
    assert design.tc_limit() == next(row["max"] for row in rows if row["name"] == "tc")


# CORE NETLIST

def test_core_is_built_from_primitive_netlists():
    sizes = design.sizes_for(8)
    parts = design.primitives(sizes)
    text = design.core_netlist(sizes)
    for params in parts.values():
        assert f".subckt {params.name} " in text
    assert parts["subthreshold_pair"].ratio == 8
    assert parts["saturation_pair"].ratio == design.PAIR_RATIO
    assert parts["saturation_mirror"].counts == (1, 1, design.OUTPUT_RATIO, 1)
    assert "m=" not in text.lower().replace("gmin=", "")


def test_odd_ratio_doubles_the_small_side():
    sizes = design.sizes_for(3)
    assert sizes.m1_units == matched.PairParams("p", "nfet_g5v0d10v5", w=2, l=8, ratio=3).small_units == 2
    rows = {name: units for name, _, units, _ in design.device_rows(sizes)}
    assert rows["M2"] == 3 * rows["M1"]


def test_fitted_units_are_listed_cells():
    listed = {params.name for params in cells.CELLS}
    for params in fit.UNITS.values():
        assert params.name in listed, params.name


# THE STUDY AGAINST NGSPICE

@pytest.fixture(scope="module")
def study(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    return design.study(root=tmp_path_factory.mktemp("sizing"))


def test_model_box_tc_at_the_chosen_ratio(study):
    _, _, chosen, rows = study
    at_n = rows[1]
    assert at_n.label == "N" and at_n.ratio == chosen.sizes.ratio
    assert at_n.study.prediction.box_tc > 0 and at_n.simulated.box_tc > 0
    assert 0.5 <= at_n.tc_ratio <= 2.0, (at_n.study.prediction.box_tc, at_n.simulated.box_tc)


def test_model_slope_at_half_the_ratio(study):
    half = study[3][0]
    assert half.slope_ratio > 0, "opposite signs"
    assert 0.5 <= half.slope_ratio <= 2.0, (half.study.prediction.slope, half.simulated.slope)


@pytest.mark.xfail(reason="listed miss: from 55 C up the core at 2N runs in a second state of some uA, where "
                          "the subthreshold pair is far above threshold and the model's exponential law does not "
                          "hold (signoff/pending, locan:study:model_at_double_ratio)", strict=False)
def test_model_slope_at_twice_the_ratio(study):
    double = study[3][2]
    assert double.slope_ratio > 0, "opposite signs"
    assert 0.5 <= double.slope_ratio <= 2.0, (double.study.prediction.slope, double.simulated.slope)


def test_halving_the_ratio_fails_the_tc_row(study):
    half = study[3][0]
    assert half.simulated.box_tc > design.tc_limit()
    assert not half.simulated.stopped, "the core stopped, so the figure is not a running core's"


def test_every_point_of_the_chosen_core_runs(study):
    assert not study[3][1].simulated.stopped


def test_design_file_holds_the_chosen_sizes(study):
    _, _, chosen, _ = study
    committed = design.DESIGN.read_text()
    assert committed.splitlines()[0] == f"# {design.GENERATED}"
    fresh = tomllib.loads(design.design_text(chosen))
    saved = tomllib.loads(committed)
    for key in ("pair", "ratios", "device", "cells"):
        assert saved[key] == fresh[key], key
    for key, value in fresh["operating_point"].items():
        assert saved["operating_point"][key] == pytest.approx(value, rel=1e-2), key


def test_unit_benches_are_current(study, tmp_path):
    data, table, chosen, _ = study
    for path, text in units.outputs(tmp_path, data, chosen, table).items():
        committed = ROOT / path.relative_to(tmp_path)
        assert committed.is_file(), f"{committed} is missing, run make sizing"
        if path.suffix == ".sp":
            assert committed.read_text() == text, committed
            continue
        fresh, saved = tomllib.loads(text), tomllib.loads(committed.read_text())
        assert saved["bench"] == fresh["bench"]
        assert [row["name"] for row in saved["spec"]] == [row["name"] for row in fresh["spec"]]
        for old, new in zip(saved["spec"], fresh["spec"]):
            assert (old["min"], old["max"]) == pytest.approx((new["min"], new["max"]), rel=1e-3), old["name"]


def test_unit_rows_bound_the_corners_and_the_fit(study):
    data, table, chosen, _ = study
    rows = {row["name"]: row for row in tomllib.loads((ROOT / units.CONFIG).read_text())["spec"]}
    for bias in units.biases(chosen, table):
        name = fit.UNITS[bias.unit].name
        spread = [value * 1e9 for value in units.corner_currents(data, bias).values()]
        assert rows[f"{name}_id"]["min"] == pytest.approx(min(spread) * (1 - units.ALLOWANCE), rel=1e-3)
        assert rows[f"{name}_id"]["max"] == pytest.approx(max(spread) * (1 + units.ALLOWANCE), rel=1e-3)
        fitted = rows[f"{name}_id_fit"]
        assert fitted["corners"] == ["tt"]
        assert fitted["min"] == pytest.approx(bias.fitted * 1e9 * 0.9, rel=1e-3)
        assert fitted["max"] == pytest.approx(bias.fitted * 1e9 * 1.1, rel=1e-3)


def test_configuration_includes_the_unit_rows():
    config = tomllib.loads((ROOT / "signoff" / "primitives-mos.toml").read_text())
    assert str(units.CONFIG) in config["include"]
    listed = set(config["library"]["cells"])
    rows = tomllib.loads((ROOT / units.CONFIG).read_text())["spec"]
    assert rows and {row["cell"] for row in rows} <= listed


# LINE FIGURE OF THE PLAIN MIRRORS

SUPPLIES = [round(1.0 + 0.01 * index, 2) for index in range(96)]


@pytest.mark.parametrize("sense", [1, -1])
def test_line_figure_of_a_straight_curve(sense):
    vref = {v: 0.74 + sense * 0.009 * (v - 1.8) for v in SUPPLIES}
    found = design.line_figures(vref, 1.8)
    assert found["line"] == pytest.approx(0.009 * 0.55 / 0.74 / 0.55 * 100)
    assert found["slope_mv_v"] == pytest.approx(sense * 9)
    assert found["lowest_vdd"] == pytest.approx(1.0)


def test_line_figure_of_a_humped_curve_is_not_its_end_slope():
    vref = {v: 0.74 - 0.02 * (v - 1.67) ** 2 for v in SUPPLIES}
    found = design.line_figures(vref, 1.8)
    assert found["line"] == pytest.approx(0.02 * 0.28 ** 2 / vref[1.8] / 0.55 * 100)
    assert found["slope_mv_v"] == pytest.approx(-0.02 * (0.28 ** 2 - 0.27 ** 2) / 0.55 * 1e3)


def test_lowest_supply_stops_at_the_first_point_past_one_percent():
    vref = {v: 0.74 if v >= 1.3 else 0.74 * (0.99 - 0.001) for v in SUPPLIES}
    assert design.line_figures(vref, 1.8)["lowest_vdd"] == pytest.approx(1.3)
    vref[1.29] = 0.74 * 0.9905
    assert design.line_figures(vref, 1.8)["lowest_vdd"] == pytest.approx(1.29)


def test_line_figure_without_the_ends_fails():
    with pytest.raises(FitError):
        design.line_figures({1.8: 0.74, 1.4: 0.73}, 1.8)
