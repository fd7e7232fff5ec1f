import json
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "nwell": (64, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "polyres": (66, 13), "urpm": (79, 20)}
DBU = 0.001             # um

# DRAWING (nm)
TAP = 410
IMPLANT_ENCLOSURE = 125
WELL_ENCLOSURE = 215
HOLE = (4000, 3000)
DEVICE = (2000, 1000)
POLY_WIDTH = 500
DIFF_INSET = 130
RESISTOR_WIDTH = 350
RESISTOR_HEAD = 400


def um(value):
    return round(value * DBU, 6)


def paint(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(x0, y0, x1, y1))


def frame(layout, cell, layer, x0, y0, x1, y1, width, gap=0):
    paint(layout, cell, layer, x0, y0, x1, y0 + width)
    paint(layout, cell, layer, x0, y1 - width, x1, y1)
    paint(layout, cell, layer, x0, y0 + width, x0 + width, y1 - width)

    # The gap cuts the right side across its whole width at mid-height.
    middle = (y0 + y1) // 2
    if gap:
        paint(layout, cell, layer, x1 - width, y0 + width, x1, middle)
        paint(layout, cell, layer, x1 - width, middle + gap, x1, y1 - width)
    else:
        paint(layout, cell, layer, x1 - width, y0 + width, x1, y1 - width)


def ring_cell(layout, kind, gap=0, filled_well=False):
    """Tap ring whose hole runs from (0, 0) to HOLE."""
    cell = layout.create_cell(f"{kind}_ring")
    w, h = HOLE
    frame(layout, cell, "tap", -TAP, -TAP, w + TAP, h + TAP, TAP, gap)
    implant = "psdm" if kind == "ptap" else "nsdm"
    margin = IMPLANT_ENCLOSURE
    frame(layout, cell, implant, -TAP - margin, -TAP - margin, w + TAP + margin, h + TAP + margin,
          TAP + 2 * margin)
    if kind == "nwell":
        margin = WELL_ENCLOSURE
        x0, y0, x1, y1 = -TAP - margin, -TAP - margin, w + TAP + margin, h + TAP + margin
        if filled_well:
            paint(layout, cell, "nwell", x0, y0, x1, y1)
        else:
            frame(layout, cell, "nwell", x0, y0, x1, y1, TAP + 2 * margin)
    return cell


def device_cell(layout, kind):
    """Diffusion across the box, poly gate down its middle, implant over all.

    A resistor is a poly strip along the box with the marker on its body, between plain poly heads."""
    cell = layout.create_cell(kind)
    w, h = DEVICE
    if kind == "resistor":
        y0 = (h - RESISTOR_WIDTH) // 2
        paint(layout, cell, "poly", 0, y0, w, y0 + RESISTOR_WIDTH)
        paint(layout, cell, "polyres", RESISTOR_HEAD, y0, w - RESISTOR_HEAD, y0 + RESISTOR_WIDTH)
        paint(layout, cell, "urpm", 0, 0, w, h)
        paint(layout, cell, "psdm", 0, 0, w, h)
        return cell
    paint(layout, cell, "diff", 0, DIFF_INSET, w, h - DIFF_INSET)
    paint(layout, cell, "poly", (w - POLY_WIDTH) // 2, 0, (w + POLY_WIDTH) // 2, h)
    paint(layout, cell, "nsdm" if kind == "nmos" else "psdm", 0, 0, w, h)
    if kind == "pmos":
        paint(layout, cell, "nwell", -180, -180, w + 180, h + 180)
    return cell


def place(top, child, x, y):
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(x, y)))


def ring_tag(name, kind):
    w, h = HOLE
    return {"name": name, "kind": kind,
            "outer_um": [um(-TAP), um(-TAP), um(w + TAP), um(h + TAP)],
            "hole_um": [0, 0, um(w), um(h)]}


def device_tag(name, kind, x, y):
    w, h = DEVICE
    return {"name": name, "type": kind, "sensitive": True,
            "bbox_um": [um(x), um(y), um(x + w), um(y + h)]}


def layout_case(name, ring_kind, devices, gap=0, filled_well=False):
    """Top cell with one ring and devices placed as (kind, x, y)."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    place(top, ring_cell(layout, ring_kind, gap, filled_well), 0, 0)
    cells = {}
    for kind, x, y in devices:
        if kind not in cells:
            cells[kind] = device_cell(layout, kind)
        place(top, cells[kind], x, y)
    return layout


def write(outdir):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    sidecars = {}

    def case(name, ring_kind, devices, gap=0, filled_well=False):
        layout_case(name, ring_kind, [device[1:] for device in devices], gap, filled_well).write(
            str(outdir / f"{name}.gds"))
        ring_name = "XRING" if ring_kind == "ptap" else "XNRING"
        sidecars[name] = {"cell": name, "kind": "ring_case",
                          "devices": [device_tag(*device) for device in devices],
                          "rings": [ring_tag(ring_name, ring_kind)]}

    # geometry cases
    case("nmos_in_ptap", "ptap", [("XM1", "nmos", 0, 1000)])
    case("nmos_on_ptap", "ptap", [("XM1", "nmos", -5, 1000)])
    case("ptap_gap", "ptap", [("XM1", "nmos", 1000, 1000)], gap=5)
    case("nmos_in_nwell", "nwell", [("XM1", "nmos", 1000, 1000)])
    case("pmos_in_nwell", "nwell", [("XP1", "pmos", 1000, 1000)], filled_well=True)
    case("two_nmos", "ptap", [("XM1", "nmos", 1000, 1000), ("XM2", "nmos", 6000, 1000)])
    case("resistor_in_ptap", "ptap", [("XR1", "resistor", 1000, 1000)])
    case("resistor_outside_ptap", "ptap", [("XR1", "resistor", 6000, 1000)])
    case("resistor_in_nwell", "nwell", [("XR1", "resistor", 1000, 1000)])

    # sidecars over the geometry above
    two = sidecars.pop("two_nmos")
    sidecars["two_nmos_inside_first"] = two
    sidecars["two_nmos_outside_first"] = dict(two, devices=two["devices"][::-1])
    good = sidecars["nmos_in_ptap"]
    sidecars["ghost_device"] = dict(good, devices=good["devices"] + [device_tag("XGHOST", "nmos", 2000, 1500)])
    sidecars["pmos_tag_on_nmos"] = dict(good, devices=[dict(good["devices"][0], type="pmos")])
    sidecars["resistor_tag_on_nmos"] = dict(good, devices=[dict(good["devices"][0], type="resistor")])
    resistor = sidecars["resistor_in_ptap"]
    sidecars["ghost_resistor"] = dict(resistor, devices=resistor["devices"]
                                      + [device_tag("XGHOST", "resistor", 1000, 0)])
    sidecars["no_rings_key"] = {key: value for key, value in good.items() if key != "rings"}
    sidecars["sensitive_not_bool"] = dict(good, devices=[dict(good["devices"][0], sensitive="yes")])
    sidecars["no_devices"] = dict(good, devices=[])
    sidecars["wrong_cell"] = dict(good, cell="no_such_cell")

    for name, tags in sidecars.items():
        (outdir / f"{name}.json").write_text(json.dumps(tags, indent=2) + "\n")
    (outdir / "garbled.json").write_text('{"cell": "nmos_in_ptap", "devices": [{"name": "XM1",\n')
    return sorted(path.name for path in outdir.iterdir())


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ring_cases.py OUTDIR")
    print("\n".join(write(sys.argv[1])))
