from dataclasses import dataclass
from pathlib import Path

from locan.sizing import fit

ROOT = Path(__file__).resolve().parents[2]
GENERATED = "written by locan.sizing.units (make sizing), do not edit"
CONFIG = Path("signoff") / "primitives.units.toml"
# The corner bounds come from sweeps of the generator's netlist, widened by 2 %. The extracted
# unit also carries drain and source areas and perimeters, which moved the pfet unit by +2.5 %
# at ss and -2.1 % at ff (2026-12-25), both towards the middle of its band.
# The fitted law is asked to hold within 10 % at tt.
ALLOWANCE = 0.02
FIT_AGREEMENT = 0.10
TYPICAL = "tt"


@dataclass
class Bias:
    unit: str               # key of fit.UNITS
    gate: float             # |V_GS|, V
    role: str               # where the core uses the unit
    law: object             # fitted law of that region
    fitted: float           # A, the law's current at the bias, tt and 27 C


def biases(chosen, table):
    """One bias for each fitted unit, where the chosen core (or the study of its pair) uses it."""
    point = chosen.prediction.nominal
    laws = chosen.laws
    result = [
        Bias(chosen.sub, point.va, "M1 of the chosen core", laws.subthreshold,
             float(laws.subthreshold.current(fit.T0, point.va))),
        Bias(chosen.sat, point.va, "M3 of the chosen core", laws.pair,
             float(laws.pair.factor(fit.T0) * (point.va - laws.pair.vth(fit.T0)) ** 2)),
        Bias("pfet_01v8", point.vsg7, "P7 of the chosen core", laws.mirror_sat,
             float(laws.mirror_sat.factor(fit.T0) * (point.vsg7 - laws.mirror_sat.vth(fit.T0)) ** 2)),
    ]
    used = {bias.unit for bias in result}
    for figures in table:
        other = figures.get("study")
        if other is None or other.sat in used:
            continue
        other_point, pair = other.prediction.nominal, other.laws.pair
        result.append(Bias(other.sat, other_point.va, f"M3 of the {other.sub} with {other.sat} study", pair,
                           float(pair.factor(fit.T0) * (other_point.va - pair.vth(fit.T0)) ** 2)))
        used.add(other.sat)
    return result


def bench_name(bias):
    return f"{fit.UNITS[bias.unit].name}_id"


def deck(bias):
    params = fit.UNITS[bias.unit]
    lines = [f"drain current of {params.name} at the bias of {bias.role}, {GENERATED}"]
    if fit.is_pmos(params):
        lines += [f"Xdut d g vdd vdd {params.name}", "Vdd vdd 0 {vdd}",
                  f"Vg vdd g dc {bias.gate:.4f}", f"Vd vdd d dc {fit.DRAIN_VOLTS[1]:g}",
                  ".option gmin=1e-15", ".control", "op", "let id_na = -i(Vd) * 1e9"]
    else:
        lines += [f"Xdut d g 0 0 {params.name}", f"Vd d 0 dc {fit.DRAIN_VOLTS[1]:g}",
                  f"Vg g 0 dc {bias.gate:.4f}",
                  ".option gmin=1e-15", ".control", "op", "let id_na = -i(Vd) * 1e9"]
    lines += ["print id_na", ".endc", ".end", ""]
    return "\n".join(lines)


def corner_currents(data, bias):
    """Drain current at the bias from the fit's own sweeps at 27 C, per corner (A)."""
    return {corner: fit.current_at(data[(bias.unit, corner)][(fit.T0, fit.DRAIN_VOLTS[1])], bias.gate)
            for corner in fit.CORNERS}


def number(value):
    return f"{value:.6g}"


def rows(data, bias):
    name = fit.UNITS[bias.unit].name
    figure = f"{bench_name(bias)}.id_na"
    spread = corner_currents(data, bias)
    low, high = min(spread.values()) * 1e9, max(spread.values()) * 1e9
    fitted = bias.fitted * 1e9
    return [
        "\n".join(["[[spec]]", f'name = "{name}_id"', f'figure = "{figure}"', f'cell = "{name}"',
                   f"min = {number(low * (1 - ALLOWANCE))}", f"max = {number(high * (1 + ALLOWANCE))}",
                   'unit = "nA"',
                   f'about = "drain current at {bias.gate:.4f} V of gate drive, the bias of {bias.role}, '
                   f'between the sweeps of tt, ss and ff"']),
        "\n".join(["[[spec]]", f'name = "{name}_id_fit"', f'figure = "{figure}"', f'cell = "{name}"',
                   f"min = {number(fitted * (1 - FIT_AGREEMENT))}", f"max = {number(fitted * (1 + FIT_AGREEMENT))}",
                   'unit = "nA"', f'corners = ["{TYPICAL}"]',
                   'reason = "the law is fitted at the typical corner only"',
                   f'about = "drain current against the fitted law, {number(fitted)} nA"']),
    ]


def config(data, chosen_biases):
    text = [f"# {GENERATED}", ""]
    for bias in chosen_biases:
        text += ["[[bench]]", f'name = "{bench_name(bias)}"', f'deck = "benches/{bench_name(bias)}.sp"', ""]
    for bias in chosen_biases:
        for entry in rows(data, bias):
            text += [entry, ""]
    return "\n".join(text)


def outputs(root, data, chosen, table):
    root = Path(root)
    chosen_biases = biases(chosen, table)
    files = {root / CONFIG: config(data, chosen_biases)}
    for bias in chosen_biases:
        files[root / "benches" / f"{bench_name(bias)}.sp"] = deck(bias)
    return files


def write(root, data, chosen, table):
    for path, text in outputs(root, data, chosen, table).items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(path)
