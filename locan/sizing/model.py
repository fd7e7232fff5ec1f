import math
from dataclasses import dataclass

import numpy as np
import sympy as sp

from locan.post import tc
from locan.sizing.fit import BOLTZMANN_Q, DRAIN_VOLTS, KELVIN, T0, FitError

GRID = np.arange(-40.0, 85.1, 5.0)      # C, the temp bench's sweep
FIT_DRAIN = DRAIN_VOLTS[1]              # drain voltage at which every current law was fitted
PASSES = 4                              # fixed-point passes of the node voltages

# SYMBOLS
T = sp.Symbol("T", positive=True)       # kelvin
N, K, k = sp.symbols("N K k", positive=True)
S3, S9 = sp.symbols("S_3 S_9", positive=True)
beta, eta, kq = sp.symbols("beta eta k_q", positive=True)
V_TH9, K_T, T_0 = sp.symbols("V_TH9 K_T T_0", positive=True)
# channel-length modulation: lambda of each device type and the ratio errors of the mirrors
lam_sat, lam_sub, lam_p = sp.symbols("lambda_sat lambda_sub lambda_p", real=True)
vdd, va, vb, vref, vsg5, vsg7, vfit = sp.symbols("V_DD V_A V_B V_REF V_SG5 V_SG7 V_fit", positive=True)
factor, factor9 = sp.symbols("f f_9", positive=True)     # beta/2 times W/L of one unit, pair and M9 regions
n3, n9 = sp.symbols("n_3 n_9", positive=True)            # units in M3 and in M9


# EQUATIONS OF THE CORE

def ideal():
    """Square law, no channel-length modulation, one beta: (core current, V_REF)."""
    delta = eta * kq * T * sp.log(N)
    current = beta / 2 * delta ** 2 / (1 / sp.sqrt(S3) - 1 / sp.sqrt(K * S3)) ** 2
    reference = sp.simplify(V_TH9 + sp.sqrt(2 * k * current / (beta * S9)))
    # N > 1 and K > 1 in every design, so the absolute values that sqrt(x^2) leaves fall away
    return current, sp.simplify(reference.replace(sp.Abs, lambda inner: inner))


def zero_tc_ratio():
    """N at which the ideal V_REF has no slope, with V_TH9 = V_TH9(T0) - K_T (T - T0)."""
    _, reference = ideal()
    linear = reference.subs(V_TH9, V_TH9 - K_T * (T - T_0))
    return sp.solve(sp.Eq(sp.diff(linear, T), 0), N)


def ideal_ratio(laws, sizes):
    """The closed-form zero-TC N with the fitted K_T of M9, eta of M1 and the region current factors at 27 C."""
    (ratio,) = zero_tc_ratio()
    values = {K_T: laws.load.k_t, eta: float(laws.subthreshold.eta(T0)), K: sizes.pair_ratio,
              k: sizes.output_ratio, S3: float(laws.pair.factor(T0)) * sizes.m3_units,
              S9: float(laws.load.factor(T0)) * sizes.m9_units, kq: BOLTZMANN_Q}
    return float(ratio.subs(values))


def clm(lam, drain):
    """Current factor of a device at drain voltage drain, against the sweep's fitted drain voltage."""
    return 1 + lam * (drain - vfit)


def core_equations():
    """V_A - V_B of the subthreshold pair and V_REF, both with the mirrors' and the pairs' modulation."""
    rho_sub = (clm(lam_p, vdd - va) / clm(lam_p, vsg5)) * (clm(lam_sub, vdd - vsg5) / clm(lam_sub, va))
    rho_sat = clm(lam_p, vdd - vb) / clm(lam_p, vsg7)
    rho_out = clm(lam_p, vdd - vref) / clm(lam_p, vsg7)
    delta = eta * kq * T * sp.log(N * rho_sub)
    c3, c4, c9 = clm(lam_sat, vdd - vsg7), clm(lam_sat, vb), clm(lam_sat, vref)
    spread = 1 / sp.sqrt(c3) - sp.sqrt(rho_sat / (K * c4))
    overdrive = delta / spread                          # sqrt(I / (f n3)), V
    reference = V_TH9 + overdrive * sp.sqrt(rho_out * k * factor * n3 / (factor9 * n9 * c9))
    current = factor * n3 * overdrive ** 2
    return delta, overdrive, current, reference


# FITTED LAWS

@dataclass
class Laws:
    """Fitted devices of one design: each a function of temperature (C)."""
    subthreshold: object    # fit.WeakDevice of the subthreshold unit
    pair: object            # fit.SquareDevice of the saturation unit in the pair's region
    load: object            # fit.SquareDevice of the saturation unit in M9's region
    mirror_sub: object      # fit.SquareDevice of the mirror unit at the subthreshold current
    mirror_sat: object      # fit.SquareDevice of the mirror unit at the core current


@dataclass
class Sizes:
    ratio: float            # N
    pair_ratio: int         # K
    output_ratio: int       # k, P9 units over P7 units
    m1_units: int
    m3_units: int
    m9_units: int
    p7_units: int = 1
    p5_units: int = 1
    vdd: float = 1.8


@dataclass
class Point:
    temperature: float
    vref: float
    va: float
    vb: float
    current: float          # saturation branch, A
    subthreshold: float     # subthreshold branch, A
    vsg5: float
    vsg7: float

    def supply(self, sizes):
        """P5, P6, P7, P8, P9 and P10 currents, the IBIAS output included."""
        return 2 * self.subthreshold + (3 + sizes.output_ratio) * self.current


DELTA, OVERDRIVE, CURRENT, REFERENCE = core_equations()
SYMBOLS = (T, eta, N, K, k, n3, n9, factor, factor9, V_TH9, lam_sat, lam_sub, lam_p,
           vdd, va, vb, vref, vsg5, vsg7, vfit)
EVALUATE = sp.lambdify(SYMBOLS, [part.subs(kq, BOLTZMANN_Q) for part in (DELTA, OVERDRIVE, CURRENT, REFERENCE)],
                       "math")


def mirror_gate(law, temperature, current, units):
    """|V_SG| of a mirror diode of units at a current, from its square law."""
    return float(law.vth(temperature) + math.sqrt(current / (law.factor(temperature) * units)))


def solve(laws, sizes, temperature):
    """Operating point of the core at one temperature (C)."""
    kelvin = temperature + KELVIN
    eta_t = float(laws.subthreshold.eta(temperature))
    vth, vth9 = float(laws.pair.vth(temperature)), float(laws.load.vth(temperature))
    f, f9 = float(laws.pair.factor(temperature)), float(laws.load.factor(temperature))
    lambdas = (float(laws.pair.modulation(temperature)), float(laws.subthreshold.modulation(temperature)),
               float(laws.mirror_sat.modulation(temperature)))
    nodes = {"va": vth + 0.15, "vb": vth + 0.05, "vref": vth9 + 0.2, "vsg5": 0.9, "vsg7": 1.0}
    point = None
    for _ in range(PASSES):
        delta, overdrive, current, reference = EVALUATE(
            kelvin, eta_t, sizes.ratio, sizes.pair_ratio,
            sizes.output_ratio, sizes.m3_units, sizes.m9_units, f, f9, vth9, *lambdas, sizes.vdd,
            nodes["va"], nodes["vb"], nodes["vref"], nodes["vsg5"], nodes["vsg7"], FIT_DRAIN)
        va_new = vth + overdrive / math.sqrt(1 + lambdas[0] * (sizes.vdd - nodes["vsg7"] - FIT_DRAIN))
        vb_new = va_new - delta
        sub = float(laws.subthreshold.current(temperature, va_new, sizes.m1_units))
        nodes = {"va": va_new, "vb": vb_new, "vref": reference,
                 "vsg5": mirror_gate(laws.mirror_sub, temperature, sub, sizes.p5_units),
                 "vsg7": mirror_gate(laws.mirror_sat, temperature, current, sizes.p7_units)}
        point = Point(temperature, reference, va_new, vb_new, current, sub, nodes["vsg5"], nodes["vsg7"])
    for name in ("vref", "current", "subthreshold"):
        value = getattr(point, name)
        if not math.isfinite(value) or value <= 0:
            raise FitError(f"the model has no operating point at {temperature} C ({name} = {value})")
    return point


def curve(laws, sizes, temperatures=GRID):
    return [solve(laws, sizes, float(t)) for t in temperatures]


@dataclass
class Prediction:
    points: list
    nominal: Point          # at 27 C
    box_tc: float           # ppm/C
    slope: float            # V/K, least squares


def predict(laws, sizes, temperatures=GRID):
    points = curve(laws, sizes, temperatures)
    temps, values = [p.temperature for p in points], [p.vref for p in points]
    return Prediction(points, solve(laws, sizes, T0), tc.box_tc(temps, values), tc.slope(temps, values))


def zero_slope_ratio(laws, sizes, low=1.5, high=64.0, steps=60):
    """N (not rounded) at which the predicted least-squares slope is zero, by bisection."""
    def slope_at(ratio):
        return predict(laws, Sizes(**{**sizes.__dict__, "ratio": ratio})).slope
    low_slope, high_slope = slope_at(low), slope_at(high)
    if low_slope * high_slope > 0:
        raise FitError(f"the predicted slope keeps its sign between N = {low} and {high}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        middle_slope = slope_at(middle)
        if (middle_slope > 0) == (high_slope > 0):
            high, high_slope = middle, middle_slope
        else:
            low, low_slope = middle, middle_slope
    return math.sqrt(low * high)
