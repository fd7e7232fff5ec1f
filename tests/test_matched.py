import dataclasses
from collections import Counter

import pytest

from locan.primitives import cells, composed, matched, mos
from locan.primitives.layout import ParameterError
from locan.primitives.matched import MirrorParams, PairParams
from test_mos import L_MIN, W_MIN, below, parse_netlist

PAIRS = [params for params in cells.CELLS if isinstance(params, PairParams)]
MIRRORS = [params for params in cells.CELLS if isinstance(params, MirrorParams)]


def centres(info, key):
    groups = {}
    for device in info["devices"]:
        x0, y0, x1, y1 = device["bbox_um"]
        groups.setdefault(key(device), []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    return {group: (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
            for group, points in groups.items()}


def sidecar_of(params):
    return matched.sidecar(params, matched.draw_array(params))


def side_of(device):
    return device["name"].split("_")[0]


# PARAMETER CHECKS

@pytest.mark.parametrize("device", L_MIN)
def test_smallest_unit_passes_and_one_step_below_fails(device):
    PairParams("t", device, w=W_MIN, l=L_MIN[device]).check()
    MirrorParams("t", device, w=W_MIN, l=L_MIN[device]).check()
    for kind in (PairParams, MirrorParams):
        with pytest.raises(ParameterError):
            kind("t", device, w=below(W_MIN), l=L_MIN[device]).check()
        with pytest.raises(ParameterError):
            kind("t", device, w=W_MIN, l=below(L_MIN[device])).check()


@pytest.mark.parametrize("kind", [PairParams, MirrorParams])
@pytest.mark.parametrize("w", [float("nan"), "1", 10 ** 400, True])
def test_garbled_unit_width_fails(kind, w):
    with pytest.raises(ParameterError, match="W = "):
        kind("t", "nfet_01v8", w=w, l=1).check()


def test_ratio_and_stack_limits():
    PairParams("t", "nfet_01v8", w=1, l=1, ratio=1).check()
    PairParams("t", "nfet_01v8", w=1, l=1, ratio=62).check()        # 63 units, the most is 64
    for bad in ({"ratio": 0}, {"stack": 0}, {"ratio": 1.5}, {"ratio": 64}):
        with pytest.raises(ParameterError):
            PairParams("t", "nfet_01v8", w=1, l=1, **bad).check()


def test_unit_counts():
    MirrorParams("t", "pfet_01v8", w=1, l=1, counts=(1, 1)).check()
    MirrorParams("t", "pfet_01v8", w=1, l=1, counts=(32, 32)).check()
    for counts in ((1,), (1, 0), (0, 1), (1, True), (32, 33)):
        with pytest.raises(ParameterError):
            MirrorParams("t", "pfet_01v8", w=1, l=1, counts=counts).check()


def test_cascode_needs_room_for_two_gate_contacts():
    MirrorParams("t", "pfet_01v8_lvt", w=1, l=0.35, cascode=True).check()
    MirrorParams("t", "nfet_01v8", w=1, l=0.15, stack=3, cascode=True).check()
    with pytest.raises(ParameterError):
        MirrorParams("t", "nfet_01v8", w=1, l=0.15, stack=2, cascode=True).check()


def test_ring_must_fit_the_device_type():
    pair = PairParams("t", "nfet_01v8", w=1, l=1, ratio=2)
    mirror = MirrorParams("m", "pfet_01v8", w=1, l=1)
    composed.RingedParams("ok", pair, "ptap").check()
    composed.RingedParams("ok", mirror, "nwell").check()
    for inner, kind in ((pair, "nwell"), (mirror, "ptap"), (pair, "nokit")):
        with pytest.raises(ParameterError):
            composed.RingedParams("bad", inner, kind).check()


# PATTERNS

@pytest.mark.parametrize("style", matched.STYLES)
@pytest.mark.parametrize("ratio", range(1, 9))
def test_pair_sides_share_one_centroid(ratio, style):
    params = PairParams("t", "nfet_g5v0d10v5", w=2, l=2, ratio=ratio, style=style)
    info = sidecar_of(params)
    counts = Counter(side_of(device) for device in info["devices"])
    assert counts["M2"] == ratio * counts["M1"]
    centre = centres(info, side_of)
    assert centre["M1"] == pytest.approx(centre["M2"], abs=1e-6)


def test_island_pair_of_ratio_one_is_cross_coupled():
    params = PairParams("t", "nfet_01v8", w=1, l=1, ratio=1, style="island")
    assert matched.pair_array(params).grid == [[("1", 1), ("2", 1)], [("2", 2), ("1", 2)]]


def test_compact_pair_of_ratio_one_puts_the_small_side_in_the_middle():
    params = PairParams("t", "nfet_01v8", w=1, l=1, ratio=1)
    assert matched.pair_array(params).grid == [[("2", 1)], [("1", 1)], [("1", 2)], [("2", 2)]]


@pytest.mark.parametrize("style", matched.STYLES)
def test_small_side_sits_at_the_centre(style):
    for params in PAIRS:
        grid = matched.build_array(dataclasses.replace(params, style=style)).grid
        middle = grid[len(grid) // 2][len(grid[0]) // 2]
        assert middle is not None and middle[0] == "1", params.name


@pytest.mark.parametrize("ratio", range(2, 9))
def test_no_large_unit_is_nearer_the_centre_than_a_small_one(ratio):
    grid = matched.build_array(PairParams("t", "nfet_01v8", w=1, l=1, ratio=ratio)).grid
    rows, cols = len(grid), len(grid[0])

    def reach(row, col):
        return (row - (rows - 1) / 2) ** 2 + (col - (cols - 1) / 2) ** 2

    small = [reach(r, c) for r in range(rows) for c in range(cols) if grid[r][c] and grid[r][c][0] == "1"]
    large = [reach(r, c) for r in range(rows) for c in range(cols) if grid[r][c] and grid[r][c][0] == "2"]
    assert max(small) <= min(large)


MIRROR_CASES = MIRRORS + [MirrorParams("t", "pfet_01v8", w=1, l=4, counts=(2, 1, 3)),
                          MirrorParams("u", "pfet_01v8", w=1, l=4, counts=(1, 4, 4))]


@pytest.mark.parametrize("params", MIRROR_CASES + [dataclasses.replace(params, name=f"{params.name}_island",
                                                                       style="island")
                                                   for params in MIRROR_CASES if params.style == "compact"],
                         ids=lambda params: params.name)
def test_mirror_outputs_within_one_pitch_of_the_diode(params):
    info = sidecar_of(params)
    pitch_x, pitch_y = info["pitch_um"]
    centre = centres(info, side_of)
    diode = centre["M0"]
    assert len(centre) == len(params.counts)
    for group, (x, y) in centre.items():
        assert ((x - diode[0]) / pitch_x) ** 2 + ((y - diode[1]) / pitch_y) ** 2 <= 1 + 1e-9, group


@pytest.mark.parametrize("params", MIRRORS, ids=lambda params: params.name)
def test_island_mirror_has_dummies_on_every_edge(params):
    grid = matched.build_array(dataclasses.replace(params, style="island")).grid
    edge = grid[0] + grid[-1] + [line[0] for line in grid] + [line[-1] for line in grid]
    assert all(slot is None for slot in edge)


def test_island_pair_dummies_option():
    plain = PairParams("t", "nfet_01v8", w=1, l=1, ratio=2, style="island")
    framed = PairParams("t", "nfet_01v8", w=1, l=1, ratio=2, dummies=True, style="island")
    rows, cols = len(matched.build_array(plain).grid), len(matched.build_array(plain).grid[0])
    assert (len(matched.build_array(framed).grid), len(matched.build_array(framed).grid[0])) == (rows + 2, cols + 2)


# COMPACT COLUMNS

COMPACT = [params for params in PAIRS + MIRRORS if params.style == "compact"]


def columns_of(params):
    return matched.build_array(params).plan.columns


@pytest.mark.parametrize("params", COMPACT, ids=lambda params: params.name)
def test_compact_dummies_only_at_the_two_ends_of_each_column(params):
    dummies = params.dummies if isinstance(params, PairParams) else True
    for column in columns_of(params):
        kinds = [strip.real for strip in column.strips]
        if dummies:
            assert kinds[0] is False and kinds[-1] is False
            kinds = kinds[1:-1]
        assert all(kinds), column.index


def test_compact_pair_dummies_option():
    plain = PairParams("t", "nfet_01v8", w=1, l=1, ratio=2)
    framed = dataclasses.replace(plain, dummies=True)
    assert len(columns_of(framed)[0].strips) == len(columns_of(plain)[0].strips) + 2


@pytest.mark.parametrize("params", COMPACT, ids=lambda params: params.name)
def test_compact_units_all_face_one_way(params):
    # every source contact sits at the left end of its strip, on the column's source li
    layout = matched.draw_array(params)
    plan = layout.array.plan
    contact = matched.DEVICES[params.device][2]
    for column in plan.columns:
        spine = [shape for shape in layout.shapes if shape[0] == "locali" and shape[2] == plan.straps["S"]
                 and (shape[1], shape[3]) == (column.x + 60, column.x + 230)]
        assert len(spine) == 1
        for strip in column.strips:
            ends = sorted(shape[1] for shape in layout.shapes if shape[0] == contact
                          and shape[2] == strip.y + 60 and column.x <= shape[1] < column.x + plan.strip_length)
            assert ends[0] == column.x + 60 and spine[0][2] <= strip.y and spine[0][4] >= strip.y + plan.w
            assert len(ends) == 2


def test_compact_mirror_of_four_single_outputs_takes_three_columns():
    params = next(params for params in MIRRORS if params.counts == (1, 1, 1, 1, 1))
    array = matched.build_array(params)
    assert (len(array.grid), len(array.grid[0])) == (3, 3)
    assert array.grid[1][1] == ("0", 1)


def test_compact_mirror_with_even_counts_shares_one_centroid():
    params = MirrorParams("t", "pfet_01v8_lvt", w=0.42, l=11, stack=2, counts=(8, 4, 10, 2), cascode=True)
    info = sidecar_of(params)
    centre = centres(info, side_of)
    assert len(info["pitch_um"]) == 2 and len({round(y, 6) for _, y in centre.values()}) == 1


def test_compact_refuses_banded_units_and_unknown_styles():
    with pytest.raises(ParameterError, match="only the island style"):
        MirrorParams("t", "pfet_01v8", w=30, l=1, style="compact").check()
    MirrorParams("t", "pfet_01v8", w=30, l=1, style="island").check()
    with pytest.raises(ParameterError, match="style"):
        PairParams("t", "nfet_01v8", w=1, l=1, style="nokit").check()


# NETLIST

@pytest.mark.parametrize("params", PAIRS + MIRRORS, ids=lambda params: params.name)
def test_netlist_holds_each_unit_as_its_own_devices(params):
    text = matched.netlist(params)
    assert " m=" not in text.lower()
    (name, ports), instances = parse_netlist(text)
    array = matched.build_array(params)
    assert name == params.name and ports == array.ports
    gates = params.stack * (2 if getattr(params, "cascode", False) else 1)
    slots = len(list(matched.walk(array)))
    assert slots == (sum(len(line) for line in array.grid) if array.style == "island"
                     else sum(len(column.strips) for column in array.plan.columns))
    assert len(instances) == slots * gates * array.bands
    for instance in instances:
        assert instance.model == f"sky130_fd_pr__{params.device}"
        assert float(instance.params["w"]) * array.bands == pytest.approx(params.w, abs=1e-9)
        assert float(instance.params["l"]) == params.l
    units = Counter(instance.name.rsplit("_", 1)[0] for instance in instances if "DUMMY" not in instance.name)
    assert sum(units.values()) == len(array.units) * gates * array.bands
    dummies = [instance for instance in instances if "DUMMY" in instance.name]
    assert all(instance.nodes[1] == "B" and instance.nodes[3] == "B" for instance in dummies)


def test_pair_netlist_sides():
    params = PairParams("t", "nfet_01v8", w=1, l=2, ratio=4)
    _, instances = parse_netlist(matched.netlist(params))
    by_side = Counter((instance.nodes[0], instance.nodes[1], instance.nodes[2]) for instance in instances)
    assert by_side == {("D1", "G1", "S"): 1, ("D2", "G2", "S"): 4}


def test_mirror_diode_drain_is_its_gate():
    params = MirrorParams("t", "pfet_01v8", w=1, l=2, counts=(2, 1), cascode=True)
    _, instances = parse_netlist(matched.netlist(params))
    tops = [instance for instance in instances if instance.name.startswith("XM0_")
            and instance.nodes[1] == "GC"]
    assert len(tops) == 2 and all(instance.nodes[0] == "G" for instance in tops)
    bottoms = [instance for instance in instances if instance.name.startswith("XM") and instance.nodes[1] == "G"]
    assert all(instance.nodes[2] == "S" for instance in bottoms)


# SIDECAR

@pytest.mark.parametrize("params", PAIRS + MIRRORS, ids=lambda params: params.name)
def test_sidecar_tags_every_unit_inside_the_cell(params):
    layout = matched.draw_array(params)
    info = matched.sidecar(params, layout)
    x0, y0, x1, y1 = [value / 1000 for value in layout.extent()]
    assert len(info["devices"]) == len(layout.array.units)
    kind = "pmos" if params.device.startswith("pfet") else "nmos"
    count = layout.array.bands
    band = params.w / count
    band_pitch = info["bands"]["pitch_um"] if count > 1 else 0
    assert info["pitch_um"][1] == pytest.approx(count * band_pitch) or count == 1
    for device in info["devices"]:
        assert device["sensitive"] and device["type"] == kind
        bx0, by0, bx1, by1 = device["bbox_um"]
        assert x0 <= bx0 < bx1 <= x1 and y0 <= by0 < by1 <= y1
        # the box of a banded unit spans its bands and the taps between them
        assert by1 - by0 == pytest.approx((count - 1) * band_pitch + band)


@pytest.mark.parametrize("kind", [PairParams, MirrorParams])
def test_a_cell_that_names_no_style_is_island_only_where_banded(kind):
    limit = mos.band_limit() / 1000
    assert kind("t", "nfet_g5v0d10v5", w=limit, l=1).style == "compact"
    banded = kind("t", "nfet_g5v0d10v5", w=round(limit + 0.005, 3), l=1)
    assert banded.style == "island"
    banded.check()
    assert kind("t", "pfet_01v8", w=100, l=3.2).style == "island"
    assert kind("t", "pfet_01v8", w=100, l=3.2, style="compact").style == "compact"
    for bad in (float("nan"), "1", 10**400, 13.357):
        with pytest.raises(ParameterError):
            kind("t", "nfet_01v8", w=bad, l=1).check()
