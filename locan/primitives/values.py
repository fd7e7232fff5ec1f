import math

# KIT NUMBERS
# sky130A combined models: continuous/parameters_cap_*.spice and parameters_res_*.spice,
# used by continuous/models_capacitors.spice and continuous/models_resistors.spice
MIM_AREA_FF_UM2 = {"nom": 2.00, "high": 2.23, "low": 1.78}        # sw_cap_mim_ca
MIM_WIDTH_BIAS_UM = {"nom": 0.150, "high": 0.245, "low": 0.055}   # sw_cap_mim_dw, added to W and to L
XHIGH_SHEET_OHM = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}  # sw_sky130_fd_pr__res_xhigh_po_rs
HEAD_FACTOR = {"nom": 1.0, "high": 1.125, "low": 0.875}           # sw_poly_head_res
XHIGH_LENGTH_BIAS_UM = 0.0592       # leff = l - 0.0592
XHIGH_WIDTH_BIAS_UM = 0.056         # weff = w - 0.056
CROWDING_UM = 0.0672                # times max(0.69 - w, 0), narrow bodies only
HEAD_OHM_UM = 188.2                 # rhead = 188.2 / (weff + 1.41) at each end
HEAD_WIDTH_UM = 1.41
LEVELS = ("nom", "high", "low")


class HandValueError(ValueError):
    pass


def level(corner, key):
    """Kit level of a corner of the limits file for 'res' or 'cap'."""
    value = corner.get(key, "nom")
    if value not in LEVELS:
        raise HandValueError(f"corner {corner.get('name', '?')}: {key} = {value!r}, expected high or low")
    return value


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise HandValueError(f"{name} = {value!r}, must be a positive number")
    return float(value)


def mim_unit_ff(w, l, cap="nom"):
    """Top to bottom plate capacitance of one cap_mim_m3_1 unit (fF)."""
    w, l = positive("W", w), positive("L", l)
    bias = MIM_WIDTH_BIAS_UM[cap]
    return MIM_AREA_FF_UM2[cap] * (w + bias) * (l + bias)


def xhigh_effective_width(w):
    w = positive("W", w)
    return w - XHIGH_WIDTH_BIAS_UM - CROWDING_UM * max(0.69 - w, 0.0)


def xhigh_segment_ohm(w, l, res="nom"):
    """Resistance of one res_xhigh_po segment at low voltage (ohm): body and both heads."""
    l = positive("L", l)
    width = xhigh_effective_width(w)
    if width <= 0 or l <= XHIGH_LENGTH_BIAS_UM:
        raise HandValueError(f"W = {w} um, L = {l} um leave no body")
    body = XHIGH_SHEET_OHM[res] * (l - XHIGH_LENGTH_BIAS_UM) / width
    head = HEAD_OHM_UM / (width + HEAD_WIDTH_UM) * HEAD_FACTOR[res]
    return body + 2 * head
