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
from locan.sizing import design, extract, fit, measure
from locan.sizing.fit import FitError
from locan.sizing.measure import MeasureError

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "vref.toml"
REPORT = ROOT / "design" / "loop.txt"
RUNS = ROOT / "build" / "sizing" / "loop"
GENERATED = "written by locan.sizing.loop (make sizing), do not edit"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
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
ROUTING = 30e-15            # F, the study's allowance for the top cell's wiring on each core node
ROUTED = ("A", "B", "PG1", "PG2", "VCP", "D2", "D3", "VREF", "IBIAS")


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
    style: str = "compact"                      # drawing of the matched pairs and mirrors
    extracted: bool = True                      # cells from Magic's extraction of the drawn layout
    routing: float = ROUTING                    # F from every signal node of the core to VSS
    lumped: tuple = ()                          # (net, net, F) capacitors added to the core

    @property
    def current_ratio(self):
        """M4's current over M3's, set by P8 over P7."""
        return self.sat_counts[1] / self.sat_counts[0]

    @property
    def output_ratio(self):
        """k: P9 over P7."""
        return self.sat_counts[2] / self.sat_counts[0]


CHOSEN = Core(drain_cap=(17, 17))

# The levers of the cold time constant, each one change to the chosen core.
LEVERS = [
    ("chosen core (0.6 pF on the M2 drain, compact cells, 30 fF a node)", CHOSEN),
    ("no capacitor on the M2 drain", replace(CHOSEN, drain_cap=())),
    ("0.2 pF on the M2 drain (10 x 10 um cap_mim_m3_1)", replace(CHOSEN, drain_cap=(10, 10))),
    ("0.4 pF on the M2 drain (14 x 14 um)", replace(CHOSEN, drain_cap=(14, 14))),
    ("0.8 pF on the M2 drain (20 x 20 um)", replace(CHOSEN, drain_cap=(20, 20))),
    ("matched cells in the island style", replace(CHOSEN, style="island")),
    ("island style, no capacitor on the M2 drain", replace(CHOSEN, style="island", drain_cap=())),
    ("generator netlists, no cell wiring", replace(CHOSEN, extracted=False)),
    ("routing allowance of 60 fF a node", replace(CHOSEN, routing=2 * ROUTING)),
    ("100 fF more between A and PG1", replace(CHOSEN, lumped=(("A", "PG1", 100e-15),))),
    ("100 fF more from A to VSS", replace(CHOSEN, lumped=(("A", "VSS", 100e-15),))),
    ("100 fF more from PG2 to VDD", replace(CHOSEN, lumped=(("PG2", "VDD", 100e-15),))),
    ("saturation stacks of 4 gates (more saturation current, less gate on A)",
     replace(CHOSEN, sat=Unit("nfet_01v8", 0.42, 10, 4))),
    ("saturation stacks of 6 gates (less saturation current, more gate on A)",
     replace(CHOSEN, sat=Unit("nfet_01v8", 0.42, 10, 6))),
    ("subthreshold pair 1.4/4 um (same W/L, a quarter of the gate)", replace(CHOSEN, sub=Unit("nfet_g5v0d10v5", 1.4, 4))),
    ("subthreshold pair 1.4/4 um, no capacitor", replace(CHOSEN, sub=Unit("nfet_g5v0d10v5", 1.4, 4), drain_cap=())),
    ("subthreshold pair 2/5.6 um (about the same W/L, half the gate)", replace(CHOSEN, sub=Unit("nfet_g5v0d10v5", 2, 5.6))),
    ("subthreshold pair of W = 3.6 um (more subthreshold current)", replace(CHOSEN, sub=Unit("nfet_g5v0d10v5", 3.6, 8))),
    ("M4 at M3's current (mirror 8:8:10:2, M4 of four units)", replace(CHOSEN, sat_counts=(8, 8, 10, 2), pair_ratio=4)),
    ("subthreshold mirror units of one 11 um gate", replace(CHOSEN, mirror_sub=Unit("pfet_01v8_lvt", 0.42, 11, 1))),
    ("cascodes at half their width (MC2 0.5/1 um, MC3 2/1 um, less gate on A)",
     replace(CHOSEN, cascode_m2=Unit("nfet_01v8_lvt", 0.5, 1), cascode_m3=Unit("nfet_01v8_lvt", 2, 1))),
]
# levers whose spread is also run at tt, since they trade mismatch for speed
SPREAD_LEVERS = ("subthreshold pair 1.4/4 um (same W/L, a quarter of the gate)",
                 "subthreshold pair 2/5.6 um (about the same W/L, half the gate)",
                 "subthreshold mirror units of one 11 um gate")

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
    # the island style keeps a name of its own, so that the two drawings of one size never meet
    island = "_island" if core.style == "island" else ""

    def mirror(unit, counts, cascoded):
        suffix = "".join(str(count) for count in counts) + ("_c" if cascoded else "") + island
        return matched.MirrorParams(unit_name("mirror", unit, suffix), unit.device, w=unit.w, l=unit.l,
                                    stack=unit.stack, counts=tuple(counts), cascode=cascoded, style=core.style)

    def device(unit):
        return mos.MosParams(unit_name("", unit), unit.device, w=unit.w, l=unit.l, stack=unit.stack)

    parts = {
        "subthreshold_pair": matched.PairParams(
            unit_name("pair", core.sub, f"n{core.ratio}_d" + island), core.sub.device, w=core.sub.w, l=core.sub.l,
            stack=core.sub.stack, ratio=core.ratio, dummies=True, style=core.style),
        "saturation_pair": matched.PairParams(
            unit_name("pair", core.sat, f"n{core.pair_ratio}" + island), core.sat.device, w=core.sat.w, l=core.sat.l,
            stack=core.sat.stack, ratio=core.pair_ratio, style=core.style),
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


def generator_text(params):
    if isinstance(params, mim.MimParams):
        return mim.netlist(params)
    if isinstance(params, mos.MosParams):
        return mos.netlist(params)
    return matched.netlist(params)


def drawing(params):
    if isinstance(params, mim.MimParams):
        return mim.draw_mim(params)
    if isinstance(params, mos.MosParams):
        return mos.draw_mos(params)
    return matched.draw_array(params)


EXTRACTOR = extract.Extractor(RUNS / "cells")


def cell_text(params, extracted=False):
    """The generator's netlist of a cell, or Magic's extraction of its drawing with wiring capacitance."""
    drawn = generator_text(params)
    return EXTRACTOR.text(params.name, drawing(params), drawn) if extracted else drawn


SUBCKT = "locan_vref_core"
PORTS = "VDD VSS VREF IBIAS A B PG1 PG2 VCP D2"


def connections(core):
    """(instance, role, nets in the order of the cell's ports, comment) of every cell that the core
    places: the one description of the core's wiring, which the study's netlist and the block's
    schematic both read."""
    parts = cells(core)
    cascode_gate = ["VCP"] if core.sub_cascoded else []
    placed = [("XM12", "subthreshold_pair", ["A", "A", "D2", "B", "VSS", "VSS"], ""),
              ("XM34", "saturation_pair", ["D3", "A", "B", "B", "VSS", "VSS"], ""),
              ("XC2", "cascode_m2", ["PG1", "A", "D2", "VSS"], ""),
              ("XC3", "cascode_m3", ["PG2", "A", "D3", "VSS"], ""),
              ("XPS", "subthreshold_mirror", ["PG1", "A", *cascode_gate, "VDD", "VDD"], ""),
              ("XPT", "saturation_mirror", ["PG2", "B", "VREF", "IBIAS", *(["VCP"] if core.sat_cascoded else []),
                                            "VDD", "VDD"], "")]
    if "bias_diode" in parts:
        placed += [("XPB", "bias_diode", ["VCP", "VCP", "VDD", "VDD"], ""),
                   ("XMB", "bias_sink", ["VCP", "B", "VSS", "VSS"], "")]
    else:
        placed.append(("XMB", "cascode_m2", ["VCP", "VSS", "VSS", "VSS"],
                       "no cascode bias: VCP meets only an idle device, so the port has a DC path"))
    if "drain_cap" in parts:
        placed.append(("XCD2", "drain_cap", ["D2", "VSS"], ""))
    placed += [(f"XM9_{index}", "load", ["VREF", "VREF", "VSS", "VSS"], "") for index in range(1, core.load_units + 1)]
    return placed


def core_netlist(core, quiet=()):
    """The cells and the core subcircuit; cells of the roles in quiet have their mismatch switched
    off (mismatch_factor = 0 inside them). D2, the drain of M2, is a port because the start-up
    clamps it when it carries a capacitor."""
    parts = cells(core)
    texts = []
    for role, params in parts.items():
        text = cell_text(params, core.extracted)
        if role in quiet:
            head = f".subckt {params.name} "
            at = text.index(head)
            end = text.index("\n", at)
            text = text[:end + 1] + ".param mismatch_factor=0\n" + text[end + 1:]
        texts.append(text.rstrip())
    n = {role: params.name for role, params in parts.items()}
    lines = [f"* core of the reference, {GENERATED}", f".subckt {SUBCKT} {PORTS}"]
    for instance, role, nets, comment in connections(core):
        if comment:
            lines.append(f"* {comment}")
        lines.append(f"{instance} {' '.join(nets)} {n[role]}")
    if core.routing:
        lines.append("* routing allowance of the study, not part of the block")
        lines += [f"CR_{node} {node} VSS {core.routing:g}" for node in ROUTED]
    if core.lumped:
        lines.append("* capacitors added by the study")
        lines += [f"CL{index} {a} {b} {value:g}" for index, (a, b, value) in enumerate(core.lumped, start=1)]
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
              f"Xcore vdd 0 vref ibias a b pg1 pg2 vcp d2 {SUBCKT}",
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


# DEVICES BY THEIR CONNECTIONS
# Extracted cells name their devices X0, X1 and so on, so a device is found by the nets of its terminals
# inside its cell, which the generator's netlist and the extraction share.

def instance_roles(core):
    """{instance of the core: role of its cell} for every transistor cell that the core places."""
    return {instance.lower(): role for instance, role, _, _ in connections(core) if role != "drain_cap"}


def cell_devices(core, role):
    params = cells(core)[role]
    return [device for device in extract.parse(cell_text(params, core.extracted), params.name)[1]
            if device.model.startswith(("nfet", "pfet"))]


def device_name(instance, device, parent="xcore"):
    """The name of a device in ngspice's show table and in its @ vectors."""
    path = f"{parent}.{instance}" if parent else instance
    return f"m.{path}.{device.name.lower()}.msky130_fd_pr__{device.model}"


SHOW_WIDTH = 21             # characters of a device name that the show table prints


def shown_names(names):
    """{full name: name as the show table prints it}; refused when two devices would print alike."""
    short = {name: name[:SHOW_WIDTH] for name in names}
    if len(set(short.values())) != len(short):
        raise MeasureError("two devices print under one name in the show table")
    return short


def find(core, instance, gate, terminal, role=None, parent="xcore"):
    """Show-table names of the devices of one instance with the given gate net and a drain or
    source on the given net (nets as the cell names them)."""
    role = role or instance_roles(core)[instance]
    return [device_name(instance, device, parent) for device in cell_devices(core, role)
            if device.nets[1] == gate and terminal in (device.nets[0], device.nets[2])]


def sub_current(core):
    """The drain current vector of M1, the diode of the subthreshold pair (its sign follows the
    orientation of the extracted device, so it is read as a magnitude)."""
    found = find(core, "xm12", "G1", "D1")
    if len(found) != 1:
        raise MeasureError(f"{len(found)} devices of M1 with a terminal on D1, one is needed")
    return f"@{found[0]}[id]"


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
    values["isub"] = abs(values["isub"])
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
    peak = measure.overshoot([row[0] for row in rows], [row[1] for row in rows], STEP_AT)
    ac = measure.read_rows(Path(folder) / "ac.txt", 2)
    tau_ac = measure.ac_time_constant([row[0] for row in ac], [row[1] for row in ac])
    return {"t63": t63, "t99": t_band, "change": change, "tau_ac": tau_ac, "gain": ac[0][1], "overshoot": peak}


# HEADROOM

SHOW = ("id", "vgs", "vds", "vth", "vdsat", "gm", "cgg")
HEADROOM_MARGIN = 0.1       # V above the saturation voltage, for every device in its region
HEADROOM_SHIFT = 0.002      # V_REF at 1.4 V within 0.2 % of its value at 1.8 V


def chains(devices, ports):
    """Series chains of one cell: devices of one gate net joined through nets inside the cell that
    carry exactly two of them. Tied-off dummies (gate on S or B) are left out."""
    real = [device for device in devices if device.nets[1] not in ("S", "B")]
    parent = list(range(len(real)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    on_net = {}
    for index, device in enumerate(real):
        for net in {device.nets[0], device.nets[2]}:
            if net not in ports:
                on_net.setdefault(net, []).append(index)
    for members in on_net.values():
        if len(members) == 2 and real[members[0]].nets[1] == real[members[1]].nets[1]:
            parent[root(members[0])] = root(members[1])
    groups = {}
    for index in range(len(real)):
        groups.setdefault(root(index), []).append(real[index])
    return list(groups.values())


def saturating_devices(core, shown):
    """{label: values} of the device of each series chain of the core that carries the chain's
    drain-source voltage: the one that must saturate. The others are in triode by design."""
    found = []
    for instance, role in instance_roles(core).items():
        params = cells(core)[role]
        ports = extract.subckt(cell_text(params, core.extracted), params.name)[0]
        found += [(instance, chain) for chain in chains(cell_devices(core, role), ports)]
    short = shown_names([device_name(instance, device) for instance, chain in found for device in chain])
    result = {}
    for instance, chain in found:
        values = {}
        for device in chain:
            key = short[device_name(instance, device)]
            if key not in shown:
                raise MeasureError(f"the show table lacks {key}")
            values[device] = shown[key]
        best = max(chain, key=lambda device: abs(values[device]["vds"]))
        result[f"{instance}.{best.name.lower()} (gate {best.nets[1]})"] = values[best]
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


def headroom_run(core, corner, folder, temp=COLD):
    """Margins of every device at 1.4 V, and V_REF there against its value at 1.8 V."""
    high = operating_point(core, Condition(corner, temp, VDD), Path(folder) / "high")
    low = operating_point(core, Condition(corner, temp, VDD_LOW), Path(folder) / "low", point_of(high))
    devices = saturating_devices(core, show_run(core, Condition(corner, temp, VDD_LOW), Path(folder) / "show", low))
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
    return {key: abs(value) if key.endswith("isub") else value for key, value in values.items()}


def spread_runs(core, root, jobs=None, corners=CORNERS, release=True):
    tasks = [(sample_run, (core, corner, seed, Path(root) / "mc" / corner / str(seed), (), release))
             for corner in corners for seed in range(1, SAMPLES + 1)]
    results = pool(tasks, jobs)
    by_corner = {corner: results[index * SAMPLES:(index + 1) * SAMPLES] for index, corner in enumerate(corners)}
    spread = {corner: measure.spread([sample["r_vref"] for sample in samples]) for corner, samples in by_corner.items()}
    if not release:
        return spread, {}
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
    gate, i_p9 = 0.0, 0.0
    for index in range(1, core.load_units + 1):
        names = list(shown_names([device_name(f"xm9_{index}", device) for device in cell_devices(core, "load")]).values())
        if not names or any(name not in devices for name in names):
            raise MeasureError(f"{folder}: the devices of M9 unit {index} are not all in the show table")
        gate += sum(devices[name]["cgg"] for name in names)
        # the devices of one stack carry one current
        i_p9 += max(abs(devices[name]["id"]) for name in names)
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

INJECTOR = 90e-9            # A into node A while the latch is open, sized against the hot running
                            # subthreshold current at 1.4 V
EN_EDGE = 5e-6
START_WINDOW = 1e-3
RELEASE_SHARE = 0.5         # each sensed current must pass this share of its own running current
HOLD = 10e-6                # s that the sensed currents must stay above their thresholds
SENSE_DRAIN = 0.5           # V, drain of the pMOS senses; the B sense's drain is at VDD - 0.5 V

# The senses are unit copies with their gates on the core's nodes: the subthreshold mirror unit on
# PG1, the saturation mirror unit on PG2 and an M4 unit on B.
SENSES = {"pg1": ("subthreshold", "PG1"), "pg2": ("saturation", "PG2"), "b": ("copy of M4", "B")}
ALL_SENSES = ("pg1", "pg2", "b")


def sense_lines(core, senses, vdd):
    """Sense copies on the deck's nodes, each drawing from a source whose current is printed."""
    lines = []
    units = {"pg1": core.mirror_sub, "pg2": core.mirror_sat, "b": core.sat}
    for key in senses:
        unit = units[key]
        params = mos.MosParams(unit_name("", unit), unit.device, w=unit.w, l=unit.l, stack=unit.stack)
        text = mos.netlist(params).rstrip()
        if text not in lines:
            lines.insert(0, text)
        if key == "b":
            lines += [f"Xs{key} s{key} b 0 0 {params.name}", f"Vs{key} s{key} 0 dc {vdd - SENSE_DRAIN:g}"]
        else:
            lines += [f"Xs{key} s{key} {key} vdd vdd {params.name}", f"Vs{key} s{key} 0 dc {SENSE_DRAIN:g}"]
    return lines


def sensed(key):
    """The sensed current of one copy, positive when it conducts."""
    return f"-i(Vs{key})" if key == "b" else f"i(Vs{key})"


def start_point(core, condition, folder, seed=None):
    """The running point at one condition with the three sense copies attached: node voltages,
    D2 and the running current of each copy."""
    extra = (("isub", sub_current(core)), ("vd2", "v(d2)"), *((f"s_{key}", sensed(key)) for key in ALL_SENSES))
    text = deck(f"running point with the sense copies at {condition.corner}, {condition.temp:g} C, "
                f"{condition.vdd:g} V", core, condition, [*walk(extra=extra)], seed=seed)
    text = text.replace("Iinj vdd a dc 0", "\n".join([*sense_lines(core, ALL_SENSES, condition.vdd), "Iinj vdd a dc 0"]))
    values = measure.printed(run(folder, text), POINT_NAMES + tuple(name for name, _ in extra))
    if values["idd"] < 1e-9:
        raise MeasureError(f"{folder}: the walk ended in the zero state ({values['idd']:.3g} A)")
    for key in ALL_SENSES:
        if values[f"s_{key}"] <= 0:
            raise MeasureError(f"{folder}: the {SENSES[key][0]} sense carries no running current")
    values["isub"] = abs(values["isub"])
    return values


@dataclass(frozen=True)
class Start:
    """One start-up run of the study's scratch start-up."""
    corner: str
    temp: float
    vdd: float
    senses: tuple = ALL_SENSES
    share: float = RELEASE_SHARE
    injector: float = INJECTOR
    clamp: bool = True      # D2 held at its running value until the release, when it has a capacitor
    seed: object = None


def injector_run(core, start, folder):
    """EN low holds PG1 and PG2 at VDD, A, B and VREF at VSS, VCP and D2 at their running values; at
    the edge a behavioural injector drives node A until a latch has seen every sensed current above
    its share of its running current for HOLD. D2 stays clamped until the release. Returns the
    settling time of VREF to 1 % of its running value, the release time and whether the core fell
    back."""
    condition = Condition(start.corner, start.temp, start.vdd)
    point = start_point(core, condition, Path(folder) / "op", start.seed)
    thresholds = {key: start.share * point[f"s_{key}"] for key in start.senses}
    gates = " * ".join(f"u({sensed(key)} - {value:.4g})" for key, value in thresholds.items())
    vdd = start.vdd
    clamp = start.clamp and bool(core.drain_cap)
    parts = [*sense_lines(core, ALL_SENSES, vdd),
             ".model en sw vt=0.9 vh=0 ron=1k roff=1e15",
             f"Venb enb 0 pwl(0 {vdd} {EN_EDGE:g} {vdd} {EN_EDGE + 0.1e-6:g} 0)",
             "Spg1 pg1 vdd enb 0 en", "Spg2 pg2 vdd enb 0 en",
             "Sa a 0 enb 0 en", "Sb b 0 enb 0 en", "Sr vref 0 enb 0 en",
             f"Varm arm 0 dc {point['vcp']:.4f}", "Sc vcp arm enb 0 en",
             # the sensed currents must stay above their thresholds for HOLD before the latch sets
             f"Bhold 0 held I = {1.0 / HOLD * 1e-12:g} * {gates} - 1e-6 * v(held) * (1 - {gates})",
             "Cheld held 0 1p", "Rheld held 0 1e12",
             "Bset 0 latch I = 1e-6 * u(v(held) - 1) * u(1 - v(latch)) * u(0.9 - v(enb))",
             "Clatch latch 0 1p", "Rlatch latch 0 1e12",
             f"Binj vdd a I = {start.injector:g} * u(0.5 - v(latch)) * u(0.9 - v(enb))"]
    if clamp:
        parts += [f"Vd2arm d2arm 0 dc {point['vd2']:.4f}", "Bd2 d2on 0 V = 1.8 * u(0.5 - v(latch))",
                  "Sd2 d2 d2arm d2on 0 en"]
    body = ["set wr_singlescale", f"tran 0.2u {START_WINDOW:g} 0 0.5u", "wrdata start.txt v(vref) v(latch)"]
    where = f"{start.corner}, {start.temp:g} C, {vdd:g} V" + (f", seed {start.seed}" if start.seed else "")
    guess = {"a": 0, "b": 0, "vref": 0, "pg1": vdd, "pg2": vdd, "vcp": point["vcp"]}
    text = deck(f"start-up with a scratch injector at {where}", core, condition, body, guess, seed=start.seed)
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
            "final": vref[-1], "middle": middle, "running": point["vref"], "isub": point["isub"],
            "falling": not inside and vref[-1] < middle, "thresholds": thresholds, "clamp": clamp,
            "vd2": point["vd2"]}


# GMIN

TIGHT_GMIN = GMIN / 1000


def gmin_run(core, corner, folder):
    """The walked point at -40 C with gmin as every deck sets it and 1000 times tighter."""
    condition = Condition(corner, COLD, VDD)
    loose = operating_point(core, condition, Path(folder) / "loose")
    text = deck(f"core at {corner}, {COLD} C with gmin {TIGHT_GMIN:g}", core, condition,
                [*walk(extra=(("isub", sub_current(core)),))], point_of(loose), gmin=TIGHT_GMIN)
    tight = measure.printed(run(Path(folder) / "tight", text), POINT_NAMES + ("isub",))
    tight["isub"] = abs(tight["isub"])
    return {"vref": tight["vref"] - loose["vref"], "idd": tight["idd"] / loose["idd"] - 1,
            "loose": loose, "tight": tight}


# NODE CAPACITANCE OF THE EXTRACTED CELLS

SIGNALS = ("A", "B", "PG1", "PG2", "VCP", "D2", "D3", "VREF", "IBIAS")
RAILS = ("VDD", "VSS")
INSIDE = "inside a cell"


def placements(core):
    """(instance, cell, nets) of every cell placed in the core subcircuit."""
    names = {role: params.name for role, params in cells(core).items()}
    return [(instance.lower(), names[role], list(nets)) for instance, role, nets, _ in connections(core)]


def node_capacitance(core):
    """{(net, net): F} of the capacitors of the extracted cells, on the core's nets. A net inside a
    cell (a stack's inner node) is named INSIDE, and the substrate is VSS."""
    texts = {params.name: cell_text(params, True) for params in cells(core).values()}
    table = {}
    for instance, cell, nets in placements(core):
        ports, _, capacitors = extract.parse(texts[cell], cell)
        if len(ports) != len(nets):
            raise MeasureError(f"{instance}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        names = dict(zip(ports, nets))
        names["0"] = "VSS"
        for a, b, value in capacitors:
            ends = tuple(sorted((names.get(a, INSIDE), names.get(b, INSIDE))))
            if ends[0] != ends[1]:
                table[ends] = table.get(ends, 0.0) + value
    return table


def lumped_capacitance(core):
    """The extracted capacitors between the core's own nets as (net, net, F), for the generator core.
    Capacitance to a cell's inner nets is left out, and so is VDD to VSS."""
    return tuple((a, b, value) for (a, b), value in sorted(node_capacitance(core).items())
                 if INSIDE not in (a, b) and not (a in RAILS and b in RAILS))


def node_rows(table):
    """{signal net: {other net: F}} with every signal net of the core, for the report."""
    rows = {net: {} for net in SIGNALS}
    for (a, b), value in table.items():
        for net, other in ((a, b), (b, a)):
            if net in rows:
                rows[net][other] = rows[net].get(other, 0.0) + value
    return rows


# AREA

def cell_area(params):
    """Bounding box of a cell as its generator draws it, in um2 (before routing and rings)."""
    x0, y0, x1, y1 = drawing(params).extent()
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

    def current(instance, gate, terminal, role=None, parent="xcore"):
        names = list(shown_names(find(core, instance, gate, terminal, role, parent)).values())
        if not names or any(name not in devices for name in names):
            raise MeasureError(f"{folder}: the devices of {instance} with gate {gate} on {terminal} are not in "
                               "the show table")
        return sum(abs(devices[name]["id"]) for name in names)

    branches = {
        "M1 (subthreshold, node A)": current("xm12", "G1", "D1"),
        "M2 (subthreshold, PG1)": current("xm12", "G2", "D2"),
        "M3 (saturation, PG2)": current("xm34", "G1", "D1"),
        "M4 (saturation, node B)": current("xm34", "G2", "D2"),
        "M9 (VREF)": sum(current(f"xm9_{index}", "G", "D") for index in range(1, core.load_units + 1)),
        "P10 (IBIAS)": current("xuser", "G", "D", role="load", parent=None),
    }
    if "bias_diode" in cells(core):
        branches["cascode bias"] = current("xmb", "G", "D")
    return {"branches": branches, "supply": point["idd"], "sum": sum(branches.values())}


# THE STUDY

def slowest(settling):
    """The corner with the longest 1 % time of the small step at -40 C."""
    return measure.highest({corner: result["t99"] for corner, result in settling.items()})[0]


def start_matrix(core):
    """The scratch start-up at every corner, at -40 and 85 C and at 1.4 and 1.95 V."""
    return [Start(corner, temp, vdd) for corner in CORNERS for temp in (COLD, HOT) for vdd in (VDD_LOW, VDD_HIGH)]


def slowest_sample(release):
    """(corner, seed, current) of the mismatch sample with the lowest subthreshold current at -40 C, 1.4 V."""
    cold = {label: value for label, value in release.items() if f", {COLD} C, {VDD_LOW:g} V, seed " in label}
    label, value = measure.lowest(cold)
    corner, _, _, seed = label.split(", ")
    return corner, int(seed.split()[1]), value


def study(root=RUNS, jobs=None):
    """Every run of the study, in four rounds of parallel runs; returns the results by kind."""
    global EXTRACTOR
    root = Path(root)
    EXTRACTOR = extract.Extractor(root / "cells")
    core = CHOSEN
    # round 1: operating points, temperature, line, headroom, IBIAS, charge-up, styles, levers' points
    tasks = {}
    for corner in CORNERS:
        tasks[("room", corner)] = (operating_point, (core, Condition(corner), root / "room" / corner))
        tasks[("cold", corner)] = (operating_point, (core, Condition(corner, COLD), root / "cold" / corner))
        tasks[("temp", corner)] = (temperature_run, (core, corner, root / "temp" / corner))
        tasks[("line", corner)] = (line_run, (core, corner, root / "line" / corner))
        tasks[("ibias", corner)] = (ibias_run, (core, corner, root / "ibias" / corner))
        tasks[("charge", corner)] = (charge_run, (core, corner, root / "charge" / corner))
        for temp in (COLD, HOT):
            tasks[("headroom", corner, temp)] = (headroom_run, (core, corner, root / "headroom" / f"{corner}_{temp}", temp))
        for index, (label, style) in enumerate(STYLES[1:], start=1):
            tasks[("style_temp", index, corner)] = (temperature_run, (style, corner, root / f"style{index}" / "temp" / corner))
            tasks[("style_line", index, corner)] = (line_run, (style, corner, root / f"style{index}" / "line" / corner))
    tasks[("branches",)] = (branch_run, (core, root / "branches"))
    for index, (label, lever) in enumerate(LEVERS):
        tasks[("lever_supply", index)] = (operating_point, (lever, Condition("ff"), root / "levers" / str(index) / "ff"))
    keys = list(tasks)
    done = dict(zip(keys, pool([tasks[key] for key in keys], jobs)))
    result = {"done": done}

    # round 2: the small step at -40 C at five corners, the levers at the slowest corner, the generator
    # netlists with the extracted capacitance lumped on, and the scratch start-up at every condition
    settle_tasks = {corner: (settling_run, (core, Condition(corner, COLD), root / "settle" / corner,
                                            point_of(done[("cold", corner)]))) for corner in CORNERS}
    settling = dict(zip(settle_tasks, pool(list(settle_tasks.values()), jobs)))
    worst = slowest(settling)
    lumped = replace(core, extracted=False, lumped=lumped_capacitance(core))
    compared = [lever for _, lever in LEVERS] + [lumped]
    points = pool([(operating_point, (model, Condition(worst, COLD), root / "levers" / str(index) / "cold"))
                   for index, model in enumerate(compared)], jobs)
    steps = pool([(settling_run, (model, Condition(worst, COLD), root / "levers" / str(index) / "settle",
                                  point_of(points[index]))) for index, model in enumerate(compared)], jobs)
    matrix = start_matrix(core)
    starts = pool([(injector_run, (core, start, root / "start" / f"{start.corner}_{start.temp}_{start.vdd:g}"))
                   for start in matrix], jobs)

    # round 3: mismatch (spread and release bound), contributors and the spread of the levers that trade it
    spread, release = spread_runs(core, root, jobs)
    groups = group_runs(core, root, jobs)
    lever_spread = {}
    for label in SPREAD_LEVERS:
        lever = dict(LEVERS)[label]
        lever_spread[label] = spread_runs(lever, root / "levers" / "spread" / str(LEVERS.index((label, lever))),
                                          jobs, corners=("tt",), release=False)[0]["tt"]
    bound = measure.lowest(release)

    # round 4: the slowest mismatch sample in the cold, and what each part of the start-up buys
    sample = slowest_sample(release)
    variants = [
        (f"slowest mismatch sample ({sample[0]}, seed {sample[1]}), -40 C, 1.4 V", core,
         Start(sample[0], COLD, VDD_LOW, seed=sample[1])),
        (f"released on the PG1 and PG2 senses alone, sf, 85 C, 1.4 V", core,
         Start("sf", HOT, VDD_LOW, senses=("pg1", "pg2"))),
        (f"released on the PG2 sense alone, {worst}, -40 C, 1.4 V", core, Start(worst, COLD, VDD_LOW, senses=("pg2",))),
        (f"D2 not clamped, {worst}, -40 C, 1.4 V", core, Start(worst, COLD, VDD_LOW, clamp=False)),
        (f"a 20 nA injector, sf, 85 C, 1.4 V", core, Start("sf", HOT, VDD_LOW, injector=20e-9)),
        (f"no capacitor on the M2 drain, {worst}, -40 C, 1.4 V", replace(core, drain_cap=()), Start(worst, COLD, VDD_LOW)),
        # the same sample with a smaller capacitor: in a scratch probe of 40 seeds at fs, the lowest cold current
        # was seed 24 at 0.860 nA with 0.4, 0.6 and 0.8 pF alike
        *((f"{label}, slowest mismatch sample ({sample[0]}, seed {sample[1]}), -40 C, 1.4 V", replace(core, drain_cap=size),
           Start(sample[0], COLD, VDD_LOW, seed=sample[1]))
          for label, size in (("0.4 pF on the M2 drain", (14, 14)), ("0.8 pF on the M2 drain", (20, 20)))),
    ]
    tried = pool([(injector_run, (model, start, root / "start" / f"variant{index}"))
                  for index, (_, model, start) in enumerate(variants)], jobs)
    result["sample_start"] = tried[0]
    result.update(settling=settling, slowest=worst, levers=steps[:len(LEVERS)], lumped=steps[-1],
                  lumped_core=lumped, spread=spread, release=release, bound=bound, groups=groups,
                  lever_spread=lever_spread, starts=dict(zip(matrix, starts)), sample=sample,
                  variants={label: run_ for (label, _, _), run_ in zip(variants, tried)},
                  gmin=gmin_run(core, worst, root / "gmin"), area=core_area(core), nodes=node_capacitance(core))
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
    lines += ["[drawing]", f'style = "{core.style}"  # matched pairs and mirrors',
              f"routing_allowance_fF = {core.routing * 1e15:g}  # from every signal node to VSS in the study", ""]
    point = figures["point"]
    lines += ["# operating point simulated at tt, 27 C, 1.8 V, for .nodeset lines", "[operating_point]",
              f"vdd = {VDD:g}", f"va = {point['va']:.4f}", f"vb = {point['vb']:.4f}", f"vref = {point['vref']:.4f}",
              f"pg1 = {point['pg1']:.4f}", f"pg2 = {point['pg2']:.4f}", f"vcp = {point['vcp']:.4f}",
              f"supply_nA = {point['idd'] * 1e9:.1f}", f"subthreshold_nA = {point['isub'] * 1e9:.2f}", "",
              "# the start-up release must lie below this current of the subthreshold branch", "[release]",
              f"lowest_nA = {figures['bound'][1] * 1e9:.3f}", f'where = "{figures["bound"][0]}"', "",
              "[ibias]", f"nominal_nA = {figures['ibias_nominal'] * 1e9:.2f}",
              f"lowest_nA = {figures['ibias_range'][0] * 1e9:.2f}", f"highest_nA = {figures['ibias_range'][1] * 1e9:.2f}",
              f"compliance_V = {figures['compliance']:.2f}  # lowest over corners, at 1.4 V", "",
              "# the study's scratch start-up, which the start-up circuit is sized from", "[startup]",
              f"injector_nA = {INJECTOR * 1e9:g}", f"release_share = {RELEASE_SHARE:g}  # of each sense's running current",
              f"hold_us = {HOLD * 1e6:g}", 'senses = ["PG1", "PG2", "B"]  # subthreshold mirror unit, saturation mirror unit, M4 unit',
              f"d2_clamp_V = [{figures['vd2_range'][0]:.3f}, {figures['vd2_range'][1]:.3f}]  "
              "# running value of D2 over the start-up conditions" if core.drain_cap else
              "d2_clamp_V = []  # no capacitor on the M2 drain", ""]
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
    headroom = {f"{corner}, {temp} C": done[("headroom", corner, temp)] for corner in CORNERS for temp in (COLD, HOT)}
    ibias_values = {f"{corner}, {key}": value for corner, run in ibias.items() for key, value in run["table"].items()}
    return {
        "temps": temps, "lines": lines, "rooms": rooms, "ibias": ibias, "charge": charge, "headroom": headroom,
        "point": rooms["tt"], "bound": result["bound"],
        "ibias_nominal": ibias["tt"]["nominal"],
        "ibias_range": (measure.lowest(ibias_values)[1], measure.highest(ibias_values)[1]),
        "ibias_extremes": (measure.lowest(ibias_values), measure.highest(ibias_values)),
        "compliance": min(run["compliance"][VDD_LOW] for run in ibias.values()),
        "vd2_range": (min(run["vd2"] for run in result["starts"].values()),
                      max(run["vd2"] for run in result["starts"].values())),
    }


START_BUDGET = 150e-6
CORE_SUPPLY = 160e-9


def start_label(start):
    return f"{start.corner}, {start.temp:g} C, {start.vdd:g} V"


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
    starts = {start_label(start): run_ for start, run_ in result["starts"].items()}
    corner, seed, _ = result["sample"]
    starts[f"{corner}, seed {seed}, {COLD} C, {VDD_LOW:g} V"] = result["sample_start"]
    unsettled = [label for label, run_ in starts.items() if not run_["settled"]]
    start = (unsettled[0], math.inf) if unsettled else measure.highest(
        {label: run_["settle"] for label, run_ in starts.items()})
    hot = measure.highest({start_label(start): run_["isub"] for start, run_ in result["starts"].items()
                           if start.temp == HOT and start.vdd == VDD_LOW})
    branches = result["done"][("branches",)]
    def headroom(temp):
        runs = {label: run for label, run in figures["headroom"].items() if label.endswith(f", {temp} C")}
        if not runs:
            raise MeasureError(f"no headroom run at {temp} C")
        head = measure.lowest({f"{label}, {run['worst'][0]}": run["worst"][1] for label, run in runs.items()})
        shift = measure.highest({label: abs(run["shift"]) for label, run in runs.items()})
        return head, shift, head[1] >= HEADROOM_MARGIN and shift[1] <= HEADROOM_SHIFT

    cold_head, cold_shift, cold_met = headroom(COLD)
    hot_head, hot_shift, hot_met = headroom(HOT)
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
        ("closed-loop time constant", "at most 40 us, -40 C, extracted cells and routing allowance",
         f"{result['lumped']['t63'] * 1e6:.1f} us (63 %), {result['lumped']['t99'] * 1e6:.1f} us (1 %) on the generator "
         f"cells with the extracted capacitors lumped on, {worst}; ac {settling[worst]['tau_ac'] * 1e6:.1f} us",
         f"{rise[1] * 1e6:.1f} us (63 %), {settling[worst]['t99'] * 1e6:.1f} us (1 %)", rise[0], rise[1] <= 40e-6, cmd),
        ("scratch-injector start-up", "at most 150 us to 1 %, -40 and 85 C, 1.4 and 1.95 V", "",
         "not settled" if math.isinf(start[1]) else f"{start[1] * 1e6:.1f} us", start[0],
         start[1] <= START_BUDGET, cmd),
        ("scratch injector", "at least the hot running subthreshold current at 1.4 V", f"{INJECTOR * 1e9:.0f} nA (stated)",
         f"{hot[1] * 1e9:.1f} nA running", hot[0], INJECTOR >= hot[1], cmd),
        ("subthreshold current floor", "set at the slow corner, -40 C", "", f"{floor[1] * 1e9:.2f} nA", floor[0], None, cmd),
        ("mismatch spread sigma/mu", "at most 2.1 %", f"{summed * 100:.2f} % (groups, tt)",
         f"{spread[1] * 100:.2f} %", spread[0], spread[1] <= 0.021, cmd),
        ("core supply current", "at most 160 nA, 27 C (170 nA with start-up and enable)",
         f"{branches['sum'] * 1e9:.1f} nA (branches at tt)",
         f"{supply[1] * 1e9:.1f} nA", supply[0], supply[1] <= CORE_SUPPLY, cmd),
        ("lowest VDD", "1.4 V at -40 C: 100 mV margin, V_REF within 0.2 %", "",
         f"{cold_head[1] * 1e3:.0f} mV ({cold_head[0]}), V_REF {cold_shift[1] * 100:.3f} % ({cold_shift[0]})",
         cold_head[0].split(", ")[0], cold_met, cmd),
        ("lowest VDD at 85 C", "the same at 85 C (design review R7)", "",
         f"{hot_head[1] * 1e3:.0f} mV ({hot_head[0]}), V_REF {hot_shift[1] * 100:.3f} % ({hot_shift[0]})",
         hot_head[0].split(", ")[0], hot_met, cmd),
        ("VREF charge-up", "at most 80 us, -40 C, 2 pF", f"{charge[slow_charge[0]]['predicted'] * 1e6:.1f} us "
         "((Q_M9 + C V_REF) / I_P9)", f"{slow_charge[1] * 1e6:.1f} us", slow_charge[0], slow_charge[1] <= 80e-6, cmd),
        ("slew of VREF", "I_P9 / (C_M9 + 2 pF), -40 C", f"{charge[slew[0]]['slew'] / 1e6 * 1e3:.1f} mV/us",
         f"{slew[1] / 1e6 * 1e3:.1f} mV/us", slew[0], None, cmd),
        ("area", "at most 15,000 um2 on the routed block with its rings", "",
         f"{area:.0f} um2 (cells before routing and rings)", "drawn", None, cmd),
    ]


def second_slope(run):
    """The least-squares slope of V_REF against temperature by the standard library, a second reckoning
    of tc.slope on the same points."""
    return statistics.linear_regression(run["temperatures"], run["vref"]).slope


def start_text(run_):
    release = f"{run_['release'] * 1e6:.1f} us" if run_["release"] is not None else "never"
    if run_["settled"]:
        return f"release at {release}, V_REF within 1 % from {run_['settle'] * 1e6:.1f} us"
    return (f"release at {release}, not settled: V_REF {run_['middle']:.4f} V at {START_WINDOW / 2 * 1e6:.0f} us and "
            f"{run_['final']:.4f} V at {START_WINDOW * 1e6:.0f} us against {run_['running']:.4f} V running"
            + (", falling" if run_["falling"] else ""))


def report(result, figures):
    f = figures
    lines = [f"# {GENERATED}", "",
             "Whole-loop study of the reference core on Magic's extraction of its drawn cells (wiring capacitance",
             f"and coupling, no resistance) with a routing allowance of {ROUTING * 1e15:.0f} fF from every signal node "
             "to VSS,", "2 pF on VREF, IBIAS into a diode of the saturation unit. Every figure below comes from the "
             "ngspice runs of", "`make sizing` under build/sizing/loop; corners are the kit's process corners at 1.8 V "
             "unless a line says otherwise.", "", "## chosen core"]
    for name, unit, units, role in device_rows(CHOSEN):
        lines.append(f"{name:4} {units:3} x {unit.device} W {unit.w:g} um, {unit.stack} x L {unit.l:g} um  ({role})")
    if CHOSEN.drain_cap:
        lines.append(f"CD2    1 x cap_mim_m3_1 {CHOSEN.drain_cap[0]:g} x {CHOSEN.drain_cap[1]:g} um, M2 drain to VSS")
    lines.append(f"matched cells drawn in the {CHOSEN.style} style")

    lines += ["", "## capacitance of each core node in the extracted cells (fF; the routing allowance is not included)"]
    for net, row in node_rows(result["nodes"]).items():
        ordered = sorted(row.items(), key=lambda item: -item[1])
        lines.append(f"{net:5} total {sum(row.values()) * 1e15:6.1f}: " + ", ".join(
            f"{other} {value * 1e15:.2f}" for other, value in ordered))

    lines += ["", "## mirror styles at five corners (box TC -40 to 85 C; line and PSRR at -40, 27 and 85 C)"]
    for index, (label, _) in enumerate(STYLES):
        parts = []
        for corner in CORNERS:
            if index == 0:
                temp, line = f["temps"][corner], f["lines"][corner]
            else:
                temp = result["done"][("style_temp", index, corner)]
                line = result["done"][("style_line", index, corner)]
            parts.append(f"{corner} TC {temp['box_tc']:.0f}, line {max(r['line'] for r in line.values()):.2f} %/V, "
                         f"PSRR {max(r['psrr'] for r in line.values()):.1f} dB")
        lines.append(f"{label}: " + "; ".join(parts))

    lines += ["", "## chosen core at five corners"]
    for corner in CORNERS:
        room, temp, line, settle = f["rooms"][corner], f["temps"][corner], f["lines"][corner], result["settling"][corner]
        lines.append(f"{corner}: V_REF {room['vref']:.4f} V, supply {room['idd'] * 1e9:.1f} nA, box TC {temp['box_tc']:.1f} "
                     f"ppm/C, slope {temp['slope'] * 1e3:+.4f} mV/K; line "
                     + ", ".join(f"{t} C {line[t]['line']:.3f} %/V ({line[t]['slope'] * 1e3:+.2f} mV/V)" for t in line)
                     + "; PSRR at 100 Hz " + ", ".join(f"{t} C {line[t]['psrr']:.1f} dB" for t in line)
                     + f"; at -40 C: subthreshold branch {result['done'][('cold', corner)]['isub'] * 1e9:.2f} nA, "
                     f"step into A: 63 % {settle['t63'] * 1e6:.1f} us, 1 % {settle['t99'] * 1e6:.1f} us, "
                     f"overshoot {settle['overshoot'] * 100:.1f} %, ac time constant {settle['tau_ac'] * 1e6:.1f} us")
    lines.append(f"slowest corner at -40 C (1 % time): {result['slowest']}")

    lines += ["", f"## levers of the cold time constant, each one change to the chosen core ({result['slowest']}, -40 C; "
              "supply at ff, 27 C)"]
    for index, ((label, _), settle) in enumerate(zip(LEVERS, result["levers"])):
        supply = result["done"][("lever_supply", index)]
        spread = result["lever_spread"].get(label)
        lines.append(f"{label:72} 63 % {settle['t63'] * 1e6:6.1f} us, 1 % {settle['t99'] * 1e6:6.1f} us, "
                     f"overshoot {settle['overshoot'] * 100:4.1f} %, supply {supply['idd'] * 1e9:6.1f} nA, "
                     f"V_REF {supply['vref']:.4f} V"
                     + (f", sigma/mu at tt {spread[2] * 100:.2f} %" if spread else ""))

    lumped, extracted = result["lumped"], result["settling"][result["slowest"]]
    lines += ["", f"## second simulation of the extracted core ({result['slowest']}, -40 C)",
              f"generator netlists with the {len(result['lumped_core'].lumped)} extracted capacitors between core nets "
              f"lumped on: 63 % {lumped['t63'] * 1e6:.1f} us, 1 % {lumped['t99'] * 1e6:.1f} us; extracted cells: "
              f"63 % {extracted['t63'] * 1e6:.1f} us, 1 % {extracted['t99'] * 1e6:.1f} us "
              f"(1 % time ratio {extracted['t99'] / lumped['t99']:.3f})"]

    lines += ["", f"## spread: {SAMPLES} fixed-seed mismatch samples (seeds 1 to {SAMPLES}), 27 C, 1.8 V"]
    lines.append(", ".join(f"{corner} sigma/mu {value[2] * 100:.2f} % (mean {value[0]:.4f} V)"
                           for corner, value in result["spread"].items()))
    summed = math.sqrt(sum(value ** 2 for value in result["groups"].values()))
    lines.append("contributors at tt, mismatch of one group at a time, same seeds: " + ", ".join(
        f"{label} {value * 100:.2f} %" for label, value in result["groups"].items())
        + f"; root of the sum of squares {summed * 100:.2f} % against {result['spread']['tt'][2] * 100:.2f} % "
        "with every group")

    lines += ["", "## headroom at 1.4 V (margin of the device that carries each series chain's drain voltage)"]
    for where, run_ in f["headroom"].items():
        tight = sorted(run_["margins"].items(), key=lambda item: item[1])[:2]
        lines.append(f"{where}: V_REF {run_['vref_low']:.4f} V against {run_['vref_high']:.4f} V at 1.8 V "
                     f"({run_['shift'] * 100:+.3f} %); smallest margins " +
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
        f"{corner} {run_['compliance'][VDD_LOW]:.2f} V at 1.4 V, {run_['compliance'][VDD]:.2f} V at 1.8 V"
        for corner, run_ in f["ibias"].items()))
    lines += ["", "## VREF charge-up from zero at -40 C (switch releases VREF at 1.1 us, 2 pF)"]
    lines.append(", ".join(f"{corner} {run_['simulated'] * 1e6:.1f} us simulated against {run_['predicted'] * 1e6:.1f} us "
                           f"by (Q_M9 + C V_REF) / I_P9 (I_P9 {run_['i_p9'] * 1e9:.1f} nA, M9 gates {run_['gate'] * 1e15:.0f} fF)"
                           for corner, run_ in f["charge"].items()))

    lines += ["", f"## start-up with a scratch injector ({INJECTOR * 1e9:.0f} nA into A from the EN edge until the "
              "release); EN low holds PG1 and PG2 at VDD, A, B and VREF at VSS, VCP at its running value; D2 is "
              f"clamped at its running value until the release; the release latches after {HOLD * 1e6:.0f} us with "
              f"every sense above {RELEASE_SHARE:g} x its own running current (senses: subthreshold mirror unit on PG1, "
              "saturation mirror unit on PG2, M4 unit on B)"]
    for start, run_ in result["starts"].items():
        thresholds = ", ".join(f"{key} {value * 1e9:.2f}" for key, value in run_["thresholds"].items())
        lines.append(f"{start_label(start)}: {start_text(run_)} (subthreshold branch {run_['isub'] * 1e9:.2f} nA, "
                     f"D2 {run_['vd2']:.3f} V, thresholds nA: {thresholds})")
    corner, seed, current = result["sample"]
    lines.append(f"slowest mismatch sample at -40 C, 1.4 V: {corner}, seed {seed} ({current * 1e9:.3f} nA): "
                 f"{start_text(result['sample_start'])}")
    for label, run_ in result["variants"].items():
        if not label.startswith("slowest mismatch sample"):
            lines.append(f"{label}: {start_text(run_)}")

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
