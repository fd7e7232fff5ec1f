import math
import sys
from collections import Counter
from pathlib import Path

import pytest

from locan.primitives import cells, mim
from locan.primitives.layout import ParameterError
from locan.primitives.mim import MimParams
from test_cells import subckt_ports, tcl_ports
from test_mos import parse_netlist

FAULTS = Path(__file__).resolve().parent / "faults"
MIMS = [params for params in cells.CELLS if isinstance(params, MimParams)]
STEP = 0.005                # um, one grid step


def unit(**changes):
    values = {"name": "t", "device": "cap_mim_m3_1", "w": 5, "l": 5, "counts": (1,), **changes}
    return MimParams(**values)


def sidecar_of(params):
    return mim.sidecar(params, mim.draw_mim(params))


def centres(info):
    groups = {}
    for device in info["devices"]:
        x0, y0, x1, y1 = device["bbox_um"]
        groups.setdefault(device["net"], []).append(((x0 + x1) / 2, (y0 + y1) / 2))
    return {net: (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))
            for net, points in groups.items()}


# PARAMETER CHECKS

@pytest.mark.parametrize("changes", [{"w": 1, "l": 1}, {"w": 30, "l": 30}, {"w": 1.005, "l": 29.995},
                                     {"counts": (64,)}, {"counts": (1, 63), "dummies": True}],
                         ids=lambda changes: "-".join(f"{key}{value}" for key, value in changes.items()))
def test_limits_pass(changes):
    unit(**changes).check()


BAD = {
    "w_below": {"w": round(1 - STEP, 3)},
    "l_below": {"l": round(1 - STEP, 3)},
    "w_above": {"w": round(30 + STEP, 3)},
    "l_above": {"l": round(30 + STEP, 3)},
    "w_off_grid": {"w": 5.002},
    "l_off_grid": {"l": 2.0025},
    "w_nan": {"w": math.nan},
    "l_infinite": {"l": math.inf},
    "w_text": {"w": "5"},
    "l_bool": {"l": True},
    "w_missing": {"w": None},
    "w_huge": {"w": 10 ** 400},
    "l_huge": {"l": 10 ** 400},
    "counts_empty": {"counts": ()},
    "counts_zero": {"counts": (1, 0)},
    "counts_negative": {"counts": (-1,)},
    "counts_fraction": {"counts": (1, 1.5)},
    "counts_float": {"counts": (1.0,)},
    "counts_nan": {"counts": (1, math.nan)},
    "counts_text": {"counts": ("1", "4")},
    "counts_string": {"counts": "14"},
    "counts_bool": {"counts": (True, 4)},
    "counts_none": {"counts": None},
    "too_many_units": {"counts": (1, 64)},
    "too_many_units_one_net": {"counts": (65,)},
    "dummies_text": {"dummies": "yes"},
    "kit": {"device": "nokit"},
}


@pytest.mark.parametrize("case", BAD)
def test_bad_parameters_are_refused(case):
    with pytest.raises(ParameterError, match="^t: "):
        unit(**BAD[case]).check()


@pytest.mark.parametrize("case", ["w_below", "counts_empty", "counts_nan", "kit"])
def test_bad_parameters_write_nothing(tmp_path, case):
    with pytest.raises(ParameterError):
        mim.build(unit(**BAD[case]), tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_counts_that_no_grid_keeps_together_are_refused():
    with pytest.raises(ParameterError, match="centroids"):
        mim.build_grid(unit(counts=(1,) * 9))


# NAMES

def test_listed_names_carry_their_parameters():
    assert len(MIMS) == 7
    for params in MIMS:
        assert params.name == mim.cell_name(params.w, params.l, params.counts, params.dummies)


def test_counts_above_nine_are_marked():
    assert mim.cell_name(5, 5, (1, 4), False) == "locan_mim_w5_l5_14"
    assert mim.cell_name(5, 5, (14,), False) == "locan_mim_w5_l5_c14"
    assert mim.cell_name(2.5, 1, (1, 16), True) == "locan_mim_w2p5_l1_c1c16_d"


# NETLIST

CASES = MIMS + [unit(name="u_11", counts=(1, 1)), unit(name="u_1124", w=2, l=2, counts=(1, 1, 2, 4)),
                unit(name="u_37", w=3, l=7, counts=(1, 2), dummies=True),
                unit(name="u_4d", w=1, l=1.5, counts=(4,), dummies=True)]


@pytest.mark.parametrize("params", CASES, ids=lambda params: params.name)
def test_netlist_holds_one_instance_per_unit(params):
    text = mim.netlist(params)
    assert " m=" not in text.lower()
    (name, ports), instances = parse_netlist(text)
    assert name == params.name and ports == [*params.nets, "BOT"]
    grid = mim.build_grid(params)
    assert len(instances) == sum(len(line) for line in grid)
    for instance in instances:
        assert instance.model == "sky130_fd_pr__cap_mim_m3_1"
        assert float(instance.params["w"]) == params.w and float(instance.params["l"]) == params.l
        assert instance.nodes[1] == "BOT"
    units = [instance for instance in instances if not instance.name.startswith("XDUMMY")]
    assert Counter(instance.nodes[0] for instance in units) == {
        f"T{index}": count for index, count in enumerate(params.counts, start=1)}
    for instance in units:
        net, number = instance.name[2:].split("_")
        assert instance.nodes[0] == f"T{net}" and 1 <= int(number) <= params.counts[int(net) - 1]
    dummies = [instance for instance in instances if instance.name.startswith("XDUMMY")]
    assert len(dummies) == sum(slot is None for line in grid for slot in line)
    assert all(instance.nodes == ["BOT", "BOT"] for instance in dummies)


@pytest.mark.parametrize("params", CASES, ids=lambda params: params.name)
def test_ports_agree_in_every_view(params, tmp_path):
    mim.build(params, tmp_path)
    tcl = (tmp_path / "tcl" / f"{params.name}.tcl").read_text()
    netlist = (tmp_path / "spice" / f"{params.name}.spice").read_text()
    info = sidecar_of(params)
    assert tcl_ports(tcl) == subckt_ports(netlist) == info["ports"] == [*params.nets, "BOT"]


def test_port_layers():
    layout = mim.draw_mim(unit(counts=(1, 2, 1)))
    assert [(name, layer) for name, layer, *_ in layout.ports] == [
        ("T1", "metal4"), ("T2", "metal4"), ("T3", "metal4"), ("BOT", "metal3")]


# PATTERNS

@pytest.mark.parametrize("counts", [(1, 1), (1, 4), (1, 8), (1, 1, 2, 4), (2, 2, 1), (1, 8, 1), (2, 8, 1)], ids=str)
@pytest.mark.parametrize("dummies", [False, True], ids=["plain", "dummies"])
def test_every_net_within_one_pitch_of_t1(counts, dummies):
    info = sidecar_of(unit(counts=counts, dummies=dummies))
    pitch_x, pitch_y = info["pitch_um"]
    centre = centres(info)
    assert sorted(centre) == [f"T{index}" for index in range(1, len(counts) + 1)]
    first = centre["T1"]
    for net, (x, y) in centre.items():
        assert ((x - first[0]) / pitch_x) ** 2 + ((y - first[1]) / pitch_y) ** 2 <= 1 + 1e-9, net


@pytest.mark.parametrize("counts", [(1, 4), (1, 8), (2, 2), (4, 4), (2, 2, 1)], ids=str)
def test_even_patterns_share_one_centroid(counts):
    centre = centres(sidecar_of(unit(counts=counts)))
    for net in centre:
        assert centre[net] == pytest.approx(centre["T1"], abs=1e-6), net


@pytest.mark.parametrize("counts", [(1, 4), (1, 8), (1, 1, 2, 4), (2, 3, 5)], ids=str)
def test_first_net_sits_nearest_the_centre(counts):
    grid = mim.build_grid(unit(counts=counts))
    rows, cols = len(grid), len(grid[0])

    def reach(row, col):
        return (row - (rows - 1) / 2) ** 2 + (col - (cols - 1) / 2) ** 2

    first = [reach(r, c) for r in range(rows) for c in range(cols) if grid[r][c] and grid[r][c][0] == "1"]
    others = [reach(r, c) for r in range(rows) for c in range(cols) if grid[r][c] and grid[r][c][0] != "1"]
    assert max(first) <= min(others)


@pytest.mark.parametrize("params", [params for params in CASES if params.dummies], ids=lambda params: params.name)
def test_dummies_frame_the_array(params):
    grid = mim.build_grid(params)
    edge = grid[0] + grid[-1] + [line[0] for line in grid] + [line[-1] for line in grid]
    assert all(slot is None for slot in edge)


# LAYOUT

@pytest.mark.parametrize("params", CASES, ids=lambda params: params.name)
def test_every_unit_is_drawn_at_its_size(params):
    layout = mim.draw_mim(params)
    caps = [shape[1:] for shape in layout.shapes if shape[0] == "mimcap"]
    grid = layout.grid
    assert len(caps) == sum(len(line) for line in grid)
    assert all((x1 - x0, y1 - y0) == (params.w_nm, params.l_nm) for x0, y0, x1, y1 in caps)
    assert len(layout.boxes) == sum(params.counts)
    assert all(box in caps for box in layout.boxes.values())


@pytest.mark.parametrize("params", CASES, ids=lambda params: params.name)
def test_plate_surrounds_every_unit(params):
    layout = mim.draw_mim(params)
    plate = [shape[1:] for shape in layout.shapes if shape[0] == "metal3"]
    margin = mim.PLATE_ENCLOSURE
    for layer, x0, y0, x1, y1 in layout.shapes:
        if layer == "mimcap":
            assert any(px0 <= x0 - margin and py0 <= y0 - margin and x1 + margin <= px1 and y1 + margin <= py1
                       for px0, py0, px1, py1 in plate)


@pytest.mark.parametrize("params", CASES, ids=lambda params: params.name)
def test_units_keep_the_capm_spacing(params):
    caps = [shape[1:] for shape in mim.draw_mim(params).shapes if shape[0] == "mimcap"]
    for index, (ax0, ay0, ax1, ay1) in enumerate(caps):
        for bx0, by0, bx1, by1 in caps[index + 1:]:
            gap = max(bx0 - ax1, ax0 - bx1, by0 - ay1, ay0 - by1)
            assert gap >= mim.CAP_SPACE


# WIDE METAL3
# Magic takes metal3 as wide where a square of more than 3 um fits inside it, so the strip of a row
# (l + 280 nm) is just not wide at l = 2.72 um and just wide at 2.725 um.
WIDE_CASES = [unit(name=f"wide_{w:g}_{l:g}_{'_'.join(map(str, counts))}{'_d' if dummies else ''}",
                   w=w, l=l, counts=counts, dummies=dummies)
              for w in (1, 1.005, 1.11, 1.115, 30)
              for l in (2.72, 2.725, 30)
              for counts, dummies in [((1,), True), ((1, 1, 4), True), ((1, 4, 1), False), ((1, 2, 2, 1), True)]]


def metal3(params):
    return [shape[1:] for shape in mim.draw_mim(params).shapes if shape[0] == "metal3"]


@pytest.mark.parametrize("params", WIDE_CASES, ids=lambda params: params.name)
def test_separate_metal3_keeps_the_wide_spacing(params):
    boxes = metal3(params)
    assert len(boxes) > 1
    for index, (ax0, ay0, ax1, ay1) in enumerate(boxes):
        for bx0, by0, bx1, by1 in boxes[index + 1:]:
            gap = max(bx0 - ax1, ax0 - bx1, by0 - ay1, ay0 - by1)
            assert gap <= 0 or gap >= mim.WIDE_SPACE, ((ax0, ay0, ax1, ay1), (bx0, by0, bx1, by1))


@pytest.mark.parametrize("w", [1, 1.11], ids=str)
def test_narrow_units_lengthen_the_strips(w):
    params = unit(w=w, l=3.46, counts=(1, 1, 4), dummies=True)
    boxes = metal3(params)
    cols = len(mim.build_grid(params)[0])
    last = (cols - 1) * (params.w_nm + mim.CAP_SPACE)
    tab = mim.tie_tab(last, params.w_nm, params.l_nm)
    spine = max(boxes, key=lambda box: box[2])
    assert spine[0] - tab[2] == mim.WIDE_SPACE
    assert spine[0] > last + params.w_nm + mim.PLATE_ENCLOSURE


@pytest.mark.parametrize("params", [params for params in MIMS if params.w >= 1.115]
                         + [unit(w=1.115, counts=(1, 4), dummies=True), unit(w=1, counts=(1, 1))],
                         ids=lambda params: params.name)
def test_other_strips_end_at_the_enclosure(params):
    boxes = metal3(params)
    cols = len(mim.build_grid(params)[0])
    right = (cols - 1) * (params.w_nm + mim.CAP_SPACE) + params.w_nm + mim.PLATE_ENCLOSURE
    strips = [box for box in boxes if box[0] == -mim.PLATE_ENCLOSURE]
    assert strips and all(box[2] == right for box in strips)


def test_single_net_stays_below_met5():
    layers = {shape[0] for shape in mim.draw_mim(unit(counts=(4,), dummies=True)).shapes}
    assert "metal5" not in layers and "via4" not in layers
    layers = {shape[0] for shape in mim.draw_mim(unit(counts=(1, 4))).shapes}
    assert {"metal5", "via4"} <= layers


# SIDECAR

@pytest.mark.parametrize("params", CASES, ids=lambda params: params.name)
def test_sidecar_lists_every_unit(params):
    info = sidecar_of(params)
    _, instances = parse_netlist(mim.netlist(params))
    names = {instance.name: instance for instance in instances}
    assert info["kind"] == "mim" and info["rings"] == [] and info["model"] == "sky130_fd_pr__cap_mim_m3_1"
    assert info["counts"] == list(params.counts) and info["dummies"] == params.dummies
    assert len(info["devices"]) == sum(params.counts)
    for device in info["devices"]:
        assert device["sensitive"] is False
        x0, y0, x1, y1 = device["bbox_um"]
        assert (x1 - x0, y1 - y0) == pytest.approx((params.w, params.l))
        row, col = device["slot"]
        assert info["grid"][row][col] == device["net"]
        assert names[device["netlist"]].nodes[0] == device["net"]
    slots = Counter(name for line in info["grid"] for name in line if name != ".")
    assert slots == {f"T{index}": count for index, count in enumerate(params.counts, start=1)}


# FAULT PATCHES

def test_width_fault_grows_only_the_first_net():
    sys.path.insert(0, str(FAULTS))
    try:
        import make_patches
    finally:
        sys.path.remove(str(FAULTS))
    for params in MIMS:
        text, header = make_patches.wider_first_net(params)
        wider = make_patches.grow(params.w_nm)
        assert (wider - params.w_nm) * 100 >= 3 * params.w_nm
        widths = Counter()
        lines = text.splitlines()
        for box, paint in zip(lines, lines[1:]):
            if paint == "paint mimcap":
                x0, _, x1, _ = (round(float(value[:-2]) * 1000) for value in box.split()[2:])
                widths[x1 - x0] += 1
        assert widths[wider] == params.counts[0]
        assert sum(widths.values()) == widths[wider] + widths[params.w_nm]
        assert any("T1" in line for line in header)
