from dataclasses import dataclass

from locan.primitives import matched
from locan.primitives.layout import GRID, Layout, ParameterError, check_counts, check_device, real, shown, write_views

DEVICES = {"cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1"}
SIDE_MIN = 1000             # capm.1
SIDE_MAX = 30000            # the kit's own generator stops at 30 um as well
MAX_UNITS = 64

# DRAWING RULES (nm)
CAP_SPACE = 840             # capm to capm on one plate
PLATE_ENCLOSURE = 140       # met3 around capm and around a dummy's via3
CONTACT_INSET = 80          # mimcc inside capm
CONTACT_W = 720             # two via3 cuts of 200 nm, 200 nm apart, 60 nm border
CONTACT_H = 320
M4_ENCLOSURE = 5
M4_WIDTH = 300
VIA3 = 320
TIE_CLEAR = 200             # dummy's via3 above its capm, where the rule asks for 80
WIDE_SPACE = 400            # met3.3c and met3.3d, near metal3 wider than 3 um
VIA4 = 1180
M5_ENCLOSURE = 120
M5_WIDTH = 1600
M5_SPACE = 1600
TRACK_CLEAR = 3000          # from the plate, or from the plate under a dummy's via3, to the lowest track:
                            # a track's coupling to the plate would add to its net's value by route length and
                            # not by unit count, so the tracks keep away (at 300 nm a [1, 4] ratio of 5 um units
                            # came out 0.82 % low in extraction, at 3 um 0.07 % high)
SINGLE_TRACK_CLEAR = 300    # the same for an array of one net, which has no ratio to keep
STRIP_CLEAR = 700           # from the highest track to the plate strip of the next row
SPINE = 1000                # met3 that joins the plate strips at the right
TRUNK_CLEAR = 500           # from the plate to the nearest trunk
TRUNK_SPACE = 1600
PORT = 500                  # side of the BOT label box


@dataclass
class MimParams:
    name: str
    device: str
    w: float                # um, one unit along x
    l: float                # um, one unit along y
    counts: tuple = (1,)    # units per top-plate net, T1 first
    dummies: bool = False

    def check(self):
        check_device(self.name, self.device, DEVICES)
        for key in ("w", "l"):
            value = getattr(self, key)
            if not real(value):
                raise ParameterError(f"{self.name}: {key.upper()} = {shown(value)} is not a size in um")
            nm = value * 1000
            if nm < SIDE_MIN or nm > SIDE_MAX:
                raise ParameterError(f"{self.name}: {key.upper()} = {value} um is outside "
                                     f"{SIDE_MIN / 1000:g} to {SIDE_MAX / 1000:g} um")
            if round(nm) % GRID or abs(round(nm) - nm) > 1e-6:
                raise ParameterError(f"{self.name}: {key.upper()} = {value} um is off the {GRID} nm grid")
        if isinstance(self.counts, (str, bytes)) or not hasattr(self.counts, "__iter__"):
            raise ParameterError(f"{self.name}: counts = {self.counts!r}, must be a list of unit counts")
        counts = list(self.counts)
        if not counts:
            raise ParameterError(f"{self.name}: counts is empty, needs at least one top-plate net")
        check_counts(self.name, counts, MAX_UNITS)
        if not isinstance(self.dummies, bool):
            raise ParameterError(f"{self.name}: dummies = {self.dummies!r}, must be on or off")

    @property
    def w_nm(self):
        return int(round(self.w * 1000))

    @property
    def l_nm(self):
        return int(round(self.l * 1000))

    @property
    def nets(self):
        return [f"T{index}" for index in range(1, len(self.counts) + 1)]

    @property
    def ports(self):
        return [*self.nets, "BOT"]


def size(value):
    return f"{value:g}".replace(".", "p")


def cell_name(w, l, counts, dummies):
    """Counts of 1 to 9 are written as digits, and any larger count puts a c before every count."""
    if all(count <= 9 for count in counts):
        written = "".join(str(count) for count in counts)
    else:
        written = "".join(f"c{count}" for count in counts)
    return f"locan_mim_w{size(w)}_l{size(l)}_{written}" + ("_d" if dummies else "")


# PLACEMENT

def build_grid(params):
    """Slots bottom row first, each (net number, unit number) or None for a dummy."""
    params.check()
    groups = [(str(index), count) for index, count in enumerate(params.counts, start=1)]
    # an exact common centroid where the counts allow it, else every net within one pitch of T1
    try:
        rows, cols, placed = matched.place(params.name, groups, matched.pair_fits)
    except ParameterError:
        rows, cols, placed = matched.place(params.name, groups, matched.mirror_fits)
    return matched.fill(rows, cols, placed, params.dummies)


def walk(grid):
    for row, line in enumerate(grid):
        for col, slot in enumerate(line):
            yield row, col, slot


def unit_name(slot):
    return f"C{slot[0]}_{slot[1]}"


# NETLIST

def netlist(params):
    grid = build_grid(params)
    model = DEVICES[params.device]
    w, l = f"{params.w:g}", f"{params.l:g}"
    lines = [f"* {params.name}: written by locan.primitives.mim, do not edit",
             f".subckt {params.name} {' '.join(params.ports)}"]
    for row, col, slot in walk(grid):
        if slot:
            lines.append(f"X{unit_name(slot)} T{slot[0]} BOT {model} w={w} l={l}")
        else:
            lines.append(f"XDUMMY_{row}_{col} BOT BOT {model} w={w} l={l}")
    lines += [".ends", ""]
    return "\n".join(lines)


# LAYOUT

def row_nets(line):
    return sorted({slot[0] for slot in line if slot}, key=int)


def levels(params, grid):
    """Track centres above the capm top, by place in the row, and the height of a channel."""
    ties = TIE_CLEAR + VIA3 if any(slot is None for line in grid for slot in line) else 0
    if len(params.counts) == 1:
        first = ties + PLATE_ENCLOSURE + SINGLE_TRACK_CLEAR
        centres = [first + M4_WIDTH // 2]
        top = first + M4_WIDTH
    else:
        first = ties + PLATE_ENCLOSURE + TRACK_CLEAR
        most = max(len(row_nets(line)) for line in grid)
        centres = [first + M5_WIDTH // 2 + k * (M5_WIDTH + M5_SPACE) for k in range(most)]
        top = centres[-1] + M5_WIDTH // 2
    return centres, top + STRIP_CLEAR + PLATE_ENCLOSURE


def contact_middle(x0, w):
    return x0 + (w // 2 // GRID) * GRID


def tie_via(x0, w, top):
    vx0 = contact_middle(x0, w) - VIA3 // 2
    return vx0, top + TIE_CLEAR, vx0 + VIA3, top + TIE_CLEAR + VIA3


def tie_tab(x0, w, top):
    vx0, vy0, vx1, vy1 = tie_via(x0, w, top)
    return vx0 - PLATE_ENCLOSURE, vy0 - PLATE_ENCLOSURE, vx1 + PLATE_ENCLOSURE, vy1 + PLATE_ENCLOSURE


def plate_right(w, cols, last_has_tie):
    """Right edge of the plate strips, where the spine starts."""
    x0 = (cols - 1) * (w + CAP_SPACE)
    right = x0 + w + PLATE_ENCLOSURE
    if last_has_tie:
        # A strip more than 3 um both ways is wide metal3, and the last tab and the spine above it lie
        # within 400 nm of it, so met3.3c keeps them 400 nm apart. Units narrower than 1.115 um leave
        # less, so their strips are lengthened.
        right = max(right, tie_tab(x0, w, 0)[2] + WIDE_SPACE)
    return right


def draw_mim(params):
    grid = build_grid(params)
    w, l = params.w_nm, params.l_nm
    single = len(params.counts) == 1
    rows, cols = len(grid), len(grid[0])
    centres, channel = levels(params, grid)
    pitch_x, pitch_y = w + CAP_SPACE, l + channel
    layout = Layout(params.name)

    # BOTTOM PLATE
    # One met3 strip per row, joined at the right, so that no track of a channel runs over the plate.
    left = -PLATE_ENCLOSURE
    right = plate_right(w, cols, any(line[-1] is None for line in grid))
    for row in range(rows):
        y0 = row * pitch_y
        layout.paint("metal3", left, y0 - PLATE_ENCLOSURE, right, y0 + l + PLATE_ENCLOSURE)
    if rows > 1:
        layout.paint("metal3", right, -PLATE_ENCLOSURE, right + SPINE, (rows - 1) * pitch_y + l + PLATE_ENCLOSURE)

    # UNITS WITH THEIR TOP-PLATE CONTACT AT THE TOP EDGE
    boxes, stubs = {}, {}
    for row, col, slot in walk(grid):
        x0, y0 = col * pitch_x, row * pitch_y
        top = y0 + l
        middle = contact_middle(x0, w)
        layout.paint("mimcap", x0, y0, x0 + w, top)
        cx0, cy1 = middle - CONTACT_W // 2, top - CONTACT_INSET
        layout.paint("metal4", cx0 - M4_ENCLOSURE, cy1 - CONTACT_H - M4_ENCLOSURE,
                     cx0 + CONTACT_W + M4_ENCLOSURE, cy1 + M4_ENCLOSURE)
        layout.paint("mimcc", cx0, cy1 - CONTACT_H, cx0 + CONTACT_W, cy1)
        stub_y0 = cy1 + M4_ENCLOSURE
        if slot:
            boxes[slot] = (x0, y0, x0 + w, top)
            stubs[slot] = (middle, stub_y0)
            continue
        # a dummy's top plate drops through one via3 onto a tab of the plate just above its capm
        vx0, vy0, vx1, vy1 = tie_via(x0, w, top)
        layout.paint("metal3", *tie_tab(x0, w, top))
        layout.paint("metal4", vx0 - M4_ENCLOSURE, stub_y0, vx1 + M4_ENCLOSURE, vy1 + M4_ENCLOSURE)
        layout.paint("via3", vx0, vy0, vx1, vy1)

    # TRACKS IN THE CHANNEL ABOVE EACH ROW, ON MET5 WHERE NETS CROSS
    trunk_w = M4_WIDTH if single else VIA4
    half = trunk_w // 2
    trunks = {}
    for index in range(1, len(params.counts) + 1):
        x1 = left - TRUNK_CLEAR - (index - 1) * (trunk_w + TRUNK_SPACE)
        trunks[index] = (x1 - trunk_w, x1)
    reached = {index: [] for index in trunks}
    for row, line in enumerate(grid):
        for k, net in enumerate(row_nets(line)):
            index, y = int(net), row * pitch_y + l + centres[k]
            reached[index].append(y)
            middles = []
            for slot in line:
                if slot and slot[0] == net:
                    middle, stub_y0 = stubs[slot]
                    layout.paint("metal4", middle - M4_WIDTH // 2, stub_y0, middle + M4_WIDTH // 2, y)
                    middles.append(middle)
            tx0 = trunks[index][0]
            if single:
                layout.paint("metal4", tx0, y - half, max(middles) + M4_WIDTH // 2, y + half)
                continue
            layout.paint("metal5", tx0 - M5_ENCLOSURE, y - M5_WIDTH // 2,
                         max(middles) + half + M5_ENCLOSURE, y + M5_WIDTH // 2)
            for x in [tx0 + half, *middles]:
                layout.paint("via4", x - half, y - half, x + half, y + half)

    # TRUNKS LEFT OF THE PLATE, T1 NEAREST, WITH THE PORT AT THE LOWEST TRACK
    for index, (x0, x1) in trunks.items():
        low, high = min(reached[index]), max(reached[index])
        layout.paint("metal4", x0, low - half, x1, high + half)
        layout.port(f"T{index}", "metal4", x0, low - half, x1, low + half)
    layout.port("BOT", "metal3", left, -PLATE_ENCLOSURE, left + PORT, -PLATE_ENCLOSURE + PORT)

    layout.grid = grid
    layout.boxes = {unit_name(slot): box for slot, box in boxes.items()}
    layout.pitch = (pitch_x, pitch_y)
    return layout


# SIDECAR

def sidecar(params, layout):
    devices = []
    for row, col, slot in walk(layout.grid):
        if not slot:
            continue
        name = unit_name(slot)
        devices.append({"name": name, "type": "mim", "sensitive": False, "net": f"T{slot[0]}",
                        "bbox_um": [value / 1000 for value in layout.boxes[name]],
                        "slot": [row, col], "netlist": f"X{name}"})
    return {"cell": params.name, "kind": "mim", "device": params.device, "model": DEVICES[params.device],
            "ports": params.ports, "w_um": params.w, "l_um": params.l, "counts": list(params.counts),
            "dummies": params.dummies, "pitch_um": [value / 1000 for value in layout.pitch],
            "grid": [["." if slot is None else f"T{slot[0]}" for slot in line] for line in layout.grid],
            "devices": devices, "rings": []}


def build(params, root="build"):
    layout = draw_mim(params)
    return write_views(layout, netlist(params), sidecar(params, layout), root)
