from dataclasses import dataclass

from locan.primitives import mos
from locan.primitives.layout import GRID, Layout, ParameterError, number_problem, shown, snap, write_views
from locan.primitives.mos import CONTACT, METAL_ENCLOSURE, METAL_WIDTH

DEVICE = "res_xhigh_po"
WIDTHS = (350, 690, 1410, 2850, 5730)     # nm, the widths that the kit models
L_MIN = 350                 # uhrpoly width (P+ poly.1a), so l = 0.51 um clears the kit's 0.5 um
L_MAX = 100_000
SEGMENTS_MAX = 64
TAP_DEVICE = "nfet_01v8"    # its body tap is the substrate p-tap

# Magic extracts l as the drawn body plus 80 nm of each head, where the resistor marker ends
HEAD_EXTRACTED = 160

# DRAWING RULES (nm)
HEAD = 2160                 # xpc beyond the body (licon.1c + li.5)
GAP = 480                   # body to body, the kit's own resistor spacing
TAP_SPACE = 480             # poly resistor to diffusion (poly.9)
TAP_HEIGHT = mos.TAP_HEIGHT


@dataclass
class ResParams:
    name: str
    device: str
    w: float                # um, one of the kit's widths
    l: float                # um, drawn uhrpoly body of one segment
    segments: int
    taps: tuple = ()        # junctions after these segments are ports

    def check(self):
        if self.device != DEVICE:
            raise ParameterError(f"{self.name}: unknown device {self.device!r}, expected {DEVICE}")
        widths = ", ".join(f"{width / 1000:g}" for width in WIDTHS)
        for key in ("w", "l"):
            value = getattr(self, key)
            problem = number_problem(value)
            if problem:
                raise ParameterError(f"{self.name}: {key.upper()} = {shown(value)} {problem} of um")
        if nm(self.w) not in WIDTHS or abs(nm(self.w) - self.w * 1000) > 1e-6:
            raise ParameterError(f"{self.name}: W = {self.w!r} um is not a width that the kit models "
                                 f"({widths} um)")
        if not L_MIN <= nm(self.l) <= L_MAX:
            raise ParameterError(f"{self.name}: L = {self.l!r} um is outside {L_MIN / 1000} to "
                                 f"{L_MAX / 1000:g} um")
        if nm(self.l) % GRID or abs(nm(self.l) - self.l * 1000) > 1e-6:
            raise ParameterError(f"{self.name}: L = {self.l} um is off the 5 nm grid")
        if not whole(self.segments) or not 1 <= self.segments <= SEGMENTS_MAX:
            raise ParameterError(f"{self.name}: segments = {self.segments!r}, must be a whole number "
                                 f"from 1 to {SEGMENTS_MAX}")
        taps = self.taps
        if not isinstance(taps, (tuple, list)) or not all(whole(tap) for tap in taps):
            raise ParameterError(f"{self.name}: taps = {taps!r}, must be a list of whole numbers")
        if any(not 1 <= tap < self.segments for tap in taps):
            raise ParameterError(f"{self.name}: taps = {list(taps)}, each must lie from 1 to "
                                 f"{self.segments - 1}, between two segments")
        if list(taps) != sorted(set(taps)):
            raise ParameterError(f"{self.name}: taps = {list(taps)}, must be rising and each given once")

    @property
    def w_nm(self):
        return nm(self.w)

    @property
    def l_nm(self):
        return nm(self.l)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def nm(value):
    return int(round(value * 1000))


def cell_name(w, l, segments, taps=()):
    """locan_res_xhigh_w<W>_l<L>_s<segments>, then _t and the taps, with p for the decimal point."""
    name = f"locan_res_xhigh_w{decimal(w)}_l{decimal(l)}_s{segments}"
    return name + (f"_t{'_'.join(str(tap) for tap in taps)}" if taps else "")


def decimal(value):
    return f"{value:g}".replace(".", "p")


def model(params):
    return f"sky130_fd_pr__{DEVICE}_{params.w_nm / 1000:.2f}".replace(".", "p")


def model_l(params):
    return f"{(params.l_nm + HEAD_EXTRACTED) / 1000:g}"


def ports(params):
    return ["R0", "R1", *[f"T{index}" for index in range(1, len(params.taps) + 1)], "B"]


def nodes(params):
    """Net at each end of the chain and at every junction, R0 first."""
    names = ["R0"]
    tapped = {tap: f"T{index}" for index, tap in enumerate(params.taps, start=1)}
    for junction in range(1, params.segments):
        names.append(tapped.get(junction, f"n{junction}"))
    return names + ["R1"]


# NETLIST

def netlist(params):
    params.check()
    chain = nodes(params)
    device, l = model(params), model_l(params)
    lines = [f"* {params.name}: written by locan.primitives.res, do not edit",
             f".subckt {params.name} {' '.join(ports(params))}"]
    for segment in range(1, params.segments + 1):
        lines.append(f"XR{segment} {chain[segment - 1]} {chain[segment]} B {device} l={l}")
    lines.append(f"XDUMMY_L B B B {device} l={l}")
    lines.append(f"XDUMMY_R B B B {device} l={l}")
    lines += [".ends", ""]
    return "\n".join(lines)


# LAYOUT

def pad(layout, x_middle, y_middle):
    """mcon and a metal1 pad centred on the point, on li drawn by the caller."""
    x0, y0 = snap(x_middle - CONTACT / 2), snap(y_middle - CONTACT / 2)
    layout.paint("mcon", x0, y0, x0 + CONTACT, y0 + CONTACT)
    box = (x0 - METAL_ENCLOSURE, y0 - METAL_ENCLOSURE, x0 + CONTACT + METAL_ENCLOSURE,
           y0 + CONTACT + METAL_ENCLOSURE)
    layout.paint("metal1", *box)
    return box


def draw_string(params):
    params.check()
    w, l = params.w_nm, params.l_nm
    count = params.segments
    layout = Layout(params.name)
    pitch = w + GAP
    columns = count + 2         # a dummy at each side
    right = columns * pitch - GAP
    bottom = (-HEAD, 0)
    top = (l, l + HEAD)

    # BODIES AND HEADS
    boxes = {}
    for column in range(columns):
        x0 = column * pitch
        layout.paint("xpc", x0, bottom[0], x0 + w, bottom[1])
        layout.paint("uhrpoly", x0, 0, x0 + w, l)
        layout.paint("xpc", x0, top[0], x0 + w, top[1])
        if 1 <= column <= count:
            boxes[f"R{column}"] = (x0, 0, x0 + w, l)

    # BODY TAP AND BUS
    tap_y1 = bottom[0] - TAP_SPACE
    tap_y0 = tap_y1 - TAP_HEIGHT
    mos.body_tap(layout, TAP_DEVICE, right, tap_y0, tap_y0)
    layout.paint("metal1", 0, tap_y0, right, tap_y0 + METAL_WIDTH)

    # DUMMIES TIED DOWN TO THE TAP ON LI
    for column in (0, columns - 1):
        x0 = column * pitch
        layout.paint("locali", x0, tap_y0 + TAP_HEIGHT // 2, x0 + w, top[1])

    # JUNCTIONS ON LI, ALTERNATELY AT THE TOP AND THE BOTTOM
    chain = nodes(params)
    pads = {}
    for junction in range(1, count):
        y0, y1 = top if junction % 2 else bottom
        x0, x1 = junction * pitch, (junction + 1) * pitch + w
        layout.paint("locali", x0, y0, x1, y1)
        net = chain[junction]
        if net.startswith("T"):
            pads[net] = pad(layout, (x0 + x1) / 2, (y0 + y1) / 2)

    # STRING ENDS
    pads["R0"] = pad(layout, pitch + w / 2, sum(bottom) / 2)
    last = top if count % 2 else bottom
    pads["R1"] = pad(layout, count * pitch + w / 2, sum(last) / 2)
    pads["B"] = (0, tap_y0, METAL_WIDTH, tap_y0 + METAL_WIDTH)

    for name in ports(params):
        layout.port(name, "metal1", *pads[name])
    layout.boxes = boxes
    return layout


# SIDECAR

def sidecar(params, layout):
    devices = [{"name": name, "type": "resistor", "sensitive": True, "bbox_um": [value / 1000 for value in box],
                "netlist": f"X{name}"} for name, box in layout.boxes.items()]
    return {"cell": params.name, "kind": "res", "device": DEVICE, "model": model(params),
            "ports": ports(params), "w_um": params.w, "l_um": params.l,
            "model_l_um": float(model_l(params)), "segments": params.segments, "taps": list(params.taps),
            "devices": devices, "dummies": ["XDUMMY_L", "XDUMMY_R"], "rings": []}


def build(params, root="build"):
    layout = draw_string(params)
    return write_views(layout, netlist(params), sidecar(params, layout), root)
