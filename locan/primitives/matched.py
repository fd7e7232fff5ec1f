import itertools
from dataclasses import dataclass, field

from locan.primitives import compact, mos
from locan.primitives.layout import Layout, ParameterError, check_counts, snap, write_views
from locan.primitives.mos import (CONTACT, DEVICES, DIFF_ENCLOSURE, GATE_TO_CONTACT, LI_ENCLOSURE, LI_GAP,
                                  LI_SPACE, METAL_ENCLOSURE, METAL_SPACE, METAL_WIDTH, POLY_ENCLOSURE,
                                  POLY_ENDCAP, POLY_SPACE, TAP_HEIGHT)

# ARRAY RULES (nm)
ISLAND_GAP = 400            # diffusion to diffusion between units, thick oxide included
ROW_GAP = 400
TRUNK_CLEAR = 400           # from the first diffusion to the nearest trunk
TRUNK_PITCH = CONTACT + LI_SPACE
PAD = CONTACT + 2 * POLY_ENCLOSURE
SEARCH_SLOTS = 8            # extra grid slots tried beyond the unit count
MAX_ORDERS = 720            # turn orders tried for dealing, all of them up to six groups
DIODE_BUS = "G_DIODE"
MAX_UNITS = 64
STYLES = ("compact", "island")


@dataclass
class Unit:
    name: str
    drain: str              # net of the drain column
    gates: list             # [(gate net, gate count)], source side first


@dataclass
class Array:
    """Units placed on a grid, with None for a dummy slot."""
    cell: str
    device: str
    w: int                  # nm
    l: int
    segments: list          # [(gate net, gate count)] of every unit
    drains: list            # drain buses from the diffusion up
    gates: list             # gate buses from the gate contacts up
    ports: list
    grid: list
    units: dict = field(default_factory=dict)
    ties: dict = field(default_factory=dict)   # drain net: its own bus below the gate contacts
    bands: int = 1          # parallel rows of width w that make up one unit
    style: str = "island"
    plan: object = None     # compact.Plan of a compact array


# PARAMETERS

def chosen_style(params):
    """The style of a matched cell that names none: compact, or island for a unit drawn in bands."""
    try:
        banded = mos.bands(params.name, snap(params.w * 1000))[0] > 1
    except (ParameterError, TypeError, ValueError, OverflowError):
        # a bad W is refused by check(), with its own message
        banded = False
    return "island" if banded else "compact"


def check_device(params):
    probe = mos.MosParams(params.name, params.device, w=params.w, l=params.l, stack=params.stack)
    probe.check()
    if params.style not in STYLES:
        raise ParameterError(f"{params.name}: style {params.style!r}, expected one of {', '.join(STYLES)}")
    if params.style == "compact" and mos.bands(params.name, probe.w_nm)[0] > 1:
        raise ParameterError(f"{params.name}: W = {params.w:g} um is drawn in bands, which only the island "
                             "style does")


@dataclass
class PairParams:
    name: str
    device: str
    w: float                # um, one unit
    l: float                # um, one gate of a unit
    stack: int = 1
    ratio: int = 1          # units of the large side over the small side
    dummies: bool = False
    style: str = None       # compact, or island where the unit is drawn in bands

    def __post_init__(self):
        if self.style is None:
            self.style = chosen_style(self)

    def check(self):
        check_device(self)
        if not isinstance(self.ratio, int) or isinstance(self.ratio, bool) or self.ratio < 1:
            raise ParameterError(f"{self.name}: ratio = {self.ratio!r}, must be a whole number of at least 1")
        small = self.small_units
        if small * (1 + self.ratio) > MAX_UNITS:
            raise ParameterError(f"{self.name}: ratio {self.ratio} needs more than {MAX_UNITS} units")

    @property
    def small_units(self):
        # an odd ratio has no centre-symmetric pattern with one small unit
        return 1 if self.ratio % 2 == 0 else 2


@dataclass
class MirrorParams:
    name: str
    device: str
    w: float
    l: float
    counts: tuple = (1, 1)  # diode first, then one entry per output
    stack: int = 1
    cascode: bool = False
    style: str = None       # compact, or island where the unit is drawn in bands

    def __post_init__(self):
        if self.style is None:
            self.style = chosen_style(self)

    def check(self):
        check_device(self)
        counts = list(self.counts)
        if len(counts) < 2:
            raise ParameterError(f"{self.name}: counts = {counts}, needs the diode and at least one output")
        check_counts(self.name, counts, MAX_UNITS)
        if self.cascode and snap(self.l * 1000) * self.stack < PAD:
            raise ParameterError(f"{self.name}: a cascode needs stack times L of at least {PAD / 1000} um "
                                 "so the two gate contacts of a unit stay apart")


# PLACEMENT

def centroid(slots):
    return (sum(r for r, _ in slots) / len(slots), sum(c for _, c in slots) / len(slots))


def deal(groups, rows, cols, order=None):
    """Give each group its slots, nearest the centre first and in mirrored pairs, the groups taking
    their turns in the given order (their own by default); returns them in their own order."""
    if order is not None:
        placed = deal([groups[index] for index in order], rows, cols)
        return placed and {group: placed[group] for group, _ in groups}
    middle = ((rows - 1) / 2, (cols - 1) / 2)
    order = sorted(itertools.product(range(rows), range(cols)),
                   key=lambda p: ((p[0] - middle[0]) ** 2 + (p[1] - middle[1]) ** 2, p))
    free = list(order)
    placed = {}
    for group, count in groups:
        slots = []
        if count % 2:
            slots.append(free.pop(0))
        while len(slots) < count:
            if not free:
                return None
            first = free.pop(0)
            mirror = (rows - 1 - first[0], cols - 1 - first[1])
            slots.append(first)
            if len(slots) < count and mirror in free:
                free.remove(mirror)
                slots.append(mirror)
        placed[group] = slots
    return placed


def distance(a, b):
    return ((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5


def pair_fits(placed):
    centres = [centroid(slots) for slots in placed.values()]
    return all(distance(centre, centres[0]) < 1e-9 for centre in centres)


def mirror_fits(placed):
    groups = list(placed.values())
    diode = centroid(groups[0])
    return all(distance(centroid(slots), diode) <= 1 + 1e-9 for slots in groups[1:])


def orders(groups):
    """Turn orders for dealing: the groups' own order, then every other one up to MAX_ORDERS in all."""
    return itertools.islice(itertools.permutations(range(len(groups))), MAX_ORDERS)


def place(name, groups, fits):
    total = sum(count for _, count in groups)
    grids = []
    for area in range(total, total + SEARCH_SLOTS + 1):
        grids += sorted(((rows, area // rows) for rows in range(1, area + 1)
                         if area % rows == 0 and rows <= area // rows), key=lambda s: s[1] - s[0])
    # the groups' own order on every grid first, so that a set that it places keeps its pattern
    for first in (True, False):
        for rows, cols in grids:
            for order in orders(groups):
                if (order == tuple(range(len(groups)))) != first:
                    continue
                placed = deal(groups, rows, cols, order)
                if placed and fits(placed):
                    return rows, cols, placed
    raise ParameterError(f"{name}: no grid up to {total + SEARCH_SLOTS} slots keeps the centroids together")


def fill(rows, cols, placed, border):
    grid = [[None] * cols for _ in range(rows)]
    for group, slots in placed.items():
        for index, (row, col) in enumerate(slots, start=1):
            grid[row][col] = (group, index)
    if border:
        grid = [[None] * (cols + 2)] + [[None] + line + [None] for line in grid] + [[None] * (cols + 2)]
    return grid


# ARRAYS OF THE TWO KINDS

def pair_array(params):
    params.check()
    small = params.small_units
    groups = [("1", small), ("2", small * params.ratio)]

    def build(grid):
        count, band = mos.bands(params.name, mos_w(params))
        array = Array(params.name, params.device, band, mos_l(params), [("G", params.stack)],
                      drains=["D1", "D2"], gates=["G1", "G2"], ports=["D1", "G1", "D2", "G2", "S", "B"],
                      grid=grid, bands=count, style=params.style)
        for side, index in occupied(grid):
            array.units[(side, index)] = Unit(f"M{side}_{index}", f"D{side}", [(f"G{side}", params.stack)])
        return array

    if params.style == "compact":
        return compact_array(params.name, groups, pair_fits, build, cascode=False, dummies=params.dummies)
    rows, cols, placed = place(params.name, groups, pair_fits)
    return build(fill(rows, cols, placed, params.dummies))


def mirror_array(params):
    params.check()
    counts = list(params.counts)
    groups = [(str(index), count) for index, count in enumerate(counts)]
    segments = [("G", params.stack)] + ([("GC", params.stack)] if params.cascode else [])
    outputs = [f"D{index}" for index in range(1, len(counts))]
    gates = ["G"] + (["GC"] if params.cascode else [])

    def build(grid):
        count, band = mos.bands(params.name, mos_w(params))
        island = params.style == "island"
        array = Array(params.name, params.device, band, mos_l(params), segments,
                      drains=[DIODE_BUS, *outputs], gates=gates, ports=["G", *outputs, *gates[1:], "S", "B"],
                      grid=grid, ties={"G": DIODE_BUS} if island else {}, bands=count, style=params.style)
        for group, index in occupied(grid):
            drain = "G" if group == "0" else f"D{group}"
            array.units[(group, index)] = Unit(f"M{group}_{index}", drain, list(segments))
        return array

    if params.style == "compact":
        return compact_array(params.name, groups, mirror_fits, build, cascode=params.cascode, dummies=True)
    rows, cols, placed = place(params.name, groups, mirror_fits)
    return build(fill(rows, cols, placed, border=True))


def occupied(grid):
    """Slots that hold a unit, side by side and unit by unit."""
    return sorted(slot for row in grid for slot in row if slot)


def compact_array(name, groups, fits, build, cascode, dummies):
    """The grid of least area whose columns of strips keep the centroid rule and the latch-up reach."""
    total = sum(count for _, count in groups)
    pair = fits is pair_fits
    best = None
    own = tuple(range(len(groups)))
    # the groups' own order first, so that a set that it places keeps its pattern; other orders only
    # when it places none
    for first in (True, False):
        for rows, cols in compact.candidates(total, pair):
            for order in orders(groups):
                if (order == own) != first:
                    continue
                placed = deal(groups, rows, cols, order)
                if not placed or not fits(placed):
                    continue
                array = build(fill(rows, cols, placed, border=False))
                columns = compact.compose(array, cascode, dummies, Unit)
                if columns is None:
                    continue
                result = compact.plan(array, columns, array.ports, pair)
                if result is None or not compact.add_taps(result):
                    continue
                key = (compact.area(result), cols, rows)
                if best is None or key < best[0]:
                    best = (key, array, result)
        if best is not None:
            break
    if best is None:
        raise ParameterError(f"{name}: no compact grid keeps the centroids together within the latch-up reach "
                             "of its taps")
    array, result = best[1], best[2]
    array.plan = result
    return array


def mos_w(params):
    return snap(params.w * 1000)


def mos_l(params):
    return snap(params.l * 1000)


# NETLIST

def unit_lines(unit, model, body, w, l, band=""):
    gates = [net for net, count in unit.gates for _ in range(count)]
    nodes = ["S"] + [f"{unit.name}_{band}n{k}" for k in range(1, len(gates))] + [unit.drain]
    lines = []
    for k, gate in enumerate(gates, start=1):
        lines.append(f"X{unit.name}_{band}{k} {nodes[k]} {gate} {nodes[k - 1]} {body} {model} w={w} l={l}")
    return lines


def dummy_unit(array, row, col):
    count = sum(count for _, count in array.segments)
    return Unit(f"DUMMY_{row}_{col}", "S", [("B", count)])


def netlist(params):
    array = build_array(params)
    model = mos.model(array.device)
    w = f"{params.w:g}" if array.bands == 1 else f"{array.w / 1000:g}"
    l = f"{params.l:g}"
    lines = [f"* {params.name}: written by locan.primitives.matched, do not edit",
             f".subckt {params.name} {' '.join(array.ports)}"]
    for row, col, unit, real in walk(array):
        for band in mos.band_prefixes(array.bands):
            lines += unit_lines(unit, model, "B", w, l, band)
    lines += [".ends", ""]
    return "\n".join(lines)


def walk(array):
    """Every drawn unit, real or dummy, with its grid slot (None for a compact dummy), bottom first."""
    if array.plan is not None:
        for column in array.plan.columns:
            for strip in column.strips:
                yield strip.row, column.index, strip.unit, strip.real
        return
    for row, line in enumerate(array.grid):
        for col, slot in enumerate(line):
            unit = array.units[slot] if slot else dummy_unit(array, row, col)
            yield row, col, unit, slot is not None


def build_array(params):
    return pair_array(params) if isinstance(params, PairParams) else mirror_array(params)


# LAYOUT

def island_width(array):
    gates = sum(count for _, count in array.segments)
    return (2 * (DIFF_ENCLOSURE + CONTACT + GATE_TO_CONTACT) + gates * array.l + (gates - 1) * POLY_SPACE)


def levels(array):
    """Heights inside one row, with the diffusion from 0 to W."""
    w = array.w
    level = {}
    y = w + LI_GAP
    strap_top = w
    for net in array.drains:
        level[net] = y
        strap_top = y + METAL_ENCLOSURE + CONTACT + LI_ENCLOSURE
        y += METAL_WIDTH + METAL_SPACE
    gate_contact_y0 = max(strap_top, w + POLY_ENDCAP) + LI_SPACE + LI_ENCLOSURE
    y = gate_contact_y0 + CONTACT + LI_GAP - METAL_ENCLOSURE
    for net in array.gates:
        level[net] = y
        y += METAL_WIDTH + METAL_SPACE
    source_bus_y1 = -POLY_ENDCAP - METAL_SPACE
    level["S"] = source_bus_y1 - METAL_WIDTH
    source_strap_foot = level["S"] + METAL_ENCLOSURE - LI_ENCLOSURE
    dummy_contact_y1 = source_strap_foot - LI_SPACE - LI_ENCLOSURE
    dummy_contact_y0 = dummy_contact_y1 - CONTACT
    level["B"] = dummy_contact_y0 - LI_GAP - METAL_WIDTH
    tap_y1 = level["B"] + METAL_ENCLOSURE - LI_GAP
    return level, gate_contact_y0, dummy_contact_y0, tap_y1


def draw_island(layout, array, unit, real, x, base, level, gate_contact_y0, dummy_contact_y0, tap_y1):
    gate_type, diff, diff_contact = DEVICES[array.device][:3]
    w, l = array.w, array.l
    right = x + island_width(array)
    layout.paint(diff, x, base, right, base + w)

    # gates along x, one segment per gate net
    segments = []
    gx = x + DIFF_ENCLOSURE + CONTACT + GATE_TO_CONTACT
    for net, count in unit.gates:
        xs = []
        for _ in range(count):
            xs.append(gx)
            gx += l + POLY_SPACE
        segments.append((net, xs))
    dummy_y1 = dummy_contact_y0 + CONTACT
    for net, xs in segments:
        for x0 in xs:
            if real:
                layout.paint("poly", x0, base - POLY_ENDCAP, x0 + l, base + gate_contact_y0)
            else:
                layout.paint("poly", x0, base + dummy_y1, x0 + l, base + w + POLY_ENDCAP)
            layout.paint(gate_type, x0, base, x0 + l, base + w)

    # gate contacts above for a unit, one below to the body for a dummy
    if real:
        for net, xs in segments:
            middle = snap((xs[0] + xs[-1] + l) / 2)
            bar_y0 = base + gate_contact_y0 - POLY_ENCLOSURE
            layout.paint("poly", min(xs[0], middle - PAD // 2), bar_y0,
                         max(xs[-1] + l, middle + PAD // 2), bar_y0 + PAD)
            cx0 = middle - CONTACT // 2
            mcon_y0 = base + level[net] + METAL_ENCLOSURE
            layout.paint("pc", cx0, base + gate_contact_y0, cx0 + CONTACT, base + gate_contact_y0 + CONTACT)
            layout.paint("locali", cx0, base + gate_contact_y0 - LI_ENCLOSURE, cx0 + CONTACT,
                         mcon_y0 + CONTACT + LI_ENCLOSURE)
            layout.paint("mcon", cx0, mcon_y0, cx0 + CONTACT, mcon_y0 + CONTACT)
    else:
        first, last = segments[0][1][0], segments[-1][1][-1] + l
        middle = snap((first + last) / 2)
        bar_y0 = base + dummy_contact_y0 - POLY_ENCLOSURE
        layout.paint("poly", min(first, middle - PAD // 2), bar_y0, max(last, middle + PAD // 2), bar_y0 + PAD)
        cx0 = middle - CONTACT // 2
        layout.paint("pc", cx0, base + dummy_contact_y0, cx0 + CONTACT, base + dummy_y1)
        layout.paint("locali", cx0, base + tap_y1 - LI_ENCLOSURE, cx0 + CONTACT, base + dummy_y1 + LI_ENCLOSURE)

    # source column on the left, drain column on the right
    for cx0, net in ((x + DIFF_ENCLOSURE, "S"), (right - DIFF_ENCLOSURE - CONTACT, unit.drain)):
        layout.paint(diff_contact, cx0, base + DIFF_ENCLOSURE, cx0 + CONTACT, base + w - DIFF_ENCLOSURE)
        mcon_y0 = base + level[array.ties.get(net, net)] + METAL_ENCLOSURE
        if net == "S":
            layout.paint("locali", cx0, mcon_y0 - LI_ENCLOSURE, cx0 + CONTACT,
                         base + w - DIFF_ENCLOSURE + LI_ENCLOSURE)
        else:
            layout.paint("locali", cx0, base + DIFF_ENCLOSURE - LI_ENCLOSURE, cx0 + CONTACT,
                         mcon_y0 + CONTACT + LI_ENCLOSURE)
        layout.paint("mcon", cx0, mcon_y0, cx0 + CONTACT, mcon_y0 + CONTACT)
    return right


def draw_array(params):
    array = build_array(params)
    layout = Layout(params.name)
    if array.plan is not None:
        boxes, bands = compact.draw(layout, array, array.plan, array.ports)
        layout.array, layout.boxes, layout.bands = array, boxes, bands
        layout.pitch = array.plan.pitch
        layout.band_pitch = array.plan.pitch[1]
        return layout
    level, gate_contact_y0, dummy_contact_y0, tap_y1 = levels(array)
    tap_y0 = tap_y1 - TAP_HEIGHT
    nets = ["B", "S", *array.drains, *array.gates]
    rows, cols = len(array.grid), len(array.grid[0])
    drawn_rows = rows * array.bands
    pitch_x = island_width(array) + ISLAND_GAP
    top = max(level[net] for net in nets) + METAL_WIDTH
    top = max(top, level[array.gates[-1]] + METAL_ENCLOSURE + CONTACT + LI_ENCLOSURE)
    bottom = tap_y0 + DIFF_ENCLOSURE - LI_ENCLOSURE
    pitch_y = top - bottom + ROW_GAP
    right = cols * pitch_x - ISLAND_GAP
    # A diode drain reaches G through a tie left of the array, because a strap
    # through the gate contact row would collide with short gates.
    slots = [-(TRUNK_CLEAR + index * TRUNK_PITCH) - CONTACT for index in range(len(nets) + 1)]
    ties = {net: slots.pop(0) for net in array.ties}
    joined = [net for net in nets if net not in array.ties.values()]
    trunks = {net: slots.pop(0) for net in joined} if rows > 1 and array.bands == 1 else {}
    left = min([*ties.values(), *trunks.values()], default=METAL_ENCLOSURE) - METAL_ENCLOSURE
    if array.bands > 1:
        edge = min(ties.values(), default=0) - TRUNK_CLEAR
        left = edge - mos.trunk_span(len(joined))

    # UNITS ROW BY ROW, EACH UNIT IN ITS OWN BANDS
    boxes, bands = {}, {}
    for row, col, unit, real in walk(array):
        x = col * pitch_x
        for band in range(array.bands):
            base = (row * array.bands + band) * pitch_y
            draw_island(layout, array, unit, real, x, base, level, gate_contact_y0, dummy_contact_y0, tap_y1)
            if real:
                bands.setdefault(unit.name, []).append((x, base, x + island_width(array), base + array.w))
        if real:
            first, last = bands[unit.name][0], bands[unit.name][-1]
            boxes[unit.name] = (first[0], first[1], last[2], last[3])

    # BODY TAP AND BUSES OF EACH ROW
    for row in range(drawn_rows):
        base = row * pitch_y
        mos.body_tap(layout, array.device, right, base + tap_y0, base + level["B"])
        for net in nets:
            layout.paint("metal1", left, base + level[net], right, base + level[net] + METAL_WIDTH)

    # DIODE TIES IN EVERY ROW
    for net, x0 in ties.items():
        low, high = sorted((level[array.ties[net]], level[net]))
        for row in range(drawn_rows):
            y0, y1 = row * pitch_y + low + METAL_ENCLOSURE, row * pitch_y + high + METAL_ENCLOSURE
            layout.paint("locali", x0, y0 - LI_ENCLOSURE, x0 + CONTACT, y1 + CONTACT + LI_ENCLOSURE)
            layout.paint("mcon", x0, y0, x0 + CONTACT, y0 + CONTACT)
            layout.paint("mcon", x0, y1, x0 + CONTACT, y1 + CONTACT)

    # TRUNKS JOIN THE ROWS ON LOCAL INTERCONNECT, OR ON METAL2 FOR BANDED UNITS
    for net, x0 in trunks.items():
        first = level[net] + METAL_ENCLOSURE
        last = (rows - 1) * pitch_y + first
        layout.paint("locali", x0, first - LI_ENCLOSURE, x0 + CONTACT, last + CONTACT + LI_ENCLOSURE)
        for row in range(rows):
            y0 = row * pitch_y + first
            layout.paint("mcon", x0, y0, x0 + CONTACT, y0 + CONTACT)
    if array.bands > 1:
        mos.metal2_trunks(layout, [level[net] for net in joined], edge, pitch_y, drawn_rows)

    # PORTS ON THE BOTTOM ROW
    for net in array.ports:
        y0 = level[net]
        layout.port(net, "metal1", left, y0, left + METAL_WIDTH, y0 + METAL_WIDTH)

    mos.marker_and_well(layout, array.device, right, tap_y0, (drawn_rows - 1) * pitch_y + array.w)
    layout.array = array
    layout.boxes = boxes
    layout.bands = bands
    layout.pitch = (pitch_x, pitch_y * array.bands)     # from unit to unit
    layout.band_pitch = pitch_y
    return layout


# SIDECAR

def sidecar(params, layout):
    array = layout.array
    kind = "pmos" if DEVICES[array.device][5] else "nmos"
    devices = []
    for row, col, unit, real in walk(array):
        if not real:
            continue
        gates = sum(count for _, count in unit.gates)
        devices.append({"name": unit.name, "type": kind, "sensitive": True,
                        "bbox_um": [value / 1000 for value in layout.boxes[unit.name]],
                        "slot": [row, col], "drain": unit.drain,
                        "netlist": [f"X{unit.name}_{band}{k}" for band in mos.band_prefixes(array.bands)
                                    for k in range(1, gates + 1)]})
    info = {"cell": params.name, "kind": "pair" if isinstance(params, PairParams) else "mirror",
            "device": array.device, "model": mos.model(array.device), "ports": list(array.ports),
            "w_um": params.w, "l_um": params.l, "stack": params.stack,
            "pitch_um": [value / 1000 for value in layout.pitch],
            "grid": [["." if slot is None else f"{slot[0]}" for slot in line] for line in array.grid],
            "devices": devices, "rings": [], "style": array.style}
    if isinstance(params, PairParams):
        info.update(ratio=params.ratio, dummies=params.dummies)
    else:
        info.update(counts=list(params.counts), cascode=params.cascode)
    if array.bands > 1:
        info["bands"] = {"count": array.bands, "w_um": array.w / 1000, "pitch_um": layout.band_pitch / 1000}
    return info


def build(params, root="build"):
    layout = draw_array(params)
    return write_views(layout, netlist(params), sidecar(params, layout), root)
