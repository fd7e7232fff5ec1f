import dataclasses
import json
from collections import Counter, namedtuple

import pytest

from locan.primitives import mos
from locan.primitives.layout import ParameterError
from locan.primitives.mos import MosParams, draw_mos

W_MIN = 0.42
L_MIN = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "nfet_g5v0d10v5": 0.5,
         "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}
STEP = 0.005                # um, one grid step
PORTS = ["D", "G", "S", "B"]

Instance = namedtuple("Instance", "name nodes model params")


def smallest(device, **changes):
    values = {"name": "t", "device": device, "w": W_MIN, "l": L_MIN[device], **changes}
    return MosParams(**values)


def below(value):
    return round(value - STEP, 3)


def parse_netlist(text):
    subckt, instances = None, []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            assert subckt is None, "two .subckt lines"
            subckt = (fields[1], fields[2:])
        elif keyword == ".ends":
            continue
        elif keyword.startswith("x"):
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            plain = [field for field in fields if "=" not in field]
            instances.append(Instance(plain[0], plain[1:-1], plain[-1], params))
        else:
            raise AssertionError(f"unexpected netlist line {line!r}")
    return subckt, instances


# PARAMETER CHECKS

def test_device_table_matches_the_kit():
    assert set(mos.DEVICES) == set(L_MIN)


@pytest.mark.parametrize("device", L_MIN)
def test_minimum_size_passes(device):
    params = smallest(device)
    params.check()
    assert mos.draw_mos(params).shapes


@pytest.mark.parametrize("device", L_MIN)
def test_w_below_minimum_fails(device):
    with pytest.raises(ParameterError, match="W ="):
        smallest(device, w=below(W_MIN)).check()


@pytest.mark.parametrize("device", L_MIN)
def test_l_below_minimum_fails(device):
    with pytest.raises(ParameterError, match="L ="):
        smallest(device, l=below(L_MIN[device])).check()


@pytest.mark.parametrize("device", L_MIN)
@pytest.mark.parametrize("key", ["stack", "fingers"])
def test_zero_count_fails(device, key):
    with pytest.raises(ParameterError, match=key):
        smallest(device, **{key: 0}).check()


def test_unknown_device_fails():
    with pytest.raises(ParameterError, match="unknown device"):
        MosParams("t", "nokit_fet", w=1, l=1).check()


@pytest.mark.parametrize("key, value", [("w", 1.002), ("l", 0.151)])
def test_off_grid_fails(key, value):
    with pytest.raises(ParameterError, match="grid"):
        smallest("nfet_01v8", **{key: value}).check()


@pytest.mark.parametrize("key, value", [("w", float("nan")), ("w", "1"), ("w", None), ("w", True),
                                        ("w", float("inf")), ("l", float("nan")), ("l", "0.15"), ("l", False)])
def test_garbled_size_fails(key, value):
    with pytest.raises(ParameterError, match=f"{key.upper()} = "):
        smallest("nfet_01v8", **{key: value}).check()


@pytest.mark.parametrize("key", ["w", "l"])
def test_a_whole_number_too_large_for_a_float_is_refused(key):
    with pytest.raises(ParameterError, match=f"{key.upper()} = a whole number of 1329 bits, must be a finite"):
        smallest("nfet_01v8", **{key: 10 ** 400}).check()


def test_a_large_whole_number_that_a_float_holds_is_judged_by_its_size():
    with pytest.raises(ParameterError, match="outside"):
        smallest("nfet_01v8", w=10 ** 300).check()


@pytest.mark.parametrize("key", ["stack", "fingers"])
@pytest.mark.parametrize("value", [float("nan"), "2", True, 2.0])
def test_garbled_count_fails(key, value):
    with pytest.raises(ParameterError, match=key):
        smallest("nfet_01v8", **{key: value}).check()


BAD = [smallest("nfet_01v8", w=below(W_MIN)),
       smallest("pfet_01v8_lvt", l=below(0.35)),
       smallest("nfet_g5v0d10v5", l=below(0.5)),
       smallest("pfet_01v8", stack=0),
       smallest("nfet_01v8_lvt", fingers=0),
       smallest("nfet_01v8", w=float("nan")),
       smallest("pfet_01v8", w="1"),
       MosParams("t", "nokit_fet", w=1, l=1)]


@pytest.mark.parametrize("params", BAD)
def test_bad_parameters_write_nothing(tmp_path, params):
    with pytest.raises(ParameterError):
        mos.build(params, tmp_path)
    assert list(tmp_path.iterdir()) == []


# NETLIST

SHAPES = [dict(stack=1, fingers=1), dict(stack=4, fingers=1), dict(stack=1, fingers=3),
          dict(stack=3, fingers=2), dict(stack=2, fingers=3, dummies=True),
          dict(stack=1, fingers=1, dummies=True)]
NETLIST_CASES = [smallest(device, name=f"u_{device}_{index}", **shape)
                 for device in L_MIN for index, shape in enumerate(SHAPES)]


@pytest.mark.parametrize("params", NETLIST_CASES, ids=[params.name for params in NETLIST_CASES])
def test_netlist_devices(params):
    text = mos.netlist(params)
    (name, ports), instances = parse_netlist(text)
    assert name == params.name
    assert ports == PORTS
    assert not any(token.lower().startswith("m=") for token in text.split())

    expected = params.stack * params.fingers + (2 if params.dummies else 0)
    assert len(instances) == expected
    for instance in instances:
        assert instance.model == f"sky130_fd_pr__{params.device}"
        assert set(instance.params) == {"w", "l"}
        assert float(instance.params["w"]) == pytest.approx(params.w, abs=1e-9)
        assert float(instance.params["l"]) == pytest.approx(params.l, abs=1e-9)
        assert len(instance.nodes) == 4
        assert instance.nodes[3] == "B"


@pytest.mark.parametrize("params", NETLIST_CASES, ids=[params.name for params in NETLIST_CASES])
def test_netlist_stacks(params):
    _, instances = parse_netlist(mos.netlist(params))
    active = [instance for instance in instances if not instance.name.upper().startswith("XDUMMY")]
    internal = {f"n{finger}_{k}" for finger in range(1, params.fingers + 1) for k in range(1, params.stack)}

    # every unit is gated by G, and each finger is a chain from S to D
    assert {instance.nodes[1] for instance in active} == {"G"}
    channel_nodes = {node for instance in active for node in (instance.nodes[0], instance.nodes[2])}
    assert channel_nodes - {"S", "D"} == internal
    ends = Counter(node for instance in active for node in (instance.nodes[0], instance.nodes[2]))
    assert all(ends[node] == 2 for node in internal)
    assert ends["S"] == ends["D"] == params.fingers
    assert all(instance.nodes[0] != instance.nodes[2] for instance in active)

    # dummies are off and shorted
    dummies = [instance for instance in instances if instance not in active]
    assert len(dummies) == (2 if params.dummies else 0)
    for dummy in dummies:
        assert dummy.nodes[1] == "B"
        assert dummy.nodes[0] == dummy.nodes[2]
        assert dummy.nodes[0] in ("S", "D")


def test_build_writes_three_views(tmp_path):
    params = smallest("nfet_01v8", name="u_views", stack=2, fingers=2)
    written = mos.build(params, tmp_path)
    assert sorted(path.relative_to(tmp_path).as_posix() for path in written) == [
        "spice/u_views.spice", "tags/u_views.json", "tcl/u_views.tcl"]
    tags = json.loads((tmp_path / "tags" / "u_views.json").read_text())
    _, instances = parse_netlist((tmp_path / "spice" / "u_views.spice").read_text())
    assert tags["ports"] == PORTS
    assert tags["merged"]["units"] == [instance.name for instance in instances]


def test_thick_oxide_marker_covers_the_whole_cell():
    params = MosParams("hv", "nfet_g5v0d10v5", w=0.42, l=0.5, fingers=3, dummies=True)
    layout = draw_mos(params)
    assert len(layout.hints) == 1
    mask, *box = layout.hints[0]
    x0, y0, x1, y1 = layout.extent()
    assert mask == "HVI"
    assert box[0] < x0 and box[1] < y0 and box[2] > x1 and box[3] > y1


def test_thin_oxide_cell_has_no_marker():
    assert draw_mos(MosParams("lv", "nfet_01v8", w=1, l=1)).hints == []


# FOLDED STACKS

def folded(**changes):
    values = {"name": "f", "device": "pfet_01v8_lvt", "w": 0.42, "l": 20, "stack": 8, "rows": 4, **changes}
    return MosParams(**values)


@pytest.mark.parametrize("rows", [0, -1, 9, 2.0, "2", True, None, 10**400])
def test_row_count_out_of_range_or_not_whole_is_refused(tmp_path, rows):
    with pytest.raises(ParameterError, match="rows = .* must be a whole number from 1 to the stack count 8"):
        mos.build(folded(rows=rows), tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("changes, message", [
    (dict(rows=3), "rows = 3 does not divide the stack of 8 gates"),
    (dict(rows=5), "rows = 5 does not divide the stack of 8 gates"),
    (dict(fingers=2), "only a stack of one finger"),
    (dict(dummies=True), "only a stack of one finger"),
    (dict(w=20), "only a stack of one finger, without dummies and in one band"),
    (dict(device="nfet_01v8", l=0.15, stack=4, rows=2), "make a folded row 0.51 um long, under the 0.55 um"),
])
def test_fold_that_the_generator_cannot_draw_is_refused(tmp_path, changes, message):
    with pytest.raises(ParameterError, match=message):
        mos.build(folded(**changes), tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_shortest_folded_row_is_drawn():
    draw_mos(folded(device="nfet_01v8", l=0.55, stack=3, rows=3))
    draw_mos(folded(device="nfet_01v8", l=0.17, stack=4, rows=2))


@pytest.mark.parametrize("rows", [1, 2, 4, 8])
def test_folding_keeps_the_netlist(rows):
    def body(params):
        return mos.netlist(params).splitlines()[2:]
    assert body(folded(rows=rows)) == body(folded(rows=1))


def layers(layout, name):
    return [shape[1:] for shape in layout.shapes if shape[0] == name]


@pytest.mark.parametrize("rows", [2, 3, 4])
def test_folded_rows_each_have_a_tap_and_turn_on_alternate_sides(rows):
    params = folded(device="nfet_01v8", l=10, stack=12, rows=rows)
    layout = draw_mos(params)
    strips = layers(layout, "ndiff")
    assert len(strips) == rows
    assert len(layers(layout, "psc")) == rows
    assert len(layers(layout, "nfet")) == params.stack
    right = strips[0][2]

    # the li straps that span two rows alternate right, left, right
    tall = [box for box in layers(layout, "locali") if box[3] - box[1] > layout.bands[1][1] - layout.bands[0][1]]
    assert len(tall) == rows - 1
    sides = ["right" if box[2] > right / 2 else "left" for box in sorted(tall, key=lambda box: box[1])]
    assert sides == ["right" if row % 2 == 0 else "left" for row in range(rows - 1)]

    # D is labelled on the top row, at the end where the serpentine stops
    ports = {port[0]: port for port in layout.ports}
    assert ports["D"][3] > layout.bands[-1][1] and ports["S"][3] < layout.bands[0][3]
    assert sum(1 for shape in layout.shapes if shape[0] == "metal2") == 2


def test_folded_box_is_narrower_and_about_as_large():
    one = draw_mos(folded(rows=1))
    four = draw_mos(folded(rows=4))
    (ax0, ay0, ax1, ay1), (bx0, by0, bx1, by1) = one.extent(), four.extent()
    assert (bx1 - bx0) < (ax1 - ax0) / 3
    assert (bx1 - bx0) * (by1 - by0) < 1.5 * (ax1 - ax0) * (ay1 - ay0)


def test_listed_cell_names_carry_their_row_count():
    from locan.primitives import cells
    for params in cells.CELLS:
        if isinstance(params, MosParams):
            assert params.name.endswith(f"_r{params.rows}") == (params.rows > 1), params.name


# RANDOM DRAW OF UNIT DEVICES
# A fixed seed, so the same shapes are drawn in every run. Each draw is either refused with a
# ParameterError or drawn with every diffusion within the latch-up reach and the netlist of
# its unfolded stack.

def draws(count, seed=22):
    import random
    chance = random.Random(seed)
    for index in range(count):
        device = chance.choice(sorted(L_MIN))
        stack = chance.choice([1, 2, 4, 6, 8, 12, 16, 20, 32])
        divisors = [rows for rows in range(1, stack + 1) if stack % rows == 0]
        rows = chance.choice(divisors + [stack + 1, 3])
        yield MosParams(f"draw_{index}", device, w=chance.choice([0.42, 0.5, 1, 2.8, 13, 20]),
                        l=chance.choice([L_MIN[device], 0.5, 1, 4, 10, 20]), stack=stack,
                        fingers=chance.choice([1, 1, 1, 2]), dummies=chance.random() < 0.2, rows=rows)


def test_random_draw_is_drawn_or_refused():
    from test_latchup import latch_up_misses
    drawn = refused = folds = 0
    for params in draws(60):
        try:
            params.check()
        except ParameterError:
            refused += 1
            continue
        layout = draw_mos(params)
        assert latch_up_misses(layout.shapes) == [], params
        unfolded = mos.netlist(dataclasses.replace(params, rows=1))
        assert mos.netlist(params) == unfolded
        drawn += 1
        folds += params.rows > 1
    assert drawn + refused == 60
    assert drawn and refused and folds
