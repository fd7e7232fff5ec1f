import math

import pytest

from locan.post import compliance, noise
from locan.post.tc import CurveError

# NOISE

FREQUENCIES = [10 * 10 ** (index / 20) for index in range(61)]      # 10 Hz to 10 kHz, 20 a decade


def white(density):
    return FREQUENCIES, [density] * len(FREQUENCIES)


def test_white_noise_integrates_to_density_times_root_bandwidth():
    assert noise.integrated(*white(1e-6)) == pytest.approx(1e-6 * math.sqrt(10e3 - 10), rel=1e-9)


def test_flicker_noise_against_its_closed_form():
    # S(f) = K / f in V^2/Hz integrates to K ln(1000); trapezoids on 20 points a decade read it within 1 %
    k = 1e-10
    densities = [math.sqrt(k / frequency) for frequency in FREQUENCIES]
    assert noise.integrated(FREQUENCIES, densities) == pytest.approx(math.sqrt(k * math.log(1000)), rel=0.01)


def test_a_factor_of_two_in_density_doubles_the_figure():
    assert noise.integrated(*white(2e-6)) == pytest.approx(2 * noise.integrated(*white(1e-6)), rel=1e-12)


@pytest.mark.parametrize("bad, match", [(-1e-9, "not positive"), (0.0, "not positive"), (math.nan, "not a finite")])
def test_a_negative_zero_or_nan_density_anywhere_fails(bad, match):
    for where in (0, 30, 60):
        frequencies, densities = white(1e-6)
        densities[where] = bad
        with pytest.raises(CurveError, match=match):
            noise.integrated(frequencies, densities)


def test_a_spectrum_short_of_either_end_fails():
    frequencies, densities = white(1e-6)
    with pytest.raises(CurveError, match="does not cover"):
        noise.integrated(frequencies[1:], densities[1:])
    with pytest.raises(CurveError, match="does not cover"):
        noise.integrated(frequencies[:-1], densities[:-1])


def write_noise(folder, frequencies, densities, total):
    (folder / "noise.txt").write_text("".join(f" {f:.9e} {d:.9e}\n" for f, d in zip(frequencies, densities)))
    (folder / "run.log").write_text(f"Circuit: noise\nonoise_total = {total:.9e}\n")


def test_main_prints_the_own_integral_when_ngspice_agrees(tmp_path, capsys, monkeypatch):
    frequencies, densities = white(1e-6)
    own = noise.integrated(frequencies, densities)
    write_noise(tmp_path, frequencies, densities, own * 1.04)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 0
    assert capsys.readouterr().out == f"vn_rms = {own * 1e6:.5g}\n"


@pytest.mark.parametrize("ratio", [1.06, 0.94, 2.0, 0.5])
def test_main_fails_when_ngspice_total_differs(tmp_path, capsys, monkeypatch, ratio):
    frequencies, densities = white(1e-6)
    write_noise(tmp_path, frequencies, densities, noise.integrated(frequencies, densities) * ratio)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 1
    assert "integrates to" in capsys.readouterr().err


def test_main_fails_on_a_missing_total_or_a_missing_node(tmp_path, capsys, monkeypatch):
    frequencies, densities = white(1e-6)
    write_noise(tmp_path, frequencies, densities, 1e-4)
    (tmp_path / "run.log").write_text("Circuit: noise\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main([]) == 1
    (tmp_path / "run.log").write_text("Warning : Nodeset on non-existent node - xdut.a, ignored\nonoise_total = 1e-4\n")
    assert noise.main([]) == 1
    (tmp_path / "noise.txt").write_text(" 10 abc\n")
    (tmp_path / "run.log").write_text("onoise_total = 1e-4\n")
    assert noise.main([]) == 1
    assert capsys.readouterr().err.count("error: ") == 3


# COMPLIANCE

VOLTAGES = [round(0.2 + 0.01 * index, 2) for index in range(161)]     # 0.2 to 1.8 V


def droop(knee, nominal=7.7e-9):
    """A current flat to knee volts and falling 10 % a 100 mV above it."""
    return [nominal * (1 - max(0.0, voltage - knee)) for voltage in VOLTAGES]


def test_the_knee_plus_the_band_is_found():
    # 1 % of droop at 1 per volt past the knee is 10 mV
    assert compliance.compliance(VOLTAGES, droop(1.5)) == pytest.approx(1.51, abs=1e-9)


def test_just_inside_and_just_outside_the_band():
    flat = [7.7e-9] * len(VOLTAGES)
    inside = [value * (1 - 0.0099) if voltage > 1.0 else value for voltage, value in zip(VOLTAGES, flat)]
    outside = [value * (1 - 0.0101) if voltage > 1.0 else value for voltage, value in zip(VOLTAGES, flat)]
    assert compliance.compliance(VOLTAGES, inside) == VOLTAGES[-1]
    assert 1.0 <= compliance.compliance(VOLTAGES, outside) <= 1.01


def test_a_rise_counts_like_a_fall():
    up = [value * (1 + 0.02) if voltage > 1.2 else value for voltage, value in zip(VOLTAGES, [7.7e-9] * 161)]
    assert 1.2 <= compliance.compliance(VOLTAGES, up) <= 1.21


def test_points_below_the_reference_are_not_judged():
    low = [value * 0.5 if voltage < 0.4 else value for voltage, value in zip(VOLTAGES, droop(1.5))]
    assert compliance.compliance(VOLTAGES, low) == pytest.approx(1.51, abs=1e-9)


@pytest.mark.parametrize("voltages, currents, match", [
    ([0.2, 0.3, 0.4], [1e-9] * 3, "no point at 0.5"),
    ([0.5, 0.6, 0.6], [1e-9] * 3, "do not ascend"),
    ([0.5, 0.6, 0.7], [0.0] * 3, "not positive"),
    ([0.5, 0.6, 0.7], [1e-9, math.nan, 1e-9], "not a finite"),
    ([0.5, 0.6], [1e-9] * 2, "at least 3"),
])
def test_bad_sweeps_fail(voltages, currents, match):
    with pytest.raises(CurveError, match=match):
        compliance.compliance(voltages, currents)


def test_main_reads_the_run_and_fails_on_a_missing_node(tmp_path, capsys, monkeypatch):
    (tmp_path / "compliance.txt").write_text("".join(f" {v:.6e} {i:.9e}\n" for v, i in zip(VOLTAGES, droop(1.5))))
    (tmp_path / "run.log").write_text("Circuit: ibias\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert compliance.main([]) == 0
    assert capsys.readouterr().out == "compliance_v = 1.51\n"
    (tmp_path / "run.log").write_text("Warning : Nodeset on non-existent node - xcomp.a, ignored\n")
    assert compliance.main([]) == 1
    assert "ngspice says" in capsys.readouterr().err
