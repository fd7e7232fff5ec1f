import dataclasses
import difflib
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from locan.primitives import cells, composed, matched, mim, mos, res, ring  # noqa: E402
from locan.primitives.layout import GRID  # noqa: E402

HERE = Path(__file__).resolve().parent
STEP = 3                    # percent, against the 1 % that LVS allows


def grow(value_nm):
    return math.ceil(value_nm * (100 + STEP) / 100 / GRID) * GRID


def grown(name, w, what):
    """w grown by STEP percent onto the grid, refused when the snap leaves less than STEP percent."""
    wider = grow(w)
    if (wider - w) * 100 < STEP * w:
        raise SystemExit(f"error: {name} {what} moves by less than {STEP} % after snapping")
    return wider


def tcl_of(params):
    return cells.draw(params).tcl()


def patch_text(cell, before, after, header):
    path = f"build/tcl/{cell}.tcl"
    body = difflib.unified_diff(before.splitlines(keepends=True), after.splitlines(keepends=True),
                                fromfile=f"a/{path}", tofile=f"b/{path}")
    body = "".join(body)
    if not body:
        raise SystemExit(f"error: the {cell} patch changes nothing")
    lines = ["deliberate test bug: this patch plants a fault in a copy of the project.",
             "It is never applied to the product.", *header, ""]
    return "\n".join(lines) + "\n" + body


def wider_units(params):
    count, w = mos.bands(params.name, params.w_nm)
    wider = grow(w)
    merged, merged_wider = w * count * params.fingers, wider * count * params.fingers
    if (merged_wider - merged) * 100 < STEP * merged:
        raise SystemExit(f"error: {params.name} merged W moves by less than {STEP} % after snapping")
    if count == 1:
        drawn = tcl_of(dataclasses.replace(params, w=wider / 1000))
        header = [f"Every unit of {params.name} is drawn {wider / 1000:g} um wide instead of {params.w:g} um,"]
    else:
        # the band count is kept, because a wider W would be split again
        drawn = mos.draw_bands(params, wider, count).tcl()
        header = [f"Each of the {count} bands of {params.name} is drawn {wider / 1000:g} um wide instead of "
                  f"{w / 1000:g} um,"]
    header.append(f"so the merged W is {merged_wider / 1000:g} um in the layout against {merged / 1000:g} um "
                  "in the netlist.")
    return drawn, header


def wider_side(params):
    """Every unit of the first side (pair side 1, mirror diode) drawn wider, diffusion and gate only."""
    layout = matched.draw_array(params)
    array = layout.array
    side = next(iter(array.units))[0]
    units = [unit for key, unit in array.units.items() if key[0] == side]
    boxes = [box for unit in units for box in layout.bands[unit.name]]
    gate_type, diff = matched.DEVICES[params.device][:2]
    w = array.w
    wider = grown(params.name, w, "merged W")
    moved = 0
    shapes = []
    for layer, x0, y0, x1, y1 in layout.shapes:
        inside = any(bx0 <= x0 and x1 <= bx1 and (by0, by1) == (y0, y1) for bx0, by0, bx1, by1 in boxes)
        if layer in (gate_type, diff) and inside:
            y1 = y0 + wider
            moved += 1
        shapes.append((layer, x0, y0, x1, y1))
    if not moved:
        raise SystemExit(f"error: no unit of side {side} found in {params.name}")
    layout.shapes = shapes
    count = f"{len(units)} unit" + ("s" if len(units) > 1 else "")
    if array.bands == 1:
        header = [f"Every unit of side {side} of {params.name} ({count}) is drawn {wider / 1000:g} um wide"]
    else:
        header = [f"Every band of every unit of side {side} of {params.name} ({count} of {array.bands} bands) "
                  f"is drawn {wider / 1000:g} um wide"]
    header.append(f"instead of {w / 1000:g} um, so that side's merged W moves by {(wider - w) * 100 / w:.1f} % "
                  "in the layout only.")
    return layout.tcl(), header


def wider_string(params):
    """Every segment, the dummies too, drawn wider: body and heads only, in the layout only."""
    layout = res.draw_string(params)
    w = params.w_nm
    wider = grown(params.name, w, "W")
    shapes = []
    for layer, x0, y0, x1, y1 in layout.shapes:
        if layer in ("uhrpoly", "xpc"):
            x1 = x0 + wider
        shapes.append((layer, x0, y0, x1, y1))
    layout.shapes = shapes
    header = [f"Every segment of {params.name}, the two dummies included, is drawn {wider / 1000:g} um wide",
              f"instead of {w / 1000:g} um, body and heads, in the layout only."]
    return layout.tcl(), header


def string_swap(params, where):
    """R0 and B, because the two ends of a string without taps are a symmetry that LVS cannot see."""
    header = [f"The R0 and B port labels of {params.name} trade places {where}.",
              "R0 and R1 are not swapped: the two ends of a string are interchangeable to LVS",
              "when the taps sit symmetrically or there are none."]
    return "R0", "B", header


def wider_first_net(params):
    """Every T1 unit drawn wider in capm, with the plate strips widened by as much for the surround."""
    layout = mim.draw_mim(params)
    w = params.w_nm
    wider = grown(params.name, w, "unit W")
    extra = wider - w
    west = extra // 2 // GRID * GRID
    boxes = [box for name, box in layout.boxes.items() if name.startswith("C1_")]
    left = -mim.PLATE_ENCLOSURE
    shapes = []
    for layer, x0, y0, x1, y1 in layout.shapes:
        strip = layer == "metal3" and x0 == left
        if strip or layer == "mimcap" and (x0, y0, x1, y1) in boxes:
            x0, x1 = x0 - west, x1 + extra - west
        shapes.append((layer, x0, y0, x1, y1))
    layout.shapes = shapes
    units = f"{len(boxes)} unit" + ("s" if len(boxes) > 1 else "")
    header = [f"Every T1 unit of {params.name} ({units}) has its capm drawn {wider / 1000:g} um wide",
              f"instead of {w / 1000:g} um, {(wider - w) * 100 / w:.1f} % more, in the layout only.",
              "The met3 plate strips widen by as much."]
    if len(layout.grid) * len(layout.grid[0]) > 1:
        header.append("Each wider capm comes closer to its neighbours than the capm spacing rule allows.")
    return layout.tcl(), header


def deleted_ring(params, text):
    lines = text.splitlines(keepends=True)
    at = [index for index, line in enumerate(lines) if line.startswith("identify XRING")]
    if len(at) != 1 or not lines[at[0] - 1].startswith("getcell ") or not lines[at[0] - 2].startswith("box "):
        raise SystemExit(f"error: no single guard ring placement found in the {params.name} script")
    del lines[at[0] - 2:at[0] + 1]
    header = [f"The guard ring of {params.name} is not placed, so its tagged devices lie in no ring.",
              "The ring holds no device, so this fault is aimed at the ring check and not at LVS."]
    return "".join(lines), header


def swapped_labels(text, first, second):
    tags = {f"label {first} ": f"label {second} ", f"label {second} ": f"label {first} "}
    lines = []
    for line in text.splitlines(keepends=True):
        for old, new in tags.items():
            if line.startswith(old):
                line = new + line[len(old):]
                break
        lines.append(line)
    return "".join(lines)


def wider_ring(params):
    # the drawing has no tap width parameter, so the module constant is swapped for one call
    before = ring.TAP_WIDTH
    ring.TAP_WIDTH = grow(before)
    try:
        text = tcl_of(params)
    finally:
        ring.TAP_WIDTH = before
    header = [f"The tap strip of {params.name} is drawn {grow(before)} nm wide instead of {before} nm.",
              "A ring holds no device, so LVS has no size to compare and this fault is a listed miss."]
    return text, header


def moved_ring_label(params, layout, text):
    name, layer, x0, y0, x1, y1 = layout.ports[0]
    old = f"box values {x0 / 1000:.3f}um {y0 / 1000:.3f}um {x1 / 1000:.3f}um {y1 / 1000:.3f}um\nlabel {name} "
    right, top = layout.extent(["metal1"])[2:]
    size_x, size_y = x1 - x0, y1 - y0
    new = (f"box values {(right - size_x) / 1000:.3f}um {(top - size_y) / 1000:.3f}um "
           f"{right / 1000:.3f}um {top / 1000:.3f}um\nlabel {name} ")
    if old not in text:
        raise SystemExit(f"error: no port label found in the {params.name} script")
    return text.replace(old, new)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else HERE
    written = []
    for params in cells.CELLS:
        layout = cells.draw(params)
        original = layout.tcl()
        target = params.name
        if isinstance(params, composed.RingedParams):
            # the wider units are drawn in the placed cell, the swapped labels in the top cell
            target = params.inner.name
            before = cells.draw(params.inner).tcl()
            if isinstance(params.inner, res.ResParams):
                wider, header = wider_string(params.inner)
                first, second, swap_header = string_swap(params, "in the top cell")
            else:
                wider, header = wider_side(params.inner)
                first, second = layout.port_names()[:2]
                swap_header = [f"The {first} and {second} port labels of {params.name} trade places in the top cell."]
            swapped = swapped_labels(original, first, second)
            write(out, written, f"{params.name}_w_plus3", patch_text(target, before, wider, header))
            write(out, written, f"{params.name}_pin_swap", patch_text(params.name, original, swapped, swap_header))
            without, lines = deleted_ring(params, original)
            write(out, written, f"{params.name}_ring_deleted", patch_text(params.name, original, without, lines))
            continue
        if isinstance(params, res.ResParams):
            wider, header = wider_string(params)
            first, second, swap_header = string_swap(params, "in the layout")
            swapped = swapped_labels(original, first, second)
        elif isinstance(params, (matched.PairParams, matched.MirrorParams)):
            wider, header = wider_side(params)
            first, second = layout.port_names()[:2]
            swapped = swapped_labels(original, first, second)
            swap_header = [f"The {first} and {second} port labels of {params.name} trade places in the layout."]
        elif isinstance(params, mim.MimParams):
            wider, header = wider_first_net(params)
            swapped = swapped_labels(original, "T1", "BOT")
            swap_header = [f"The T1 and BOT port labels of {params.name} trade places in the layout."]
        elif isinstance(params, mos.MosParams):
            wider, header = wider_units(params)
            swapped = swapped_labels(original, "G", "D")
            swap_header = [f"The G and D port labels of {params.name} trade places in the layout."]
        else:
            wider, header = wider_ring(params)
            swapped = moved_ring_label(params, layout, original)
            swap_header = [f"{params.name} has one pin, so there is no second label to swap with.",
                           "The B label moves to the opposite corner of the same ring, and this fault is a listed miss."]
        for suffix, text, lines in (("w_plus3", wider, header), ("pin_swap", swapped, swap_header)):
            write(out, written, f"{params.name}_{suffix}", patch_text(params.name, original, text, lines))
    print("\n".join(written))


def write(out, written, name, text):
    path = out / f"{name}.patch"
    path.write_text(text)
    written.append(path.name)


if __name__ == "__main__":
    main()
