import itertools

import pytest

from locan.primitives import matched, mim
from locan.primitives.layout import ParameterError

# the mirror rule: a diode of 1 or 2 units and one to three outputs of 1 to 4 units
MIRROR_SETS = [(diode, *outputs) for diode in (1, 2) for n in (1, 2, 3)
               for outputs in itertools.product((1, 2, 3, 4), repeat=n)]
# the MIM rule: T1 of 1 or 2 units and one to three more nets of 1, 2, 4 or 8 units
MIM_SETS = [(first, *others) for first in (1, 2) for n in (1, 2, 3)
            for others in itertools.product((1, 2, 4, 8), repeat=n)]

# count sets that still have no placement, each with its reason (none at present)
MIRROR_MISSES = {}
MIM_MISSES = {}


def refusals(build, sets):
    refused = []
    for counts in sets:
        try:
            build(counts)
        except ParameterError:
            refused.append(counts)
    return refused


def test_the_rules_hold_their_counts():
    assert len(MIRROR_SETS) == 168 and len(set(MIRROR_SETS)) == 168
    assert len(MIM_SETS) == 168 and len(set(MIM_SETS)) == 168


@pytest.mark.parametrize("style", ["compact", "island"])
def test_every_mirror_set_of_the_rule_is_placed(style):
    def build(counts):
        matched.build_array(matched.MirrorParams("t", "nfet_01v8", w=1, l=1, counts=counts, style=style))
    assert refusals(build, MIRROR_SETS) == sorted(MIRROR_MISSES)


def test_every_mim_set_of_the_rule_is_placed():
    def build(counts):
        mim.build_grid(mim.MimParams("t", "cap_mim_m3_1", w=5, l=5, counts=counts))
    assert refusals(build, MIM_SETS) == sorted(MIM_MISSES)


def test_dealing_in_the_own_order_misses_a_set_that_another_order_places():
    groups = [("1", 2), ("2", 2), ("3", 1)]
    own = matched.deal(groups, 1, 5)
    assert not matched.pair_fits(own)
    other = matched.deal(groups, 1, 5, order=(2, 0, 1))
    assert list(other) == ["1", "2", "3"], "the groups come back in their own order"
    assert matched.pair_fits(other)
    assert other == {"1": [(0, 1), (0, 3)], "2": [(0, 0), (0, 4)], "3": [(0, 2)]}


def test_the_mirror_rule_reads_the_diode_first_whichever_order_dealt_it():
    groups = [("0", 2), ("1", 3), ("2", 1)]
    for order in itertools.permutations(range(3)):
        placed = matched.deal(groups, 3, 2, order)
        assert placed is None or list(placed) == ["0", "1", "2"]


def test_a_set_that_its_own_order_places_keeps_that_pattern():
    # these were placed in their own order before other orders were tried
    for counts, fits in [((1, 4), matched.pair_fits), ((1, 8), matched.pair_fits), ((2, 2), matched.pair_fits),
                         ((1, 1, 2, 4), matched.mirror_fits)]:
        groups = [(str(index), count) for index, count in enumerate(counts, start=1)]
        rows, cols, placed = matched.place("t", groups, fits)
        assert placed == matched.deal(groups, rows, cols)


def test_a_set_that_no_order_places_is_still_refused():
    with pytest.raises(ParameterError, match="centroids"):
        mim.build_grid(mim.MimParams("t", "cap_mim_m3_1", w=5, l=5, counts=(1,) * 9))
