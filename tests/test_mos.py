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
