import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from locan.primitives import mos

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "sizing" / "sweeps"
BOLTZMANN_Q = 8.617333262e-5            # V/K
KELVIN = 273.15
T0 = 27.0                               # C, where K_T and the curvature are taken

# SWEEPS
TEMPERATURES = (-40, -20, 0, 27, 55, 85)
CORNERS = ("tt", "ss", "ff")
DRAIN_VOLTS = (0.5, 0.9, 1.3)           # |V_DS| of the three gate sweeps, the middle one is the fit's
GATE_STEP = 0.005
GATE_MAX = 1.8
SUPPLY = 1.8                            # pMOS source
MIN_POINTS = 5


class FitError(ValueError):
    pass


# UNITS THAT THE CORE MAY BE BUILT FROM
UNITS = {
    "g5v0d10v5": mos.MosParams("locan_nfet_g5v0d10v5_w2_l8", "nfet_g5v0d10v5", w=2, l=8),
    "01v8": mos.MosParams("locan_nfet_01v8_w0p5_l12_s8", "nfet_01v8", w=0.5, l=12, stack=8),
    "01v8_lvt": mos.MosParams("locan_nfet_01v8_lvt_w1_l4_s4", "nfet_01v8_lvt", w=1, l=4, stack=4),
    "pfet_01v8": mos.MosParams("locan_pfet_01v8_w1_l10_d", "pfet_01v8", w=1, l=10, dummies=True),
}


def is_pmos(params):
    return params.device.startswith("pfet")


def squares(params):
    """W/L of a unit, with its fingers in parallel and its stack in series."""
    return params.w * params.fingers / (params.l * params.stack)


def thermal_volts(temperature):
    return BOLTZMANN_Q * (temperature + KELVIN)


# DECKS

def sweep_name(temperature, drain):
    return f"t{temperature:+d}_d{int(round(drain * 1000))}.txt".replace("+", "p").replace("-", "m")


def deck(params, corner, pdk_root):
    """Gate sweeps of one unit at every temperature and drain voltage, bulk on the source."""
    lines = [f"gate sweeps of {params.name} at {corner}",
             f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
             mos.netlist(params).rstrip()]
    if is_pmos(params):
        lines += [f"Xdut d g s s {params.name}", f"Vs s 0 {SUPPLY}", f"Vd d 0 {SUPPLY - DRAIN_VOLTS[1]}",
                  f"Vg g 0 {SUPPLY}"]
        sweep, current = f"dc Vg {SUPPLY} {SUPPLY - GATE_MAX:g} -{GATE_STEP}", "i(Vd)"
    else:
        lines += [f"Xdut d g 0 0 {params.name}", f"Vd d 0 {DRAIN_VOLTS[1]}", "Vg g 0 0"]
        sweep, current = f"dc Vg 0 {GATE_MAX} {GATE_STEP}", "-i(Vd)"
    lines += [".option gmin=1e-15", ".control", "set wr_singlescale"]
    for temperature in TEMPERATURES:
        lines.append(f"option temp={temperature}")
        for drain in DRAIN_VOLTS:
            value = SUPPLY - drain if is_pmos(params) else drain
            lines += [f"alter Vd dc = {value:g}", sweep, f"wrdata {sweep_name(temperature, drain)} {current}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Curve:
    """Drain current magnitude against gate drive |V_GS| of one unit, ascending."""
    gate: np.ndarray
    current: np.ndarray
    temperature: float
    drain: float


def read_sweep(path, temperature, drain, pmos):
    if not path.is_file():
        raise FitError(f"{path}: no sweep written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if table.shape[0] < MIN_POINTS or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise FitError(f"{path}: expected two finite columns, got shape {table.shape}")
    gate = SUPPLY - table[:, 0] if pmos else table[:, 0]
    order = np.argsort(gate)
    return Curve(gate[order], np.abs(table[order, 1]), temperature, drain)


LOG_FAULTS = ("non-existent node", "could not find a valid modelname", "unknown subckt", "error")


def check_log(log, folder):
    """ngspice only warns on a .nodeset or probe of a missing net, so the log is read for it."""
    for line in log.lower().splitlines():
        if any(fault in line for fault in LOG_FAULTS):
            raise FitError(f"{folder}: ngspice says {line.strip()!r}, see ngspice.out")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FitError("PDK_ROOT is not set")
    return root


def run_deck(folder, text, stale):
    """ngspice on one deck in its own folder with one thread, after removing the outputs that match
    the glob stale; returns the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(stale):
        old.unlink()
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=env)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    if result.returncode != 0:
        raise FitError(f"{folder}: ngspice exited with {result.returncode}")
    check_log(log, folder)
    return log


def run_unit(name, corner, root, pdk_root):
    params = UNITS[name]
    folder = Path(root) / f"{name}_{corner}"
    run_deck(folder, deck(params, corner, pdk_root), "*.txt")
    return {(temperature, drain): read_sweep(folder / sweep_name(temperature, drain), temperature, drain,
                                             is_pmos(params))
            for temperature in TEMPERATURES for drain in DRAIN_VOLTS}


def sweep_all(names=None, corners=CORNERS, root=RUNS, jobs=None):
    """Every unit at every corner, one ngspice run each in its own folder: {(name, corner): curves}."""
    root_of_kit = pdk_root()
    names = list(names or UNITS)
    tasks = [(name, corner) for name in names for corner in corners]
    # the cores this process may run on, which taskset or a CI runner can narrow below os.cpu_count()
    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        futures = {task: pool.submit(run_unit, *task, root, root_of_kit) for task in tasks}
        return {task: future.result() for task, future in futures.items()}


# FITS IN ONE REGION

@dataclass
class Square:
    vth: float              # V
    factor: float           # A/V^2, I = factor * (V_GS - V_TH)^2 for one unit
    error: float            # largest |fit / sweep - 1| in the window
    points: int


@dataclass
class Weak:
    eta: float
    v_ref_current: float    # V_GS at which one unit carries REFERENCE_CURRENT
    error: float            # largest |ln(fit / sweep)| in the window
    points: int


REFERENCE_CURRENT = 1e-9


WIDENINGS = 8               # times a window too narrow for MIN_POINTS is widened before the fit fails


def window(curve, low, high, key):
    """Sweep points inside a window, widened about its middle until it holds MIN_POINTS."""
    values = curve.current if key == "current" else curve.gate
    for _ in range(WIDENINGS):
        chosen = (values >= low) & (values <= high)
        if chosen.sum() >= MIN_POINTS:
            break
        if key == "current":
            low, high = low / 1.25, high * 1.25
        else:
            low, high = low - 0.01, high + 0.01
    if chosen.sum() < MIN_POINTS:
        raise FitError(f"{chosen.sum()} sweep points between {low:g} and {high:g} ({key}) at "
                       f"{curve.temperature} C, at least {MIN_POINTS} are needed")
    return curve.gate[chosen], curve.current[chosen]


def square_fit(curve, low, high):
    """Square law sqrt(I) = sqrt(factor) (V_GS - V_TH) in a window of drain current (A)."""
    gate, current = window(curve, low, high, "current")
    slope, offset = np.polyfit(gate, np.sqrt(current), 1)
    if slope <= 0:
        raise FitError(f"square-law slope {slope:g} is not positive at {curve.temperature} C")
    vth, factor = -offset / slope, slope * slope
    error = np.max(np.abs(factor * (gate - vth) ** 2 / current - 1))
    return Square(float(vth), float(factor), float(error), len(gate))


def weak_fit(curve, low, high):
    """Exponential I = I_ref exp((V_GS - V_ref) / (eta U_T)) in a window of gate drive (V)."""
    gate, current = window(curve, low, high, "gate")
    slope, offset = np.polyfit(gate, np.log(current), 1)
    if slope <= 0:
        raise FitError(f"subthreshold slope {slope:g} is not positive at {curve.temperature} C")
    eta = 1 / (slope * thermal_volts(curve.temperature))
    v_ref_current = (math.log(REFERENCE_CURRENT) - offset) / slope
    error = np.max(np.abs(np.polyval([slope, offset], gate) - np.log(current)))
    return Weak(float(eta), float(v_ref_current), float(error), len(gate))


def gate_at(curve, current):
    """|V_GS| at which the unit carries current, from the sweep itself."""
    if not curve.current[0] < current < curve.current[-1]:
        raise FitError(f"{current:g} A lies outside the sweep at {curve.temperature} C")
    return float(np.interp(math.log(current), np.log(curve.current), curve.gate))


def current_at(curve, gate):
    if not curve.gate[0] <= gate <= curve.gate[-1]:
        raise FitError(f"V_GS = {gate:g} V lies outside the sweep at {curve.temperature} C")
    return float(np.exp(np.interp(gate, curve.gate, np.log(curve.current))))


def modulation(curves, temperature, gate):
    """Channel-length modulation lambda (1/V) at one gate drive, from the three drain voltages."""
    low, middle, high = (current_at(curves[(temperature, drain)], gate) for drain in DRAIN_VOLTS)
    return (high - low) / ((DRAIN_VOLTS[2] - DRAIN_VOLTS[0]) * middle)


# TEMPERATURE LAWS

@dataclass
class Quadratic:
    """value(T) = a0 + a1 (T - T0) + a2 (T - T0)^2, T in C."""
    a0: float
    a1: float
    a2: float
    residual: float         # largest |fit - value| over the fitted temperatures

    def __call__(self, temperature):
        x = np.asarray(temperature, dtype=float) - T0
        return self.a0 + self.a1 * x + self.a2 * x * x


def quadratic(temperatures, values):
    temperatures, values = np.asarray(temperatures, dtype=float), np.asarray(values, dtype=float)
    if len(temperatures) < 3 or not np.all(np.isfinite(values)):
        raise FitError(f"a quadratic in temperature needs three finite values, got {values}")
    a2, a1, a0 = np.polyfit(temperatures - T0, values, 2)
    law = Quadratic(float(a0), float(a1), float(a2), 0.0)
    law.residual = float(np.max(np.abs(law(temperatures) - values)))
    return law


@dataclass
class Power:
    """value(T) = b0 ((T + 273.15) / (T0 + 273.15))^exponent."""
    b0: float
    exponent: float
    residual: float         # largest relative error over the fitted temperatures

    def __call__(self, temperature):
        return self.b0 * ((np.asarray(temperature, dtype=float) + KELVIN) / (T0 + KELVIN)) ** self.exponent


def power(temperatures, values):
    temperatures, values = np.asarray(temperatures, dtype=float), np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise FitError(f"a power law needs positive values, got {values}")
    exponent, offset = np.polyfit(np.log((temperatures + KELVIN) / (T0 + KELVIN)), np.log(values), 1)
    law = Power(float(math.exp(offset)), float(exponent), 0.0)
    law.residual = float(np.max(np.abs(law(temperatures) / values - 1)))
    return law


# FITTED DEVICES

@dataclass
class SquareDevice:
    """Square law of a unit in moderate to strong inversion."""
    vth: Quadratic          # V_TH(T); K_T = -a1, curvature a2
    factor: Power           # beta / 2 of one unit
    modulation: Quadratic   # lambda (1/V) at the window's top
    error: float            # largest relative current error of the per-temperature fits
    points: dict            # temperature: Square

    @property
    def k_t(self):
        return -self.vth.a1


@dataclass
class WeakDevice:
    """Exponential law of a unit in weak inversion."""
    eta: Quadratic
    v_ref_current: Quadratic    # V_GS at 1 nA for one unit; K_T = -a1
    modulation: Quadratic       # lambda (1/V) at the window's top
    error: float
    points: dict

    @property
    def k_t(self):
        return -self.v_ref_current.a1

    def current(self, temperature, gate, units=1):
        """Drain current of units in parallel at a gate drive."""
        return units * REFERENCE_CURRENT * np.exp((gate - self.v_ref_current(temperature))
                                                  / (self.eta(temperature) * thermal_volts(temperature)))


def fit_square(curves, windows):
    """windows: {temperature: (lowest, highest drain current)} of one unit."""
    points = {t: square_fit(curves[(t, DRAIN_VOLTS[1])], *windows[t]) for t in windows}
    temperatures = sorted(points)
    lambdas = [modulation(curves, t, gate_at(curves[(t, DRAIN_VOLTS[1])], windows[t][1])) for t in temperatures]
    return SquareDevice(quadratic(temperatures, [points[t].vth for t in temperatures]),
                        power(temperatures, [points[t].factor for t in temperatures]),
                        quadratic(temperatures, lambdas),
                        max(point.error for point in points.values()), points)


def fit_weak(curves, windows):
    """windows: {temperature: (lowest, highest gate drive)} of one unit."""
    points = {t: weak_fit(curves[(t, DRAIN_VOLTS[1])], *windows[t]) for t in windows}
    temperatures = sorted(points)
    lambdas = [modulation(curves, t, windows[t][1]) for t in temperatures]
    return WeakDevice(quadratic(temperatures, [points[t].eta for t in temperatures]),
                      quadratic(temperatures, [points[t].v_ref_current for t in temperatures]),
                      quadratic(temperatures, lambdas),
                      max(point.error for point in points.values()), points)


def constant_current_threshold(curves, temperature, params, density=1e-7):
    """V_GS at which the unit carries density times its W/L (A), the usual constant-current threshold."""
    return gate_at(curves[(temperature, DRAIN_VOLTS[1])], density * squares(params))


# REPORT

def report(data, corner="tt"):
    """Thresholds, their temperature law and the weak-inversion slope factor of every unit, with residuals."""
    lines = [f"{'unit':10} {'cell':30} {'V_T(27C)':>9} {'dV_T/dT':>12} {'residual':>9} {'eta(27C)':>9} "
             f"{'fit error':>10}"]
    for name, params in UNITS.items():
        curves = data[(name, corner)]
        vt = [constant_current_threshold(curves, t, params) for t in TEMPERATURES]
        law = quadratic(TEMPERATURES, vt)
        weak = fit_weak(curves, {t: (vt[i] - 0.25, vt[i] - 0.1) for i, t in enumerate(TEMPERATURES)})
        lines.append(f"{name:10} {params.name:30} {law(T0):9.4f} {law.a1 * 1e3:8.3f}mV/K "
                     f"{law.residual * 1e3:7.2f}mV {weak.eta(T0):9.3f} {weak.error:10.3f}")
    lines.append("V_T is the gate drive at 100 nA per square, eta is fitted 0.1 to 0.25 V below it, "
                 "the fit error is the largest |ln I| residual")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate sweeps of the core's candidate units and their fits.")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core it may use)")
    args = parser.parse_args(argv)
    try:
        data = sweep_all(jobs=args.jobs)
        print(report(data))
    except FitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
