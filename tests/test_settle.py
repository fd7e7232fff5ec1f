import math

import pytest

from locan.post import settle
from locan.post.tc import CurveError

TARGET = 0.75
STEP = 1e-6


def ramp_to(target, start, reach, stop, step=STEP):
    """Times and values that stay at 0 until start, rise linearly to target at reach and then hold."""
    times, values = [], []
    count = int(round(stop / step))
    for index in range(count + 1):
        time = index * step
        share = 0.0 if time <= start else min((time - start) / (reach - start), 1.0)
        times.append(time)
        values.append(target * share)
    return times, values


def test_a_linear_rise_settles_where_it_enters_the_band():
    times, values = ramp_to(TARGET, 10e-6, 110e-6, 300e-6)
    found = settle.settling(times, values, TARGET, 10e-6, 300e-6)
    # the rise enters the 1 % band at 99 % of its span: 10 us + 0.99 * 100 us
    assert found == pytest.approx(99e-6, rel=1e-6)


def test_an_overshoot_counts_its_last_exit_from_the_band():
    times, values = ramp_to(TARGET, 0, 20e-6, 300e-6)
    # 2 % above the band from 50 to 80 us, then back
    values = [value * 1.02 if 50e-6 <= time <= 80e-6 else value for time, value in zip(times, values)]
    found = settle.settling(times, values, TARGET, 0, 300e-6)
    assert 80e-6 < found <= 81e-6


def test_just_inside_and_just_outside_the_band():
    times = [index * STEP for index in range(101)]
    inside = [TARGET * (1 + 0.0099)] * 101
    outside = [TARGET * (1 + 0.0101)] * 50 + [TARGET] * 51
    assert settle.settling(times, inside, TARGET, 0, 100e-6) == 0.0
    assert settle.settling(times, outside, TARGET, 0, 100e-6) == pytest.approx(49.5e-6, rel=0.02)


def test_a_waveform_outside_at_the_end_gives_the_window_length():
    times, values = ramp_to(TARGET, 0, 20e-6, 300e-6)
    values = [0.0] * len(values)          # a dead core
    assert settle.settling(times, values, TARGET, 5e-6, 300e-6) == pytest.approx(295e-6)


def test_the_slowest_window_is_reported_in_either_order():
    for late_first in (True, False):
        first = (5e-6, 60e-6) if late_first else (5e-6, 25e-6)
        second = (300e-6, 320e-6) if late_first else (300e-6, 355e-6)
        times, values = [], []
        for time_index in range(601):
            time = time_index * STEP
            if time < 300e-6:
                edge, reach = first
            else:
                edge, reach = second
            share = 0.0 if time <= edge else min((time - edge) / (reach - edge), 1.0)
            times.append(time)
            values.append(TARGET * share)
        pairs = settle.windows([5e-6, 300e-6], [295e-6, 600e-6])
        each, slowest = settle.figures(times, values, TARGET, 100e-9, pairs)
        assert slowest == max(each)
        assert slowest == pytest.approx((first[1] - first[0] if late_first else second[1] - second[0]) * 0.99, rel=0.01)


def test_a_core_without_current_at_its_operating_point_fails():
    times, values = ramp_to(TARGET, 0, 20e-6, 300e-6)
    pairs = settle.windows([0], [300e-6])
    with pytest.raises(CurveError, match="not running"):
        settle.figures(times, values, TARGET, 0.5e-9, pairs)
    assert settle.figures(times, values, TARGET, settle.MIN_CURRENT * 1.01, pairs)[1] > 0


@pytest.mark.parametrize("edges, ends, match", [([], [], "no edge"), ([0, 1e-4], [2e-4], "against"),
                                                 ([1e-4], [1e-4], "not a span"),
                                                 ([0, 1e-4], [2e-4, 3e-4], "overlap"),
                                                 ([math.nan], [1e-4], "not a span")])
def test_bad_windows_fail(edges, ends, match):
    with pytest.raises(CurveError, match=match):
        settle.windows(edges, ends)


def test_a_waveform_that_ends_before_its_window_fails():
    times, values = ramp_to(TARGET, 0, 20e-6, 100e-6)
    with pytest.raises(CurveError, match="before the window"):
        settle.settling(times, values, TARGET, 0, 300e-6)


@pytest.mark.parametrize("target", [0.0, math.nan, None])
def test_a_bad_operating_value_fails(target):
    times, values = ramp_to(TARGET, 0, 20e-6, 100e-6)
    with pytest.raises(CurveError, match="operating value"):
        settle.settling(times, values, target, 0, 100e-6)


# COMMAND LINE

LOG = "Circuit: enable\nvref_op = 7.500000e-01\nidd_op = 1.300000e-07\nNo. of Data Rows : 301\n"


def write(folder, rows, log=LOG):
    (folder / "settle.txt").write_text("".join(f" {time:.9e} {value:.9e}\n" for time, value in rows))
    (folder / "run.log").write_text(log)


def test_main_prints_each_window_and_the_slowest(tmp_path, capsys, monkeypatch):
    write(tmp_path, zip(*ramp_to(TARGET, 10e-6, 110e-6, 300e-6)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["--edges", "10e-6", "--ends", "300e-6", "--each", "t_first"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("t_first = ") and lines[1].startswith("t_settle = ")
    assert float(lines[1].split()[-1]) == pytest.approx(99.0, rel=1e-3)


@pytest.mark.parametrize("log, match", [
    ("vref_op = 7.5e-01\nidd_op = 1.3e-07\nWarning : Nodeset on non-existent node - xdut.a, ignored\n", "ngspice says"),
    ("idd_op = 1.3e-07\n", "no vref_op"),
    ("vref_op = 7.5e-01\nvref_op = 7.5e-01\nidd_op = 1.3e-07\n", "2 times"),
    ("vref_op = abc\nidd_op = 1.3e-07\n", "not a number"),
    ("vref_op = 7.5e-01\nidd_op = 1.0e-10\n", "not running"),
])
def test_main_fails_on_a_bad_log(tmp_path, capsys, monkeypatch, log, match):
    write(tmp_path, zip(*ramp_to(TARGET, 10e-6, 110e-6, 300e-6)), log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["--edges", "10e-6", "--ends", "300e-6"]) == 1
    assert match in capsys.readouterr().err


def test_main_fails_on_a_garbled_or_missing_waveform(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write(tmp_path, [])
    (tmp_path / "settle.txt").write_text(" 0 0.1\n 1e-6 abc\n")
    assert settle.main(["--edges", "0", "--ends", "1e-6"]) == 1
    (tmp_path / "settle.txt").unlink()
    assert settle.main(["--edges", "0", "--ends", "1e-6"]) == 1
    assert capsys.readouterr().err.count("error: ") == 2
