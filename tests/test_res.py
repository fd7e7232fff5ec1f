import math
from decimal import Decimal

import pytest

from locan.primitives import cells, composed, res
from locan.primitives.layout import ParameterError
from locan.primitives.res import ResParams
from test_mos import parse_netlist

WIDTHS = [0.35, 0.69, 1.41, 2.85, 5.73]     # um, sky130_fd_pr__res_xhigh_po_0p35 ... _5p73
L_MIN = 0.35
L_MAX = 100
SEGMENTS_MAX = 64
HEAD = 2160                 # nm of xpc beyond the body
EXTRACTED_EXTRA = Decimal("0.16")           # um that Magic adds to the drawn body
STRINGS = [params for params in cells.CELLS if isinstance(params, ResParams)]
SAMPLES = STRINGS + [ResParams("odd", "res_xhigh_po", w=0.69, l=2, segments=5, taps=(1, 4)),
                     ResParams("single", "res_xhigh_po", w=5.73, l=L_MIN, segments=1),
                     ResParams("all_taps", "res_xhigh_po", w=2.85, l=1, segments=4, taps=(1, 2, 3))]


def string(**changes):
    values = {"name": "t", "device": "res_xhigh_po", "w": 0.35, "l": 13.5, "segments": 4, "taps": (), **changes}
    return ResParams(**values)


def refused(match, **changes):
    with pytest.raises(ParameterError, match=match):
        string(**changes).check()


# PARAMETER CHECKS

def test_width_table_matches_the_kit():
    assert [width / 1000 for width in res.WIDTHS] == WIDTHS


@pytest.mark.parametrize("w", WIDTHS)
def test_every_kit_width_at_the_shortest_length_passes(w):
    params = string(w=w, l=L_MIN, segments=1)
    params.check()
    assert res.draw_string(params).shapes


def test_longest_segment_and_most_segments_pass():
    string(l=L_MAX, segments=SEGMENTS_MAX, taps=(1, SEGMENTS_MAX - 1)).check()


@pytest.mark.parametrize("w", [0.5, 0.345, 0.355, 1.415, 5.735, 0])
def test_width_the_kit_does_not_model_fails(w):
    refused("not a width that the kit models", w=w)


@pytest.mark.parametrize("l", [round(L_MIN - 0.005, 3), L_MAX + 0.005, 0, -13.5])
def test_length_past_its_limits_fails(l):
    refused("L =", l=l)


def test_length_off_grid_fails():
    refused("grid", l=13.502)


@pytest.mark.parametrize("segments", [0, -1, SEGMENTS_MAX + 1])
def test_segment_count_past_its_limits_fails(segments):
    refused("segments =", segments=segments)


@pytest.mark.parametrize("taps", [(0,), (4,), (2, 2), (3, 1), (1, 5)], ids=["zero", "count", "twice", "falling", "past"])
def test_bad_tap_fails(taps):
    refused("taps =", taps=taps)


def test_last_junction_tap_passes():
    string(taps=(1, 3)).check()


def test_unknown_device_fails():
    refused("unknown device 'nokit'", device="nokit")


@pytest.mark.parametrize("key", ["w", "l"])
def test_nan_fails(key):
    refused(f"{key.upper()} = nan", **{key: math.nan})


@pytest.mark.parametrize("key, value", [("w", math.nan), ("l", math.nan), ("w", math.inf), ("l", -math.inf),
                                        ("w", "0.35"), ("l", "13.5"), ("w", True), ("l", True), ("l", None)])
def test_a_length_or_width_that_is_no_finite_number_says_so(key, value):
    with pytest.raises(ParameterError, match=f"{key.upper()} = .* is not a finite number of um") as caught:
        string(**{key: value}).check()
    assert "outside" not in str(caught.value) and " um is" not in str(caught.value)


@pytest.mark.parametrize("key", ["w", "l"])
def test_a_whole_number_too_large_for_a_float_is_refused(key):
    with pytest.raises(ParameterError, match=f"{key.upper()} = a whole number of 1329 bits is too large"):
        string(**{key: 10 ** 400}).check()


@pytest.mark.parametrize("key, value", [("w", "0.35"), ("l", "13.5"), ("segments", "4"), ("taps", "2"),
                                        ("taps", ("2",)), ("segments", 4.0)])
def test_text_or_fraction_fails(key, value):
    refused(f"{key[0].upper() if key in ('w', 'l') else key} =", **{key: value})


@pytest.mark.parametrize("key, value", [("w", True), ("l", True), ("segments", True), ("taps", (True,))])
def test_bool_fails(key, value):
    refused(f"{key[0].upper() if key in ('w', 'l') else key} =", **{key: value})


@pytest.mark.parametrize("bad", [string(name="bad_width", w=0.5), string(name="bad_kit", device="nokit"),
                                 string(name="bad_tap", taps=(4,)), string(name="bad_count", segments=0),
                                 string(name="bad_length", l=math.nan)], ids=lambda params: params.name)
def test_bad_string_writes_nothing(tmp_path, monkeypatch, bad):
    monkeypatch.setattr(cells, "CELLS", [cells.CELLS[0], bad])
    assert cells.main(["--root", str(tmp_path)]) == 2
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("params", STRINGS, ids=lambda params: params.name)
def test_listed_names_follow_the_scheme(params):
    assert params.name == res.cell_name(params.w, params.l, params.segments, params.taps)


def test_listed_strings_cover_the_plan():
    assert STRINGS[0].w == 0.35 and not STRINGS[0].taps
    assert STRINGS[1].w == 1.41 and len(STRINGS[1].taps) == 2


# NETLIST

@pytest.mark.parametrize("params", SAMPLES, ids=lambda params: params.name)
def test_netlist_is_one_chain_from_r0_to_r1_through_the_taps(params):
    (name, ports), instances = parse_netlist(res.netlist(params))
    taps = [f"T{index}" for index in range(1, len(params.taps) + 1)]
    assert name == params.name and ports == ["R0", "R1", *taps, "B"]
    model = f"sky130_fd_pr__res_xhigh_po_{params.w:.2f}".replace(".", "p")
    segments = [instance for instance in instances if not instance.name.startswith("XDUMMY")]
    assert [instance.name for instance in segments] == [f"XR{k}" for k in range(1, params.segments + 1)]

    # each segment starts where the one before ends, and no inner node is used twice
    node = "R0"
    seen = []
    for instance in segments:
        assert instance.model == model and instance.nodes[0] == node
        assert instance.nodes[2] == "B"
        assert "m" not in instance.params
        node = instance.nodes[1]
        seen.append(node)
    assert node == "R1"
    assert len(set(seen)) == len(seen)
    junctions = seen[:-1]
    assert [junctions[tap - 1] for tap in params.taps] == taps
    assert all(net.startswith("n") for index, net in enumerate(junctions, start=1) if index not in params.taps)


@pytest.mark.parametrize("params", SAMPLES, ids=lambda params: params.name)
def test_dummies_lie_on_b(params):
    _, instances = parse_netlist(res.netlist(params))
    dummies = [instance for instance in instances if instance.name.startswith("XDUMMY")]
    assert [instance.name for instance in dummies] == ["XDUMMY_L", "XDUMMY_R"]
    for instance in dummies:
        assert instance.nodes == ["B", "B", "B"]


# LAYOUT AGAINST NETLIST AND SIDECAR

def bodies(layout):
    return sorted(shape[1:] for shape in layout.shapes if shape[0] == "uhrpoly")


@pytest.mark.parametrize("params", SAMPLES, ids=lambda params: params.name)
def test_drawn_body_length_gives_the_netlist_l(params):
    layout = res.draw_string(params)
    _, instances = parse_netlist(res.netlist(params))
    by_name = {instance.name: instance for instance in instances}
    info = res.sidecar(params, layout)
    drawn = {tuple(round(value * 1000) for value in device["bbox_um"]): device["netlist"] for device in info["devices"]}
    for box in bodies(layout):
        x0, y0, x1, y1 = box
        assert x1 - x0 == params.w_nm
        instance = drawn.get(box)
        if instance is None:
            continue            # a dummy, checked below
        assert Decimal(by_name[instance].params["l"]) == Decimal(y1 - y0) / 1000 + EXTRACTED_EXTRA
    for name in ("XDUMMY_L", "XDUMMY_R"):
        assert Decimal(by_name[name].params["l"]) == Decimal(params.l_nm) / 1000 + EXTRACTED_EXTRA
    assert info["model_l_um"] == float(Decimal(params.l_nm) / 1000 + EXTRACTED_EXTRA)


@pytest.mark.parametrize("params", SAMPLES, ids=lambda params: params.name)
def test_every_body_has_a_head_at_each_end(params):
    layout = res.draw_string(params)
    heads = {shape[1:] for shape in layout.shapes if shape[0] == "xpc"}
    for x0, y0, x1, y1 in bodies(layout):
        assert (x0, y0 - HEAD, x1, y0) in heads
        assert (x0, y1, x1, y1 + HEAD) in heads
    assert len(heads) == 2 * len(bodies(layout)) == 2 * (params.segments + 2)


@pytest.mark.parametrize("params", SAMPLES, ids=lambda params: params.name)
def test_sidecar_boxes_are_the_segment_bodies_in_order(params):
    layout = res.draw_string(params)
    info = res.sidecar(params, layout)
    assert info["kind"] == "res" and info["rings"] == []
    assert info["segments"] == params.segments and info["taps"] == list(params.taps)
    devices = info["devices"]
    assert [device["name"] for device in devices] == [f"R{k}" for k in range(1, params.segments + 1)]
    assert [device["netlist"] for device in devices] == [f"XR{k}" for k in range(1, params.segments + 1)]
    boxes = [tuple(round(value * 1000) for value in device["bbox_um"]) for device in devices]
    drawn = bodies(layout)
    assert boxes == drawn[1:-1]         # the outer two bodies are the dummies
    assert all(a[2] < b[0] for a, b in zip(boxes, boxes[1:]))


@pytest.mark.parametrize("params", SAMPLES, ids=lambda params: params.name)
def test_port_order_agrees(params):
    layout = res.draw_string(params)
    (_, ports), _ = parse_netlist(res.netlist(params))
    assert layout.port_names() == ports == res.sidecar(params, layout)["ports"]
    metal = [shape[1:] for shape in layout.shapes if shape[0] == "metal1"]
    for name, layer, *box in layout.ports:
        assert layer == "metal1"
        assert any(m[0] <= box[0] and m[1] <= box[1] and box[2] <= m[2] and box[3] <= m[3] for m in metal), name


@pytest.mark.parametrize("params", SAMPLES, ids=lambda params: params.name)
def test_one_li_bridge_per_junction(params):
    layout = res.draw_string(params)
    pitch = params.w_nm + res.GAP
    li = {shape[1:] for shape in layout.shapes if shape[0] == "locali"}
    for junction in range(1, params.segments):
        top = junction % 2 == 1
        y0, y1 = (params.l_nm, params.l_nm + HEAD) if top else (-HEAD, 0)
        assert (junction * pitch, y0, (junction + 1) * pitch + params.w_nm, y1) in li, junction


# STRING IN A GUARD RING

RINGED = [params for params in cells.CELLS
          if isinstance(params, composed.RingedParams) and isinstance(params.inner, ResParams)]


def test_one_ringed_string_is_listed():
    assert [params.inner for params in RINGED] == [STRINGS[0]]
    assert RINGED[0].name == f"{STRINGS[0].name}_ptap"


@pytest.mark.parametrize("kind, passes", [("ptap", True), ("nwell", False), ("nokit", False)])
def test_only_a_ptap_ring_guards_a_string(kind, passes):
    params = composed.RingedParams("ringed", string(), kind)
    if passes:
        params.check()
    else:
        with pytest.raises(ParameterError):
            params.check()


def test_ringed_string_refuses_a_bad_string():
    with pytest.raises(ParameterError, match="not a width"):
        composed.RingedParams("ringed", string(w=0.5), "ptap").check()


@pytest.mark.parametrize("params", RINGED, ids=lambda params: params.name)
def test_ringed_sidecar_tags_every_segment(params):
    layout = composed.draw_ringed(params)
    info = composed.sidecar(params, layout)
    inner = res.sidecar(params.inner, res.draw_string(params.inner))
    dx, dy = layout.offset
    assert info["ports"] == inner["ports"] == layout.port_names()
    assert len(info["devices"]) == params.inner.segments
    for device, own in zip(info["devices"], inner["devices"]):
        assert device["name"] == f"XCORE/{own['name']}"
        assert device["type"] == "resistor" and device["sensitive"] is True
        moved = [own["bbox_um"][0] + dx / 1000, own["bbox_um"][1] + dy / 1000,
                 own["bbox_um"][2] + dx / 1000, own["bbox_um"][3] + dy / 1000]
        assert device["bbox_um"] == pytest.approx(moved, abs=1e-9)
    ring = info["rings"][0]
    assert ring["kind"] == "ptap"
    hole = ring["hole_um"]
    for device in info["devices"]:
        x0, y0, x1, y1 = device["bbox_um"]
        assert hole[0] < x0 and hole[1] < y0 and x1 < hole[2] and y1 < hole[3]


@pytest.mark.parametrize("params", RINGED, ids=lambda params: params.name)
def test_ringed_netlist_places_the_string(params):
    text = composed.netlist(params)
    assert res.netlist(params.inner).rstrip("\n") in text
    assert f"XCORE R0 R1 B {params.inner.name}" in text
    assert f".subckt {params.name} R0 R1 B" in text
