from dataclasses import dataclass

from locan.primitives import matched, res, ring
from locan.primitives.layout import Layout, ParameterError, write_views

# space from the inner cell's outline to the ring's opening (nm)
MARGIN = {"ptap": 500, "nwell": 1300}      # n-well: 1.27 um between the two wells


@dataclass
class RingedParams:
    name: str
    inner: object           # matched.PairParams, matched.MirrorParams or res.ResParams
    kind: str               # ring kind

    def check(self):
        if self.kind not in ring.KINDS:
            raise ParameterError(f"{self.name}: unknown ring {self.kind!r}, expected one of {', '.join(ring.KINDS)}")
        if not isinstance(self.inner, tuple(INNER)):
            raise ParameterError(f"{self.name}: a ring holds a matched pair, a mirror or a resistor string")
        self.inner.check()
        if guard_kind(self.inner) != self.kind:
            raise ParameterError(f"{self.name}: a {self.kind} ring does not guard {self.inner.device}")

    def ring(self, inner=None):
        """The ring around the inner cell, drawn here unless its layout is given."""
        x0, y0, x1, y1 = outline(inner or draw_inner(self.inner))
        margin = MARGIN[self.kind]
        w, h = x1 - x0 + 2 * margin, y1 - y0 + 2 * margin
        return ring.RingParams(f"locan_{self.kind}_ring_{size(w)}x{size(h)}", self.kind,
                               inner_w=w / 1000, inner_h=h / 1000)

    def parts(self):
        return [self.inner, self.ring()]


# INNER CELLS

INNER = {matched.PairParams: (matched, matched.draw_array), matched.MirrorParams: (matched, matched.draw_array),
         res.ResParams: (res, res.draw_string)}


def inner_module(params):
    return INNER[type(params)][0]


def draw_inner(params):
    return INNER[type(params)][1](params)


def guard_kind(params):
    """Ring kind that guards the inner cell: an n-well ring for pMOS, a p-tap ring otherwise."""
    if isinstance(params, res.ResParams):
        return "ptap"
    return "nwell" if matched.DEVICES[params.device][5] else "ptap"


def size(nm):
    return f"{nm / 1000:g}".replace(".", "p")


def outline(layout):
    x0, y0, x1, y1 = layout.extent()
    for _, hx0, hy0, hx1, hy1 in layout.hints:
        x0, y0, x1, y1 = min(x0, hx0), min(y0, hy0), max(x1, hx1), max(y1, hy1)
    return x0, y0, x1, y1


def shift(box, dx, dy):
    x0, y0, x1, y1 = box
    return x0 + dx, y0 + dy, x1 + dx, y1 + dy


def draw_ringed(params):
    params.check()
    inner = draw_inner(params.inner)
    guard = params.ring(inner)
    guard_layout = ring.draw_ring(guard)
    layout = Layout(params.name)
    margin = MARGIN[params.kind]
    x0, y0, _, _ = outline(inner)
    dx, dy = margin - x0, margin - y0
    layout.use(guard.name, "XRING", 0, 0)
    layout.use(params.inner.name, "XCORE", dx, dy)

    # BODY STRAP FROM THE RING TO THE BOTTOM BODY BUS
    # the ring's B port sits at the outer edge of its metal1 band, so the strap starts there
    ring_b = {port[0]: port[2:] for port in guard_layout.ports}["B"]
    ports = {port[0]: port[2:] for port in inner.ports}
    bx0, by0, bx1, by1 = shift(ports["B"], dx, dy)
    layout.paint("metal1", ring_b[0], by0, bx1, by1)

    # PORTS LABELLED IN THE TOP CELL
    for name, layer, *box in inner.ports:
        px0, py0, px1, py1 = shift(box, dx, dy)
        layout.paint(layer, px0, py0, px1, py1)
        layout.port(name, layer, px0, py0, px1, py1)
    layout.inner, layout.offset, layout.guard = inner, (dx, dy), guard
    return layout


def netlist(params):
    inner = inner_module(params.inner).netlist(params.inner)
    ports = " ".join(draw_inner(params.inner).port_names())
    return "\n".join([f"* {params.name}: written by locan.primitives.composed, do not edit",
                      inner.rstrip("\n"), "",
                      f".subckt {params.name} {ports}",
                      f"XCORE {ports} {params.inner.name}",
                      ".ends", ""])


def sidecar(params, layout):
    inner = inner_module(params.inner).sidecar(params.inner, layout.inner)
    dx, dy = layout.offset
    devices = []
    for device in inner["devices"]:
        box = shift(layout.inner.boxes[device["name"]], dx, dy)
        devices.append(dict(device, name=f"XCORE/{device['name']}", bbox_um=[value / 1000 for value in box]))
    guard = layout.guard
    outer, hole = ring.tap_edges(guard)
    return {"cell": params.name, "kind": "ringed", "inner": params.inner.name, "ring": guard.name,
            "ports": layout.inner.port_names(), "devices": devices,
            "rings": [{"name": "XRING", "kind": params.kind, "cell": guard.name,
                       "outer_um": [value / 1000 for value in outer],
                       "hole_um": [value / 1000 for value in hole]}]}


def build(params, root="build"):
    layout = draw_ringed(params)
    return write_views(layout, netlist(params), sidecar(params, layout), root)

