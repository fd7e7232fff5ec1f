from dataclasses import dataclass

from locan.primitives.layout import Layout, ParameterError, number_problem, shown, write_views

# name: tap, tap contact, well, smallest opening (nm)
KINDS = {
    "ptap": ("psd", "psc", None, 1000),
    "nwell": ("nsd", "nsc", "nwell", 1270),      # n-well spacing across the opening
}
PORTS = ("B",)
MAX_OPENING = 2_000_000     # nm, far beyond any block of the library

# DRAWING RULES (nm)
CONTACT = 170
TAP_ENCLOSURE = 120
TAP_WIDTH = CONTACT + 2 * TAP_ENCLOSURE
LI_ENCLOSURE = 80
METAL_ENCLOSURE = 60
WELL_ENCLOSURE = 215


@dataclass
class RingParams:
    name: str
    kind: str
    inner_w: float          # um, clear opening inside the ring
    inner_h: float

    def check(self):
        if self.kind not in KINDS:
            raise ParameterError(f"{self.name}: unknown ring {self.kind!r}, expected one of {', '.join(KINDS)}")
        for key in ("inner_w", "inner_h"):
            value = getattr(self, key)
            problem = number_problem(value)
            if problem:
                raise ParameterError(f"{self.name}: {key} = {shown(value)} {problem} of um")
            nm = round(value * 1000)
            if nm > MAX_OPENING:
                raise ParameterError(f"{self.name}: {key} = {value} um is above {MAX_OPENING / 1000:g} um")
            smallest = KINDS[self.kind][3]
            if nm < smallest:
                raise ParameterError(f"{self.name}: {key} = {value} um is below {smallest / 1000} um "
                                     f"for a {self.kind} ring")
            if nm % 5 or abs(nm - value * 1000) > 1e-6:
                raise ParameterError(f"{self.name}: {key} = {value} um is off the 5 nm grid")


def frame(layout, layer, x0, y0, x1, y1, width):
    layout.paint(layer, x0, y0, x1, y0 + width)
    layout.paint(layer, x0, y1 - width, x1, y1)
    layout.paint(layer, x0, y0 + width, x0 + width, y1 - width)
    layout.paint(layer, x1 - width, y0 + width, x1, y1 - width)


def tap_edges(params):
    """Outer and inner edge of the tap band, with the opening from (0, 0) to (w, h)."""
    margin = WELL_ENCLOSURE if KINDS[params.kind][2] else 0
    w, h = round(params.inner_w * 1000), round(params.inner_h * 1000)
    hole = (-margin, -margin, w + margin, h + margin)
    outer = (hole[0] - TAP_WIDTH, hole[1] - TAP_WIDTH, hole[2] + TAP_WIDTH, hole[3] + TAP_WIDTH)
    return outer, hole


def draw_ring(params):
    params.check()
    tap, tap_contact, well, _ = KINDS[params.kind]
    layout = Layout(params.name)
    margin = WELL_ENCLOSURE if well else 0
    (x0, y0, x1, y1), _ = tap_edges(params)
    inset = TAP_ENCLOSURE

    frame(layout, tap, x0, y0, x1, y1, TAP_WIDTH)
    frame(layout, tap_contact, x0 + inset, y0 + inset, x1 - inset, y1 - inset, CONTACT)
    li = inset - LI_ENCLOSURE
    frame(layout, "locali", x0 + li, y0 + li, x1 - li, y1 - li, CONTACT + 2 * LI_ENCLOSURE)
    frame(layout, "mcon", x0 + inset, y0 + inset, x1 - inset, y1 - inset, CONTACT)
    metal = inset - METAL_ENCLOSURE
    frame(layout, "metal1", x0 + metal, y0 + metal, x1 - metal, y1 - metal, CONTACT + 2 * METAL_ENCLOSURE)
    if well:
        frame(layout, well, x0 - margin, y0 - margin, x1 + margin, y1 + margin, TAP_WIDTH + 2 * margin)

    port_x0, port_y0 = x0 + metal, y0 + metal
    size = CONTACT + 2 * METAL_ENCLOSURE
    layout.port("B", "metal1", port_x0, port_y0, port_x0 + size, port_y0 + size)
    return layout


def netlist(params):
    return "\n".join([f"* {params.name}: written by locan.primitives.ring, do not edit",
                      f".subckt {params.name} {' '.join(PORTS)}", ".ends", ""])


def sidecar(params):
    return {"cell": params.name, "kind": f"{params.kind}_ring", "ports": list(PORTS),
            "inner_w_um": params.inner_w, "inner_h_um": params.inner_h, "devices": []}


def build(params, root="build"):
    layout = draw_ring(params)
    return write_views(layout, netlist(params), sidecar(params), root)
