import argparse
import math
import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from locan.post import tc
from locan.primitives import matched, mim, mos
from locan.sizing import design, fit, measure
from locan.sizing.fit import FitError
from locan.sizing.measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "vref.toml"
REPORT = ROOT / "design" / "loop.txt"
RUNS = ROOT / "build" / "sizing" / "loop"
GENERATED = "written by locan.sizing.loop (make sizing), do not edit"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
HEADROOM_CORNERS = ("ss", "sf", "fs")
COLD, ROOM, HOT = -40, 27, 85
VDD, VDD_LOW, VDD_HIGH = 1.8, 1.4, 1.95
GMIN = 1e-15
LOAD = 2e-12                # F on VREF, the load of every settling row
SAMPLES = 40                # fixed seeds 1 to 40, one ngspice run each
INJECTED = 20e-9            # A walked into node A from here to zero before each point
WALK_STEP = 1e-9
STEP = 20e-12               # A, the small step into node A of the settling runs (about 1 % of the
                            # subthreshold current at -40 C)
STEP_AT = 10e-6
STEP_WINDOW = 1.5e-3
BAND = 0.01


# SIZES

@dataclass(frozen=True)
class Unit:
    device: str
    w: float                # um
    l: float                # um, one gate
    stack: int = 1          # gates in series


@dataclass(frozen=True)
class Core:
    """Every size of the core. Counts are units of one cell; the saturation mirror's counts are
    P7 (diode, M3's branch), P8 (M4's branch), P9 (VREF) and P10 (IBIAS)."""
    sub: Unit = Unit("nfet_g5v0d10v5", 2.8, 8)
    ratio: int = 8                              # N: M2 over M1
    sat: Unit = Unit("nfet_01v8", 0.42, 10, 5)
    pair_ratio: int = 2                         # M4 over M3, in units
    load: Unit = Unit("nfet_01v8", 0.42, 10, 5)
    load_units: int = 1
    mirror_sub: Unit = Unit("pfet_01v8_lvt", 0.42, 11, 2)
    sub_counts: tuple = (1, 1)                  # P5, P6
    sub_cascoded: bool = False
    mirror_sat: Unit = Unit("pfet_01v8_lvt", 0.42, 11, 2)
    sat_counts: tuple = (8, 4, 10, 2)
    sat_cascoded: bool = True
    cascode_m2: Unit = Unit("nfet_01v8_lvt", 1, 1)
    cascode_m3: Unit = Unit("nfet_01v8_lvt", 4, 1)
    bias_diode: Unit = Unit("pfet_01v8_lvt", 0.42, 20, 32)
    bias_sink: Unit = Unit("nfet_01v8", 0.42, 10, 20)
    drain_cap: tuple = ()                       # um, cap_mim_m3_1 from M2's drain to VSS, or () for none

    @property
    def current_ratio(self):
        """M4's current over M3's, set by P8 over P7."""
        return self.sat_counts[1] / self.sat_counts[0]

    @property
    def output_ratio(self):
        """k: P9 over P7."""
        return self.sat_counts[2] / self.sat_counts[0]


CHOSEN = Core()

# The levers of the cold time constant, each one change to the chosen core.
CAPPED = replace(CHOSEN, drain_cap=(14, 14))
LEVERS = [
    ("chosen core", CHOSEN),
    ("0.2 pF on the M2 drain (10 x 10 um cap_mim_m3_1)", replace(CHOSEN, drain_cap=(10, 10))),
    ("0.4 pF on the M2 drain (14 x 14 um)", CAPPED),
    ("0.8 pF on the M2 drain (20 x 20 um)", replace(CHOSEN, drain_cap=(20, 20))),
    ("saturation stacks of 6 gates (less saturation current, more gate on A)",
     replace(CHOSEN, sat=Unit("nfet_01v8", 0.42, 10, 6))),
    ("saturation stacks of 4 gates (more saturation current, less gate on A)",
     replace(CHOSEN, sat=Unit("nfet_01v8", 0.42, 10, 4))),
    ("M4 at M3's current (mirror 8:8:10:2, M4 of four units)", replace(CHOSEN, sat_counts=(8, 8, 10, 2), pair_ratio=4)),
    ("subthreshold pair of W = 2 um (less subthreshold current)", replace(CHOSEN, sub=Unit("nfet_g5v0d10v5", 2, 8))),
    ("subthreshold pair of W = 3.6 um (more subthreshold current)", replace(CHOSEN, sub=Unit("nfet_g5v0d10v5", 3.6, 8))),
    ("subthreshold mirror units of one 11 um gate", replace(CHOSEN, mirror_sub=Unit("pfet_01v8_lvt", 0.42, 11, 1))),
    ("saturation mirror units of one 11 um gate", replace(CHOSEN, mirror_sat=Unit("pfet_01v8_lvt", 0.42, 11, 1))),
    ("M9 of 12 gates fed by 4 units (k = 1/2, one long string)",
     replace(CHOSEN, load=Unit("nfet_01v8", 0.42, 10, 12), sat_counts=(8, 4, 4, 2))),
]

# The mirror styles compared at five corners.
STYLES = [
    ("cascoded saturation mirror, plain subthreshold mirror (chosen)", CHOSEN),
    ("every mirror cascoded from one bias", replace(CHOSEN, sub_cascoded=True)),
    ("plain pMOS mirrors (nMOS cascodes kept)", replace(CHOSEN, sub_cascoded=False, sat_cascoded=False)),
]

# Device groups whose mismatch is switched on one at a time, by cell role.
GROUPS = (("subthreshold pair M1, M2", ("subthreshold_pair",)),
          ("saturation pair M3, M4", ("saturation_pair",)),
          ("subthreshold mirror P5, P6", ("subthreshold_mirror",)),
          ("saturation mirror P7 to P10", ("saturation_mirror",)),
          ("load M9", ("load",)),
          ("cascodes, bias and capacitor", ("cascode_m2", "cascode_m3", "bias_diode", "bias_sink", "drain_cap")))


# CELLS AND NETLIST

def size_text(value):
    return f"{value:g}".replace(".", "p")


def unit_name(kind, unit, suffix=""):
    """Cell name in the library's convention, locan_[kind_]device_wW_lL[_sN][_suffix]."""
    parts = [f"locan_{kind + '_' if kind else ''}{unit.device}", f"w{size_text(unit.w)}", f"l{size_text(unit.l)}"]
    parts += [f"s{unit.stack}"] if unit.stack > 1 else []
    return "_".join(parts + ([suffix] if suffix else []))


def cells(core):
    """{role: generator parameters} of every cell of the core."""
    def mirror(unit, counts, cascoded):
        suffix = "".join(str(count) for count in counts) + ("_c" if cascoded else "")
        return matched.MirrorParams(unit_name("mirror", unit, suffix), unit.device, w=unit.w, l=unit.l,
                                    stack=unit.stack, counts=tuple(counts), cascode=cascoded)

    def device(unit):
        return mos.MosParams(unit_name("", unit), unit.device, w=unit.w, l=unit.l, stack=unit.stack)

    parts = {
        "subthreshold_pair": matched.PairParams(
            unit_name("pair", core.sub, f"n{core.ratio}_d"), core.sub.device, w=core.sub.w, l=core.sub.l,
            stack=core.sub.stack, ratio=core.ratio, dummies=True),
        "saturation_pair": matched.PairParams(
            unit_name("pair", core.sat, f"n{core.pair_ratio}"), core.sat.device, w=core.sat.w, l=core.sat.l,
            stack=core.sat.stack, ratio=core.pair_ratio),
        "subthreshold_mirror": mirror(core.mirror_sub, core.sub_counts, core.sub_cascoded),
        "saturation_mirror": mirror(core.mirror_sat, core.sat_counts, core.sat_cascoded),
        "load": device(core.load),
        "cascode_m2": device(core.cascode_m2),
        "cascode_m3": device(core.cascode_m3),
    }
    if core.sub_cascoded or core.sat_cascoded:
        parts["bias_diode"] = device(core.bias_diode)
        parts["bias_sink"] = device(core.bias_sink)
    if core.drain_cap:
        w, l = core.drain_cap
        parts["drain_cap"] = mim.MimParams(f"locan_mim_w{size_text(w)}_l{size_text(l)}_1", "cap_mim_m3_1",
                                           w=w, l=l, counts=(1,))
    names = [params.name for params in parts.values()]
    if len(set(names)) != len(names):
        raise FitError(f"two roles of the core share a cell, so their mismatch cannot be told apart: {names}")
    return parts


def cell_text(params):
    if isinstance(params, mim.MimParams):
        return mim.netlist(params)
    if isinstance(params, mos.MosParams):
        return mos.netlist(params)
    return matched.netlist(params)


SUBCKT = "locan_vref_core"
PORTS = "VDD VSS VREF IBIAS A B PG1 PG2 VCP"


def core_netlist(core, quiet=()):
    """The cells and the core subcircuit; cells of the roles in quiet have their mismatch switched
    off (mismatch_factor = 0 inside them)."""
    parts = cells(core)
    texts = []
    for role, params in parts.items():
        text = cell_text(params)
        if role in quiet:
            head = f".subckt {params.name} "
            at = text.index(head)
            end = text.index("\n", at)
            text = text[:end + 1] + ".param mismatch_factor=0\n" + text[end + 1:]
        texts.append(text.rstrip())
    n = {role: params.name for role, params in parts.items()}
    sub_gate = "VCP" if core.sub_cascoded else None
    lines = [f"* core of the reference, {GENERATED}", f".subckt {SUBCKT} {PORTS}",
             f"XM12 A A D2 B VSS VSS {n['subthreshold_pair']}",
             f"XM34 D3 A B B VSS VSS {n['saturation_pair']}",
             f"XC2 PG1 A D2 VSS {n['cascode_m2']}",
             f"XC3 PG2 A D3 VSS {n['cascode_m3']}",
             f"XPS PG1 A {sub_gate + ' ' if sub_gate else ''}VDD VDD {n['subthreshold_mirror']}",
             f"XPT PG2 B VREF IBIAS {'VCP ' if core.sat_cascoded else ''}VDD VDD {n['saturation_mirror']}"]
    if "bias_diode" in n:
        lines += [f"XPB VCP VCP VDD VDD {n['bias_diode']}", f"XMB VCP B VSS VSS {n['bias_sink']}"]
    else:
        lines += ["* no cascode bias: VCP meets only an idle device, so the port has a DC path",
                  "XMB VCP VSS VSS VSS " + n["cascode_m2"]]
    if "drain_cap" in n:
        lines.append(f"XCD2 D2 VSS {n['drain_cap']}")
    lines += [f"XM9_{index} VREF VREF VSS VSS {n['load']}" for index in range(1, core.load_units + 1)]
    lines += [".ends"]
    return "\n".join(texts) + "\n" + "\n".join(lines) + "\n"


# DECKS

# The study's decks hold what the block will not: a current walked into node A to reach the running
# state, behavioural sources for the scratch injector and its latch, and ideal switches for the EN-low
# state. They stay under build/sizing/loop.

@dataclass
class Condition:
    corner: str = "tt"
    temp: float = ROOM
    vdd: float = VDD


GUESS = {"a": 0.74, "b": 0.62, "vref": 0.74, "pg1": -0.55, "pg2": -0.5, "vcp": -0.85}


def nodeset(point, vdd):
    """.nodeset on A, B, VREF, the two mirror gates and VCP; negative guesses count from VDD."""
    values = {key: (vdd + value if value < 0 else value) for key, value in point.items()}
    return ".nodeset " + " ".join(f"v({key})={value:.4f}" for key, value in values.items())


def deck(title, core, condition, body, point=None, seed=None, quiet=(), load="2p", user=True, gmin=GMIN):
    """The core with 2 pF on VREF, IBIAS into a diode of the saturation unit, an idle current source
    into node A for the walks, and the analyses of body in a .control block."""
    corner = condition.corner + ("_mm" if seed is not None else "")
    user_cell = cells(core)["load"].name
    lines = [f"{title}, {GENERATED}",
             f".lib {fit.pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {corner}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [core_netlist(core, quiet).rstrip(),
              f"Xcore vdd 0 vref ibias a b pg1 pg2 vcp {SUBCKT}",
              (f"Xuser ibias ibias 0 0 {user_cell}" if user else "Vload ibias 0 dc 0.5"),
              f"Vdd vdd 0 dc {condition.vdd} ac 1",
              f"Cload vref 0 {load}",
              "Iinj vdd a dc 0",
              nodeset(point or GUESS, condition.vdd),
              f".option gmin={gmin:g}",
              f".temp {condition.temp:g}",
              ".control", *body, ".endc", ".end", ""]
    return "\n".join(lines)


def walk(prefix="", extra=()):
    """Walk the injected current from INJECTED to zero and print the last point of the walk."""
    steps = int(round(INJECTED / WALK_STEP))
    names = [("va", "v(a)"), ("vb", "v(b)"), ("vref", "v(vref)"), ("pg1", "v(pg1)"), ("pg2", "v(pg2)"),
             ("vcp", "v(vcp)"), ("idd", "-i(vdd)"), *extra]
    # a device's own vector, such as its drain current, is kept in a sweep only when saved
    saved = [vector for _, vector in extra if vector.startswith("@")]
    lines = [f"save all {' '.join(saved)}"] if saved else []
    lines.append(f"dc Iinj {INJECTED:g} 0 -{WALK_STEP:g}")
    lines += [f"let {prefix}{name} = {vector}[{steps}]" for name, vector in names]
    lines.append(f"print {' '.join(prefix + name for name, _ in names)}")
    return lines


SUB_CURRENT = "@m.xcore.xm12.xm1_1_1.msky130_fd_pr__{device}[id]"


def sub_current(core):
    return SUB_CURRENT.format(device=core.sub.device)


def run(folder, text, stale="*.txt"):
    return fit.run_deck(folder, text, stale)


def pool(tasks, jobs=None):
    """Run (function, args) tasks in a pool of as many workers as the cores this process may use."""
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as workers:
        futures = [workers.submit(function, *args) for function, args in tasks]
        return [future.result() for future in futures]


# OPERATING POINT

POINT_NAMES = ("va", "vb", "vref", "pg1", "pg2", "vcp", "idd")


def operating_point(core, condition, folder, point=None):
    """The running operating point at one condition, found by the walk."""
    text = deck(f"core at {condition.corner}, {condition.temp:g} C, {condition.vdd:g} V", core, condition,
                [*walk(extra=(("isub", sub_current(core)),))], point)
    log = run(folder, text)
    values = measure.printed(log, POINT_NAMES + ("isub",))
    if values["idd"] < 1e-9:
        raise MeasureError(f"{folder}: the walk ended in the zero state ({values['idd']:.3g} A)")
    return values


def point_of(values):
    """The .nodeset values of an operating point."""
    return {"a": values["va"], "b": values["vb"], "vref": values["vref"], "pg1": values["pg1"],
            "pg2": values["pg2"], "vcp": values["vcp"]}


# TEMPERATURE

def temperature_run(core, corner, folder):
    """V_REF and supply from -40 to 85 C in 5 C steps, each point taken at the end of a walk."""
    steps = int(round(INJECTED / WALK_STEP))
    body = ["set wr_singlescale",
            f"dc Iinj {INJECTED:g} 0 -{WALK_STEP:g} temp {COLD} {HOT} 5",
            "wrdata temp.txt v(vref) i(vdd)"]
    run(folder, deck(f"core against temperature at {corner}", core, Condition(corner), body))
    path = Path(folder) / "temp.txt"
    temperatures = list(range(COLD, HOT + 1, 5))
    last = design.walk_ends(path, measure.read_rows(path, 3), steps + 1, len(temperatures), 3)
    vref = [row[1] for row in last]
    supply = [-row[2] for row in last]
    if min(supply) < 1e-9:
        raise MeasureError(f"{folder}: the core stopped at some temperature")
    return {"temperatures": temperatures, "vref": vref, "supply": supply,
            "box_tc": tc.box_tc(temperatures, vref), "slope": tc.slope(temperatures, vref)}


# LINE AND SUPPLY REJECTION

LINE_STEP = 0.05


def line_run(core, corner, folder):
    """V_REF over VDD from 1.4 to 1.95 V and the supply gain at 100 Hz, at -40, 27 and 85 C."""
    supplies = [round(VDD_LOW + LINE_STEP * index, 3) for index in range(int(round((VDD_HIGH - VDD_LOW) / LINE_STEP)) + 1)]
    per_walk = 5
    body = ["set wr_singlescale"]
    for temp in (COLD, ROOM, HOT):
        body += [f"option temp={temp}",
                 f"dc Iinj {INJECTED:g} 0 -{INJECTED / (per_walk - 1):g} Vdd {VDD_LOW} {VDD_HIGH + 1e-3} {LINE_STEP}",
                 f"wrdata line_{temp}.txt v(vref)",
                 "ac dec 20 10 10k", f"wrdata psrr_{temp}.txt mag(v(vref))"]
    run(folder, deck(f"core against VDD at {corner}", core, Condition(corner), body))
    result = {}
    for temp in (COLD, ROOM, HOT):
        path = Path(folder) / f"line_{temp}.txt"
        last = design.walk_ends(path, measure.read_rows(path, 2), per_walk, len(supplies), 2)
        vref = {supply: row[1] for supply, row in zip(supplies, last)}
        figures = design.line_figures(vref, VDD)
        line, slope = figures["line"], figures["slope_mv_v"] / 1e3
        ac = measure.read_rows(Path(folder) / f"psrr_{temp}.txt", 2)
        gain = gain_at([row[0] for row in ac], [row[1] for row in ac], 100.0)
        result[temp] = {"line": line, "slope": slope, "psrr": 20 * math.log10(gain), "gain": gain, "vref": vref}
    return result


def gain_at(frequencies, magnitudes, frequency):
    measure.increasing(frequencies, "the frequencies of an ac run")
    for (f1, m1), (f2, m2) in zip(zip(frequencies, magnitudes), zip(frequencies[1:], magnitudes[1:])):
        if f1 <= frequency <= f2:
            share = (math.log(frequency) - math.log(f1)) / (math.log(f2) - math.log(f1))
            return math.exp(math.log(m1) + share * (math.log(m2) - math.log(m1)))
    raise MeasureError(f"the ac run does not reach {frequency:g} Hz")


# COLD TIME CONSTANT

def settling_run(core, condition, folder, point):
    """A small current step into node A: VREF's 63 % and 1 % times, and the ac time constant of the
    same transfer (current into A to VREF)."""
    body = ["set wr_singlescale",
            "ac dec 40 1 100k", "wrdata ac.txt mag(v(vref))",
            f"tran 0.5u {STEP_WINDOW:g} 0 0.5u", "wrdata step.txt v(vref)"]
    text = deck(f"small step into node A at {condition.corner}, {condition.temp:g} C", core, condition, body, point)
    text = text.replace(f"Vdd vdd 0 dc {condition.vdd} ac 1", f"Vdd vdd 0 dc {condition.vdd}")
    text = text.replace("Iinj vdd a dc 0", f"Iinj vdd a dc 0 ac {STEP:g} pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 0.1e-6:g} {STEP:g})")
    run(folder, text)
    rows = measure.read_rows(Path(folder) / "step.txt", 2)
    t63, t_band, change = measure.settling([row[0] for row in rows], [row[1] for row in rows], STEP_AT, BAND)
    ac = measure.read_rows(Path(folder) / "ac.txt", 2)
    tau_ac = measure.ac_time_constant([row[0] for row in ac], [row[1] for row in ac])
    return {"t63": t63, "t99": t_band, "change": change, "tau_ac": tau_ac, "gain": ac[0][1]}


# HEADROOM

SHOW = ("id", "vgs", "vds", "vth", "vdsat", "gm", "cgg")
HEADROOM_MARGIN = 0.1       # V above the saturation voltage, for every device in its region
HEADROOM_SHIFT = 0.002      # V_REF at 1.4 V within 0.2 % of its value at 1.8 V


def segments(core):
    """{instance of the core: (gates in series per segment, segments)} for the cells of the core."""
    table = {"xm12": (core.sub.stack, 1), "xm34": (core.sat.stack, 1),
             "xps": (core.mirror_sub.stack, 2 if core.sub_cascoded else 1),
             "xpt": (core.mirror_sat.stack, 2 if core.sat_cascoded else 1),
             "xc2": (core.cascode_m2.stack, 1), "xc3": (core.cascode_m3.stack, 1),
             "xpb": (core.bias_diode.stack, 1), "xmb": (core.bias_sink.stack, 1)}
    table.update({f"xm9_{index}": (core.load.stack, 1) for index in range(1, core.load_units + 1)})
    return table


def drain_devices(core, devices):
    """{label: values} of the device at the drain end of each segment of every real unit: the one
    that must saturate. Dummies and the devices inside a series stack are left out."""
    table = segments(core)
    result = {}
    for name, values in devices.items():
        parts = name.split(".")
        if len(parts) < 4 or parts[1] != "xcore" or "dummy" in name:
            continue
        instance, inner = parts[2], parts[3]
        if instance not in table:
            raise MeasureError(f"device {name} belongs to no known cell of the core")
        stack, count = table[instance]
        unit, _, position = inner.rpartition("_")
        if stack * count == 1:
            unit, position = inner, "1"
        if not position.isdigit():
            raise MeasureError(f"device {name}: no position in its stack")
        position = int(position)
        if position % stack:
            continue
        role = "" if count == 1 else (".bottom" if position == stack else ".cascode")
        result[f"{instance}.{unit or inner}{role}"] = values
    if not result:
        raise MeasureError("no device of the core in the show table")
    return result


def show_run(core, condition, folder, point):
    """The device table of ngspice's show command at a walked operating point."""
    text = deck(f"devices at {condition.corner}, {condition.temp:g} C, {condition.vdd:g} V", core, condition,
                ["op", "print v(vref)", f"show m : {' '.join(SHOW)}"], point_of(point))
    log = run(folder, text)
    shown = measure.printed(log, ("v(vref)",))["v(vref)"]
    if abs(shown / point["vref"] - 1) > 1e-3:
        raise MeasureError(f"{folder}: the op of the show run ({shown:.4f} V) is not the walked point "
                           f"({point['vref']:.4f} V)")
    return measure.parse_show(log, SHOW)


def headroom_run(core, corner, folder):
    """Margins of every device at 1.4 V and -40 C, and V_REF there against its value at 1.8 V."""
    high = operating_point(core, Condition(corner, COLD, VDD), Path(folder) / "high")
    low = operating_point(core, Condition(corner, COLD, VDD_LOW), Path(folder) / "low", point_of(high))
    devices = drain_devices(core, show_run(core, Condition(corner, COLD, VDD_LOW), Path(folder) / "show", low))
    margins = {label: measure.margin(values) for label, values in devices.items()}
    return {"margins": margins, "worst": measure.lowest(margins), "vref_low": low["vref"],
            "vref_high": high["vref"], "shift": low["vref"] / high["vref"] - 1}


# MISMATCH: SPREAD, CONTRIBUTORS AND THE RELEASE BOUND

RELEASE_POINTS = [(temp, vdd) for temp in (COLD, HOT) for vdd in (VDD_LOW, VDD_HIGH)]


def sample_run(core, corner, seed, folder, quiet=(), release=True):
    """One mismatch sample: V_REF at 27 C, 1.8 V, and the subthreshold branch current at the
    release points (-40 and 85 C, 1.4 and 1.95 V)."""
    body = [*walk("r_", (("isub", sub_current(core)),))]
    if release:
        for index, (temp, vdd) in enumerate(RELEASE_POINTS):
            body += [f"option temp={temp}", f"alter Vdd dc={vdd}",
                     *walk(f"p{index}_", (("isub", sub_current(core)),))]
    text = deck(f"mismatch sample {seed} at {corner}", core, Condition(corner), body, seed=seed, quiet=quiet)
    log = run(folder, text)
    names = [f"r_{name}" for name in POINT_NAMES + ("isub",)]
    if release:
        names += [f"p{index}_{name}" for index in range(len(RELEASE_POINTS)) for name in ("isub", "idd", "vref")]
    values = measure.printed(log, names)
    for key, value in values.items():
        if key.endswith("idd") and value < 1e-9:
            raise MeasureError(f"{folder}: sample {seed} stopped ({key} = {value:.3g} A)")
    return values


def spread_runs(core, root, jobs=None, corners=CORNERS):
    tasks = [(sample_run, (core, corner, seed, Path(root) / "mc" / corner / str(seed)))
             for corner in corners for seed in range(1, SAMPLES + 1)]
    results = pool(tasks, jobs)
    by_corner = {corner: results[index * SAMPLES:(index + 1) * SAMPLES] for index, corner in enumerate(corners)}
    spread = {corner: measure.spread([sample["r_vref"] for sample in samples]) for corner, samples in by_corner.items()}
    release = {}
    for corner, samples in by_corner.items():
        for seed, sample in enumerate(samples, start=1):
            for index, (temp, vdd) in enumerate(RELEASE_POINTS):
                release[f"{corner}, {temp} C, {vdd:g} V, seed {seed}"] = sample[f"p{index}_isub"]
            release[f"{corner}, 27 C, 1.8 V, seed {seed}"] = sample["r_isub"]
    return spread, release


def group_runs(core, root, jobs=None, corner="tt"):
    """sigma/mean of V_REF with the mismatch of one device group at a time, same seeds."""
    roles = list(cells(core))
    tasks = []
    for label, members in GROUPS:
        quiet = [role for role in roles if role not in members]
        tag = members[0]
        tasks += [(sample_run, (core, corner, seed, Path(root) / "groups" / tag / str(seed), quiet, False))
                  for seed in range(1, SAMPLES + 1)]
    results = pool(tasks, jobs)
    groups = {}
    for index, (label, _) in enumerate(GROUPS):
        samples = results[index * SAMPLES:(index + 1) * SAMPLES]
        groups[label] = measure.spread([sample["r_vref"] for sample in samples])[2]
    return groups


# IBIAS

IBIAS_LOADS = [round(0.2 + 0.02 * index, 2) for index in range(71)]      # 0.2 to 1.6 V
COMPLIANCE_SUPPLIES = (VDD_LOW, VDD)


def ibias_run(core, corner, folder):
    """IBIAS into the diode-connected nfet at 1.4, 1.8 and 1.95 V and -40, 27 and 85 C, and into a
    swept load voltage at 1.4 and 1.8 V, 27 C."""
    current = "i(Vsense)"
    body = []
    points = [(temp, vdd) for temp in (COLD, ROOM, HOT) for vdd in (VDD_LOW, VDD, VDD_HIGH)]
    for index, (temp, vdd) in enumerate(points):
        body += [f"option temp={temp}", f"alter Vdd dc={vdd}", *walk(f"b{index}_", (("ibias", current),))]
    text = deck(f"IBIAS at {corner}", core, Condition(corner), body)
    text = text.replace(f"Xuser ibias ibias 0 0", "Vsense ibias ibias_d dc 0\nXuser ibias_d ibias_d 0 0")
    run(Path(folder) / "diode", text)
    log = (Path(folder) / "diode" / "ngspice.out").read_text()
    values = measure.printed(log, [f"b{index}_ibias" for index in range(len(points))])
    table = {f"{temp} C, {vdd:g} V": values[f"b{index}_ibias"] for index, (temp, vdd) in enumerate(points)}
    compliance = {}
    for vdd in COMPLIANCE_SUPPLIES:
        sweep = deck(f"IBIAS against its load voltage at {corner}, {vdd:g} V", core, Condition(corner, ROOM, vdd),
                     ["set wr_singlescale",
                      f"dc Iinj {INJECTED:g} 0 -{INJECTED / 4:g} Vload {IBIAS_LOADS[0]} {IBIAS_LOADS[-1] + 1e-3} 0.02",
                      "wrdata load.txt -i(Vload)"], user=False)
        folder_v = Path(folder) / f"load_{vdd:g}"
        run(folder_v, sweep)
        path = folder_v / "load.txt"
        currents = [row[1] for row in design.walk_ends(path, measure.read_rows(path, 2), 5, len(IBIAS_LOADS), 2)]
        compliance[vdd] = measure.compliance(IBIAS_LOADS, currents)
    return {"table": table, "nominal": table[f"{ROOM} C, {VDD:g} V"], "compliance": compliance}


# VREF CHARGE-UP

def charge_run(core, corner, folder):
    """VREF held at zero by a switch in the study deck while the core runs, then released: the time
    to come within 1 % of its operating value, against (Q_M9 + C V_REF) / I_P9."""
    condition = Condition(corner, COLD, VDD)
    point = operating_point(core, condition, Path(folder) / "op")
    devices = show_run(core, condition, Path(folder) / "show", point)
    load = [values for name, values in devices.items() if name.startswith("m.xcore.xm9_")]
    if len(load) != core.load_units * core.load.stack:
        raise MeasureError(f"{folder}: {len(load)} devices of M9 in the show table")
    gate = sum(values["cgg"] for values in load)
    i_p9 = sum(abs(values["id"]) for name, values in devices.items()
               if name.startswith("m.xcore.xm9_") and name.split(".")[3].endswith("_1"))
    # the charge on M9's gates taken as cgg at the running point times V_REF
    predicted = measure.charge_time(gate, LOAD, point["vref"], i_p9)
    text = deck(f"VREF charge-up at {corner}, {COLD} C", core, condition,
                ["set wr_singlescale", "tran 0.2u 400u 0 0.2u", "wrdata charge.txt v(vref)"], point_of(point))
    text = text.replace("Cload vref 0", "Shold vref 0 hold 0 held\n"
                        ".model held sw vt=0.5 vh=0 ron=1k roff=1e15\n"
                        "Vhold hold 0 pwl(0 1 1u 1 1.1u 0)\nCload vref 0")
    run(Path(folder) / "tran", text)
    rows = measure.read_rows(Path(folder) / "tran" / "charge.txt", 2)
    times, values = [row[0] for row in rows], [row[1] for row in rows]
    held = max(abs(value) for time, value in zip(times, values) if time <= 1e-6)
    if held > 0.01:
        raise MeasureError(f"{folder}: VREF is not held at zero before the release ({held:.3g} V)")
    simulated, inside = measure.band_entry(times, values, point["vref"], BAND, start=1.1e-6)
    return {"simulated": simulated, "settled": inside, "predicted": predicted, "i_p9": i_p9,
            "gate": gate, "vref": point["vref"], "slew": i_p9 / (gate + LOAD),
            "fastest": max((b - a) / (t2 - t1) for (t1, a), (t2, b) in zip(zip(times, values), zip(times[1:], values[1:])))}


# START-UP WITH A SCRATCH INJECTOR

INJECTOR = 20e-9            # A into node A while the latch is open
EN_EDGE = 5e-6
START_WINDOW = 1e-3
RELEASE_SHARE = 0.9         # the release threshold, as a share of the sensed branch's lowest final current
LOW_SHARE = 0.5             # a second, earlier release threshold, to show what the threshold's place costs
HOLD = 10e-6                # s that the sensed currents must stay above their thresholds


SENSES = {"both": ("subthreshold", "saturation"), "subthreshold": ("subthreshold",),
          "saturation": ("saturation",)}


def injector_run(core, corner, sense, thresholds, folder, temp=COLD):
    """EN low holds PG1 and PG2 at VDD, A, B and VREF at VSS and VCP at its running value; at the
    edge a behavioural injector drives node A until a latch sees every sensed current of `sense`
    above its threshold at once. The subthreshold sense is a mirror unit with its gate on PG1, the
    saturation sense one with its gate on PG2. Returns the settling time of VREF to 1 % of its
    running value, the release time and whether the core fell back."""
    condition = Condition(corner, temp, VDD)
    point = operating_point(core, condition, Path(folder) / "op")
    parts, gates = [], []
    for branch in SENSES[sense]:
        unit = core.mirror_sub if branch == "subthreshold" else core.mirror_sat
        params = mos.MosParams(unit_name("", unit), unit.device, w=unit.w, l=unit.l, stack=unit.stack)
        node = "pg1" if branch == "subthreshold" else "pg2"
        source = f"V{branch[:3]}"
        if mos.netlist(params).rstrip() not in parts:
            parts.append(mos.netlist(params).rstrip())
        parts += [f"X{branch[:3]} s{branch[:3]} {node} vdd vdd {params.name}", f"{source} s{branch[:3]} 0 dc 0.5"]
        gates.append(f"u(i({source}) - {thresholds[branch]:.4g})")
    parts += [".model en sw vt=0.9 vh=0 ron=1k roff=1e15",
              f"Venb enb 0 pwl(0 {VDD} {EN_EDGE:g} {VDD} {EN_EDGE + 0.1e-6:g} 0)",
              "Spg1 pg1 vdd enb 0 en", "Spg2 pg2 vdd enb 0 en",
              "Sa a 0 enb 0 en", "Sb b 0 enb 0 en", "Sr vref 0 enb 0 en",
              f"Varm arm 0 dc {point['vcp']:.4f}", "Sc vcp arm enb 0 en",
              # the sensed currents must stay above their thresholds for HOLD before the latch sets
              f"Bhold 0 held I = {1.0 / HOLD * 1e-12:g} * {' * '.join(gates)} - 1e-6 * v(held) * (1 - {' * '.join(gates)})",
              "Cheld held 0 1p", "Rheld held 0 1e12",
              "Bset 0 latch I = 1e-6 * u(v(held) - 1) * u(1 - v(latch)) * u(0.9 - v(enb))",
              "Clatch latch 0 1p", "Rlatch latch 0 1e12",
              f"Binj vdd a I = {INJECTOR:g} * u(0.5 - v(latch)) * u(0.9 - v(enb))"]
    body = ["set wr_singlescale", f"tran 0.2u {START_WINDOW:g} 0 0.5u", "wrdata start.txt v(vref) v(latch)"]
    text = deck(f"start-up with a scratch injector at {corner}, {temp:g} C, released on the {sense} sense",
                core, condition, body, {"a": 0, "b": 0, "vref": 0, "pg1": VDD, "pg2": VDD, "vcp": point["vcp"]})
    text = text.replace("Iinj vdd a dc 0", "\n".join(parts))
    run(Path(folder) / "tran", text)
    rows = measure.read_rows(Path(folder) / "tran" / "start.txt", 3)
    times, vref = [row[0] for row in rows], [row[1] for row in rows]
    if max(abs(value) for time, value in zip(times, vref) if time < EN_EDGE) > 0.01:
        raise MeasureError(f"{folder}: VREF is not at zero before the edge")
    released = [time for time, row in zip(times, rows) if row[2] > 0.5]
    settle, inside = measure.band_entry(times, vref, point["vref"], BAND, start=EN_EDGE)
    middle = next(value for time, value in zip(times, vref) if time >= times[-1] / 2)
    return {"settle": settle, "settled": inside, "release": (released[0] - EN_EDGE) if released else None,
            "final": vref[-1], "middle": middle, "running": point["vref"],
            "falling": not inside and vref[-1] < middle, "thresholds": dict(thresholds)}


def sense_currents(core, corner, folder):
    """Running currents of one subthreshold and one saturation mirror unit at -40 C, 1.8 V."""
    point = operating_point(core, Condition(corner, COLD, VDD), Path(folder) / "op")
    devices = show_run(core, Condition(corner, COLD, VDD), Path(folder) / "show", point)
    def unit_current(instance):
        found = [abs(values["id"]) for name, values in devices.items()
                 if name.startswith(f"m.xcore.{instance}.xm0_1_1")]
        if len(found) != 1:
            raise MeasureError(f"{folder}: no first diode unit of {instance} in the show table")
        return found[0]
    return {"subthreshold": unit_current("xps"), "saturation": unit_current("xpt")}


# GMIN

TIGHT_GMIN = GMIN / 1000


def gmin_run(core, corner, folder):
    """The walked point at -40 C with gmin as every deck sets it and 1000 times tighter."""
    condition = Condition(corner, COLD, VDD)
    loose = operating_point(core, condition, Path(folder) / "loose")
    text = deck(f"core at {corner}, {COLD} C with gmin {TIGHT_GMIN:g}", core, condition,
                [*walk(extra=(("isub", sub_current(core)),))], point_of(loose), gmin=TIGHT_GMIN)
    tight = measure.printed(run(Path(folder) / "tight", text), POINT_NAMES + ("isub",))
    return {"vref": tight["vref"] - loose["vref"], "idd": tight["idd"] / loose["idd"] - 1,
            "loose": loose, "tight": tight}


# AREA

def cell_area(params):
    """Bounding box of a cell as its generator draws it, in um2 (before routing and rings)."""
    if isinstance(params, mim.MimParams):
        layout = mim.draw_mim(params)
    elif isinstance(params, mos.MosParams):
        layout = mos.draw_mos(params)
    else:
        layout = matched.draw_array(params)
    x0, y0, x1, y1 = layout.extent()
    return (x1 - x0) * (y1 - y0) / 1e6


def core_area(core):
    """{role: um2} of every cell of the core, with M9 counted once for each unit."""
    areas = {role: cell_area(params) for role, params in cells(core).items()}
    areas["load"] *= core.load_units
    return areas


# SUPPLY BY BRANCH

def branch_run(core, folder):
    """Drain currents of every branch at tt, 27 C, 1.8 V, from the show table, and the supply."""
    condition = Condition("tt")
    point = operating_point(core, condition, Path(folder) / "op")
    devices = show_run(core, condition, Path(folder) / "show", point)

    def first(prefix):
        found = [abs(values["id"]) for name, values in devices.items()
                 if name.startswith(prefix) and "dummy" not in name]
        if not found:
            raise MeasureError(f"{folder}: no device {prefix} in the show table")
        return found

    branches = {
        "M1 (subthreshold, node A)": first("m.xcore.xm12.xm1_1_1")[0],
        "M2 (subthreshold, PG1)": sum(first("m.xcore.xm12.xm2_")),
        "M3 (saturation, PG2)": first("m.xcore.xm34.xm1_1_1")[0],
        "M4 (saturation, node B)": sum(abs(values["id"]) for name, values in devices.items()
                                       if name.startswith("m.xcore.xm34.xm2_") and name.split(".")[3].endswith("_1")),
        "M9 (VREF)": sum(abs(values["id"]) for name, values in devices.items()
                         if name.startswith("m.xcore.xm9_") and name.split(".")[3].endswith("_1")),
        "P10 (IBIAS)": first("m.xuser.x1_1")[0],
    }
    if "bias_diode" in cells(core):
        branches["cascode bias"] = first("m.xcore.xmb.x1_1")[0]
    return {"branches": branches, "supply": point["idd"], "sum": sum(branches.values())}


# THE STUDY

def slowest(settling):
    """The corner with the longest 1 % time of the small step at -40 C."""
    return measure.highest({corner: result["t99"] for corner, result in settling.items()})[0]


def study(root=RUNS, jobs=None):
    """Every run of the study, in three rounds of parallel runs; returns the results by kind."""
    root = Path(root)
    core = CHOSEN
    # round 1: operating points, temperature, line, headroom, IBIAS, gmin, styles, levers' points
    tasks = {}
    for corner in CORNERS:
        tasks[("room", corner)] = (operating_point, (core, Condition(corner), root / "room" / corner))
        tasks[("cold", corner)] = (operating_point, (core, Condition(corner, COLD), root / "cold" / corner))
        tasks[("temp", corner)] = (temperature_run, (core, corner, root / "temp" / corner))
        tasks[("line", corner)] = (line_run, (core, corner, root / "line" / corner))
        tasks[("ibias", corner)] = (ibias_run, (core, corner, root / "ibias" / corner))
        tasks[("charge", corner)] = (charge_run, (core, corner, root / "charge" / corner))
        for index, (label, style) in enumerate(STYLES[1:], start=1):
            tasks[("style_temp", index, corner)] = (temperature_run, (style, corner, root / f"style{index}" / "temp" / corner))
            tasks[("style_line", index, corner)] = (line_run, (style, corner, root / f"style{index}" / "line" / corner))
    for corner in HEADROOM_CORNERS:
        tasks[("headroom", corner)] = (headroom_run, (core, corner, root / "headroom" / corner))
    tasks[("branches",)] = (branch_run, (core, root / "branches"))
    for index, (label, lever) in enumerate(LEVERS):
        tasks[("lever_room", index)] = (operating_point, (lever, Condition("tt"), root / "levers" / str(index) / "room"))
    keys = list(tasks)
    done = dict(zip(keys, pool([tasks[key] for key in keys], jobs)))
    result = {"done": done}
    # round 2: the small step at -40 C at five corners, the levers at the slowest corner of the chosen core
    settle_tasks = {corner: (settling_run, (core, Condition(corner, COLD), root / "settle" / corner,
                                            point_of(done[("cold", corner)]))) for corner in CORNERS}
    settling = dict(zip(settle_tasks, pool(list(settle_tasks.values()), jobs)))
    worst = slowest(settling)
    lever_points = pool([(operating_point, (lever, Condition(worst, COLD), root / "levers" / str(index) / "cold"))
                         for index, (_, lever) in enumerate(LEVERS)], jobs)
    levers = pool([(settling_run, (lever, Condition(worst, COLD), root / "levers" / str(index) / "settle",
                                   point_of(lever_points[index]))) for index, (_, lever) in enumerate(LEVERS)], jobs)
    # round 3: mismatch (spread and release bound), contributors, gmin and the injector at the slowest corner
    spread, release = spread_runs(core, root, jobs)
    groups = group_runs(core, root, jobs)
    bound = measure.lowest(release)
    currents = sense_currents(core, worst, root / "sense" / worst)
    thresholds = {"subthreshold": RELEASE_SHARE * bound[1], "saturation": RELEASE_SHARE * currents["saturation"]}
    early = {"subthreshold": LOW_SHARE * bound[1], "saturation": thresholds["saturation"]}
    runs = [("both senses", core, worst, COLD, "both", thresholds),
            ("subthreshold sense alone", core, worst, COLD, "subthreshold", thresholds),
            ("saturation sense alone", core, worst, COLD, "saturation", thresholds),
            (f"both senses, subthreshold threshold at {LOW_SHARE:g} x the bound", core, worst, COLD, "both", early),
            ("both senses, sf at 85 C", core, "sf", HOT, "both", thresholds),
            ("both senses, 0.4 pF on the M2 drain", CAPPED, worst, COLD, "both", thresholds),
            ("both senses, 0.4 pF on the M2 drain, sf at 85 C", CAPPED, "sf", HOT, "both", thresholds)]
    labels = [run_[0] for run_ in runs]
    starts = dict(zip(labels, pool([(injector_run, (model, corner, sense, limits,
                                                    root / "start" / str(index), temp))
                                    for index, (_, model, corner, temp, sense, limits) in enumerate(runs)], jobs)))
    result.update(settling=settling, slowest=worst, levers=levers, spread=spread, release=release, bound=bound,
                  groups=groups, sense=currents, starts=starts, gmin=gmin_run(core, worst, root / "gmin"),
                  area=core_area(core))
    return result


# DESIGN FILE

def device_rows(core):
    """(name, unit, units, role) of every device of the design file."""
    p7, p8, p9, p10 = core.sat_counts
    rows = [("M1", core.sub, 1, "subthreshold pair, diode at node A"),
            ("M2", core.sub, core.ratio, "subthreshold pair, gate on B"),
            ("M3", core.sat, 1, "saturation pair, gate on A"),
            ("M4", core.sat, core.pair_ratio, "saturation pair, diode at node B"),
            ("M9", core.load, core.load_units, "load, diode at VREF"),
            ("MC2", core.cascode_m2, 1, "cascode of M2, gate on A"),
            ("MC3", core.cascode_m3, 1, "cascode of M3, gate on A"),
            ("P5", core.mirror_sub, core.sub_counts[0], "subthreshold mirror diode"
             + (", cascoded" if core.sub_cascoded else ", plain")),
            ("P6", core.mirror_sub, core.sub_counts[1], "subthreshold mirror, feeds node A"),
            ("P7", core.mirror_sat, p7, "saturation mirror diode" + (", cascoded" if core.sat_cascoded else "")),
            ("P8", core.mirror_sat, p8, "saturation mirror, feeds node B"),
            ("P9", core.mirror_sat, p9, "saturation mirror, feeds VREF"),
            ("P10", core.mirror_sat, p10, "saturation mirror, sources IBIAS")]
    if core.sub_cascoded or core.sat_cascoded:
        rows += [("PB", core.bias_diode, 1, "cascode bias diode, VCP"),
                 ("MB", core.bias_sink, 1, "cascode bias sink, gate on B")]
    return rows


def design_text(core, figures):
    parts = cells(core)
    lines = [f"# {GENERATED}", "",
             "[pair]", f'subthreshold = "{core.sub.device}"', f'saturation = "{core.sat.device}"',
             f'mirror = "{core.mirror_sat.device}"', "",
             "[ratios]", f"N = {core.ratio}", f"K = {core.pair_ratio}",
             f"current_ratio = {core.current_ratio:g}  # M4 over M3, P8 over P7",
             f"k = {core.output_ratio:g}  # P9 over P7", ""]
    for name, unit, units, role in device_rows(core):
        lines += [f"[device.{name}]", f'device = "{unit.device}"', f"w = {unit.w:g}", f"l = {unit.l:g}",
                  f"stack = {unit.stack}", f"units = {units}", f'role = "{role}"', ""]
    if core.drain_cap:
        lines += ["[device.CD2]", 'device = "cap_mim_m3_1"', f"w = {core.drain_cap[0]:g}",
                  f"l = {core.drain_cap[1]:g}", "units = 1", 'role = "capacitor from the M2 drain to VSS"', ""]
    lines += ["[cells]"] + [f'{key} = "{params.name}"' for key, params in parts.items()] + [""]
    point = figures["point"]
    lines += ["# operating point simulated at tt, 27 C, 1.8 V, for .nodeset lines", "[operating_point]",
              f"vdd = {VDD:g}", f"va = {point['va']:.4f}", f"vb = {point['vb']:.4f}", f"vref = {point['vref']:.4f}",
              f"pg1 = {point['pg1']:.4f}", f"pg2 = {point['pg2']:.4f}", f"vcp = {point['vcp']:.4f}",
              f"supply_nA = {point['idd'] * 1e9:.1f}", f"subthreshold_nA = {point['isub'] * 1e9:.2f}", "",
              "# the start-up release must lie below this current of the subthreshold branch", "[release]",
              f"lowest_nA = {figures['bound'][1] * 1e9:.3f}", f'where = "{figures["bound"][0]}"', "",
              "[ibias]", f"nominal_nA = {figures['ibias_nominal'] * 1e9:.2f}",
              f"lowest_nA = {figures['ibias_range'][0] * 1e9:.2f}", f"highest_nA = {figures['ibias_range'][1] * 1e9:.2f}",
              f"compliance_V = {figures['compliance']:.2f}  # lowest over corners, at 1.4 V", ""]
    return "\n".join(lines)


# REPORT

def worst_line(lines):
    """(corner, temperature, |dV_REF/dVDD| in V/V) of the steepest line over corners and temperatures."""
    values = {(corner, temp): abs(result["slope"]) for corner, runs in lines.items() for temp, result in runs.items()}
    return (*measure.highest(values)[0], measure.highest(values)[1])


def figures_of(result):
    done = result["done"]
    temps = {corner: done[("temp", corner)] for corner in CORNERS}
    lines = {corner: done[("line", corner)] for corner in CORNERS}
    rooms = {corner: done[("room", corner)] for corner in CORNERS}
    ibias = {corner: done[("ibias", corner)] for corner in CORNERS}
    charge = {corner: done[("charge", corner)] for corner in CORNERS}
    headroom = {corner: done[("headroom", corner)] for corner in HEADROOM_CORNERS}
    ibias_values = {f"{corner}, {key}": value for corner, run in ibias.items() for key, value in run["table"].items()}
    return {
        "temps": temps, "lines": lines, "rooms": rooms, "ibias": ibias, "charge": charge, "headroom": headroom,
        "point": rooms["tt"], "bound": result["bound"],
        "ibias_nominal": ibias["tt"]["nominal"],
        "ibias_range": (measure.lowest(ibias_values)[1], measure.highest(ibias_values)[1]),
        "ibias_extremes": (measure.lowest(ibias_values), measure.highest(ibias_values)),
        "compliance": min(run["compliance"][VDD_LOW] for run in ibias.values()),
    }


def budget_rows(result, figures):
    """(quantity, target, predicted, simulated, corner, met, command) of every budget of the plan."""
    temps, lines, charge = figures["temps"], figures["lines"], figures["charge"]
    settling, worst = result["settling"], result["slowest"]
    cmd = "make sizing (python -m locan.sizing.loop)"
    vref_low = measure.lowest({corner: run["vref"] for corner, run in figures["rooms"].items()})
    slope = measure.highest({corner: abs(run["slope"]) for corner, run in temps.items()})
    line_corner, line_temp, line_worst = worst_line(lines)
    tt_line = lines["tt"][ROOM]
    spread = measure.highest({corner: value[2] for corner, value in result["spread"].items()})
    summed = math.sqrt(sum(value ** 2 for value in result["groups"].values()))
    supply = measure.highest({corner: run["idd"] for corner, run in figures["rooms"].items()})
    branches = result["done"][("branches",)]
    head = measure.lowest({f"{corner}, {run['worst'][0]}": run["worst"][1] for corner, run in figures["headroom"].items()})
    shift = measure.highest({corner: abs(run["shift"]) for corner, run in figures["headroom"].items()})
    slow_charge = measure.highest({corner: run["simulated"] for corner, run in charge.items()})
    slew = measure.lowest({corner: run["fastest"] for corner, run in charge.items()})
    floor = measure.lowest({corner: result["done"][("cold", corner)]["isub"] for corner in CORNERS})
    rise = measure.highest({corner: run["t63"] for corner, run in settling.items()})
    area = sum(result["area"].values())
    return [
        ("V_REF", "lowest corner value, 27 C", "0.742 V (part 1 model of its plain core, tt)", f"{vref_low[1]:.4f} V",
         vref_low[0], None, cmd),
        ("residual slope", "at most 0.05 mV/K", f"{second_slope(temps[slope[0]]) * 1e3:+.4f} mV/K (statistics.linear_regression)",
         f"{slope[1] * 1e3:.4f} mV/K", slope[0], slope[1] <= 0.05e-3, cmd),
        ("dV_REF/dVDD", "at most 3 mV/V", f"{tt_line['gain'] * 1e3:.2f} mV/V "
         f"(ac at 100 Hz, tt, 27 C, against {abs(tt_line['slope']) * 1e3:.2f} mV/V dc)",
         f"{line_worst * 1e3:.2f} mV/V", f"{line_corner}, {line_temp} C", line_worst <= 3e-3, cmd),
        ("closed-loop time constant", "at most 40 us, -40 C", f"{settling[worst]['tau_ac'] * 1e6:.1f} us (ac, {worst})",
         f"{rise[1] * 1e6:.1f} us (63 %), {settling[worst]['t99'] * 1e6:.1f} us (1 %)", rise[0], rise[1] <= 40e-6, cmd),
        ("subthreshold current floor", "set at the slow corner, -40 C", "", f"{floor[1] * 1e9:.2f} nA", floor[0], None, cmd),
        ("mismatch spread sigma/mu", "at most 2.1 %", f"{summed * 100:.2f} % (groups, tt)",
         f"{spread[1] * 100:.2f} %", spread[0], spread[1] <= 0.021, cmd),
        ("total supply current", "at most 150 nA with 30 nA kept for start-up and enable, 27 C",
         f"{(branches['sum'] + 30e-9) * 1e9:.1f} nA (branches at tt + 30)",
         f"{(supply[1] + 30e-9) * 1e9:.1f} nA", supply[0], supply[1] + 30e-9 <= 150e-9, cmd),
        ("lowest VDD", "1.4 V at ss, sf, fs, -40 C: 100 mV margin, V_REF within 0.2 %", "",
         f"{head[1] * 1e3:.0f} mV ({head[0]}), V_REF {shift[1] * 100:.3f} %", shift[0],
         head[1] >= HEADROOM_MARGIN and shift[1] <= HEADROOM_SHIFT, cmd),
        ("VREF charge-up", "at most 80 us, -40 C, 2 pF", f"{charge[slow_charge[0]]['predicted'] * 1e6:.1f} us "
         "((Q_M9 + C V_REF) / I_P9)", f"{slow_charge[1] * 1e6:.1f} us", slow_charge[0], slow_charge[1] <= 80e-6, cmd),
        ("slew of VREF", "I_P9 / (C_M9 + 2 pF), -40 C", f"{charge[slew[0]]['slew'] / 1e6 * 1e3:.1f} mV/us",
         f"{slew[1] / 1e6 * 1e3:.1f} mV/us", slew[0], None, cmd),
        ("area", "at most 15,000 um2 (stretch row 20,000)", "", f"{area:.0f} um2 (cells before routing and rings)",
         "drawn", area <= 15000, cmd),
    ]


def second_slope(run):
    """The least-squares slope of V_REF against temperature by the standard library, a second reckoning
    of tc.slope on the same points."""
    return statistics.linear_regression(run["temperatures"], run["vref"]).slope


def report(result, figures):
    f = figures
    lines = [f"# {GENERATED}", "",
             "Whole-loop study of the reference core, schematic level, 2 pF on VREF, IBIAS into a diode of the",
             "saturation unit. Every figure below comes from the ngspice runs of `make sizing` under",
             "build/sizing/loop; corners are the kit's process corners at 1.8 V unless a line says otherwise.",
             "", "## chosen core"]
    for name, unit, units, role in device_rows(CHOSEN):
        lines.append(f"{name:4} {units:3} x {unit.device} W {unit.w:g} um, {unit.stack} x L {unit.l:g} um  ({role})")
    if CHOSEN.drain_cap:
        lines.append(f"CD2    1 x cap_mim_m3_1 {CHOSEN.drain_cap[0]:g} x {CHOSEN.drain_cap[1]:g} um, M2 drain to VSS")
    lines += ["", "## mirror styles at five corners (box TC -40 to 85 C; line and PSRR at -40, 27 and 85 C)"]
    for index, (label, _) in enumerate(STYLES):
        cells_ = []
        for corner in CORNERS:
            if index == 0:
                temp, line = f["temps"][corner], f["lines"][corner]
            else:
                temp = result["done"][("style_temp", index, corner)]
                line = result["done"][("style_line", index, corner)]
            cells_.append(f"{corner} TC {temp['box_tc']:.0f}, line {max(r['line'] for r in line.values()):.2f} %/V, "
                          f"PSRR {max(r['psrr'] for r in line.values()):.1f} dB")
        lines.append(f"{label}: " + "; ".join(cells_))
    lines += ["", "## chosen core at five corners"]
    for corner in CORNERS:
        room, temp, line, settle = f["rooms"][corner], f["temps"][corner], f["lines"][corner], result["settling"][corner]
        lines.append(f"{corner}: V_REF {room['vref']:.4f} V, supply {room['idd'] * 1e9:.1f} nA, box TC {temp['box_tc']:.1f} "
                     f"ppm/C, slope {temp['slope'] * 1e3:+.4f} mV/K; line "
                     + ", ".join(f"{t} C {line[t]['line']:.3f} %/V ({line[t]['slope'] * 1e3:+.2f} mV/V)" for t in line)
                     + "; PSRR at 100 Hz " + ", ".join(f"{t} C {line[t]['psrr']:.1f} dB" for t in line)
                     + f"; at -40 C: subthreshold branch {result['done'][('cold', corner)]['isub'] * 1e9:.2f} nA, "
                     f"step into A: 63 % {settle['t63'] * 1e6:.1f} us, 1 % {settle['t99'] * 1e6:.1f} us, "
                     f"ac time constant {settle['tau_ac'] * 1e6:.1f} us")
    lines += [f"slowest corner at -40 C (1 % time): {result['slowest']}",
              "", f"## levers of the cold time constant, each one change to the chosen core ({result['slowest']}, -40 C; "
              "supply at tt, 27 C)"]
    for (label, _), settle, index in zip(LEVERS, result["levers"], range(len(LEVERS))):
        room = result["done"][("lever_room", index)]
        lines.append(f"{label:78} 63 % {settle['t63'] * 1e6:6.1f} us, 1 % {settle['t99'] * 1e6:6.1f} us, "
                     f"supply {room['idd'] * 1e9:6.1f} nA, V_REF {room['vref']:.4f} V")
    lines += ["", f"## spread: {SAMPLES} fixed-seed mismatch samples (seeds 1 to {SAMPLES}), 27 C, 1.8 V"]
    lines.append(", ".join(f"{corner} sigma/mu {value[2] * 100:.2f} % (mean {value[0]:.4f} V)"
                           for corner, value in result["spread"].items()))
    summed = math.sqrt(sum(value ** 2 for value in result["groups"].values()))
    lines.append("contributors at tt, mismatch of one group at a time, same seeds: " + ", ".join(
        f"{label} {value * 100:.2f} %" for label, value in result["groups"].items())
        + f"; root of the sum of squares {summed * 100:.2f} % against {result['spread']['tt'][2] * 100:.2f} % "
        "with every group")
    lines += ["", "## headroom at 1.4 V, -40 C"]
    for corner, run in f["headroom"].items():
        tight = sorted(run["margins"].items(), key=lambda item: item[1])[:3]
        lines.append(f"{corner}: V_REF {run['vref_low']:.4f} V against {run['vref_high']:.4f} V at 1.8 V "
                     f"({run['shift'] * 100:+.3f} %); smallest margins " +
                     ", ".join(f"{label} {value * 1e3:.0f} mV" for label, value in tight))
    bound = result["bound"]
    lines += ["", "## release bound of the start-up",
              f"lowest final subthreshold branch current over {SAMPLES} samples at each corner, 1.4 and 1.95 V, "
              f"-40 and 85 C (and 27 C, 1.8 V): {bound[1] * 1e9:.3f} nA ({bound[0]})",
              "", "## IBIAS (into the diode-connected nfet of the bias bench's kind)"]
    low, high = f["ibias_extremes"]
    lines.append(f"nominal at tt, 27 C, 1.8 V: {f['ibias_nominal'] * 1e9:.2f} nA; range over corners, 1.4 to 1.95 V and "
                 f"-40 to 85 C: {low[1] * 1e9:.2f} nA ({low[0]}) to {high[1] * 1e9:.2f} nA ({high[0]})")
    lines.append("compliance (highest load voltage within 1 % of the current at 0.5 V), 27 C: " + ", ".join(
        f"{corner} {run['compliance'][VDD_LOW]:.2f} V at 1.4 V, {run['compliance'][VDD]:.2f} V at 1.8 V"
        for corner, run in f["ibias"].items()))
    lines += ["", "## VREF charge-up from zero at -40 C (switch releases VREF at 1.1 us, 2 pF)"]
    lines.append(", ".join(f"{corner} {run['simulated'] * 1e6:.1f} us simulated against {run['predicted'] * 1e6:.1f} us "
                           f"by (Q_M9 + C V_REF) / I_P9 (I_P9 {run['i_p9'] * 1e9:.1f} nA, M9 gates {run['gate'] * 1e15:.0f} fF)"
                           for corner, run in f["charge"].items()))
    thresholds = next(iter(result["starts"].values()))["thresholds"]
    lines += ["", f"## start-up with a scratch injector ({INJECTOR * 1e9:.0f} nA into A), {result['slowest']}, -40 C, 1.8 V unless named, "
              f"VCP armed at its running value, release latched after {HOLD * 1e6:.0f} us above threshold "
              f"(subthreshold {thresholds['subthreshold'] * 1e9:.3f} nA = {RELEASE_SHARE:g} x the release bound, "
              f"saturation {thresholds['saturation'] * 1e9:.3f} nA = {RELEASE_SHARE:g} x one unit's running current; "
              f"the early run has the subthreshold threshold at {LOW_SHARE:g} x the bound)"]
    for sense, run in result["starts"].items():
        release = f"{run['release'] * 1e6:.1f} us" if run["release"] is not None else "never"
        state = (f"V_REF within 1 % from {run['settle'] * 1e6:.1f} us" if run["settled"] else
                 f"not settled: V_REF {run['middle']:.4f} V at {START_WINDOW / 2 * 1e6:.0f} us and {run['final']:.4f} V "
                 f"at {START_WINDOW * 1e6:.0f} us against {run['running']:.4f} V running"
                 + (", falling" if run["falling"] else ""))
        lines.append(f"{sense}: release at {release}, {state}")
    g = result["gmin"]
    lines += ["", f"## gmin at {result['slowest']}, -40 C: {GMIN:g} against {TIGHT_GMIN:g}",
              f"V_REF moves {g['vref'] * 1e3:+.4f} mV, supply {g['idd'] * 100:+.4f} %",
              "", "## area of the cells as the generators draw them (before routing and rings)"]
    lines.append(", ".join(f"{role} {value:.0f} um2" for role, value in result["area"].items())
                 + f"; sum {sum(result['area'].values()):.0f} um2")
    lines.append(f"check: the generator's box of {AREA_CHECK[0]} is {cell_area(area_check_params()):.1f} um2 against "
                 f"{AREA_CHECK[1]:.1f} um2 from signoff ({AREA_CHECK[2]})")
    lines += ["", "## budget table (targets of the plan's Budgets section; the limits are the specification's rows)",
              f"{'quantity':28} | {'target':58} | {'predicted or second reckoning':58} | {'simulated worst':44} | "
              f"{'corner':14} | met | command"]
    for quantity, target, predicted, simulated, corner, met, command in budget_rows(result, figures):
        verdict = "-" if met is None else ("yes" if met else "NO")
        lines.append(f"{quantity:28} | {target:58} | {predicted:58} | {simulated:44} | {corner:14} | {verdict:3} | {command}")
    lines.append("")
    return "\n".join(lines)


# One listed cell, its box as Magic drew it in the primitives' sign-off (CELL.area_um2 of
# `signoff run signoff/primitives.toml`, the CI run of d7868a7), to check cell_area at one point.
AREA_CHECK = ("locan_nfet_01v8_w1_l12_s8", 406.4705, "signoff run signoff/primitives.toml, CI of d7868a7")


def area_check_params():
    from locan.primitives import cells as listed
    return next(params for params in listed.CELLS if getattr(params, "name", "") == AREA_CHECK[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Whole-loop study of the reference core at five corners.")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core it may use)")
    parser.add_argument("--output", default=str(DESIGN))
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        result = study(jobs=args.jobs)
        figures = figures_of(result)
        texts = ((args.output, design_text(CHOSEN, figures)), (args.report, report(result, figures)))
    except (FitError, MeasureError, tc.CurveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, text in texts:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
    print(Path(args.report).read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
