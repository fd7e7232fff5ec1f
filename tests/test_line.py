import math

import pytest

from locan.post import line
from locan.post.tc import CurveError

SUPPLIES = [round(1.4 + 0.05 * index, 2) for index in range(12)]        # 1.4 to 1.95 V


def curve(shape):
    return SUPPLIES, [shape(supply) for supply in SUPPLIES]


def test_rising_line_is_its_slope_over_the_nominal_value():
    figure = line.line_figure(*curve(lambda vdd: 0.70 + 1e-3 * (vdd - 1.8)))
    assert figure == pytest.approx(1e-3 / (0.70) * 100, rel=1e-9)


def test_falling_line_reads_the_same_as_rising():
    rising = line.line_figure(*curve(lambda vdd: 0.70 + 2e-3 * (vdd - 1.8)))
    falling = line.line_figure(*curve(lambda vdd: 0.70 - 2e-3 * (vdd - 1.8)))
    assert falling == pytest.approx(rising, rel=1e-9) and falling > 0


def test_a_hump_counts_its_peak_and_not_the_end_points():
    # ends equal, peak 1 mV above them at 1.65 V
    supplies, values = curve(lambda vdd: 0.70 + 1e-3 * (1 - ((vdd - 1.675) / 0.275) ** 2))
    assert values[0] == pytest.approx(values[-1])
    figure = line.line_figure(supplies, values)
    peak, low = max(values), min(values)
    assert figure == pytest.approx((peak - low) / values[SUPPLIES.index(1.8)] / 0.55 * 100, rel=1e-9)
    assert figure > 0.2


def test_the_widest_excursion_is_found_in_either_order():
    for first, second in ((0.702, 0.699), (0.699, 0.702)):
        supplies, values = curve(lambda vdd: 0.70)
        values[2], values[9] = first, second
        assert line.line_figure(supplies, values) == pytest.approx(0.003 / 0.70 / 0.55 * 100, rel=1e-9)


def test_points_outside_the_span_are_left_out():
    supplies, values = curve(lambda vdd: 0.70)
    supplies, values = [1.2] + supplies + [2.0], [0.5] + values + [0.9]
    assert line.line_figure(supplies, values) == 0.0


def test_just_short_of_either_end_of_the_span_fails():
    with pytest.raises(CurveError, match="does not cover"):
        line.line_figure(SUPPLIES[1:], [0.7] * 11)
    with pytest.raises(CurveError, match="does not cover"):
        line.line_figure(SUPPLIES[:-1], [0.7] * 11)


@pytest.mark.parametrize("values, match", [([0.7] * 11 + [math.nan], "not a finite"),
                                           ([0.7] * 11, "against"),
                                           ([0.0] * 12, "not positive")])
def test_garbled_curves_fail(values, match):
    with pytest.raises(CurveError, match=match):
        line.line_figure(SUPPLIES, values)


def test_a_sweep_without_the_nominal_point_fails():
    supplies = [1.4, 1.5, 1.6, 1.7, 1.85, 1.95]
    with pytest.raises(CurveError, match="no point at 1.8"):
        line.line_figure(supplies, [0.7] * 6)


def write(folder, rows, log="Circuit: line\nNo. of Data Rows : 12\n"):
    (folder / "line.txt").write_text("".join(f" {vdd:.6e} {value:.6e}\n" for vdd, value in rows))
    (folder / "run.log").write_text(log)


def test_main_prints_the_figure(tmp_path, capsys, monkeypatch):
    write(tmp_path, zip(SUPPLIES, [0.70 + 1e-3 * (vdd - 1.8) for vdd in SUPPLIES]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line.main([]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "line" and float(value) == pytest.approx(0.142857, rel=1e-4)


@pytest.mark.parametrize("log", ["Warning : Nodeset on non-existent node - xdut.a, ignored\n",
                                 "Error on line 12 : unknown subckt: xdut vdd 0 nokit\n"])
def test_a_log_that_names_a_missing_node_fails(tmp_path, capsys, monkeypatch, log):
    write(tmp_path, zip(SUPPLIES, [0.70] * 12), log)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line.main([]) == 1
    assert "ngspice says" in capsys.readouterr().err


def test_missing_or_garbled_files_fail(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line.main([]) == 1
    write(tmp_path, zip(SUPPLIES, [0.70] * 12))
    (tmp_path / "line.txt").write_text("1.4 0.7\n1.45 x\n")
    assert line.main([]) == 1
    (tmp_path / "run.log").unlink()
    assert line.main([]) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_without_signoff_dir_or_arguments_it_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert line.main([]) == 1
