import json
import sys
from pathlib import Path

import klayout.db as db

RING_FOR = {"nmos": "ptap", "pmos": "nwell", "resistor": "ptap"}


def flat(layout, top, layer, datatype):
    index = layout.find_layer(db.LayerInfo(layer, datatype))
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()


def openings(layout, top):
    tap = flat(layout, top, 65, 44)
    nwell = flat(layout, top, 64, 20)
    nsdm = flat(layout, top, 93, 44)
    psdm = flat(layout, top, 94, 20)
    holes = {"ptap": db.Region(), "nwell": db.Region()}
    for polygon in tap.each():
        band = db.Region(polygon)
        if (band - psdm).is_empty() and (band & nwell).is_empty():
            holes["ptap"] += band.holes()
        elif (band - nsdm).is_empty() and (band - nwell).is_empty():
            holes["nwell"] += band.holes()
    return {kind: region.merged() for kind, region in holes.items()}


def main(gds, sidecar):
    tags = json.loads(Path(sidecar).read_text())
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(tags["cell"])
    if top is None:
        sys.exit(f"error: {gds} has no cell {tags['cell']}")
    holes = openings(layout, top)
    for device in tags["devices"]:
        if device["sensitive"] is not True:
            continue
        box = db.Box(*(round(value / layout.dbu) for value in device["bbox_um"]))
        left = db.Region(box) - holes[RING_FOR[device["type"]]]
        print(f"{device['name']}  {'inside' if left.is_empty() else 'outside'}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: region_enclosure.py GDS SIDECAR")
    sys.exit(main(*sys.argv[1:]))
