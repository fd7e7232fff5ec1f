from collections import Counter

import pytest

from locan.primitives import cells, compact, composed, matched, mos, ring
from locan.primitives.layout import GRID, Layout, ParameterError
from locan.primitives.matched import MirrorParams, PairParams
from locan.primitives.mos import MosParams
from test_mos import L_MIN, parse_netlist

# The kit's rule is 15 um from the centre of a 0.17 um tap contact. Magic grows the
# reach from the contact's edge in square steps that add up to 14.915 um.
REACH = 14_915
N_DIFF = {"ndiff", "mvndiff"}
P_DIFF = {"pdiff", "mvpdiff"}
P_TAP_CONTACTS = {"psc", "mvpsc"}
N_TAP_CONTACTS = {"nsc", "mvnsc"}


# REACH OF THE TAP CONTACTS

def grown(box, by):
    x0, y0, x1, y1 = box
    return x0 - by, y0 - by, x1 + by, y1 + by


def clipped(box, frame):
    x0, y0 = max(box[0], frame[0]), max(box[1], frame[1])
    x1, y1 = min(box[2], frame[2]), min(box[3], frame[3])
    return (x0, y0, x1, y1) if x0 < x1 and y0 < y1 else None


def uncovered(box, cover):
    """Pieces of box outside the union of the cover rectangles."""
    cover = [piece for piece in (clipped(other, box) for other in cover) if piece]
    xs = sorted({box[0], box[2], *(piece[0] for piece in cover), *(piece[2] for piece in cover)})
    ys = sorted({box[1], box[3], *(piece[1] for piece in cover), *(piece[3] for piece in cover)})
    pieces = []
    for xa, xb in zip(xs, xs[1:]):
        for ya, yb in zip(ys, ys[1:]):
            if not any(p[0] <= xa and xb <= p[2] and p[1] <= ya and yb <= p[3] for p in cover):
                pieces.append((xa, ya, xb, yb))
    return pieces


def latch_up_misses(shapes):
    """Diffusion pieces farther than REACH from every tap contact of the right kind."""
    wells = [tuple(shape[1:]) for shape in shapes if shape[0] == "nwell"]
    p_reach = [grown(shape[1:], REACH) for shape in shapes if shape[0] in P_TAP_CONTACTS]
    # an n-tap reaches only as far as the n-well boxes that hold it
    n_reach = [piece for shape in shapes if shape[0] in N_TAP_CONTACTS for well in wells
               if clipped(shape[1:], well) and (piece := clipped(grown(shape[1:], REACH), well))]
    misses = []
    for layer, *box in shapes:
        if layer in N_DIFF:
            misses += uncovered(box, p_reach)
        elif layer in P_DIFF:
            misses += uncovered(box, n_reach)
    return misses


def diffusions(shapes):
    return [shape for shape in shapes if shape[0] in N_DIFF | P_DIFF]


def flat_shapes(params):
    layout = cells.draw(params)
    if isinstance(params, composed.RingedParams):
        dx, dy = layout.offset
        inner = [(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy) for layer, x0, y0, x1, y1 in layout.inner.shapes]
        return inner + ring.draw_ring(layout.guard).shapes + layout.shapes
    return layout.shapes


# THE CHECK BITES

def test_tall_diffusion_far_from_its_tap_fails():
    layout = Layout("planted")
    layout.paint("psc", 120, -1770, 1880, -1600)
    layout.paint("ndiff", 0, 0, 2000, 20_000)
    misses = latch_up_misses(layout.shapes)
    assert misses and min(piece[1] for piece in misses) == REACH - 1600


@pytest.mark.parametrize("diff, contact", [("ndiff", "psc"), ("mvndiff", "mvpsc")])
def test_reach_ends_exactly_at_the_limit(diff, contact):
    for top, fails in ((REACH - 1600, False), (REACH - 1600 + GRID, True)):
        layout = Layout("planted")
        layout.paint(contact, 120, -1770, 1880, -1600)
        layout.paint(diff, 0, 0, 2000, top)
        assert bool(latch_up_misses(layout.shapes)) == fails, top


def test_wrong_kind_of_tap_fails():
    layout = Layout("planted")
    layout.paint("nwell", -180, -2000, 2180, 2180)
    layout.paint("psc", 120, -1770, 1880, -1600)
    layout.paint("pdiff", 0, 0, 2000, 2000)
    assert latch_up_misses(layout.shapes)


def test_n_tap_outside_the_well_of_the_diffusion_fails():
    layout = Layout("planted")
    layout.paint("nwell", -180, -180, 2180, 2180)
    layout.paint("nwell", 4000, -180, 6000, 2180)
    layout.paint("nsc", 4500, 0, 4670, 2000)
    layout.paint("pdiff", 0, 0, 2000, 2000)
    assert latch_up_misses(layout.shapes)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5"])
def test_one_band_one_step_past_the_limit_fails(device):
    params = MosParams("t", device, w=1, l=L_MIN[device])
    limit = mos.band_limit()
    assert not latch_up_misses(mos.draw_bands(params, limit, 1).shapes)
    assert latch_up_misses(mos.draw_bands(params, limit + GRID, 1).shapes)


# EVERY LISTED CELL AND SOME WIDE ONES

@pytest.mark.parametrize("params", cells.CELLS, ids=lambda params: params.name)
def test_listed_cell_has_every_diffusion_within_reach(params):
    shapes = flat_shapes(params)
    inner = params.inner if isinstance(params, composed.RingedParams) else params
    if isinstance(inner, (MosParams, PairParams, MirrorParams)):
        assert diffusions(shapes)
    assert latch_up_misses(shapes) == []


BANDS = {13: 1, 14: 2, 100: 8}
WIDE = ([MosParams(f"w{w}_{device}", device, w=w, l=L_MIN[device]) for device in L_MIN for w in BANDS]
        + [MosParams(f"w{w}_{device}_s3_f2_d", device, w=w, l=1, stack=3, fingers=2, dummies=True)
           for device in L_MIN for w in BANDS]
        + [PairParams(f"pair_w{w}", "nfet_g5v0d10v5", w=w, l=1, ratio=2, dummies=True, style="island")
           for w in BANDS]
        + [MirrorParams(f"mirror_w{w}", "pfet_01v8_lvt", w=w, l=0.5, counts=(1, 2), stack=2, cascode=True,
                        style="island") for w in BANDS])


@pytest.mark.parametrize("params", WIDE, ids=lambda params: params.name)
def test_wide_unit_has_every_diffusion_within_reach(params):
    layout = cells.draw(params)
    rows = len(layout.array.grid) if hasattr(layout, "array") else 1
    taps = [shape for shape in layout.shapes if shape[0] in P_TAP_CONTACTS | N_TAP_CONTACTS]
    assert len(taps) == rows * BANDS[params.w]
    assert latch_up_misses(layout.shapes) == []


# COMPACT ARRAYS: TALL COLUMNS GET A TAP BESIDE THEM OR ABOVE THEM

COMPACT = [PairParams("pair_w13", "nfet_g5v0d10v5", w=13, l=1, ratio=2, dummies=True),
           MirrorParams("mirror_w13", "pfet_01v8_lvt", w=13, l=0.5, counts=(1, 2), stack=2, cascode=True),
           PairParams("core_subthreshold", "nfet_g5v0d10v5", w=2.8, l=8, ratio=8, dummies=True),
           MirrorParams("core_saturation", "pfet_01v8_lvt", w=0.42, l=11, stack=2, counts=(8, 4, 10, 2),
                        cascode=True),
           PairParams("long_pair", "nfet_01v8", w=1, l=12, stack=8, ratio=8, dummies=True)]


@pytest.mark.parametrize("params", COMPACT, ids=lambda params: params.name)
def test_compact_array_has_every_diffusion_within_reach(params):
    layout = cells.draw(params)
    assert layout.array.style == "compact"
    assert diffusions(layout.shapes)
    assert latch_up_misses(layout.shapes) == []


def test_compact_column_taller_than_the_reach_gets_more_taps():
    plans = {params.name: cells.draw(params).array.plan for params in COMPACT}
    assert plans["core_saturation"].top_tap_y0 is not None
    assert plans["pair_w13"].left_tap and plans["core_subthreshold"].left_tap
    assert not plans["long_pair"].left_tap and plans["long_pair"].top_tap_y0 is not None


def test_compact_plan_misses_a_strip_past_the_reach():
    plan = cells.draw(COMPACT[3]).array.plan
    plan.top_tap_y0 = None
    assert compact.uncovered(plan)


# SPLITTING A UNIT INTO BANDS

def test_largest_single_band_stays_one_band():
    limit = mos.band_limit()
    assert limit % GRID == 0
    assert mos.bands("t", limit) == (1, limit)
    assert mos.bands("t", limit + GRID) == (2, (limit + GRID) // 2)


def test_every_width_splits_on_grid_or_is_refused():
    limit = mos.band_limit()
    refused = 0
    for w in range(mos.W_MIN, mos.W_MAX + GRID, GRID):
        try:
            count, band = mos.bands("t", w)
        except ParameterError:
            refused += 1
            assert w > limit
            continue
        assert count * band == w and band % GRID == 0 and band <= limit and count <= mos.MAX_BANDS
        assert not any(w % (fewer * GRID) == 0 and w // fewer <= limit for fewer in range(1, count))
    assert 0 < refused < (mos.W_MAX - limit) // GRID


@pytest.mark.parametrize("params", [MosParams("locan_odd", "nfet_01v8", w=13.355, l=1),
                                    MosParams("locan_odd", "pfet_01v8", w=99.995, l=1),
                                    PairParams("locan_odd", "nfet_01v8", w=13.355, l=1),
                                    MirrorParams("locan_odd", "pfet_01v8", w=13.355, l=1)],
                         ids=lambda params: f"{type(params).__name__}_{params.w}")
def test_width_with_no_split_on_grid_is_refused(tmp_path, monkeypatch, params):
    with pytest.raises(ParameterError, match="locan_odd: W = .* no split into 16 bands"):
        params.check()
    monkeypatch.setattr(cells, "CELLS", [cells.CELLS[0], params])
    assert cells.main(["--root", str(tmp_path)]) == 2
    assert list(tmp_path.iterdir()) == []


def test_neighbours_of_a_refused_width_split():
    assert mos.bands("t", 13_350) == (2, 6675)
    assert mos.bands("t", 13_360) == (2, 6680)


# NETLIST AND SIDECAR OF A BANDED UNIT

def test_banded_unit_netlist_has_one_chain_per_band_and_finger():
    params = MosParams("t", "nfet_01v8", w=40, l=1, stack=3, fingers=2, dummies=True)
    (_, ports), instances = parse_netlist(mos.netlist(params))
    count, band = mos.bands("t", 40_000)
    assert (count, band) == (4, 10_000)
    assert len(instances) == count * (params.stack * params.fingers + 2)
    assert {instance.params["w"] for instance in instances} == {"10"}
    active = [instance for instance in instances if "DUMMY" not in instance.name]
    ends = Counter(node for instance in active for node in (instance.nodes[0], instance.nodes[2]))
    internal = {node for node in ends if node not in ("S", "D")}
    assert len(internal) == count * params.fingers * (params.stack - 1)
    assert all(ends[node] == 2 for node in internal)
    assert ends["S"] == ends["D"] == count * params.fingers
    info = mos.sidecar(params, mos.draw_mos(params))
    assert info["merged"]["w_um"] == 80
    assert info["bands"] == {"count": 4, "w_um": 10}
    assert info["merged"]["units"] == [instance.name for instance in active]


def test_banded_matched_unit_box_is_the_union_of_its_bands():
    params = MirrorParams("t", "pfet_01v8", w=30, l=1, counts=(1, 2), style="island")
    layout = matched.draw_array(params)
    info = matched.sidecar(params, layout)
    assert info["bands"] == {"count": 3, "w_um": 10, "pitch_um": layout.band_pitch / 1000}
    assert info["pitch_um"][1] == 3 * layout.band_pitch / 1000
    for device in info["devices"]:
        bands = layout.bands[device["name"]]
        assert len(bands) == 3
        union = (min(b[0] for b in bands), min(b[1] for b in bands), max(b[2] for b in bands),
                 max(b[3] for b in bands))
        assert device["bbox_um"] == [value / 1000 for value in union]
        assert len(device["netlist"]) == 3 * params.stack


def test_banded_rows_are_joined_by_one_metal2_trunk_per_net():
    params = MosParams("t", "pfet_01v8", w=30, l=1)
    layout = mos.draw_mos(params)
    assert sum(1 for shape in layout.shapes if shape[0] == "metal2") == len(mos.PORTS)
    assert sum(1 for shape in layout.shapes if shape[0] == "via1") == len(mos.PORTS) * 3
    single = mos.draw_mos(MosParams("t", "pfet_01v8", w=13, l=1))
    assert not any(shape[0] in ("metal2", "via1") for shape in single.shapes)
