import argparse
import sys

from locan.primitives import mos, ring
from locan.primitives.layout import ParameterError

# CELLS BUILT BY MAKE
CELLS = [
    mos.MosParams("locan_nfet_01v8_w1_l12_s8", "nfet_01v8", w=1, l=12, stack=8),
    mos.MosParams("locan_nfet_g5v0d10v5_w4_l4_f2", "nfet_g5v0d10v5", w=4, l=4, fingers=2),
    mos.MosParams("locan_nfet_01v8_lvt_w1_l4_s4", "nfet_01v8_lvt", w=1, l=4, stack=4),
    mos.MosParams("locan_pfet_01v8_w1_l10_d", "pfet_01v8", w=1, l=10, dummies=True),
    mos.MosParams("locan_nfet_01v8_w0p42_l0p15_f2_d", "nfet_01v8", w=0.42, l=0.15, fingers=2, dummies=True),
    mos.MosParams("locan_pfet_01v8_lvt_w0p42_l0p35_f2", "pfet_01v8_lvt", w=0.42, l=0.35, fingers=2),
    mos.MosParams("locan_nfet_g5v0d10v5_w0p42_l0p5_f3_d", "nfet_g5v0d10v5", w=0.42, l=0.5, fingers=3, dummies=True),
    ring.RingParams("locan_ptap_ring_10x6", "ptap", inner_w=10, inner_h=6),
    ring.RingParams("locan_nwell_ring_10x6", "nwell", inner_w=10, inner_h=6),
]


def module_of(params):
    return mos if isinstance(params, mos.MosParams) else ring


def draw(params):
    if isinstance(params, mos.MosParams):
        return mos.draw_mos(params)
    return ring.draw_ring(params)


def build(params, root="build"):
    return module_of(params).build(params, root)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Magic Tcl, SPICE and sidecar views of primitive cells.")
    parser.add_argument("--root", default="build")
    parser.add_argument("--list", action="store_true", help="print the cell names and stop")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    args = parser.parse_args(argv)
    by_name = {cell.name: cell for cell in CELLS}
    if args.list:
        print(" ".join(by_name))
        return 0
    unknown = [name for name in args.cells if name not in by_name]
    if unknown:
        print(f"error: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    chosen = [by_name[name] for name in args.cells or by_name]
    try:
        for params in chosen:
            params.check()
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for params in chosen:
        build(params, args.root)
    return 0


if __name__ == "__main__":
    sys.exit(main())
