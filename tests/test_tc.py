import math

import pytest

from locan.post import tc
from locan.post.tc import CurveError, box_tc, read_curve, slope, worst

TEMPERATURES = list(range(-40, 90, 5))      # C, mean 22.5
TEMPERATURE_MEAN = (-40 + 85) / 2
SPAN = 125
V0 = 1.2                                    # V


def linear(gain):
    return [V0 + gain * (temperature - 27) for temperature in TEMPERATURES]


def linear_tc(gain):
    return abs(gain) * SPAN / ((V0 + gain * (TEMPERATURE_MEAN - 27)) * SPAN) * 1e6


def write_curve(path, temperatures, values):
    path.write_text("".join(f" {temperature!r} {value!r}\n" for temperature, value in zip(temperatures, values)))
    return path


# SHAPES

def test_flat_curve_has_zero_tc():
    assert box_tc(TEMPERATURES, [V0] * len(TEMPERATURES)) == 0
    assert slope(TEMPERATURES, [V0] * len(TEMPERATURES)) == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("gain", [20e-6, -20e-6], ids=["rising", "falling"])
def test_linear_curve(gain):
    assert box_tc(TEMPERATURES, linear(gain)) == pytest.approx(linear_tc(gain), rel=1e-12)
    assert slope(TEMPERATURES, linear(gain)) == pytest.approx(gain, rel=1e-9)


def test_bowed_curve():
    # A 2.5 C grid puts the peak at 22.5 C on a point, so the spread is exactly c * 62.5**2.
    curvature, step, half = 1e-6, 2.5, 25
    temperatures = [22.5 + step * index for index in range(-half, half + 1)]
    values = [V0 - curvature * (temperature - 22.5) ** 2 for temperature in temperatures]
    square_mean = step ** 2 * half * (half + 1) / 3
    expected = curvature * 62.5 ** 2 / ((V0 - curvature * square_mean) * SPAN) * 1e6
    assert box_tc(temperatures, values) == pytest.approx(expected, rel=1e-12)
    assert slope(temperatures, values) == pytest.approx(0, abs=1e-15)


def test_descending_curve_matches_ascending():
    values = linear(20e-6)
    descending = TEMPERATURES[::-1], values[::-1]
    assert box_tc(*descending) == box_tc(TEMPERATURES, values)
    assert slope(*descending) == slope(TEMPERATURES, values)


@pytest.mark.parametrize("target", [150.001, 149.999])
def test_tc_near_specification_limit(target):
    gain = target * 1e-6 * V0 / (1 + target * 1e-6 * (27 - TEMPERATURE_MEAN))
    result = box_tc(TEMPERATURES, linear(gain))
    assert result == pytest.approx(linear_tc(gain), rel=1e-9)
    assert result == pytest.approx(target, rel=1e-9)
    assert (result > 150) == (target > 150)


# WORST CURVE

@pytest.mark.parametrize("order", [["flat", "rising"], ["rising", "flat"]])
def test_worst_picks_larger_tc(order):
    curves = {"flat": (TEMPERATURES, [V0] * len(TEMPERATURES)), "rising": (TEMPERATURES, linear(30e-6))}
    name, result = worst({name: curves[name] for name in order})
    assert name == "rising"
    assert result == pytest.approx(linear_tc(30e-6), rel=1e-12)


def test_worst_tie_keeps_first():
    curve = (TEMPERATURES, linear(30e-6))
    assert worst({"first": curve, "second": curve})[0] == "first"


def test_worst_without_curves_fails():
    with pytest.raises(CurveError):
        worst({})


# BAD CURVES

BAD_CURVES = {
    "temperatures_none": (None, [1.2, 1.2, 1.2]),
    "values_none": ([0, 10, 20], None),
    "empty": ([], []),
    "one_point": ([27], [1.2]),
    "two_points": ([0, 27], [1.2, 1.2]),
    "unequal_lengths": ([0, 10, 20], [1.2, 1.2]),
    "nan": ([0, 10, 20], [1.2, math.nan, 1.2]),
    "inf": ([0, 10, 20], [1.2, math.inf, 1.2]),
    "temperature_inf": ([0, 10, -math.inf], [1.2, 1.2, 1.2]),
    "string": ([0, 10, 20], [1.2, "1.2", 1.2]),
    "bool": ([0, 10, 20], [1.2, True, 1.2]),
    "value_none": ([0, 10, 20], [1.2, None, 1.2]),
    "repeated_temperature": ([0, 10, 10], [1.2, 1.2, 1.2]),
}


@pytest.mark.parametrize("function", [box_tc, slope])
@pytest.mark.parametrize("curve", BAD_CURVES.values(), ids=BAD_CURVES.keys())
def test_bad_curve_fails(function, curve):
    with pytest.raises(CurveError):
        function(*curve)


@pytest.mark.parametrize("values", [[-0.1, 0, 0.1], [-1.2, -1.2, -1.1]], ids=["zero_mean", "negative_mean"])
def test_mean_not_positive_fails(values):
    with pytest.raises(CurveError, match="not positive"):
        box_tc([0, 10, 20], values)


# WRDATA FILES

def test_read_curve_picks_column(tmp_path):
    path = tmp_path / "temp.txt"
    path.write_text(" -40 1.1 -40 2.1\n\n 27 1.2 27 2.2\n 85 1.3 85 2.3\n")
    assert read_curve(path) == ([-40, 27, 85], [1.1, 1.2, 1.3])
    assert read_curve(path, column=3) == ([-40, 27, 85], [2.1, 2.2, 2.3])


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("", "no data"),
    (" -40 1.2\n 27 abc\n", "line 2: not a number"),
    (" -40 1.2\n 27\n", "line 2: 1 columns"),
], ids=["missing", "empty", "garbled", "one_column"])
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "temp.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CurveError, match=message) as failure:
        read_curve(path)
    assert str(path) in str(failure.value)


# COMMAND LINE

CLEAN_LOG = "Circuit: temp\nNo. of Data Rows : 26\n"


def clean_log(folder):
    path = folder / "run.log"
    path.write_text(CLEAN_LOG)
    return str(path)


def test_main_prints_tc(tmp_path, capsys):
    path = write_curve(tmp_path / "curve.txt", TEMPERATURES, linear(20e-6))
    assert tc.main([str(path), "--log", clean_log(tmp_path)]) == 0
    name, equals, number = capsys.readouterr().out.split()
    assert (name, equals) == ("tc", "=")
    assert float(number) == pytest.approx(linear_tc(20e-6), rel=1e-5)


def test_main_reads_signoff_dir(tmp_path, capsys, monkeypatch):
    write_curve(tmp_path / "temp.txt", TEMPERATURES, linear(-20e-6))
    clean_log(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tc.main(["--name", "tc_falling"]) == 0
    assert capsys.readouterr().out == f"tc_falling = {linear_tc(-20e-6):.6g}\n"


def test_main_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "temp.txt"
    path.write_text(" -40 1.2\n 27 abc\n")
    assert tc.main([str(path), "--log", clean_log(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_main_without_file_or_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tc.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("log", ["Warning : Nodeset on non-existent node - xdut.a, ignored\n",
                                 "Error: unknown subckt: xdut\n"])
def test_main_fails_on_a_log_that_names_a_missing_node(tmp_path, capsys, log):
    path = write_curve(tmp_path / "temp.txt", TEMPERATURES, linear(20e-6))
    (tmp_path / "run.log").write_text(log)
    assert tc.main([str(path), "--log", str(tmp_path / "run.log")]) == 1
    assert "ngspice says" in capsys.readouterr().err


def test_main_without_a_log_fails(tmp_path, capsys):
    path = write_curve(tmp_path / "temp.txt", TEMPERATURES, linear(20e-6))
    assert tc.main([str(path), "--log", str(tmp_path / "missing.log")]) == 1
    assert "cannot be read" in capsys.readouterr().err
