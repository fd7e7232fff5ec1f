import math

import pytest

from locan.vref import mc
from locan.vref.mc import McError


def test_statistics_of_a_known_set():
    figures = mc.statistics([0.74, 0.76, 0.75])
    assert figures["mean"] == pytest.approx(0.75)
    assert figures["sigma"] == pytest.approx(0.01)
    assert figures["sigma_mean"] == pytest.approx(0.01 / 0.75)
    assert figures["three_sigma_mean"] == pytest.approx(0.03 / 0.75)
    assert (figures["lowest"], figures["highest"]) == (0.74, 0.76)


def test_lowest_and_highest_in_either_order():
    for values in ([0.70, 0.80, 0.75], [0.80, 0.70, 0.75], [0.75, 0.80, 0.70]):
        figures = mc.statistics(values)
        assert (figures["lowest"], figures["highest"]) == (0.70, 0.80)


@pytest.mark.parametrize("values, match", [([0.75], "at least 2"), ([0.75, math.nan], "not a finite"),
                                           ([0.75, True], "not a finite"), ([0.0, 0.0], "not positive"),
                                           ([0.75, "0.7"], "not a finite")])
def test_bad_sets_fail(values, match):
    with pytest.raises(McError, match=match):
        mc.statistics(values)


def test_histogram_counts_every_value_once():
    values = [0.70 + 0.001 * index for index in range(101)]
    lines = mc.histogram(values)
    assert len(lines) == mc.BINS
    assert sum(int(line.split()[-1]) for line in lines) == 101


LOG = "Circuit: vref mc\nvref = 7.58e-01\nisub_na = 1.84e+01\ninjector_share = 6.9e-08\n"


def test_printed_reads_the_three_figures():
    assert mc.printed(LOG) == {"vref": 0.758, "isub_na": 18.4, "injector_share": 6.9e-08}


@pytest.mark.parametrize("log, match", [(LOG.replace("isub_na = 1.84e+01\n", ""), "prints no isub_na"),
                                        (LOG + "vref = 7.6e-01\n", "twice"),
                                        (LOG.replace("1.84e+01", "abc"), "not a number"),
                                        (LOG + "Warning : Nodeset on non-existent node - xdut.a, ignored\n",
                                         "non-existent"),
                                        ("", "prints no")])
def test_printed_refuses_a_bad_log(log, match):
    with pytest.raises(McError, match=match):
        mc.printed(log)


def fake_results(samples, release_samples, low_at=None, share_at=None):
    results = []
    for seed in range(1, samples + 1):
        value = 0.75 + 0.001 * ((seed * 7) % 11 - 5)
        results.append((("mismatch", "tt_mm", seed, 27, 1.8), {"vref": value, "isub_na": 18.0, "injector_share": 1e-7}))
        results.append((("global", "mc", seed, 27, 1.8), {"vref": value * 1.01, "isub_na": 18.0, "injector_share": 1e-7}))
    for corner in mc.CORNERS:
        for temp, vdd in mc.RELEASE_POINTS:
            for seed in range(1, release_samples + 1):
                kind = f"release_{corner}_{temp:g}_{vdd:g}"
                low = 0.5 if (kind, seed) == low_at else 2.0
                share = 3.0 if (kind, seed) == share_at else 1e-6
                results.append(((kind, f"{corner}_mm", seed, temp, vdd),
                                {"vref": 0.75, "isub_na": low, "injector_share": share}))
    return results


def test_report_finds_the_lowest_current_and_the_largest_share_wherever_they_lie():
    for where in (("release_tt_-40_1.4", 1), ("release_fs_85_1.95", 2)):
        text, figures = mc.report(fake_results(40, 2, low_at=where, share_at=where), 40, 2, when="2026-12-25")
        assert figures["lowest"][0] == 0.5 and figures["largest"][0] == 3.0
        assert f"seed {where[1]}" in figures["lowest"][1]
        assert "UNDER the bound" in text and "OVER the limit" in text
    text, _ = mc.report(fake_results(40, 2), 40, 2, when="2026-12-25")
    assert "above the bound" in text and "under the limit" in text
    assert text.splitlines()[1].startswith("# make mc on 2026-12-25")


def test_report_refuses_a_missing_sample():
    results = fake_results(40, 2)
    with pytest.raises(McError, match="expected"):
        mc.report(results[1:], 40, 2)
    with pytest.raises(McError, match="expected"):
        mc.report(results[:-1], 40, 2)


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(McError, match="PDK_ROOT"):
        mc.deck("tt_mm", 1, 27, 1.8)


def test_reading_runs_that_are_missing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(mc, "RUNS", tmp_path / "mc")
    with pytest.raises(McError, match="no run log"):
        mc.read_all(40, 1)
