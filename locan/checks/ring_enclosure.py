import json
import sys
from fractions import Fraction
from pathlib import Path

try:
    import klayout.db as db
    KLAYOUT_ERROR = None
except ImportError as error:
    db = None
    KLAYOUT_ERROR = error

# sky130 GDS layers as Magic writes them
LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "polyres": (66, 13),        # poly resistor marker
}
RING_FOR = {"nmos": "ptap", "pmos": "nwell", "resistor": "ptap"}
RING_KINDS = ("ptap", "nwell")
USAGE = "usage: ring_enclosure.py GDS SIDECAR"


class SetupError(Exception):
    pass


# SIDECAR

def field(entry, key, kind, where):
    if key not in entry:
        raise SetupError(f"{where} has no {key!r}")
    value = entry[key]
    if kind == "box":
        numbers = isinstance(value, list) and len(value) == 4 and all(
            isinstance(number, (int, float)) and not isinstance(number, bool) for number in value)
        if not numbers:
            raise SetupError(f"{where} {key!r} must be a list of four numbers [x0, y0, x1, y1], not {value!r}")
        if value[0] >= value[2] or value[1] >= value[3]:
            raise SetupError(f"{where} {key!r} {value!r} is an empty box")
    elif not isinstance(value, kind):
        raise SetupError(f"{where} {key!r} must be a {kind.__name__}, not {value!r}")
    return value


def choice(entry, key, allowed, where):
    value = field(entry, key, str, where)
    if value not in allowed:
        raise SetupError(f"{where} {key!r} is {value!r}, expected one of {', '.join(allowed)}")
    return value


def load_sidecar(path):
    path = Path(path)
    if not path.is_file():
        raise SetupError(f"no sidecar at {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise SetupError(f"cannot read sidecar {path}: {error}")
    except json.JSONDecodeError as error:
        raise SetupError(f"sidecar {path} is not JSON ({error})")
    if not isinstance(data, dict):
        raise SetupError(f"sidecar {path} does not hold a JSON object")

    cell = field(data, "cell", str, "sidecar")
    devices = field(data, "devices", list, "sidecar")
    rings = field(data, "rings", list, "sidecar")
    if not devices:
        raise SetupError(f"sidecar {path} lists no device, so there is nothing to check")

    sensitive = []
    for number, entry in enumerate(devices, start=1):
        where = f"sidecar device {number}"
        if not isinstance(entry, dict):
            raise SetupError(f"{where} is not a JSON object")
        name = field(entry, "name", str, where)
        if field(entry, "sensitive", bool, f"{where} ({name})"):
            where = f"{where} ({name})"
            sensitive.append({"name": name,
                              "type": choice(entry, "type", tuple(RING_FOR), where),
                              "bbox": field(entry, "bbox_um", "box", where)})
    if not sensitive:
        raise SetupError(f"sidecar {path} tags no device sensitive, so there is nothing to check")

    listed = []
    for number, entry in enumerate(rings, start=1):
        where = f"sidecar ring {number}"
        if not isinstance(entry, dict):
            raise SetupError(f"{where} is not a JSON object")
        name = field(entry, "name", str, where)
        where = f"{where} ({name})"
        listed.append({"name": name,
                       "kind": choice(entry, "kind", RING_KINDS, where),
                       "outer": field(entry, "outer_um", "box", where),
                       "hole": field(entry, "hole_um", "box", where)})

    for entries, what in ((sensitive, "device"), (listed, "ring")):
        names = [entry["name"] for entry in entries]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise SetupError(f"sidecar lists {what} {', '.join(twice)} more than once")
    return {"cell": cell, "devices": sensitive, "rings": listed}


# PLANE GEOMETRY

def center_inside(box, points):
    # Doubled coordinates keep the box center on the integer grid.
    px, py = box[0] + box[2], box[1] + box[3]
    inside = False
    for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
        ax, ay, bx, by = 2 * ax, 2 * ay, 2 * bx, 2 * by
        if (ay > py) != (by > py):
            cross = (bx - ax) * (py - ay) - (px - ax) * (by - ay)
            if cross != 0 and (cross > 0) == (by > ay):
                inside = not inside
    return inside


def crosses_interior(start, end, box):
    x0, y0, x1, y1 = box
    (ax, ay), (bx, by) = start, end
    dx, dy = bx - ax, by - ay

    # clip the edge to the closed box
    low, high = Fraction(0), Fraction(1)
    for step, room in ((-dx, ax - x0), (dx, x1 - ax), (-dy, ay - y0), (dy, y1 - ay)):
        if step == 0:
            if room < 0:
                return False
            continue
        limit = Fraction(room, step)
        if step < 0:
            low = max(low, limit)
        else:
            high = min(high, limit)
    if low > high:
        return False

    # A clipped piece that enters the open box has its midpoint there, and
    # one lying along a side of the box keeps it on that side.
    middle = (low + high) / 2
    mx, my = ax + middle * dx, ay + middle * dy
    return x0 < mx < x1 and y0 < my < y1


def box_inside(box, points):
    """Box wholly inside a simple polygon, touching its edge allowed."""
    for start, end in zip(points, points[1:] + points[:1]):
        if crosses_interior(start, end, box):
            return False
    return center_inside(box, points)


def bounds(points):
    xs, ys = [x for x, _ in points], [y for _, y in points]
    return (min(xs), min(ys), max(xs), max(ys))


# GDS

def load_cell(gds, cell):
    if db is None:
        raise SetupError(f"klayout is not importable ({KLAYOUT_ERROR})")
    gds = Path(gds)
    if not gds.is_file():
        raise SetupError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SetupError(f"cannot read GDS {gds}: {error}")
    top = layout.cell(cell)
    if top is None:
        raise SetupError(f"GDS {gds} has no cell {cell}")
    return layout, top


def flat_layers(layout, top):
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(db.LayerInfo(layer, datatype))
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        layers[name] = region.merged()
    return layers


def ring_kind(band, layers):
    band = db.Region(band)
    if (band - layers["psdm"]).is_empty() and (band & layers["nwell"]).is_empty():
        return "ptap"
    if (band - layers["nsdm"]).is_empty() and (band - layers["nwell"]).is_empty():
        return "nwell"
    return None


def hole_points(polygon, number):
    return [(point.x, point.y) for point in polygon.each_point_hole(number)]


def closed_rings(layers):
    """One entry for every hole of the merged tap."""
    rings = []
    for polygon in layers["tap"].each():
        if not polygon.holes():
            continue
        kind = ring_kind(polygon, layers)
        for number in range(polygon.holes()):
            hole = hole_points(polygon, number)
            rings.append({"kind": kind, "hole": hole, "box": bounds(hole)})
    return rings


def listed_ring_kind(ring, layers, dbu):
    """Kind of the closed tap inside the ring's outer box, or 'open'."""
    outer = db.Region(db.Box(*to_dbu(ring["outer"], dbu)))
    hole = to_dbu(ring["hole"], dbu)
    for polygon in (layers["tap"] & outer).merged().each():
        for number in range(polygon.holes()):
            if box_inside(hole, hole_points(polygon, number)):
                return ring_kind(polygon, layers)
    return "open"


def device_regions(layers):
    """Where each device type is drawn: MOS gates, and resistor bodies under the resistor marker."""
    gate = layers["diff"] & layers["poly"]
    return {"nmos": (gate & layers["nsdm"]) - layers["nwell"],
            "pmos": gate & layers["psdm"] & layers["nwell"],
            "resistor": layers["poly"] & layers["polyres"]}


def to_dbu(box_um, dbu):
    return tuple(int(round(value / dbu)) for value in box_um)


def um_text(box, dbu):
    x0, y0, x1, y1 = (f"{value * dbu:.4f}".rstrip("0").rstrip(".") for value in box)
    return f"({x0}, {y0}; {x1}, {y1}) um"


# CHECK

def check(gds, sidecar):
    """Report lines and pass flag. Raises SetupError on bad input."""
    tags = load_sidecar(sidecar)
    layout, top = load_cell(gds, tags["cell"])
    dbu = layout.dbu
    layers = flat_layers(layout, top)
    lines, failures = [], []

    # rings in the GDS
    rings = closed_rings(layers)
    named = {to_dbu(ring["hole"], dbu): ring["name"] for ring in tags["rings"]}
    for ring in rings:
        ring["name"] = named.get(ring["box"], um_text(ring["box"], dbu))
        if ring["kind"] is None:
            lines.append(f"note: closed tap ring {ring['name']} is neither ptap nor nwell, ignored")

    # rings in the sidecar
    for ring in tags["rings"]:
        found = listed_ring_kind(ring, layers, dbu)
        if found == "open":
            lines.append(f"{ring['name']}  {ring['kind']} ring  OPEN: its tap does not close around "
                         f"{um_text(to_dbu(ring['hole'], dbu), dbu)} (a gap)")
            failures.append(f"ring {ring['name']} open")
        elif found != ring["kind"]:
            lines.append(f"{ring['name']}  {ring['kind']} ring  WRONG KIND: its tap band is drawn "
                         f"as {found + ' ring' if found else 'neither ptap nor nwell'}")
            failures.append(f"ring {ring['name']} of the wrong kind")

    # sensitive devices
    drawn = device_regions(layers)
    for device in tags["devices"]:
        name, kind = device["name"], device["type"]
        box = to_dbu(device["bbox"], dbu)
        wanted = RING_FOR[kind]
        if (drawn[kind] & db.Region(db.Box(*box))).is_empty():
            what = "resistor body" if kind == "resistor" else f"{kind} gate"
            lines.append(f"{name}  {kind}  MISSING: the GDS lacks this device, "
                         f"no {what} lies inside {um_text(box, dbu)}")
            failures.append(f"{name} missing from the GDS")
            continue

        holders = [ring for ring in rings if box_inside(box, ring["hole"])]
        right = [ring for ring in holders if ring["kind"] == wanted]
        if right:
            lines.append(f"{name}  {kind}  inside {wanted} ring {right[0]['name']}")
            continue
        others = [f"{ring['kind'] or 'unclassified'} ring {ring['name']}" for ring in holders]
        where = f" (it sits only in {', '.join(others)})" if others else ""
        lines.append(f"{name}  {kind}  OUTSIDE: no closed {wanted} ring holds it{where}")
        failures.append(f"{name} outside")

    if failures:
        lines.append(f"ring check: FAIL ({', '.join(failures)})")
    else:
        count = len(tags["devices"])
        lines.append(f"ring check: PASS ({count} device{'s' if count > 1 else ''})")
    return lines, not failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"error: {USAGE}")
        return 2
    try:
        lines, passed = check(*argv)
    except SetupError as error:
        print(f"error: {error}")
        return 2
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
