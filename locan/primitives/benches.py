import argparse
import sys
import tomllib
from pathlib import Path

from locan.primitives import cells, composed, mim, res, values

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"
FREQUENCY = 1e5             # Hz, far below the plates' RC corner
STRING_VOLTS = 0.01         # across the string, so the voltage coefficients stay below 1e-6
TYPICAL = "tt"

# The extracted cell holds wiring that the hand value leaves out (met4 over the bottom
# plate, li and met1 straps) and the kit's voltage coefficients, so each corner bound
# is widened by this share. The typical row checks the hand value at 5 %.
ALLOWANCE = 0.01
HAND_AGREEMENT = 0.05
RATIO_SPREAD = 0.005
GENERATED = "written by locan.primitives.benches, do not edit"


# WHAT EACH CELL PRINTS

def string_of(params):
    if isinstance(params, composed.RingedParams):
        params = params.inner
    return params if isinstance(params, res.ResParams) else None


def is_mim(params):
    return isinstance(params, mim.MimParams)


def measured():
    return [params for params in cells.CELLS if is_mim(params) or string_of(params)]


def ports(params):
    return cells.draw(params).port_names()


def model_length(string):
    return string.l + res.HEAD_EXTRACTED / 1000


def figures(params, level):
    """Hand value of every figure at a kit level: {name: value}."""
    if is_mim(params):
        unit = values.mim_unit_ff(params.w, params.l, level)
        return {f"c_t{index}": count * unit for index, count in enumerate(params.counts, start=1)}
    string = string_of(params)
    segment = values.xhigh_segment_ohm(string.w, model_length(string), level)
    return {"r_end": string.segments * segment / 1000}


def ratios(params):
    if not is_mim(params):
        return {}
    first = params.counts[0]
    return {f"ratio_t{index}": count / first for index, count in enumerate(params.counts, start=1) if index > 1}


# DECKS

def mim_deck(params):
    names = ports(params)
    nodes = [name.lower() for name in names]
    tops = [node for node in nodes if node != "bot"]
    lines = [f"capacitance of each top plate of {params.name} to its bottom plate, {GENERATED}",
             f"Xdut {' '.join(nodes)} {params.name}",
             "Vbot bot 0 dc 0 ac 1"]
    lines += [f"V{node} {node} 0 dc 0 ac 0" for node in tops]
    lines += [".option gmin=1e-15", ".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for node in tops:
        lines.append(f"let c_{node} = 1e15 * imag(i(V{node})) / (2 * pi * {FREQUENCY:g})")
    for name in ratios(params):
        lines.append(f"let {name} = c_{name.split('_')[1]} / c_{tops[0]}")
    for name in [f"c_{node}" for node in tops] + list(ratios(params)):
        lines.append(f"print {name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def string_deck(params):
    nodes = [name.lower() for name in ports(params)]
    lines = [f"end-to-end resistance of {params.name}, {GENERATED}",
             f"Xdut {' '.join(nodes)} {params.name}",
             f"Vr0 r0 0 {STRING_VOLTS:g}",
             "Vr1 r1 0 0",
             "Vb b 0 0",
             ".option gmin=1e-15", ".control", "op",
             f"let r_end = {STRING_VOLTS:g} / i(Vr1) / 1000",
             "print r_end", ".endc", ".end", ""]
    return "\n".join(lines)


def deck(params):
    return mim_deck(params) if is_mim(params) else string_deck(params)


# ROWS

def corner_levels():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return {corner["name"]: (values.level(corner, "cap"), values.level(corner, "res")) for corner in corners}


def number(value):
    return f"{value:.6g}"


def rows(params):
    levels = corner_levels()
    kind = 0 if is_mim(params) else 1
    at = {corner: figures(params, pair[kind]) for corner, pair in levels.items()}
    unit, what = ("fF", "capacitance to the bottom plate") if is_mim(params) else ("kohm", "end-to-end resistance")
    typical = figures(params, "nom")
    text = []
    for name, hand in typical.items():
        spread = [at[corner][name] for corner in at]
        label = f"{name.split('_')[1].upper()} " if is_mim(params) else ""
        text.append(row(f"{params.name}_{name}", f"{params.name}.{name}", unit,
                        min(spread) * (1 - ALLOWANCE), max(spread) * (1 + ALLOWANCE),
                        f"{label}{what}, between the kit's low and high corner values"))
        text.append(row(f"{params.name}_{name}_hand", f"{params.name}.{name}", unit,
                        hand * (1 - HAND_AGREEMENT), hand * (1 + HAND_AGREEMENT),
                        f"{label}{what} against the hand value {number(hand)} {unit}",
                        "the hand value is worked out at the typical kit values only"))
    for name, ratio in ratios(params).items():
        text.append(row(f"{params.name}_{name}", f"{params.name}.{name}", "",
                        ratio * (1 - RATIO_SPREAD), ratio * (1 + RATIO_SPREAD),
                        f"{name.split('_')[1].upper()} over T1, against the count ratio {ratio:g}",
                        "matching of the ratio is judged at the typical corner, where the count ratio applies"))
    return text


def row(name, figure, unit, low, high, about, typical_only=None):
    lines = ["[[spec]]", f'name = "{name}"', f'figure = "{figure}"', f'cell = "{figure.split(".")[0]}"',
             f"min = {number(low)}", f"max = {number(high)}"]
    if unit:
        lines.append(f'unit = "{unit}"')
    if typical_only:
        lines += [f'corners = ["{TYPICAL}"]', f'reason = "{typical_only}"']
    lines.append(f'about = "{about}"')
    return "\n".join(lines) + "\n"


def measured_in(group):
    return [params for params in measured() if params in cells.GROUPS[group]]


def values_file(group):
    return Path("signoff") / f"primitives-{group}.values.toml"


def config(group):
    text = [f"# {GENERATED}", ""]
    for params in measured_in(group):
        text += ["[[bench]]", f'name = "{params.name}"', f'deck = "benches/{params.name}.sp"', ""]
    for params in measured_in(group):
        text += [entry for entry in rows(params)]
    return "\n".join(text)


def outputs(root):
    root = Path(root)
    files = {root / values_file(group): config(group) for group in cells.GROUPS if measured_in(group)}
    for params in measured():
        files[root / "benches" / f"{params.name}.sp"] = deck(params)
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the value benches of the passive primitives and their rows.")
    parser.add_argument("--root", default=str(ROOT))
    args = parser.parse_args(argv)
    for path, text in outputs(args.root).items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
