from dataclasses import dataclass

from locan.primitives.layout import GRID, Layout, ParameterError, check_device, real, shown, snap, write_views

# name: gate, diffusion, diffusion contact, tap, tap contact, well, L min (nm)
DEVICES = {
    "nfet_01v8": ("nfet", "ndiff", "ndc", "psd", "psc", None, 150),
    "nfet_01v8_lvt": ("nfetlvt", "ndiff", "ndc", "psd", "psc", None, 150),
    "nfet_g5v0d10v5": ("mvnfet", "mvndiff", "mvndc", "mvpsd", "mvpsc", None, 500),
    "pfet_01v8": ("pfet", "pdiff", "pdc", "nsd", "nsc", "nwell", 150),
    "pfet_01v8_lvt": ("pfetlvt", "pdiff", "pdc", "nsd", "nsc", "nwell", 350),
}
W_MIN = 420
W_MAX = 100_000
L_MAX = 20_000
PORTS = ("D", "G", "S", "B")

# DRAWING RULES (nm)
CONTACT = 170
DIFF_ENCLOSURE = 60
GATE_TO_CONTACT = 60
POLY_ENDCAP = 130
POLY_SPACE = 210
POLY_ENCLOSURE = 80
LI_ENCLOSURE = 80
LI_GAP = 100
LI_SPACE = 170
METAL_ENCLOSURE = 60
METAL_WIDTH = CONTACT + 2 * METAL_ENCLOSURE
METAL_SPACE = 250
TAP_HEIGHT = CONTACT + 2 * DIFF_ENCLOSURE
TAP_END = 120
WELL_ENCLOSURE = {"nwell": 180}
MV_WELL_ENCLOSURE = 330
MARKER_ENCLOSURE = 185
ROW_GAP = 400

# LATCH-UP AND BANDS (nm)
# The rule is 15 um from a tap contact's centre, which Magic grows from the contact's edge.
LATCH_UP_REACH = 14_915
MAX_BANDS = 16
STRAP_CLEAR = DIFF_ENCLOSURE + CONTACT + LI_SPACE       # tap li kept off the end straps of a folded row
FOLD_SPAN_MIN = 550         # gates of one folded row, so that its tap and gate contact clear the end straps
VIA = 260                   # via1 with its metal enclosure
VIA_SURROUND = 30           # metal past the via along one axis
METAL2_SPACE = 140
TRUNK_EDGE = -400           # right edge of the first trunk, left of the diffusion


@dataclass
class MosParams:
    name: str
    device: str
    w: float               # um, one unit
    l: float               # um, one unit
    stack: int = 1
    fingers: int = 1
    dummies: bool = False
    rows: int = 1           # rows of a folded stack

    def check(self):
        check_device(self.name, self.device, DEVICES)
        for key in ("w", "l"):
            value = getattr(self, key)
            if not real(value):
                raise ParameterError(f"{self.name}: {key.upper()} = {shown(value)}, must be a finite number of um")
        l_min = DEVICES[self.device][6]
        w_nm, l_nm = self.w_nm, self.l_nm
        if w_nm < W_MIN or w_nm > W_MAX:
            raise ParameterError(f"{self.name}: W = {self.w} um is outside "
                                 f"{W_MIN / 1000} to {W_MAX / 1000} um for {self.device}")
        if l_nm < l_min or l_nm > L_MAX:
            raise ParameterError(f"{self.name}: L = {self.l} um is outside "
                                 f"{l_min / 1000} to {L_MAX / 1000} um for {self.device}")
        for key in ("stack", "fingers"):
            value = getattr(self, key)
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise ParameterError(f"{self.name}: {key} = {value!r}, must be a whole number of at least 1")
        if snap(self.w * 1000) != round(self.w * 1000, 6) or snap(self.l * 1000) != round(self.l * 1000, 6):
            raise ParameterError(f"{self.name}: W and L must lie on the 5 nm grid")
        count, _ = bands(self.name, w_nm)
        check_rows(self, count)

    @property
    def w_nm(self):
        return int(round(self.w * 1000))

    @property
    def l_nm(self):
        return int(round(self.l * 1000))


def check_rows(params, band_count):
    rows = params.rows
    if not isinstance(rows, int) or isinstance(rows, bool) or not 1 <= rows <= params.stack:
        raise ParameterError(f"{params.name}: rows = {shown(rows)}, must be a whole number from 1 to the stack "
                             f"count {params.stack}")
    if rows == 1:
        return
    if params.stack % rows:
        raise ParameterError(f"{params.name}: rows = {rows} does not divide the stack of {params.stack} gates, "
                             "and every folded row holds the same number of gates")
    if params.fingers > 1 or params.dummies or band_count > 1:
        raise ParameterError(f"{params.name}: only a stack of one finger, without dummies and in one band, "
                             "folds into rows")
    per_row = params.stack // rows
    span = per_row * params.l_nm + (per_row - 1) * POLY_SPACE
    if span < FOLD_SPAN_MIN:
        raise ParameterError(f"{params.name}: {per_row} gate(s) of L = {params.l:g} um make a folded row "
                             f"{span / 1000:g} um long, under the {FOLD_SPAN_MIN / 1000:g} um that its tap and "
                             "end straps need; use fewer rows")


def model(device):
    return f"sky130_fd_pr__{device}"


def column_net(index):
    return "S" if index % 2 == 0 else "D"


def netlist(params):
    params.check()
    count, band = bands(params.name, params.w_nm)
    w, l = (f"{params.w:g}" if count == 1 else f"{band / 1000:g}"), f"{params.l:g}"
    lines = [f"* {params.name}: written by locan.primitives.mos, do not edit",
             f".subckt {params.name} {' '.join(PORTS)}"]
    for prefix in band_prefixes(count):
        for finger in range(1, params.fingers + 1):
            left, right = column_net(finger - 1), column_net(finger)
            nodes = [left] + [f"{prefix.lower()}n{finger}_{k}" for k in range(1, params.stack)] + [right]
            for k in range(1, params.stack + 1):
                a, b = nodes[k - 1], nodes[k]
                drain, source = (b, a) if right == "D" else (a, b)
                lines.append(f"X{prefix}{finger}_{k} {drain} G {source} B {model(params.device)} w={w} l={l}")
        if params.dummies:
            last = column_net(params.fingers)
            lines.append(f"X{prefix}DUMMY_L S B S B {model(params.device)} w={w} l={l}")
            lines.append(f"X{prefix}DUMMY_R {last} B {last} B {model(params.device)} w={w} l={l}")
    lines += [".ends", ""]
    return "\n".join(lines)


def band_prefixes(count):
    """Name prefix of each band's devices, none for a unit drawn as one band."""
    return [""] if count == 1 else [f"B{band}_" for band in range(1, count + 1)]


def sidecar(params, layout=None):
    count, band = bands(params.name, params.w_nm)
    prefixes = band_prefixes(count)
    units = [f"X{prefix}{finger}_{k}" for prefix in prefixes for finger in range(1, params.fingers + 1)
             for k in range(1, params.stack + 1)]
    info = {"cell": params.name, "kind": "mos", "device": params.device,
            "model": model(params.device), "ports": list(PORTS),
            "w_um": params.w, "l_um": params.l, "stack": params.stack,
            "fingers": params.fingers, "dummies": params.dummies, "rows": params.rows,
            "merged": {"w_um": round(params.w * params.fingers, 6), "l_um": params.l,
                       "units": units},
            "shorted_dummies": ([f"X{prefix}DUMMY_{end}" for prefix in prefixes for end in "LR"]
                                if params.dummies else []),
            "bbox_um": None}
    if count > 1:
        info["bands"] = {"count": count, "w_um": band / 1000}
    if layout is not None:
        diff = DEVICES[params.device][1]
        info["bbox_um"] = [value / 1000 for value in layout.extent([diff])]
    return info


def draw_mos(params):
    params.check()
    if params.rows > 1:
        return draw_folded(params)
    count, band = bands(params.name, params.w_nm)
    return draw_bands(params, band, count)


def draw_folded(params):
    """A stack of one finger as a serpentine of rows, each row with its own body tap.

    Row 0 runs left to right from S, the next one back, and so on. The two contact columns
    where a row turns are joined by one li strap across the gap, so the internal nodes and
    the netlist are those of the unfolded stack. G and B of every row meet on metal2 trunks
    at the left, S leaves on the bottom row and D on the top row.
    """
    gate_type, diff, diff_contact = DEVICES[params.device][:3]
    w, l, rows = params.w_nm, params.l_nm, params.rows
    per_row = params.stack // rows
    layout = Layout(params.name)
    left = TRUNK_EDGE - trunk_span(2)

    # LEVELS, AS IN ONE ROW
    drain_bus_y0, gate_contact_y0, gate_mcon_y0, gate_bus_y0 = upper_levels(w)
    source_bus_y0, _, body_bus_y0, tap_y0 = lower_levels()
    pitch = row_pitch(w)

    # COLUMNS AND GATES ALONG X
    first_column = DIFF_ENCLOSURE
    gates = []
    x = first_column + CONTACT + GATE_TO_CONTACT
    for k in range(per_row):
        gates.append(x)
        x += l + (POLY_SPACE if k < per_row - 1 else GATE_TO_CONTACT)
    last_column = x
    right = last_column + CONTACT + DIFF_ENCLOSURE
    middle = snap((gates[0] + gates[-1] + l) / 2)
    half = CONTACT // 2 + POLY_ENCLOSURE

    for row in range(rows):
        base = row * pitch

        # DIFFUSION, GATES AND THE GATE CONTACT
        layout.paint(diff, 0, base, right, base + w)
        for x0 in gates:
            layout.paint("poly", x0, base - POLY_ENDCAP, x0 + l, base + gate_contact_y0)
            layout.paint(gate_type, x0, base, x0 + l, base + w)
        layout.paint("poly", min(gates[0], middle - half), base + gate_contact_y0 - POLY_ENCLOSURE,
                     max(gates[-1] + l, middle + half), base + gate_contact_y0 + CONTACT + POLY_ENCLOSURE)
        cx0 = middle - CONTACT // 2
        layout.paint("pc", cx0, base + gate_contact_y0, cx0 + CONTACT, base + gate_contact_y0 + CONTACT)
        layout.paint("locali", cx0, base + gate_contact_y0 - LI_ENCLOSURE,
                     cx0 + CONTACT, base + gate_mcon_y0 + CONTACT + LI_ENCLOSURE)
        layout.paint("mcon", cx0, base + gate_mcon_y0, cx0 + CONTACT, base + gate_mcon_y0 + CONTACT)

        # CONTACT COLUMNS
        for x0 in (first_column, last_column):
            layout.paint(diff_contact, x0, base + DIFF_ENCLOSURE, x0 + CONTACT, base + w - DIFF_ENCLOSURE)

        # BODY TAP, CLEAR OF THE STRAPS THAT CROSS IT
        body_tap(layout, params.device, right, base + tap_y0, base + body_bus_y0, end=STRAP_CLEAR + LI_ENCLOSURE)

        # G AND B BUSES OF EVERY ROW
        for y0 in (gate_bus_y0, body_bus_y0):
            layout.paint("metal1", left, base + y0, right, base + y0 + METAL_WIDTH)

    # TURNS BETWEEN ROWS, ON THE RIGHT AFTER AN EVEN ROW AND ON THE LEFT AFTER AN ODD ONE
    for row in range(rows - 1):
        x0 = last_column if row % 2 == 0 else first_column
        base = row * pitch
        layout.paint("locali", x0, base + DIFF_ENCLOSURE - LI_ENCLOSURE,
                     x0 + CONTACT, base + pitch + w - DIFF_ENCLOSURE + LI_ENCLOSURE)

    # S ON THE BOTTOM ROW, D WHERE THE TOP ROW ENDS
    mcon_y0 = source_bus_y0 + METAL_ENCLOSURE
    layout.paint("locali", first_column, mcon_y0 - LI_ENCLOSURE, first_column + CONTACT,
                 w - DIFF_ENCLOSURE + LI_ENCLOSURE)
    layout.paint("mcon", first_column, mcon_y0, first_column + CONTACT, mcon_y0 + CONTACT)
    layout.paint("metal1", left, source_bus_y0, right, source_bus_y0 + METAL_WIDTH)
    base = (rows - 1) * pitch
    x0 = first_column if rows % 2 == 0 else last_column
    mcon_y0 = base + drain_bus_y0 + METAL_ENCLOSURE
    layout.paint("locali", x0, base + DIFF_ENCLOSURE - LI_ENCLOSURE, x0 + CONTACT, mcon_y0 + CONTACT + LI_ENCLOSURE)
    layout.paint("mcon", x0, mcon_y0, x0 + CONTACT, mcon_y0 + CONTACT)
    layout.paint("metal1", left, base + drain_bus_y0, right, base + drain_bus_y0 + METAL_WIDTH)

    # TRUNKS AND PORTS
    metal2_trunks(layout, [gate_bus_y0, body_bus_y0], TRUNK_EDGE, pitch, rows)
    levels = {"D": base + drain_bus_y0, "G": gate_bus_y0, "S": source_bus_y0, "B": body_bus_y0}
    for net in PORTS:
        y0 = levels[net]
        layout.port(net, "metal1", left, y0, left + METAL_WIDTH, y0 + METAL_WIDTH)

    marker_and_well(layout, params.device, right, tap_y0, base + w)
    layout.bands = [(0, row * pitch, right, row * pitch + w) for row in range(rows)]
    return layout


def draw_bands(params, w, count):
    """The unit as count rows of width w, each with its own body tap, joined by trunks at the left."""
    layout = Layout(params.name)
    left = 0 if count == 1 else TRUNK_EDGE - trunk_span(len(PORTS))
    row, buses, right, tap_y0 = draw_row(params, w, left)
    pitch = row_pitch(w)

    # ROWS
    for band in range(count):
        base = band * pitch
        for layer, x0, y0, x1, y1 in row.shapes:
            layout.paint(layer, x0, base + y0, x1, base + y1)
    if count > 1:
        metal2_trunks(layout, [buses[net] for net in PORTS], TRUNK_EDGE, pitch, count)

    # PORTS ON THE BOTTOM ROW
    for net in PORTS:
        y0 = buses[net]
        layout.port(net, "metal1", left, y0, left + METAL_WIDTH, y0 + METAL_WIDTH)

    marker_and_well(layout, params.device, right, tap_y0, (count - 1) * pitch + w)
    layout.bands = [(0, band * pitch, right, band * pitch + w) for band in range(count)]
    return layout


def draw_row(params, w, left):
    """One row of the unit with the diffusion from y = 0 to w and the buses from x = left."""
    gate_type, diff, diff_contact = DEVICES[params.device][:3]
    l = params.l_nm
    layout = Layout(params.name)

    # COLUMNS AND GATES ALONG X
    columns = []            # (x of contact, net)
    gates = []              # (x0, finger or None for a dummy)
    x = DIFF_ENCLOSURE
    if params.dummies:
        columns.append((x, "S"))
        x += CONTACT + GATE_TO_CONTACT
        gates.append((x, None))
        x += l + GATE_TO_CONTACT
    columns.append((x, "S"))
    for finger in range(1, params.fingers + 1):
        x += CONTACT + GATE_TO_CONTACT
        for k in range(params.stack):
            gates.append((x, finger))
            x += l + (POLY_SPACE if k < params.stack - 1 else GATE_TO_CONTACT)
        columns.append((x, column_net(finger)))
    if params.dummies:
        x += CONTACT + GATE_TO_CONTACT
        gates.append((x, None))
        x += l + GATE_TO_CONTACT
        columns.append((x, column_net(params.fingers)))
    right = x + CONTACT + DIFF_ENCLOSURE

    # LEVELS ALONG Y
    # The gate contacts sit above the tops of the drain straps and the dummy contacts
    # below the feet of the source straps, so no contact pad shares a row with a strap
    # and short gates stay clean.
    drain_bus_y0, gate_contact_y0, gate_mcon_y0, gate_bus_y0 = upper_levels(w)
    source_bus_y0, dummy_contact_y0, body_bus_y0, tap_y0 = lower_levels()
    dummy_contact_y1 = dummy_contact_y0 + CONTACT
    tap_y1 = tap_y0 + TAP_HEIGHT

    # DIFFUSION, GATES AND CHANNELS
    layout.paint(diff, 0, 0, right, w)
    for x0, finger in gates:
        if finger:
            layout.paint("poly", x0, -POLY_ENDCAP, x0 + l, gate_contact_y0)
        else:
            layout.paint("poly", x0, dummy_contact_y1, x0 + l, w + POLY_ENDCAP)
        layout.paint(gate_type, x0, 0, x0 + l, w)

    # GATE BAR AND ONE GATE CONTACT PER FINGER
    half = CONTACT // 2 + POLY_ENCLOSURE
    centres = []
    for finger in range(1, params.fingers + 1):
        own = [x0 for x0, f in gates if f == finger]
        centres.append(snap((own[0] + own[-1] + l) / 2))
    first = min(x0 for x0, f in gates if f)
    last = max(x0 for x0, f in gates if f) + l
    layout.paint("poly", min(first, centres[0] - half), gate_contact_y0 - POLY_ENCLOSURE,
                 max(last, centres[-1] + half), gate_contact_y0 + CONTACT + POLY_ENCLOSURE)
    for middle in centres:
        cx0 = middle - CONTACT // 2
        layout.paint("pc", cx0, gate_contact_y0, cx0 + CONTACT, gate_contact_y0 + CONTACT)
        layout.paint("locali", cx0, gate_contact_y0 - LI_ENCLOSURE,
                     cx0 + CONTACT, gate_mcon_y0 + CONTACT + LI_ENCLOSURE)
        layout.paint("mcon", cx0, gate_mcon_y0, cx0 + CONTACT, gate_mcon_y0 + CONTACT)

    # DUMMY GATES TO THE BODY
    for x0, finger in gates:
        if finger:
            continue
        cx0 = snap(x0 + l / 2 - CONTACT / 2)
        layout.paint("poly", min(x0, cx0 - POLY_ENCLOSURE), dummy_contact_y0 - POLY_ENCLOSURE,
                     max(x0 + l, cx0 + CONTACT + POLY_ENCLOSURE), dummy_contact_y1 + POLY_ENCLOSURE)
        layout.paint("pc", cx0, dummy_contact_y0, cx0 + CONTACT, dummy_contact_y1)
        layout.paint("locali", cx0, tap_y1 - LI_ENCLOSURE, cx0 + CONTACT, dummy_contact_y1 + LI_ENCLOSURE)

    # SOURCE AND DRAIN COLUMNS
    for x0, net in columns:
        layout.paint(diff_contact, x0, DIFF_ENCLOSURE, x0 + CONTACT, w - DIFF_ENCLOSURE)
        if net == "D":
            mcon_y0 = drain_bus_y0 + METAL_ENCLOSURE
            layout.paint("locali", x0, DIFF_ENCLOSURE - LI_ENCLOSURE, x0 + CONTACT, mcon_y0 + CONTACT + LI_ENCLOSURE)
        else:
            mcon_y0 = source_bus_y0 + METAL_ENCLOSURE
            layout.paint("locali", x0, mcon_y0 - LI_ENCLOSURE, x0 + CONTACT, w - DIFF_ENCLOSURE + LI_ENCLOSURE)
        layout.paint("mcon", x0, mcon_y0, x0 + CONTACT, mcon_y0 + CONTACT)

    # BODY TAP
    body_tap(layout, params.device, right, tap_y0, body_bus_y0)

    # METAL BUSES
    buses = {"D": drain_bus_y0, "G": gate_bus_y0, "S": source_bus_y0, "B": body_bus_y0}
    for net, y0 in buses.items():
        layout.paint("metal1", left, y0, right, y0 + METAL_WIDTH)
    return layout, buses, right, tap_y0


def upper_levels(w):
    """Drain bus, gate contact, gate mcon and gate bus above a diffusion from y = 0 to w."""
    drain_bus_y0 = w + LI_GAP
    drain_strap_top = drain_bus_y0 + METAL_ENCLOSURE + CONTACT + LI_ENCLOSURE
    gate_contact_y0 = drain_strap_top + LI_SPACE + LI_ENCLOSURE
    gate_mcon_y0 = gate_contact_y0 + CONTACT + LI_GAP
    return drain_bus_y0, gate_contact_y0, gate_mcon_y0, gate_mcon_y0 - METAL_ENCLOSURE


def row_pitch(w):
    """Pitch of the rows of a banded or folded unit: gate contact of one row to the tap of the next."""
    top = upper_levels(w)[2] + CONTACT + LI_ENCLOSURE
    return top - (lower_levels()[3] + DIFF_ENCLOSURE - LI_ENCLOSURE) + ROW_GAP


def lower_levels():
    """Source bus, dummy contact, body bus and tap below a diffusion whose foot is at y = 0."""
    source_bus_y1 = -POLY_ENDCAP - METAL_SPACE
    source_bus_y0 = source_bus_y1 - METAL_WIDTH
    source_strap_foot = source_bus_y0 + METAL_ENCLOSURE - LI_ENCLOSURE
    dummy_contact_y1 = source_strap_foot - LI_SPACE - LI_ENCLOSURE
    dummy_contact_y0 = dummy_contact_y1 - CONTACT
    body_bus_y1 = dummy_contact_y0 - LI_GAP
    body_bus_y0 = body_bus_y1 - METAL_WIDTH
    tap_y1 = body_bus_y0 + METAL_ENCLOSURE - LI_GAP
    return source_bus_y0, dummy_contact_y0, body_bus_y0, tap_y1 - TAP_HEIGHT


def band_limit():
    """Tallest diffusion that the tap row below it keeps within the latch-up reach."""
    tap_contact_top = lower_levels()[3] + TAP_HEIGHT - DIFF_ENCLOSURE
    return LATCH_UP_REACH + tap_contact_top


def bands(name, w_nm):
    """Number of parallel bands and band width (nm) for a unit of width w_nm."""
    split = band_split(w_nm)
    if split:
        return split
    limit = band_limit()
    lower = next(w for w in range(w_nm - GRID, 0, -GRID) if band_split(w))
    upper = next(w for w in range(w_nm + GRID, w_nm + limit, GRID) if band_split(w))
    raise ParameterError(f"{name}: W = {w_nm / 1000:g} um is taller than the {limit / 1000:g} um that one "
                         f"body tap row serves, and no split into {MAX_BANDS} bands or fewer gives "
                         f"bands on the {GRID} nm grid (the nearest widths that split are "
                         f"{lower / 1000:g} and {upper / 1000:g} um)")


def band_split(w_nm):
    limit = band_limit()
    for count in range(max(1, -(-w_nm // limit)), MAX_BANDS + 1):
        if w_nm % (count * GRID) == 0:
            return count, w_nm // count
    return None


def trunk_span(count):
    """Width from the left edge of the buses to TRUNK_EDGE for count metal2 trunks."""
    return count * VIA + (count - 1) * METAL2_SPACE + VIA_SURROUND


def metal2_trunks(layout, levels, edge, pitch, rows):
    """One metal2 trunk per bus level, right to left from x = edge, with a via1 on its bus in every row."""
    x1 = edge
    inset = (METAL_WIDTH - VIA) // 2
    for level in levels:
        x0 = x1 - VIA
        first = level + inset
        last = (rows - 1) * pitch + first + VIA
        layout.paint("metal2", x0, first - VIA_SURROUND, x1, last + VIA_SURROUND)
        for row in range(rows):
            y0 = row * pitch + first
            layout.paint("via1", x0, y0, x1, y0 + VIA)
        x1 = x0 - METAL2_SPACE


def body_tap(layout, device, right, tap_y0, bus_y0, end=TAP_END):
    """Tap strip from x = 0 to right, contacted from end to right - end up to the body bus at bus_y0."""
    tap, tap_contact = DEVICES[device][3:5]
    tap_y1 = tap_y0 + TAP_HEIGHT
    layout.paint(tap, 0, tap_y0, right, tap_y1)
    layout.paint(tap_contact, end, tap_y0 + DIFF_ENCLOSURE, right - end, tap_y1 - DIFF_ENCLOSURE)
    mcon_y0 = bus_y0 + METAL_ENCLOSURE
    layout.paint("locali", end - LI_ENCLOSURE, tap_y0 + DIFF_ENCLOSURE - LI_ENCLOSURE,
                 right - end + LI_ENCLOSURE, mcon_y0 + CONTACT + LI_ENCLOSURE)
    layout.paint("mcon", end, mcon_y0, right - end, mcon_y0 + CONTACT)


def marker_and_well(layout, device, right, bottom, top, left=0):
    """Thick-oxide marker over everything drawn so far, then the well around left to right, bottom to top."""
    gate_type, well = DEVICES[device][0], DEVICES[device][5]
    mv = gate_type.startswith("mv")
    if mv:
        x0, y0, x1, y1 = layout.extent()
        layout.hint("HVI", x0 - MARKER_ENCLOSURE, y0 - MARKER_ENCLOSURE,
                    x1 + MARKER_ENCLOSURE, y1 + MARKER_ENCLOSURE)
    if well:
        margin = MV_WELL_ENCLOSURE if mv else WELL_ENCLOSURE[well]
        layout.paint(well, left - margin, bottom - margin, right + margin, top + margin)


def build(params, root="build"):
    layout = draw_mos(params)
    return write_views(layout, netlist(params), sidecar(params, layout), root)
