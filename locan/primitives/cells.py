import argparse
import sys

from locan.primitives import composed, matched, mim, mos, res, ring, symbol
from locan.primitives.layout import ParameterError

PAIR_MV = matched.PairParams("locan_pair_nfet_g5v0d10v5_w2_l2_n8_d", "nfet_g5v0d10v5", w=2, l=2,
                             ratio=8, dummies=True)
MIRROR_P7 = matched.MirrorParams("locan_mirror_pfet_01v8_w1_l10_11111", "pfet_01v8", w=1, l=10,
                                 counts=(1, 1, 1, 1, 1))
RES_1M = res.ResParams("locan_res_xhigh_w0p35_l13p5_s10", "res_xhigh_po", w=0.35, l=13.5, segments=10)

# CELLS LISTED FOR SIGN-OFF, ONE CONFIGURATION A GROUP
# Each group is signed off by signoff/primitives-GROUP.toml, so that the LVS run of each fault
# covers the cells of one group and not the whole library.
GROUPS = {
    # one representative of each unit device shape
    "mos": [
        mos.MosParams("locan_nfet_01v8_w1_l12_s8", "nfet_01v8", w=1, l=12, stack=8),
        mos.MosParams("locan_nfet_01v8_w0p5_l12_s8", "nfet_01v8", w=0.5, l=12, stack=8),
        mos.MosParams("locan_nfet_g5v0d10v5_w4_l4_f2", "nfet_g5v0d10v5", w=4, l=4, fingers=2),
        mos.MosParams("locan_nfet_g5v0d10v5_w2_l8", "nfet_g5v0d10v5", w=2, l=8),
        mos.MosParams("locan_nfet_01v8_lvt_w1_l4_s4", "nfet_01v8_lvt", w=1, l=4, stack=4),
        mos.MosParams("locan_pfet_01v8_w1_l10_d", "pfet_01v8", w=1, l=10, dummies=True),
        mos.MosParams("locan_nfet_01v8_w0p42_l0p15_f2_d", "nfet_01v8", w=0.42, l=0.15, fingers=2, dummies=True),
        mos.MosParams("locan_pfet_01v8_lvt_w0p42_l0p35_f2", "pfet_01v8_lvt", w=0.42, l=0.35, fingers=2),
        mos.MosParams("locan_nfet_g5v0d10v5_w0p42_l0p5_f3_d", "nfet_g5v0d10v5", w=0.42, l=0.5, fingers=3,
                      dummies=True),
        mos.MosParams("locan_nfet_g5v0d10v5_w100_l20_s5_f3_d", "nfet_g5v0d10v5", w=100, l=20, stack=5, fingers=3,
                      dummies=True),
    ],
    # matched pairs, mirrors and resistor strings
    "matched": [
        PAIR_MV,
        matched.PairParams("locan_pair_nfet_01v8_w1_l12_s8_n4", "nfet_01v8", w=1, l=12, stack=8, ratio=4),
        MIRROR_P7,
        matched.MirrorParams("locan_mirror_pfet_01v8_lvt_w1_l4_11_c", "pfet_01v8_lvt", w=1, l=4,
                             counts=(1, 1), cascode=True),
        matched.PairParams("locan_pair_nfet_01v8_w0p42_l0p15_n1_d", "nfet_01v8", w=0.42, l=0.15, ratio=1,
                           dummies=True),
        matched.MirrorParams("locan_mirror_nfet_01v8_w0p42_l0p15_11", "nfet_01v8", w=0.42, l=0.15, counts=(1, 1)),
        matched.MirrorParams("locan_mirror_pfet_01v8_lvt_w0p42_l0p35_11_c", "pfet_01v8_lvt", w=0.42, l=0.35,
                             counts=(1, 1), cascode=True),
        RES_1M,
        res.ResParams("locan_res_xhigh_w1p41_l10_s6_t2_4", "res_xhigh_po", w=1.41, l=10, segments=6, taps=(2, 4)),
        # units of W = 100 um are drawn in bands, which only the island style does
        matched.MirrorParams("locan_mirror_pfet_01v8_w100_l3p2_s4_1224", "pfet_01v8", w=100, l=3.2,
                             counts=(1, 2, 2, 4), stack=4, style="island"),
        # a count set that only a turn order other than its own places
        matched.MirrorParams("locan_mirror_nfet_01v8_w1_l2_231", "nfet_01v8", w=1, l=2, counts=(2, 3, 1)),
    ],
    # guard rings, alone and around a cell
    "rings": [
        ring.RingParams("locan_ptap_ring_10x6", "ptap", inner_w=10, inner_h=6),
        ring.RingParams("locan_nwell_ring_10x6", "nwell", inner_w=10, inner_h=6),
        composed.RingedParams(f"{PAIR_MV.name}_ptap", PAIR_MV, "ptap"),
        composed.RingedParams(f"{MIRROR_P7.name}_nwell", MIRROR_P7, "nwell"),
        composed.RingedParams(f"{RES_1M.name}_ptap", RES_1M, "ptap"),
    ],
    # MIM arrays
    "mim": [
        mim.MimParams("locan_mim_w5_l5_1", "cap_mim_m3_1", w=5, l=5, counts=(1,)),
        mim.MimParams("locan_mim_w5_l5_14_d", "cap_mim_m3_1", w=5, l=5, counts=(1, 4), dummies=True),
        mim.MimParams("locan_mim_w10_l10_18_d", "cap_mim_m3_1", w=10, l=10, counts=(1, 8), dummies=True),
        # a count set that only a turn order other than its own places
        mim.MimParams("locan_mim_w5_l5_221", "cap_mim_m3_1", w=5, l=5, counts=(2, 2, 1)),
        # the narrowest unit, whose plate strips are wide metal beside the dummy tabs
        mim.MimParams("locan_mim_w1_l3p46_114_d", "cap_mim_m3_1", w=1, l=3.46, counts=(1, 1, 4), dummies=True),
    ],
    # the cells of the reference core, as design/vref.toml names them
    "core": [
        matched.PairParams("locan_pair_nfet_g5v0d10v5_w2p8_l8_n8_d", "nfet_g5v0d10v5", w=2.8, l=8, ratio=8,
                           dummies=True),
        matched.PairParams("locan_pair_nfet_01v8_w0p42_l10_s5_n2", "nfet_01v8", w=0.42, l=10, stack=5, ratio=2),
        matched.MirrorParams("locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_11", "pfet_01v8_lvt", w=0.42, l=11, stack=2,
                             counts=(1, 1)),
        matched.MirrorParams("locan_mirror_pfet_01v8_lvt_w0p42_l11_s2_84102_c", "pfet_01v8_lvt", w=0.42, l=11,
                             stack=2, counts=(8, 4, 10, 2), cascode=True),
        mos.MosParams("locan_nfet_01v8_w0p42_l10_s5", "nfet_01v8", w=0.42, l=10, stack=5),
        mos.MosParams("locan_nfet_01v8_lvt_w1_l1", "nfet_01v8_lvt", w=1, l=1),
        mos.MosParams("locan_nfet_01v8_lvt_w4_l1", "nfet_01v8_lvt", w=4, l=1),
        mos.MosParams("locan_pfet_01v8_lvt_w0p42_l20_s32", "pfet_01v8_lvt", w=0.42, l=20, stack=32),
        mos.MosParams("locan_nfet_01v8_w0p42_l10_s20", "nfet_01v8", w=0.42, l=10, stack=20),
        mim.MimParams("locan_mim_w17_l17_1", "cap_mim_m3_1", w=17, l=17, counts=(1,)),
        # the long stacks folded for the block layout, each about 42 um wide
        mos.MosParams("locan_pfet_01v8_lvt_w0p42_l20_s32_r16", "pfet_01v8_lvt", w=0.42, l=20, stack=32, rows=16),
        mos.MosParams("locan_nfet_01v8_w0p42_l10_s20_r5", "nfet_01v8", w=0.42, l=10, stack=20, rows=5),
    ],
    # the start-up and enable cells of the reference block, as xschem/make_vref.py places them
    "startup": [
        mos.MosParams("locan_pfet_01v8_w0p42_l0p15", "pfet_01v8", w=0.42, l=0.15),
        mos.MosParams("locan_nfet_01v8_w0p42_l0p15", "nfet_01v8", w=0.42, l=0.15),
        mos.MosParams("locan_pfet_01v8_w0p42_l1", "pfet_01v8", w=0.42, l=1),
        mos.MosParams("locan_nfet_01v8_w0p42_l1", "nfet_01v8", w=0.42, l=1),
        mos.MosParams("locan_pfet_01v8_lvt_w0p42_l11_s2", "pfet_01v8_lvt", w=0.42, l=11, stack=2),
        mos.MosParams("locan_pfet_01v8_lvt_w0p42_l20_s16", "pfet_01v8_lvt", w=0.42, l=20, stack=16),
        mos.MosParams("locan_nfet_01v8_w0p42_l10_s10", "nfet_01v8", w=0.42, l=10, stack=10),
        mim.MimParams("locan_mim_w25_l25_1", "cap_mim_m3_1", w=25, l=25, counts=(1,)),
        # the long stacks folded for the block layout
        mos.MosParams("locan_pfet_01v8_lvt_w0p42_l20_s16_r8", "pfet_01v8_lvt", w=0.42, l=20, stack=16, rows=8),
        mos.MosParams("locan_nfet_01v8_w0p42_l10_s10_r5", "nfet_01v8", w=0.42, l=10, stack=10, rows=5),
    ],
}
CELLS = [params for group in GROUPS.values() for params in group]


# the cells that a ring may hold come from the composed cell's own map
MODULES = {mos.MosParams: (mos, mos.draw_mos), ring.RingParams: (ring, ring.draw_ring),
           composed.RingedParams: (composed, composed.draw_ringed), mim.MimParams: (mim, mim.draw_mim),
           **composed.INNER}


def module_of(params):
    return MODULES[type(params)][0]


def draw(params):
    return MODULES[type(params)][1](params)


def build(params, root="build"):
    return module_of(params).build(params, root)


def parts(params):
    return params.parts() if hasattr(params, "parts") else []


def every_cell():
    """Listed cells and the parts they place, each once, parts first."""
    cells = {}
    for params in CELLS:
        for part in parts(params):
            cells.setdefault(part.name, part)
        cells[params.name] = params
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Magic Tcl, SPICE, sidecar and xschem views of primitive cells.")
    parser.add_argument("--root", default="build")
    parser.add_argument("--list", action="store_true", help="print every cell that make builds and stop")
    parser.add_argument("--parts", metavar="CELL", help="print the cells that CELL places and stop")
    parser.add_argument("--ringed", action="store_true", help="print the cells that hold a guard ring and stop")
    parser.add_argument("--groups", action="store_true", help="print the groups of listed cells and stop")
    parser.add_argument("--deps", action="store_true", help="print make rules for the layouts that place parts")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    args = parser.parse_args(argv)
    by_name = every_cell()
    if args.list:
        print(" ".join(by_name))
        return 0
    if args.deps:
        for params in by_name.values():
            if parts(params):
                needs = " ".join(f"build/gds/{part.name}.gds" for part in parts(params))
                print(f"build/gds/{params.name}.gds: {needs}")
        return 0
    if args.groups:
        print(" ".join(GROUPS))
        return 0
    if args.ringed:
        print(" ".join(params.name for params in CELLS if isinstance(params, composed.RingedParams)))
        return 0
    if args.parts is not None:
        if args.parts not in by_name:
            print(f"error: unknown cell {args.parts}", file=sys.stderr)
            return 2
        print(" ".join(part.name for part in parts(by_name[args.parts])))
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
        symbol.write(params.name, args.root)
    return 0


if __name__ == "__main__":
    sys.exit(main())
