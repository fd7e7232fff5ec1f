import argparse
import dataclasses
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from locan.post import tc
from locan.primitives import matched, mos
from locan.sizing import fit, model, units
from locan.sizing.fit import FitError

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "zero_tc.toml"    # the part-1 core; the final sizes are design/vref.toml
RUNS = ROOT / "build" / "sizing" / "core"
GENERATED = "written by locan.sizing.design (make sizing), do not edit"

# CHOICES
SUB_UNIT = "g5v0d10v5"
SAT_UNIT = "01v8"
MIRROR_UNIT = "pfet_01v8"
PAIR_RATIO = 4              # K: the saturation pair's overdrives are 2 and 1 times V_A - V_B
OUTPUT_RATIO = 1            # k: P9 over P7
M9_UNITS = 1
CANDIDATES = [("g5v0d10v5", "01v8"), ("g5v0d10v5", "01v8_lvt"), ("01v8", "01v8_lvt")]
WINDOW_MIN = 0.25           # V, between the pair's thresholds
SUPPLY_BUDGET = 150e-9      # A at tt, 27 C
LOOPS = 5                   # fit windows moved to the operating point this many times
WIDEN = 1.25                # a window spans the operating current divided and multiplied by this


# WINDOWS AT THE OPERATING POINT

def first_windows(data, sub, corner):
    curves = data[(sub, corner)]
    params = fit.UNITS[sub]
    gate = {t: fit.constant_current_threshold(curves, t, params) for t in fit.TEMPERATURES}
    return {"sub": {t: (gate[t] - 0.3, gate[t] - 0.15) for t in gate},
            "pair": {t: (3e-9, 5e-8) for t in gate}, "load": {t: (5e-9, 1e-7) for t in gate},
            "mirror_sub": {t: (1e-9, 3e-8) for t in gate}, "mirror_sat": {t: (5e-9, 8e-8) for t in gate}}


def windows_at(points, sizes):
    def around(value):
        return (value / WIDEN, value * WIDEN)
    result = {key: {} for key in ("sub", "pair", "load", "mirror_sub", "mirror_sat")}
    for t, point in points.items():
        result["sub"][t] = (point.vb - 0.03, point.va + 0.03)
        result["pair"][t] = (point.current / (sizes.pair_ratio * sizes.m3_units) / WIDEN,
                             point.current / sizes.m3_units * WIDEN)
        result["load"][t] = around(sizes.output_ratio * point.current / sizes.m9_units)
        result["mirror_sub"][t] = around(point.subthreshold / sizes.p5_units)
        result["mirror_sat"][t] = around(point.current / sizes.p7_units)
    return result


def fit_laws(data, windows, sub, sat, corner):
    return model.Laws(fit.fit_weak(data[(sub, corner)], windows["sub"]),
                      fit.fit_square(data[(sat, corner)], windows["pair"]),
                      fit.fit_square(data[(sat, corner)], windows["load"]),
                      fit.fit_square(data[(MIRROR_UNIT, corner)], windows["mirror_sub"]),
                      fit.fit_square(data[(MIRROR_UNIT, corner)], windows["mirror_sat"]))


def sizes_for(ratio, sub=SUB_UNIT):
    pair = matched.PairParams("probe", fit.UNITS[sub].device, w=1, l=1, ratio=max(1, int(round(ratio))))
    return model.Sizes(ratio=ratio, pair_ratio=PAIR_RATIO, output_ratio=OUTPUT_RATIO,
                       m1_units=pair.small_units, m3_units=1, m9_units=M9_UNITS)


@dataclass
class Study:
    sub: str
    sat: str
    laws: model.Laws
    sizes: model.Sizes
    zero_slope_ratio: float
    prediction: model.Prediction


def settle(data, sizes, sub, sat, corner="tt"):
    """Laws fitted where the core of these sizes operates, at every fit temperature."""
    windows = first_windows(data, sub, corner)
    for _ in range(LOOPS):
        laws = fit_laws(data, windows, sub, sat, corner)
        points = {t: model.solve(laws, sizes, t) for t in fit.TEMPERATURES}
        windows = windows_at(points, sizes)
    return fit_laws(data, windows, sub, sat, corner)


def choose_ratio(data, sub=SUB_UNIT, sat=SAT_UNIT, corner="tt"):
    """N from the zero-slope condition, rounded to the whole number whose predicted box TC is lower."""
    ratio = None
    sizes = sizes_for(8, sub)
    for _ in range(LOOPS):
        laws = settle(data, sizes, sub, sat, corner)
        ratio = model.zero_slope_ratio(laws, sizes)
        sizes = sizes_for(ratio, sub)
    options = []
    for whole in sorted({max(2, math.floor(ratio)), max(2, math.ceil(ratio))}):
        sizes = sizes_for(whole, sub)
        laws = settle(data, sizes, sub, sat, corner)
        options.append(Study(sub, sat, laws, sizes, ratio, model.predict(laws, sizes)))
    return min(options, key=lambda study: study.prediction.box_tc)


def study_at(data, ratio, sub=SUB_UNIT, sat=SAT_UNIT, corner="tt"):
    sizes = sizes_for(ratio, sub)
    laws = settle(data, sizes, sub, sat, corner)
    return Study(sub, sat, laws, sizes, float("nan"), model.predict(laws, sizes))


# CHOICE OF THE PAIR

def pair_figures(data, sub, sat, corner="tt"):
    """Threshold window and, where the core has an operating point, the zero-slope design."""
    sub_vt = fit.constant_current_threshold(data[(sub, corner)], fit.T0, fit.UNITS[sub])
    sat_vt = fit.constant_current_threshold(data[(sat, corner)], fit.T0, fit.UNITS[sat])
    figures = {"sub": sub, "sat": sat, "sub_vt": sub_vt, "sat_vt": sat_vt, "window": sub_vt - sat_vt}
    try:
        study = choose_ratio(data, sub, sat, corner)
    except (FitError, ValueError) as error:
        figures["failure"] = str(error)
        return figures
    point = study.prediction.nominal
    figures.update(study=study, ratio=study.sizes.ratio, zero_slope_ratio=study.zero_slope_ratio, vref=point.vref,
                   box_tc=study.prediction.box_tc, current=point.current, supply=point.supply(study.sizes),
                   va=point.va, overdrive=point.va - float(study.laws.pair.vth(fit.T0)), depth=sub_vt - point.va)
    return figures


def verdict(figures):
    """Why a pair is rejected, or None for a pair that meets the rules."""
    if figures["window"] < WINDOW_MIN:
        return f"the thresholds are {figures['window'] * 1e3:.0f} mV apart, under {WINDOW_MIN * 1e3:.0f} mV"
    if "failure" in figures:
        return f"no zero-slope design: {figures['failure']}"
    if figures["supply"] > SUPPLY_BUDGET:
        return (f"the core draws {figures['supply'] * 1e9:.0f} nA at tt, 27 C with the listed units, over the "
                f"{SUPPLY_BUDGET * 1e9:.0f} nA budget")
    return None


def choose_pair(table):
    """Of the pairs that meet the rules, the one with the highest V_REF, on which every relative budget rests."""
    fitting = [figures for figures in table if verdict(figures) is None]
    if not fitting:
        raise FitError("no device pair meets the rules")
    return max(fitting, key=lambda figures: figures["vref"])


# MODEL AGAINST NGSPICE

@dataclass
class Comparison:
    label: str              # N/2, N or 2N
    ratio: float
    study: Study
    simulated: object       # Simulated

    @property
    def tc_ratio(self):
        return self.simulated.box_tc / self.study.prediction.box_tc

    @property
    def slope_ratio(self):
        return self.simulated.slope / self.study.prediction.slope

    def agrees(self):
        """Box TC within a factor of 2 at N, signed slope in sign and within a factor of 2 elsewhere."""
        ratio = self.tc_ratio if self.label == "N" else self.slope_ratio
        return 0.5 <= ratio <= 2.0


def compare(data, chosen, root=RUNS):
    ratio = int(round(chosen.sizes.ratio))
    rows = []
    for label, value in (("N/2", ratio / 2), ("N", ratio), ("2N", 2 * ratio)):
        study = chosen if label == "N" else study_at(data, value, chosen.sub, chosen.sat)
        simulated = simulate(study.sizes, study.prediction.nominal, root=root, tag=f"n{value:g}_tt",
                             sub=chosen.sub, sat=chosen.sat)
        rows.append(Comparison(label, value, study, simulated))
    return rows


# CORE NETLIST FROM THE PRIMITIVES

def cell_name(kind, device, w, l, stack=1, suffix=""):
    def size(value):
        return f"{value:g}".replace(".", "p")
    parts = [f"locan_{kind}_{device}", f"w{size(w)}", f"l{size(l)}"] + ([f"s{stack}"] if stack > 1 else [])
    return "_".join(parts + ([suffix] if suffix else []))


def primitives(sizes, sub=SUB_UNIT, sat=SAT_UNIT):
    """The generator parameters of every part of the core."""
    unit_sub, unit_sat, unit_mirror = fit.UNITS[sub], fit.UNITS[sat], fit.UNITS[MIRROR_UNIT]
    ratio = int(round(sizes.ratio))
    counts = (sizes.p7_units, 1, sizes.output_ratio * sizes.p7_units, sizes.p7_units)
    return {
        "subthreshold_pair": matched.PairParams(
            cell_name("pair", unit_sub.device, unit_sub.w, unit_sub.l, unit_sub.stack, f"n{ratio}_d"),
            unit_sub.device, w=unit_sub.w, l=unit_sub.l, stack=unit_sub.stack, ratio=ratio, dummies=True),
        "saturation_pair": matched.PairParams(
            cell_name("pair", unit_sat.device, unit_sat.w, unit_sat.l, unit_sat.stack, f"n{sizes.pair_ratio}"),
            unit_sat.device, w=unit_sat.w, l=unit_sat.l, stack=unit_sat.stack, ratio=sizes.pair_ratio),
        "subthreshold_mirror": matched.MirrorParams(
            cell_name("mirror", unit_mirror.device, unit_mirror.w, unit_mirror.l, unit_mirror.stack, "11"),
            unit_mirror.device, w=unit_mirror.w, l=unit_mirror.l, stack=unit_mirror.stack,
            counts=(sizes.p5_units, sizes.p5_units)),
        "saturation_mirror": matched.MirrorParams(
            cell_name("mirror", unit_mirror.device, unit_mirror.w, unit_mirror.l, unit_mirror.stack,
                      "".join(str(count) for count in counts)),
            unit_mirror.device, w=unit_mirror.w, l=unit_mirror.l, stack=unit_mirror.stack, counts=counts),
        "load": dataclasses.replace(unit_sat),
    }


def core_netlist(sizes, sub=SUB_UNIT, sat=SAT_UNIT):
    parts = primitives(sizes, sub, sat)
    text = [matched.netlist(parts[key]) for key in
            ("subthreshold_pair", "saturation_pair", "subthreshold_mirror", "saturation_mirror")]
    text.append(mos.netlist(parts["load"]))
    lines = ["* core of the reference with plain mirrors, " + GENERATED,
             ".subckt locan_vref_core VDD VSS VREF IBIAS A B PG1 PG2",
             f"XM12 A A PG1 B VSS VSS {parts['subthreshold_pair'].name}",
             f"XM34 PG2 A B B VSS VSS {parts['saturation_pair'].name}",
             f"XP56 PG1 A VDD VDD {parts['subthreshold_mirror'].name}",
             f"XP7_10 PG2 B VREF IBIAS VDD VDD {parts['saturation_mirror'].name}"]
    lines += [f"XM9_{index} VREF VREF VSS VSS {parts['load'].name}" for index in range(1, sizes.m9_units + 1)]
    lines += [".ends", ""]
    return "\n".join(text) + "\n" + "\n".join(lines)


INJECTED = 20e-9            # A into node A at the start of each walk
INJECTION_STEP = 1e-9
ZERO_STATE = 1e-9           # A of supply current, below which the core has stopped


def temp_deck(sizes, point, corner, pdk_root, sub=SUB_UNIT, sat=SAT_UNIT):
    """V_REF against temperature at one corner, with the IBIAS output into a diode of the saturation unit.

    The core has a zero state, which a DC solution can land on. At each temperature the deck
    therefore walks a current injected into node A down to zero, starting from the .nodeset,
    so that each point is taken on the running branch.
    """
    steps = int(round(INJECTED / INJECTION_STEP))
    nodeset = f" v(pg1)={sizes.vdd - point.vsg5:.4f} v(pg2)={sizes.vdd - point.vsg7:.4f}"
    return core_deck(f"core of the reference against temperature at {corner}", sizes, point, corner, pdk_root,
                     sub, sat, nodeset, [
                         f"dc Iinj {INJECTED:g} 0 -{INJECTION_STEP:g}",
                         f"print v(vref)[{steps}] v(a)[{steps}] v(b)[{steps}] i(Vdd)[{steps}]",
                         f"dc Iinj {INJECTED:g} 0 -{INJECTION_STEP:g} temp {model.GRID[0]:g} "
                         f"{model.GRID[-1]:g} 5",
                         "wrdata temp.txt v(vref) v(a) v(b) i(Vdd)"])


def core_deck(title, sizes, point, corner, pdk_root, sub, sat, more_nodeset, analyses):
    """The core with IBIAS into a diode of the saturation unit, an idle injector into node A and a
    .nodeset on the predicted operating point, then the analyses at 27 C."""
    load = fit.UNITS[sat]
    return "\n".join([
        f"{title}, {GENERATED}",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
        core_netlist(sizes, sub, sat).rstrip(),
        "Xcore vdd 0 vref ibias a b pg1 pg2 locan_vref_core",
        f"Xuser ibias ibias 0 0 {load.name}",
        f"Vdd vdd 0 {sizes.vdd}",
        "Iinj vdd a dc 0",
        f".nodeset v(a)={point.va:.4f} v(b)={point.vb:.4f} v(vref)={point.vref:.4f}{more_nodeset}",
        ".option gmin=1e-15",
        ".control", "set wr_singlescale", f"option temp={fit.T0:g}",
        *analyses,
        ".endc", ".end", ""])


@dataclass
class Simulated:
    temperatures: list
    vref: list
    va: list
    vb: list
    supply: list            # A, drawn from VDD
    box_tc: float
    slope: float
    nominal: dict           # operating point at 27 C

    @property
    def stopped(self):
        """Temperatures at which the walk ended in the zero state."""
        return [t for t, current in zip(self.temperatures, self.supply) if current < ZERO_STATE]


def walked_points(path, rows_per_walk, walks, columns=5):
    """The last row of each injection walk, where the injected current is zero."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError:
            raise FitError(f"{path} line {number}: not a row of numbers: {line!r}") from None
    return walk_ends(path, rows, rows_per_walk, walks, columns)


def walk_ends(path, rows, rows_per_walk, walks, columns):
    """The last of each walk's rows, checked to count right and to end at zero injected current."""
    if len(rows) != rows_per_walk * walks or any(len(row) != columns for row in rows):
        raise FitError(f"{path}: expected {walks} walks of {rows_per_walk} rows of {columns} columns, "
                       f"got {len(rows)} rows")
    last = [rows[(index + 1) * rows_per_walk - 1] for index in range(walks)]
    if any(abs(row[0]) > INJECTION_STEP * 1e-6 for row in last):
        raise FitError(f"{path}: a walk does not end at zero injected current")
    return last


def simulate(sizes, point, corner="tt", root=RUNS, tag=None, sub=SUB_UNIT, sat=SAT_UNIT):
    folder = Path(root) / (tag or f"n{int(round(sizes.ratio))}_{corner}")
    log = fit.run_deck(folder, temp_deck(sizes, point, corner, fit.pdk_root(), sub, sat), "temp.txt")
    rows = walked_points(folder / "temp.txt", int(round(INJECTED / INJECTION_STEP)) + 1, len(model.GRID))
    temperatures = [float(t) for t in model.GRID]
    vref, va, vb = ([row[column] for row in rows] for column in (1, 2, 3))
    supply = [-row[4] for row in rows]
    printed = dict(re.findall(r"^(\S+)\[\d+\] = (\S+)$", log, re.M))
    try:
        nominal = {name: float(printed[key]) for name, key in
                   (("vref", "v(vref)"), ("va", "v(a)"), ("vb", "v(b)"), ("supply", "i(vdd)"))}
    except (KeyError, ValueError):
        raise FitError(f"{folder}: the operating point at 27 C is not printed, see ngspice.out") from None
    nominal["supply"] = -nominal["supply"]
    return Simulated(temperatures, vref, va, vb, supply, tc.box_tc(temperatures, vref),
                     tc.slope(temperatures, vref), nominal)


# DESIGN FILE

def device_rows(sizes, sub=SUB_UNIT, sat=SAT_UNIT):
    unit_sub, unit_sat, unit_mirror = fit.UNITS[sub], fit.UNITS[sat], fit.UNITS[MIRROR_UNIT]
    ratio = int(round(sizes.ratio))
    rows = [("M1", unit_sub, sizes.m1_units, "subthreshold pair, diode at node A"),
            ("M2", unit_sub, sizes.m1_units * ratio, "subthreshold pair, gate on B"),
            ("M3", unit_sat, sizes.m3_units, "saturation pair, gate on A"),
            ("M4", unit_sat, sizes.m3_units * sizes.pair_ratio, "saturation pair, diode at node B"),
            ("M9", unit_sat, sizes.m9_units, "load, diode at VREF"),
            ("P5", unit_mirror, sizes.p5_units, "subthreshold mirror diode"),
            ("P6", unit_mirror, sizes.p5_units, "subthreshold mirror, feeds node A"),
            ("P7", unit_mirror, sizes.p7_units, "saturation mirror diode"),
            ("P8", unit_mirror, sizes.p7_units, "saturation mirror, feeds node B"),
            ("P9", unit_mirror, sizes.output_ratio * sizes.p7_units, "saturation mirror, feeds VREF"),
            ("P10", unit_mirror, sizes.p7_units, "saturation mirror, sources IBIAS")]
    return rows


def design_text(study):
    sizes = study.sizes
    point = study.prediction.nominal
    parts = primitives(sizes, study.sub, study.sat)
    lines = [f"# {GENERATED}", "",
             "[pair]", f'subthreshold = "{fit.UNITS[study.sub].device}"',
             f'saturation = "{fit.UNITS[study.sat].device}"', f'mirror = "{fit.UNITS[MIRROR_UNIT].device}"', "",
             "[ratios]", f"N = {int(round(sizes.ratio))}", f"K = {sizes.pair_ratio}",
             f"k = {sizes.output_ratio}", ""]
    for name, unit, units, role in device_rows(sizes, study.sub, study.sat):
        lines += [f"[device.{name}]", f'device = "{unit.device}"', f"w = {unit.w:g}", f"l = {unit.l:g}",
                  f"stack = {unit.stack}", f"units = {units}", f'role = "{role}"', ""]
    lines += ["[cells]"] + [f'{key} = "{params.name}"' for key, params in parts.items()] + [""]
    lines += ["# operating point predicted at tt, 27 C, for .nodeset lines", "[operating_point]",
              f"vdd = {sizes.vdd:g}", f"va = {point.va:.4f}", f"vb = {point.vb:.4f}", f"vref = {point.vref:.4f}",
              f"pg1 = {sizes.vdd - point.vsg5:.4f}", f"pg2 = {sizes.vdd - point.vsg7:.4f}",
              f"current_nA = {point.current * 1e9:.3g}", f"subthreshold_nA = {point.subthreshold * 1e9:.3g}", ""]
    return "\n".join(lines)


# PLAIN MIRRORS: LINE AND HEADROOM

GATE_CAPACITANCE = 8.3e-15  # F/um^2 of the thin oxide, for the VREF charge-up estimate
LOAD = 2e-12                # F on VREF, the load of every settling row
LINE_LOW, LINE_HIGH = 1.4, 1.95


def supply_deck(sizes, point, pdk_root, sub=SUB_UNIT, sat=SAT_UNIT):
    """V_REF against VDD at tt, 27 C; each point restarts from a current injected into node A."""
    return core_deck("core of the reference against VDD at tt", sizes, point, "tt", pdk_root, sub, sat, "", [
        f"dc Iinj {INJECTED:g} 0 -{INJECTED / 4:g} Vdd {LINE_HIGH} 1.0 -0.01",
        "wrdata supply.txt v(vref) i(Vdd)"])


def plain_mirror_figures(study, root=RUNS):
    folder = Path(root) / "supply"
    fit.run_deck(folder, supply_deck(study.sizes, study.prediction.nominal, fit.pdk_root(), study.sub, study.sat),
                 "supply.txt")
    supplies = [round(LINE_HIGH - 0.01 * index, 2) for index in range(int(round((LINE_HIGH - 1.0) / 0.01)) + 1)]
    rows = walked_points(folder / "supply.txt", 5, len(supplies), columns=3)
    figures = line_figures(dict(zip(supplies, (row[1] for row in rows))), study.sizes.vdd)
    cold = model.solve(study.laws, study.sizes, -40.0)
    gate = fit.UNITS[study.sat]
    charge = (study.sizes.m9_units * gate.w * gate.l * gate.stack * GATE_CAPACITANCE + LOAD) * cold.vref
    return dict(figures, charge_up_cold=charge / (study.sizes.output_ratio * cold.current),
                subthreshold_cold=cold.subthreshold, current_cold=cold.current)


def line_figures(vref, nominal_vdd):
    """vref: {VDD: V_REF}. Line figure (max - min over the supply range, %/V), end-to-end slope (mV/V)
    and the lowest VDD down to which V_REF stays within 1 % of its nominal value."""
    if nominal_vdd not in vref or LINE_LOW not in vref or LINE_HIGH not in vref:
        raise FitError(f"the supply sweep lacks {LINE_LOW}, {nominal_vdd} or {LINE_HIGH} V")
    nominal = vref[nominal_vdd]
    inside = [value for supply, value in vref.items() if LINE_LOW <= supply <= LINE_HIGH]
    line = (max(inside) - min(inside)) / nominal / (LINE_HIGH - LINE_LOW) * 100
    lowest = nominal_vdd
    for supply in sorted((v for v in vref if v < nominal_vdd), reverse=True):
        if abs(vref[supply] / nominal - 1) > 0.01:
            break
        lowest = supply
    return {"line": line, "slope_mv_v": (vref[LINE_HIGH] - vref[LINE_LOW]) / (LINE_HIGH - LINE_LOW) * 1e3,
            "lowest_vdd": lowest}


# REPORT

def law_rows(laws):
    rows = []
    for name, law in (("M1, M2 (weak)", laws.subthreshold), ("M3, M4 (square)", laws.pair),
                      ("M9 (square)", laws.load), ("P5, P6 (square)", laws.mirror_sub),
                      ("P7 to P10 (square)", laws.mirror_sat)):
        if isinstance(law, fit.WeakDevice):
            rows.append(f"{name:20} V(1 nA) = {law.v_ref_current(fit.T0):.4f} V, K_T = {law.k_t * 1e3:.3f} mV/K, "
                        f"curvature {law.v_ref_current.a2 * 1e6:+.3f} uV/K^2, eta = {law.eta(fit.T0):.4f} "
                        f"with {law.eta.a1:+.3e}/K and {law.eta.a2:+.3e}/K^2, lambda = {law.modulation(fit.T0):.4f}/V, "
                        f"fit error {law.error:.3f} in ln I, law residual {law.v_ref_current.residual * 1e3:.2f} mV")
        else:
            rows.append(f"{name:20} V_TH = {law.vth(fit.T0):.4f} V, K_T = {law.k_t * 1e3:.3f} mV/K, "
                        f"curvature {law.vth.a2 * 1e6:+.3f} uV/K^2, beta/2 = {law.factor.b0 * 1e9:.1f} nA/V^2 "
                        f"T^{law.factor.exponent:.2f}, lambda = {law.modulation(fit.T0):.4f}/V, "
                        f"fit error {law.error * 100:.1f} % in I, law residual {law.vth.residual * 1e3:.2f} mV")
    return rows


def report(table, chosen, rows, mirrors, corners):
    point = chosen.prediction.nominal
    lines = [f"# {GENERATED}", "", "## fitted laws at tt in the core's own region (27 C values)"]
    lines += law_rows(chosen.laws)
    lines += ["", "## device pairs"]
    for figures in table:
        reason = verdict(figures)
        name = f"{figures['sub']} with {figures['sat']}"
        head = f"{name:26} window {figures['window'] * 1e3:.0f} mV"
        if "failure" in figures:
            lines.append(f"{head}; {reason}")
            continue
        lines.append(f"{head}, N = {figures['ratio']:g} (zero slope at {figures['zero_slope_ratio']:.2f}), "
                     f"V_REF {figures['vref']:.4f} V, box TC {figures['box_tc']:.1f} ppm/C, "
                     f"supply {figures['supply'] * 1e9:.0f} nA, M3 overdrive {figures['overdrive'] * 1e3:.0f} mV, "
                     f"M1 {figures['depth'] * 1e3:.0f} mV below threshold; "
                     + (f"rejected: {reason}" if reason else
                        ("chosen" if figures["sub"] == chosen.sub and figures["sat"] == chosen.sat else "meets the rules")))
    lines += ["", "## chosen core at tt, 27 C",
              f"N = {chosen.sizes.ratio:g} (zero slope at {chosen.zero_slope_ratio:.3f}, closed form "
              f"{model.ideal_ratio(chosen.laws, chosen.sizes):.3f}), K = {chosen.sizes.pair_ratio}, "
              f"k = {chosen.sizes.output_ratio}",
              f"predicted V_REF {point.vref:.4f} V, V_A {point.va:.4f} V, V_B {point.vb:.4f} V, core current "
              f"{point.current * 1e9:.2f} nA, subthreshold branch {point.subthreshold * 1e9:.2f} nA, supply "
              f"{point.supply(chosen.sizes) * 1e9:.1f} nA",
              "", "## model against ngspice at tt, -40 to 85 C"]
    for row in rows:
        sim, pred = row.simulated, row.study.prediction
        stopped = f", stopped at {len(sim.stopped)} of {len(sim.temperatures)} temperatures" if sim.stopped else ""
        lines.append(f"{row.label:4} N = {row.ratio:g}: box TC {pred.box_tc:.1f} / {sim.box_tc:.1f} ppm/C "
                     f"(ratio {row.tc_ratio:.2f}), slope {pred.slope * 1e3:+.4f} / {sim.slope * 1e3:+.4f} mV/K "
                     f"(ratio {row.slope_ratio:.2f}), V_REF(27 C) {pred.nominal.vref:.4f} / {sim.nominal['vref']:.4f} V, "
                     f"supply {pred.nominal.supply(row.study.sizes) * 1e9:.1f} / {sim.nominal['supply'] * 1e9:.1f} nA"
                     f"{stopped}; {'agrees' if row.agrees() else 'MISS'}")
    halved, limit = rows[0].simulated.box_tc, tc_limit()
    lines += [f"halving N gives a simulated box TC of {halved:.0f} ppm/C, {halved - limit:.0f} ppm/C past the "
              f"{limit:.0f} ppm/C of the tc row",
              "", "## plain mirrors at tt (the next issue's budgets)",
              f"line {mirrors['line']:.2f} %/V ({mirrors['slope_mv_v']:.1f} mV/V) from {LINE_LOW} to {LINE_HIGH} V, "
              f"V_REF within 1 % of its 1.8 V value down to {mirrors['lowest_vdd']:.2f} V",
              f"at -40 C: core current {mirrors['current_cold'] * 1e9:.2f} nA, subthreshold branch "
              f"{mirrors['subthreshold_cold'] * 1e9:.2f} nA, VREF charge-up (Q_M9 + 2 pF V_REF) / I_P9 "
              f"{mirrors['charge_up_cold'] * 1e6:.0f} us",
              "ngspice at the five corners, 1.8 V: " + ", ".join(
                  f"{corner} box TC {run.box_tc:.1f} ppm/C, V_REF(27 C) {run.nominal['vref']:.4f} V, supply "
                  f"{run.nominal['supply'] * 1e9:.1f} nA" + (" (stopped)" if run.stopped else "")
                  for corner, run in corners.items()), ""]
    return "\n".join(lines)


REPORT = ROOT / "design" / "sizing.txt"
PROCESS_CORNERS = ("ss", "ff", "sf", "fs")
LIMITS = ROOT / "signoff" / "vref.limits.toml"


def tc_limit():
    """The tc row's maximum (ppm/C) from the specification table."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return float(next(row["max"] for row in rows if row["name"] == "tc"))


def study(jobs=None, root=None):
    """Sweeps, pair table, chosen core and the three-point comparison, with runs under root."""
    sweeps, cores = (fit.RUNS, RUNS) if root is None else (Path(root) / "sweeps", Path(root) / "core")
    data = fit.sweep_all(jobs=jobs, root=sweeps)
    table = [pair_figures(data, sub, sat) for sub, sat in CANDIDATES]
    pick = choose_pair(table)
    chosen = choose_ratio(data, pick["sub"], pick["sat"])
    rows = compare(data, chosen, cores)
    return data, table, chosen, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the reference core from the zero-TC condition.")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core it may use)")
    parser.add_argument("--output", default=str(DESIGN))
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        data, table, chosen, rows = study(args.jobs)
        mirrors = plain_mirror_figures(chosen)
        corners = {"tt": rows[1].simulated}
        for corner in PROCESS_CORNERS:
            corners[corner] = simulate(chosen.sizes, chosen.prediction.nominal, corner=corner,
                                       sub=chosen.sub, sat=chosen.sat)
    except (FitError, tc.CurveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, text in ((args.output, design_text(chosen)), (args.report, report(table, chosen, rows, mirrors, corners))):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    print(Path(args.report).read_text())
    print(args.output)
    units.write(ROOT, data, chosen, table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
