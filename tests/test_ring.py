import pytest

from locan.primitives import ring
from locan.primitives.layout import ParameterError
from locan.primitives.ring import RingParams

OPENING_MIN = {"ptap": 1.0, "nwell": 1.27}   # um
KINDS = list(OPENING_MIN)


@pytest.mark.parametrize("kind", KINDS)
def test_minimum_opening_passes(kind):
    side = OPENING_MIN[kind]
    params = RingParams("r", kind, inner_w=side, inner_h=side)
    params.check()
    assert ring.draw_ring(params).port_names() == ["B"]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("key", ["inner_w", "inner_h"])
def test_opening_below_minimum_fails(kind, key):
    side = OPENING_MIN[kind]
    params = RingParams("r", kind, inner_w=side, inner_h=side)
    setattr(params, key, round(side - 0.005, 3))
    with pytest.raises(ParameterError, match=key):
        params.check()


@pytest.mark.parametrize("key", ["inner_w", "inner_h"])
def test_off_grid_opening_fails(key):
    params = RingParams("r", "ptap", inner_w=2, inner_h=2)
    setattr(params, key, 2.002)
    with pytest.raises(ParameterError, match="grid"):
        params.check()


@pytest.mark.parametrize("key", ["inner_w", "inner_h"])
@pytest.mark.parametrize("value, says", [(float("nan"), "not a finite number"), (float("inf"), "not a finite number"),
                                         ("2", "not a finite number"), (True, "not a finite number"),
                                         (None, "not a finite number"), (10 ** 400, "too large")])
def test_a_garbled_opening_is_refused(key, value, says):
    params = RingParams("r", "ptap", inner_w=2, inner_h=2)
    setattr(params, key, value)
    with pytest.raises(ParameterError, match=f"{key} = .* {says}"):
        params.check()


@pytest.mark.parametrize("key", ["inner_w", "inner_h"])
def test_largest_opening_passes_and_one_step_above_fails(key):
    params = RingParams("r", "ptap", inner_w=2, inner_h=2)
    setattr(params, key, ring.MAX_OPENING / 1000)
    params.check()
    setattr(params, key, ring.MAX_OPENING / 1000 + 0.005)
    with pytest.raises(ParameterError, match="above"):
        params.check()


def test_unknown_kind_fails():
    with pytest.raises(ParameterError, match="unknown ring"):
        RingParams("r", "nokit", inner_w=2, inner_h=2).check()


@pytest.mark.parametrize("params", [RingParams("r", "nokit", 2, 2), RingParams("r", "ptap", 0.995, 2),
                                    RingParams("r", "nwell", 2, 0.995)])
def test_bad_parameters_write_nothing(tmp_path, params):
    with pytest.raises(ParameterError):
        ring.build(params, tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("kind", KINDS)
def test_netlist_holds_no_device(kind):
    lines = [line.split() for line in ring.netlist(RingParams("r", kind, 2, 2)).splitlines()]
    lines = [fields for fields in lines if fields and not fields[0].startswith("*")]
    assert lines == [[".subckt", "r", "B"], [".ends"]]
