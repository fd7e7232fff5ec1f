import math
from dataclasses import dataclass, field

from locan.primitives import mos
from locan.primitives.layout import snap
from locan.primitives.mos import (CONTACT, DEVICES, DIFF_ENCLOSURE, GATE_TO_CONTACT, LATCH_UP_REACH, LI_ENCLOSURE,
                                  METAL_ENCLOSURE, METAL_SPACE, METAL_WIDTH, POLY_ENCLOSURE, POLY_ENDCAP, POLY_SPACE,
                                  TAP_END, TAP_HEIGHT)

# RULES (nm)
DIFF_SPACE = {False: 270, True: 300}     # between strips, thin and thick oxide
TAP_SPACE = {False: 270, True: 370}      # diffusion to a tap of the other type
LI_SPACE = 170
PAD = CONTACT + 2 * POLY_ENCLOSURE
# The pad li of a bar spans the bar, so the bar keeps 110 nm from the diffusion below it
# and its li 170 nm from that strip's escape li, which stops 60 nm inside the diffusion.
BAR_LIFT = 110
BAR_CLEAR = POLY_ENDCAP + POLY_SPACE     # a bar that runs over the end caps of other stripes
BUS_PITCH = METAL_WIDTH + METAL_SPACE
CHANNEL_CLEAR = 250                      # diffusion end to the first bus, so a pad keeps 235 nm from pdiff
COLUMN_GAP = 250                         # last bus to the next column's diffusion
STRAP_PITCH = CONTACT + LI_SPACE
CANDIDATE_COLUMNS = 4
SEARCH_ROWS = 8


@dataclass
class Strip:
    unit: object            # matched.Unit
    real: bool
    row: int                # grid row of a unit, None for a dummy
    y: int = 0              # foot of the diffusion


@dataclass
class Bar:
    net: str
    side: str               # "top" or "bottom" of its group
    lift: int               # diffusion to the bar
    first: int              # index of the first stripe that it joins
    y0: int = 0


@dataclass
class Group:
    strips: list
    nets: list              # gate net of every stripe, left to right
    bars: list


@dataclass
class Column:
    index: int
    groups: list
    x: int = 0
    buses: dict = field(default_factory=dict)   # net: x of the bus's left edge

    @property
    def strips(self):
        return [strip for group in self.groups for strip in group.strips]


# COMPOSITION FROM THE GRID

def stripe_nets(array, unit):
    return [net for net, count in unit.gates for _ in range(count)]


def compose(array, cascode, dummies, make_unit):
    """Columns of strips bottom up, units at their grid rows and a dummy beyond each end."""
    rows, cols = len(array.grid), len(array.grid[0])
    columns = []
    for col in range(cols):
        taken = [row for row in range(rows) if array.grid[row][col] is not None]
        if not taken:
            continue
        if taken != list(range(taken[0], taken[-1] + 1)):
            return None
        units = [Strip(array.units[array.grid[row][col]], True, row) for row in taken]
        groups = []
        for strip in units:
            nets = stripe_nets(array, strip.unit)
            if groups and groups[-1].nets == nets:
                groups[-1].strips.append(strip)
            else:
                groups.append(Group([strip], nets, real_bars(nets, cascode)))
        if dummies:
            count = len(groups[0].nets)
            low = Group([Strip(None, False, None)], ["B"] * count, [Bar("B", "bottom", BAR_LIFT, 0)])
            high = Group([Strip(None, False, None)], ["B"] * count, [Bar("B", "top", BAR_LIFT, 0)])
            groups = [low, *groups, high]
        columns.append(Column(len(columns), groups))
    for column in columns:
        for index, strip in enumerate(column.strips):
            if not strip.real:
                count = sum(count for _, count in array.segments)
                strip.unit = make_unit(f"DUMMY_{column.index}_{index}", "S", [("B", count)])
    return columns


def real_bars(nets, cascode):
    """The main gate joined above the group, a cascode gate below it."""
    first = nets[0]
    if not cascode:
        return [Bar(first, "top", BAR_LIFT, 0)]
    cascode_net = nets[-1]
    # the upper bar passes over the cascode stripes, so it clears their end caps
    return [Bar(first, "top", BAR_CLEAR, 0), Bar(cascode_net, "bottom", BAR_LIFT, nets.index(cascode_net))]


# VERTICAL PLAN

def reach(group, side):
    """(poly, li) beyond the diffusion on one side of a group, in nm outward."""
    bars = [bar for bar in group.bars if bar.side == side]
    if bars:
        extent = bars[0].lift + PAD
        return extent, extent
    return POLY_ENDCAP, -DIFF_ENCLOSURE


def gap_between(lower, upper, thick):
    poly_low, li_low = reach(lower, "top")
    poly_high, li_high = reach(upper, "bottom")
    return max(DIFF_SPACE[thick], poly_low + POLY_SPACE + poly_high, li_low + LI_SPACE + li_high)


def mirror_rows(column, w, thick, pitch):
    """y of every strip of a mirror column, the units at their grid rows and the end gaps equal."""
    groups = column.groups
    for strip in column.strips:
        if strip.real:
            strip.y = strip.row * pitch
    place_dummies(groups, w, thick)


def pair_pitches(column, w, thick):
    """y of every strip of a one-column pair, each cut between the sides holding its bar."""
    y = None
    last = None
    for group in column.groups:
        for strip in group.strips:
            if not strip.real:
                continue
            if last is not None:
                space = DIFF_SPACE[thick] if last in group.strips else gap_between(owner(column, last), group, thick)
                y += w + space
            strip.y = 0 if y is None else y
            y = strip.y
            last = strip
    place_dummies(column.groups, w, thick)


def place_dummies(groups, w, thick):
    """One dummy beyond each end, both at the larger of the two gaps, so that the ends look alike."""
    if groups[0].strips[0].real:
        return
    first = next(group for group in groups if group.strips[0].real)
    last = next(group for group in reversed(groups) if group.strips[0].real)
    end = max(gap_between(groups[0], first, thick), gap_between(last, groups[-1], thick))
    groups[0].strips[0].y = first.strips[0].y - end - w
    groups[-1].strips[0].y = last.strips[-1].y + w + end


def owner(column, strip):
    return next(group for group in column.groups if strip in group.strips)


def bar_places(column, w):
    for group in column.groups:
        for bar in group.bars:
            if bar.side == "top":
                bar.y0 = group.strips[-1].y + w + bar.lift
            else:
                bar.y0 = group.strips[0].y - bar.lift - PAD


def extents(column, w):
    """Lowest and highest poly or li of a column."""
    low = min(min(group.strips[0].y - reach(group, "bottom")[0], group.strips[0].y) for group in column.groups)
    high = max(group.strips[-1].y + w + reach(group, "top")[0] for group in column.groups)
    return low, high


# CHANNEL

def channel_nets(column, ports):
    """Buses of a column: the drains, then S and B, then the gates, so that rails lie between
    every drain and every gate and a mirror's output bus does not run beside its gate bus."""
    drains, gates = [], []
    for group in column.groups:
        gates += [bar.net for bar in group.bars if bar.net != "B"]
        drains += [strip.unit.drain for strip in group.strips if strip.unit.drain != "S"]
    rails = ["S"] + (["B"] if any(bar.net == "B" for group in column.groups for bar in group.bars) else [])
    return ([net for net in ports if net in drains and net not in gates] + rails
            + [net for net in ports if net in gates])


@dataclass
class Plan:
    columns: list
    w: int
    gates_span: int
    strip_length: int
    pitch: tuple            # (column, row)
    bus_count: int
    straps: dict            # net: y0 of its li strap
    tap_y0: int
    top_tap_y0: object      # None without a top tap
    left_tap: bool
    right: int
    low: int
    high: int
    diff_low: int
    diff_high: int
    thick: bool


def gates_span(array):
    gates = sum(count for _, count in array.segments)
    return gates * array.l + (gates - 1) * POLY_SPACE


def plan(array, columns, ports, pair):
    thick = DEVICES[array.device][0].startswith("mv")
    w = array.w
    span = gates_span(array)
    length = 2 * (DIFF_ENCLOSURE + CONTACT + GATE_TO_CONTACT) + span
    row_pitch = w + DIFF_SPACE[thick]
    if pair:
        if len(columns) != 1:
            return None
        pair_pitches(columns[0], w, thick)
    else:
        if any(len([g for g in column.groups if g.strips[0].real]) != 1 for column in columns):
            return None
        for column in columns:
            mirror_rows(column, w, thick, row_pitch)
    for column in columns:
        bar_places(column, w)

    # CHANNELS OF ONE WIDTH, SO THAT THE COLUMNS KEEP ONE PITCH
    nets = [channel_nets(column, ports) for column in columns]
    bus_count = max(len(found) for found in nets)
    channel = CHANNEL_CLEAR + bus_count * BUS_PITCH - METAL_SPACE + COLUMN_GAP
    column_pitch = length + channel
    for column, found in zip(columns, nets):
        column.x = column.index * column_pitch
        first = column.x + length + CHANNEL_CLEAR
        column.buses = {net: first + index * BUS_PITCH for index, net in enumerate(found)}
    right = columns[-1].x + column_pitch - COLUMN_GAP

    # STRAPS BELOW THE LOWEST COLUMN, S NEAREST SO THAT THE SOURCE LI REACHES IT
    low = min(extents(column, w)[0] for column in columns)
    high = max(extents(column, w)[1] for column in columns)
    diff_low = min(column.strips[0].y for column in columns)
    diff_high = max(column.strips[-1].y + w for column in columns)
    shared = [net for net in ports if net not in ("S", "B") and sum(net in found for found in nets) > 1]
    straps = {}
    y = low - LI_SPACE - CONTACT
    for net in ["S", *shared]:
        straps[net] = y
        y -= STRAP_PITCH
    tap_y0 = y + STRAP_PITCH - LI_SPACE - (TAP_HEIGHT - DIFF_ENCLOSURE)
    # at least the tap-to-diffusion space below the lowest strip
    tap_y0 = min(tap_y0, diff_low - TAP_SPACE[thick] - TAP_HEIGHT)
    return Plan(columns, w, span, length, (column_pitch, row_pitch), bus_count, straps, tap_y0, None,
                False, right, low, high, diff_low, diff_high, thick)


def add_taps(result):
    """The taps of least area that reach every strip: the row below, with a column beside a single
    column of strips or a row above the array where the row below does not reach."""
    # the pad of a top bar keeps 235 nm from a p-type tap
    above = snap(max(result.high + 160, result.diff_high + TAP_SPACE[result.thick]))
    options = []
    for beside in (False, True) if len(result.columns) == 1 else (False,):
        for top in (None, above):
            result.left_tap, result.top_tap_y0 = beside, top
            if not uncovered(result):
                options.append((area(result), beside, top is not None, top))
    if not options:
        return False
    _, result.left_tap, _, result.top_tap_y0 = min(options)
    return True


# LATCH-UP REACH OF THE PLAN

def left_edge(result):
    return -(TAP_SPACE[result.thick] + TAP_HEIGHT) if result.left_tap else 0


def tap_rows(result):
    return [result.tap_y0] + ([result.top_tap_y0] if result.top_tap_y0 is not None else [])


def left_tap(result):
    """(tap box, contact box) of the tap column beside a single column.

    Its contacts stop a contact space short of the rows' contacts, because a contact that
    turned the corner would have the tap's wide overlap on neither of the corner's sides."""
    left = left_edge(result)
    bottom = result.tap_y0 + TAP_HEIGHT - DIFF_ENCLOSURE + LI_SPACE
    if result.top_tap_y0 is not None:
        top = result.top_tap_y0 + TAP_HEIGHT
        contact_top = result.top_tap_y0 + DIFF_ENCLOSURE - LI_SPACE
    else:
        top = result.diff_high
        contact_top = top - TAP_END
    return ((left, result.tap_y0, left + TAP_HEIGHT, top),
            (left + DIFF_ENCLOSURE, bottom, left + TAP_HEIGHT - DIFF_ENCLOSURE, contact_top))


def tap_contacts(result):
    left = left_edge(result)
    boxes = [(left + TAP_END, y0 + DIFF_ENCLOSURE, result.right - TAP_END, y0 + TAP_HEIGHT - DIFF_ENCLOSURE)
             for y0 in tap_rows(result)]
    if result.left_tap:
        boxes.append(left_tap(result)[1])
    return boxes


def strip_boxes(result):
    return [(column.x, strip.y, column.x + result.strip_length, strip.y + result.w)
            for column in result.columns for strip in column.strips]


def uncovered(result):
    """Pieces of diffusion farther than the reach from every tap contact, as Magic grows it."""
    cover = [(x0 - LATCH_UP_REACH, y0 - LATCH_UP_REACH, x1 + LATCH_UP_REACH, y1 + LATCH_UP_REACH)
             for x0, y0, x1, y1 in tap_contacts(result)]
    return [piece for box in strip_boxes(result) for piece in outside(box, cover)]


def outside(box, cover):
    """Pieces of box outside the union of the cover rectangles."""
    inside = []
    for other in cover:
        x0, y0 = max(box[0], other[0]), max(box[1], other[1])
        x1, y1 = min(box[2], other[2]), min(box[3], other[3])
        if x0 < x1 and y0 < y1:
            inside.append((x0, y0, x1, y1))
    xs = sorted({box[0], box[2], *(p[0] for p in inside), *(p[2] for p in inside)})
    ys = sorted({box[1], box[3], *(p[1] for p in inside), *(p[3] for p in inside)})
    return [(xa, ya, xb, yb) for xa, xb in zip(xs, xs[1:]) for ya, yb in zip(ys, ys[1:])
            if not any(p[0] <= xa and xb <= p[2] and p[1] <= ya and yb <= p[3] for p in inside)]


# SEARCH

def candidates(total, pair):
    for cols in range(1, 2 if pair else CANDIDATE_COLUMNS + 1):
        least = math.ceil(total / cols)
        for rows in range(least, least + SEARCH_ROWS + 1):
            yield rows, cols


def area(result):
    left = left_edge(result)
    top = result.top_tap_y0 + TAP_HEIGHT if result.top_tap_y0 is not None else result.high
    return (result.right - left) * (top - result.tap_y0)


# DRAWING

def draw(layout, array, result, ports):
    gate_type, diff, diff_contact, tap, tap_contact = DEVICES[array.device][:5]
    w, l = result.w, array.l
    boxes, bands = {}, {}
    lowest, highest = {}, {}                        # (column, net): span of the bus's mcons
    for column in result.columns:
        x0 = column.x
        gate_x = [x0 + DIFF_ENCLOSURE + CONTACT + GATE_TO_CONTACT + k * (l + POLY_SPACE)
                  for k in range(len(column.groups[0].nets))]
        drain_x = gate_x[-1] + l + GATE_TO_CONTACT
        end = drain_x + CONTACT + DIFF_ENCLOSURE
        source_x = x0 + DIFF_ENCLOSURE

        # STRIPS WITH THEIR CONTACTS AND DRAIN ESCAPES
        for strip in column.strips:
            y0 = strip.y
            layout.paint(diff, x0, y0, end, y0 + w)
            layout.paint(diff_contact, source_x, y0 + DIFF_ENCLOSURE, source_x + CONTACT, y0 + w - DIFF_ENCLOSURE)
            layout.paint(diff_contact, drain_x, y0 + DIFF_ENCLOSURE, drain_x + CONTACT, y0 + w - DIFF_ENCLOSURE)
            bus = column.buses[strip.unit.drain]
            layout.paint("locali", drain_x - LI_ENCLOSURE, y0 + DIFF_ENCLOSURE, bus + METAL_WIDTH,
                         y0 + w - DIFF_ENCLOSURE)
            middle = snap(y0 + w / 2) - CONTACT // 2
            mcon(layout, bus, middle)
            reach_bus(lowest, highest, (column.index, strip.unit.drain), middle)
            if strip.real:
                box = (x0, y0, end, y0 + w)
                boxes[strip.unit.name] = box
                bands[strip.unit.name] = [box]

        # SOURCE LI DOWN TO THE S STRAP
        top_contact = column.strips[-1].y + w - DIFF_ENCLOSURE
        layout.paint("locali", source_x, result.straps["S"], source_x + CONTACT, top_contact + LI_ENCLOSURE)

        # STRIPES, CHANNELS AND BARS OF EACH GROUP
        for group in column.groups:
            foot, head = group.strips[0].y, group.strips[-1].y + w
            for index, (x, net) in enumerate(zip(gate_x, group.nets)):
                y_low, y_high = foot - POLY_ENDCAP, head + POLY_ENDCAP
                for bar in group.bars:
                    if bar.net == net and index >= bar.first:
                        if bar.side == "top":
                            y_high = bar.y0 + PAD
                        else:
                            y_low = bar.y0
                layout.paint("poly", x, y_low, x + l, y_high)
                for strip in group.strips:
                    layout.paint(gate_type, x, strip.y, x + l, strip.y + w)
            for bar in group.bars:
                bus = column.buses[bar.net]
                centre = bus + METAL_WIDTH // 2
                layout.paint("poly", gate_x[bar.first], bar.y0, centre + CONTACT // 2 + POLY_ENCLOSURE, bar.y0 + PAD)
                pad_y0 = bar.y0 + POLY_ENCLOSURE
                layout.paint("pc", centre - CONTACT // 2, pad_y0, centre + CONTACT // 2, pad_y0 + CONTACT)
                layout.paint("locali", centre - CONTACT // 2, bar.y0, centre + CONTACT // 2, bar.y0 + PAD)
                mcon(layout, bus, pad_y0)
                reach_bus(lowest, highest, (column.index, bar.net), pad_y0)

        # STRAPS: THE S STRAP AND EACH NET SHARED BY COLUMNS
        for net, y in result.straps.items():
            if net in column.buses:
                mcon(layout, column.buses[net], y)
                reach_bus(lowest, highest, (column.index, net), y)

    for net, y in result.straps.items():
        xs = [column.buses[net] for column in result.columns if net in column.buses]
        start = result.columns[0].x + DIFF_ENCLOSURE if net == "S" else min(xs)
        layout.paint("locali", start, y, max(xs) + METAL_WIDTH, y + CONTACT)

    # TAPS: THE ROW BELOW, A COLUMN AT THE LEFT AND A ROW ABOVE WHERE NEEDED
    left = left_edge(result)
    rows = tap_rows(result)
    for y0 in rows:
        layout.paint(tap, left, y0, result.right, y0 + TAP_HEIGHT)
        layout.paint(tap_contact, left + TAP_END, y0 + DIFF_ENCLOSURE, result.right - TAP_END,
                     y0 + TAP_HEIGHT - DIFF_ENCLOSURE)
        layout.paint("locali", left + TAP_END - LI_ENCLOSURE, y0 + DIFF_ENCLOSURE,
                     result.right - TAP_END + LI_ENCLOSURE, y0 + TAP_HEIGHT - DIFF_ENCLOSURE)
    if result.left_tap:
        tap_box, contact_box = left_tap(result)
        layout.paint(tap, *tap_box)
        layout.paint(tap_contact, *contact_box)
        cx0, cy0, cx1, cy1 = contact_box
        # the li runs on into the li of the rows
        top = rows[-1] + TAP_HEIGHT - DIFF_ENCLOSURE if len(rows) > 1 else cy1 + LI_ENCLOSURE
        layout.paint("locali", cx0, result.tap_y0 + DIFF_ENCLOSURE, cx1, top)
    for column in result.columns:
        if "B" in column.buses:
            for y0 in rows:
                mcon(layout, column.buses["B"], y0 + DIFF_ENCLOSURE)
                reach_bus(lowest, highest, (column.index, "B"), y0 + DIFF_ENCLOSURE)

    # VERTICAL BUSES
    for (index, net), y in lowest.items():
        x = result.columns[index].buses[net]
        layout.paint("metal1", x, y - METAL_ENCLOSURE, x + METAL_WIDTH,
                     highest[(index, net)] + CONTACT + METAL_ENCLOSURE)

    # PORTS AT THE FOOT OF EACH NET'S FIRST BUS, B ON A PAD AT THE LEFT END OF THE TAP ROW
    for net in ports:
        if net == "B":
            x0 = left + TAP_END - METAL_ENCLOSURE
            y0 = result.tap_y0
            mcon(layout, x0, y0 + DIFF_ENCLOSURE)
            layout.paint("metal1", x0, y0, x0 + METAL_WIDTH, y0 + METAL_WIDTH)
            layout.port(net, "metal1", x0, y0, x0 + METAL_WIDTH, y0 + METAL_WIDTH)
            continue
        index = next(column.index for column in result.columns if net in column.buses)
        x0 = result.columns[index].buses[net]
        y0 = lowest[(index, net)] - METAL_ENCLOSURE
        layout.port(net, "metal1", x0, y0, x0 + METAL_WIDTH, y0 + METAL_WIDTH)

    top = result.top_tap_y0 + TAP_HEIGHT if result.top_tap_y0 is not None else result.diff_high
    mos.marker_and_well(layout, array.device, result.right, result.tap_y0, top, left)
    return boxes, bands


def mcon(layout, bus_x0, y0):
    """An mcon centred on the bus whose left edge is bus_x0."""
    x0 = bus_x0 + METAL_ENCLOSURE
    layout.paint("mcon", x0, y0, x0 + CONTACT, y0 + CONTACT)


def reach_bus(lowest, highest, key, y):
    lowest[key] = min(lowest.get(key, y), y)
    highest[key] = max(highest.get(key, y), y)
