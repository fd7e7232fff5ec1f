import math

import pytest

from locan.sizing import measure
from locan.sizing.measure import MeasureError

NAN = float("nan")


def single_pole(initial, change, tau, span=20.0):
    """Step at the tenth sample, 100 samples per time constant, window of span time constants."""
    spacing = tau / 100
    start = 10 * spacing
    times = [index * spacing for index in range(10 + int(span * 100) + 1)]
    values = [initial if time <= start else initial + change * (1 - math.exp(-(time - start) / tau))
              for time in times]
    return times, values, start, spacing


def unit_step(samples=100):
    """Ideal step from 0 to 1 V at t = 0 on a 1 s grid."""
    times = [float(index) for index in range(samples)]
    values = [0.0] + [1.0] * (samples - 1)
    return times, values


def low_pass(f3, per_decade=20):
    frequencies = [10 ** (2 + index / per_decade) for index in range(6 * per_decade + 1)]
    magnitudes = [1 / math.sqrt(1 + (frequency / f3) ** 2) for frequency in frequencies]
    return frequencies, magnitudes


# WRDATA FILES

def test_read_rows_gives_numbers_and_skips_blank_lines(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0.0  1.5\n\n 1e-9  -2.5e-3\n")
    assert measure.read_rows(path, 2) == [[0.0, 1.5], [1e-9, -2.5e-3]]


def test_read_rows_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_rows(tmp_path / "absent.dat", 2)


def test_read_rows_empty_file_raises(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("\n  \n")
    with pytest.raises(MeasureError, match="no rows"):
        measure.read_rows(path, 2)


def test_read_rows_non_numeric_field_raises(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("0.0 1.0\n1.0 volt\n")
    with pytest.raises(MeasureError, match="line 2"):
        measure.read_rows(path, 2)


@pytest.mark.parametrize("line", ["1.0", "1.0 2.0 3.0"])
def test_read_rows_wrong_column_count_raises(tmp_path, line):
    path = tmp_path / "run.dat"
    path.write_text(f"0.0 1.0\n{line}\n")
    with pytest.raises(MeasureError, match="line 2"):
        measure.read_rows(path, 2)


@pytest.mark.parametrize("field", ["nan", "inf", "-inf"])
def test_read_rows_non_finite_value_raises(tmp_path, field):
    path = tmp_path / "run.dat"
    path.write_text(f"0.0 1.0\n1.0 {field}\n")
    with pytest.raises(MeasureError, match="finite"):
        measure.read_rows(path, 2)


# STEP RESPONSE

@pytest.mark.parametrize("initial, change", [(0.2, 1.1), (1.3, -1.1)], ids=["rising", "falling"])
def test_settling_single_pole_gives_tau_and_band_time(initial, change):
    tau = 2e-6
    times, values, start, spacing = single_pole(initial, change, tau)
    t63, t_band, measured = measure.settling(times, values, start)
    assert t63 == pytest.approx(tau, abs=spacing)
    assert t_band == pytest.approx(tau * math.log(100), abs=spacing)
    assert measured == pytest.approx(change, rel=1e-6)


def test_settling_wider_band_gives_shorter_band_time():
    tau = 1e-6
    times, values, start, spacing = single_pole(0.0, 1.0, tau)
    _, t_band, _ = measure.settling(times, values, start, band=0.05)
    assert t_band == pytest.approx(tau * math.log(20), abs=spacing)


def test_settling_tail_just_inside_tenth_of_band_passes():
    times, values = unit_step()
    values[90] = 1 + 0.1 * 0.01 * 0.99
    assert measure.settling(times, values, 0.0)[2] == pytest.approx(1.0)


def test_settling_tail_just_outside_tenth_of_band_raises():
    times, values = unit_step()
    values[90] = 1 + 0.1 * 0.01 * 1.01
    with pytest.raises(MeasureError, match="not settled"):
        measure.settling(times, values, 0.0)


@pytest.mark.parametrize("initial, change", [(0.2, 1.1), (1.3, -1.1)], ids=["rising", "falling"])
def test_overshoot_of_a_single_pole_is_zero(initial, change):
    times, values, start, _ = single_pole(initial, change, 2e-6)
    assert measure.overshoot(times, values, start) == 0.0


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["rising", "falling"])
def test_overshoot_is_the_peak_beyond_the_final_value_in_the_sense_of_the_change(sign):
    times, values = unit_step()
    values = [0.7 + sign * value for value in values]
    values[40] = 0.7 + sign * 1.21
    values[60] = 0.7 + sign * 0.9        # an undershoot after it is not an overshoot
    assert measure.overshoot(times, values, 0.0) == pytest.approx(0.21)


def test_overshoot_keeps_the_largest_of_two_peaks_in_either_order():
    for first, second in ((1.05, 1.2), (1.2, 1.05)):
        times, values = unit_step()
        values[30], values[50] = first, second
        assert measure.overshoot(times, values, 0.0) == pytest.approx(0.2)


def test_overshoot_before_the_step_is_not_counted():
    times, _ = unit_step()
    values = [3.0] + [0.0] * 10 + [1.0] * 89        # a spike at the first sample, the step after 10 s
    assert measure.overshoot(times, values, 10.0) == 0.0


def test_overshoot_of_a_flat_response_or_a_short_one_fails():
    times, values = unit_step()
    with pytest.raises(MeasureError, match="too little"):
        measure.overshoot(times, [0.5] * len(times), 0.0)
    with pytest.raises(MeasureError, match="at least 10"):
        measure.overshoot(times[:5], values[:5], 0.0)


def test_settling_excursion_just_before_tail_is_timed_not_refused():
    times, values = unit_step()
    values[89] = 1.5
    t63, t_band, _ = measure.settling(times, values, 0.0)
    assert (t63, t_band) == (1.0, 89.0)


def test_settling_change_just_under_smallest_raises():
    times, values = unit_step()
    values = [value * 0.99 * measure.SMALLEST_CHANGE for value in values]
    with pytest.raises(MeasureError, match="too little"):
        measure.settling(times, values, 0.0)


def test_settling_change_just_over_smallest_passes():
    times, values = unit_step()
    values = [value * 1.01 * measure.SMALLEST_CHANGE for value in values]
    assert measure.settling(times, values, 0.0)[2] == pytest.approx(1.01 * measure.SMALLEST_CHANGE)


def test_settling_step_before_window_raises():
    times, values = unit_step()
    with pytest.raises(MeasureError, match="outside the window"):
        measure.settling(times, values, -0.5)


def test_settling_step_at_window_end_raises():
    times, values = unit_step()
    with pytest.raises(MeasureError, match="outside the window"):
        measure.settling(times, values, times[-1])


def test_settling_step_at_last_interval_passes():
    times = [float(index) for index in range(10)]
    values = [0.0] * 9 + [1.0]
    assert measure.settling(times, values, times[-2]) == (1.0, 0.0, 1.0)


def test_settling_nine_samples_raise_and_ten_pass():
    times, values = unit_step(10)
    assert measure.settling(times, values, 0.0)[2] == 1.0
    with pytest.raises(MeasureError, match="at least 10"):
        measure.settling(times[:9], values[:9], 0.0)


def test_settling_mismatched_lengths_raise():
    times, values = unit_step()
    with pytest.raises(MeasureError):
        measure.settling(times, values[:-1], 0.0)


@pytest.mark.parametrize("swap", [10, 50])
def test_settling_unsorted_times_raise(swap):
    times, values = unit_step()
    times[swap], times[swap + 1] = times[swap + 1], times[swap]
    with pytest.raises(MeasureError, match="increasing"):
        measure.settling(times, values, 0.0)


def test_settling_repeated_time_raises():
    times, values = unit_step()
    times[20] = times[19]
    with pytest.raises(MeasureError, match="increasing"):
        measure.settling(times, values, 0.0)


def test_settling_nan_final_value_raises():
    times, values = unit_step()
    values[-1] = NAN
    with pytest.raises(MeasureError):
        measure.settling(times, values, 0.0)


def test_settling_nan_sample_raises():
    times, values = unit_step()
    values[40] = NAN
    with pytest.raises(MeasureError):
        measure.settling(times, values, 0.0)


# AC TIME CONSTANT

def test_ac_time_constant_of_single_pole():
    f3 = 2e5
    frequencies, magnitudes = low_pass(f3)
    assert measure.ac_time_constant(frequencies, magnitudes) == pytest.approx(1 / (2 * math.pi * f3), rel=1e-3)


def test_ac_time_constant_is_relative_to_lowest_frequency():
    f3 = 3e4
    frequencies, magnitudes = low_pass(f3)
    scaled = [5.0 * magnitude for magnitude in magnitudes]
    assert measure.ac_time_constant(frequencies, scaled) == pytest.approx(1 / (2 * math.pi * f3), rel=1e-3)


def test_ac_time_constant_never_falling_3db_raises():
    frequencies, magnitudes = low_pass(1e9)
    with pytest.raises(MeasureError, match="3 dB"):
        measure.ac_time_constant(frequencies, magnitudes)


def test_ac_time_constant_last_point_just_above_corner_raises():
    with pytest.raises(MeasureError, match="3 dB"):
        measure.ac_time_constant([1.0, 10.0], [1.0, (1 + 1e-9) / math.sqrt(2)])


def test_ac_time_constant_last_point_just_below_corner_passes():
    tau = measure.ac_time_constant([1.0, 10.0], [1.0, (1 - 1e-9) / math.sqrt(2)])
    assert tau == pytest.approx(1 / (2 * math.pi * 10.0), rel=1e-6)


def test_ac_time_constant_zero_frequency_raises():
    with pytest.raises(MeasureError, match="positive"):
        measure.ac_time_constant([0.0, 10.0, 100.0], [1.0, 0.5, 0.1])


def test_ac_time_constant_negative_magnitude_raises():
    with pytest.raises(MeasureError, match="positive"):
        measure.ac_time_constant([1.0, 10.0, 100.0], [1.0, 0.5, -1e-12])


def test_ac_time_constant_zero_magnitude_after_lowest_passes():
    assert measure.ac_time_constant([1.0, 10.0], [1.0, 0.0]) > 0


def test_ac_time_constant_zero_at_lowest_frequency_raises():
    with pytest.raises(MeasureError, match="lowest frequency"):
        measure.ac_time_constant([1.0, 10.0, 100.0], [0.0, 0.5, 0.1])


def test_ac_time_constant_mismatched_lengths_raise():
    with pytest.raises(MeasureError):
        measure.ac_time_constant([1.0, 10.0, 100.0], [1.0, 0.5])


def test_ac_time_constant_unsorted_frequencies_raise():
    with pytest.raises(MeasureError, match="increasing"):
        measure.ac_time_constant([1.0, 100.0, 10.0], [1.0, 0.5, 0.1])


def test_ac_time_constant_single_point_raises():
    with pytest.raises(MeasureError, match="two points"):
        measure.ac_time_constant([1.0], [1.0])


def test_ac_time_constant_nan_magnitude_raises():
    with pytest.raises(MeasureError):
        measure.ac_time_constant([1.0, 10.0, 100.0, 1000.0], [1.0, NAN, 0.9, 0.5])


def test_ac_time_constant_nan_frequency_raises():
    with pytest.raises(MeasureError):
        measure.ac_time_constant([1.0, 10.0, NAN, 1000.0], [1.0, 0.9, 0.5, 0.1])


# SPREAD AND WORST CASES

def test_spread_of_two_values():
    mean, sigma, ratio = measure.spread([1.0, 3.0])
    assert (mean, sigma, ratio) == pytest.approx((2.0, math.sqrt(2), math.sqrt(2) / 2))


def test_spread_takes_any_iterable():
    assert measure.spread(value for value in (4, 4, 4))[:2] == (4.0, 0.0)


def test_spread_of_one_value_raises():
    with pytest.raises(MeasureError, match="at least two"):
        measure.spread([1.0])


@pytest.mark.parametrize("bad", [NAN, math.inf, "1.0", None])
def test_spread_non_finite_or_non_number_raises(bad):
    with pytest.raises(MeasureError):
        measure.spread([1.0, bad, 2.0])


def test_spread_zero_mean_raises_and_tiny_positive_passes():
    with pytest.raises(MeasureError, match="mean"):
        measure.spread([-1.0, 1.0])
    assert measure.spread([-1.0, 1.0 + 1e-9])[0] > 0


@pytest.mark.parametrize("figures", [{"ss": 0.8, "ff": 1.2}, {"ff": 1.2, "ss": 0.8}])
def test_lowest_picks_least_in_either_order(figures):
    assert measure.lowest(figures) == ("ss", 0.8)


@pytest.mark.parametrize("figures", [{"ss": 0.8, "ff": 1.2}, {"ff": 1.2, "ss": 0.8}])
def test_highest_picks_greatest_in_either_order(figures):
    assert measure.highest(figures) == ("ff", 1.2)


def test_lowest_and_highest_among_three_with_negative():
    figures = {"tt": 0.1, "ss": -0.3, "ff": 0.4}
    assert measure.lowest(figures) == ("ss", -0.3)
    assert measure.highest(figures) == ("ff", 0.4)


def test_extreme_accepts_pairs():
    assert measure.lowest([("a", 2.0), ("b", 1.0)]) == ("b", 1.0)


def test_extreme_of_nothing_raises():
    with pytest.raises(MeasureError):
        measure.lowest({})
    with pytest.raises(MeasureError):
        measure.highest({})


@pytest.mark.parametrize("bad", [NAN, math.inf, None])
def test_extreme_non_finite_raises(bad):
    with pytest.raises(MeasureError):
        measure.highest({"a": 1.0, "b": bad})


# SHOW TABLES

TABLE = """\
     device           m.x1.m1      m.x1.m2
         id           1.0e-08      2.0e-08
        vds           0.5          0.4
"""


def test_parse_show_reads_one_table():
    assert measure.parse_show(TABLE, ["id", "vds"]) == {
        "m.x1.m1": {"id": 1.0e-08, "vds": 0.5},
        "m.x1.m2": {"id": 2.0e-08, "vds": 0.4}}


def test_parse_show_merges_two_tables():
    log = ("No. of Data Rows : 1\n" + TABLE + "\n"
           "     device           m.x2.m1\n"
           "         id           3.0e-08\n"
           "        vds           0.3\n")
    devices = measure.parse_show(log, ["id", "vds"])
    assert sorted(devices) == ["m.x1.m1", "m.x1.m2", "m.x2.m1"]
    assert devices["m.x2.m1"] == {"id": 3.0e-08, "vds": 0.3}


def test_parse_show_keeps_only_parameters_asked_for():
    assert measure.parse_show(TABLE, ["id"]) == {"m.x1.m1": {"id": 1.0e-08}, "m.x1.m2": {"id": 2.0e-08}}


def test_parse_show_other_parameter_line_ends_table():
    log = ("     device           m.x1.m1\n"
           "         id           1.0e-08\n"
           "        vth           0.5\n"
           "        vds           0.5\n")
    with pytest.raises(MeasureError, match="lacks vds"):
        measure.parse_show(log, ["id", "vds"])


def test_parse_show_ignores_rows_after_table_end():
    log = TABLE + "        vth           0.5          0.6\n         id           garbled\n"
    assert measure.parse_show(log, ["id"])["m.x1.m2"] == {"id": 2.0e-08}


def test_parse_show_row_with_too_few_values_raises():
    log = TABLE.replace("0.5          0.4", "0.5")
    with pytest.raises(MeasureError, match="1 values for 2 devices"):
        measure.parse_show(log, ["id", "vds"])


def test_parse_show_row_with_too_many_values_raises():
    log = TABLE.replace("0.5          0.4", "0.5          0.4          0.3")
    with pytest.raises(MeasureError, match="3 values for 2 devices"):
        measure.parse_show(log, ["id", "vds"])


def test_parse_show_missing_parameter_raises():
    with pytest.raises(MeasureError, match="lacks vdsat"):
        measure.parse_show(TABLE, ["id", "vds", "vdsat"])


def test_parse_show_non_numeric_value_raises():
    log = TABLE.replace("2.0e-08", "n/a")
    with pytest.raises(MeasureError, match="id of m.x1.m2"):
        measure.parse_show(log, ["id", "vds"])


def test_parse_show_log_without_table_raises():
    with pytest.raises(MeasureError, match="no device table"):
        measure.parse_show("Circuit: loop\nNo. of Data Rows : 1\n", ["id"])


def test_parse_show_empty_log_raises():
    with pytest.raises(MeasureError, match="no device table"):
        measure.parse_show("", ["id"])


def test_parse_show_reads_table_as_ngspice_prints_it():
    # as printed by ngspice-45 for "show m : id vds vdsat"
    log = (" Mos1: Level 1 MOSfet model with Meyer capacitance model\n"
           "     device               m.x1.m2               m.x1.m1\n"
           "      model                    nm                    nm\n"
           "         id                 9e-06               4.5e-06\n"
           "        vds                     1                     1\n"
           "      vdsat                   0.3                   0.3\n")
    devices = measure.parse_show(log, ["id", "vds", "vdsat"])
    assert devices["m.x1.m1"] == {"id": 4.5e-06, "vds": 1.0, "vdsat": 0.3}


def test_parse_show_nan_value_raises():
    with pytest.raises(MeasureError):
        measure.parse_show(TABLE.replace("2.0e-08", "nan"), ["id", "vds"])


def test_parse_show_table_without_requested_parameters_raises():
    log = TABLE + "\n     device           m.x2.m1\n        vth           0.5\n"
    with pytest.raises(MeasureError, match="m.x2.m1"):
        measure.parse_show(log, ["id", "vds"])


# MARGIN

def test_margin_of_nmos_and_pmos():
    assert measure.margin({"vds": 0.5, "vdsat": 0.2}) == pytest.approx(0.3)
    assert measure.margin({"vds": -0.5, "vdsat": -0.2}) == pytest.approx(0.3)


def test_margin_in_triode_is_negative():
    assert measure.margin({"vds": 0.1, "vdsat": 0.25}) == pytest.approx(-0.15)


# COMPLIANCE

VOLTAGES = [0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5]


def test_compliance_current_just_past_tolerance_ends_at_previous_point():
    currents = [5.0, 1.0, 1.0, 1.0, 1.0, 1.0101, 0.2]
    assert measure.compliance(VOLTAGES, currents) == 1.0


def test_compliance_current_just_inside_tolerance_goes_on():
    currents = [5.0, 1.0, 1.0, 1.0, 1.0, 1.0099, 0.2]
    assert measure.compliance(VOLTAGES, currents) == 1.25


def test_compliance_falling_current_counts_too():
    currents = [1.0, 1.0, 1.0, 0.9899, 0.5, 0.2, 0.1]
    assert measure.compliance(VOLTAGES, currents) == 0.5


def test_compliance_ignores_points_below_reference():
    currents = [0.0, 3.0, 1.0, 1.0, 1.0, 0.5, 0.1]
    assert measure.compliance(VOLTAGES, currents) == 1.0


def test_compliance_follows_given_tolerance():
    currents = [1.0, 1.0, 1.0, 1.03, 1.06, 2.0, 3.0]
    assert measure.compliance(VOLTAGES, currents, tolerance=0.05) == 0.75
    assert measure.compliance(VOLTAGES, currents, tolerance=0.07) == 1.0


def test_compliance_inside_over_whole_sweep_raises():
    with pytest.raises(MeasureError, match="whole sweep"):
        measure.compliance(VOLTAGES, [1.0] * 6 + [1.0099])


def test_compliance_reference_just_off_grid_is_found():
    voltages = [0.0, 0.5 + 5e-10, 1.0, 1.5]
    assert measure.compliance(voltages, [1.0, 1.0, 1.0, 0.5]) == 1.0


def test_compliance_missing_reference_raises():
    voltages = [0.0, 0.5 + 2e-9, 1.0, 1.5]
    with pytest.raises(MeasureError, match="reference point"):
        measure.compliance(voltages, [1.0, 1.0, 1.0, 0.5])


def test_compliance_zero_current_at_reference_raises():
    with pytest.raises(MeasureError, match="zero"):
        measure.compliance(VOLTAGES, [1.0, 1.0, 0.0, 1.0, 1.0, 1.0, 0.5])


def test_compliance_mismatched_lengths_raise():
    with pytest.raises(MeasureError, match="one current"):
        measure.compliance(VOLTAGES, [1.0] * 6)


def test_compliance_unsorted_voltages_raise():
    voltages = [0.0, 0.5, 0.25, 0.75, 1.0, 1.25, 1.5]
    with pytest.raises(MeasureError, match="increasing"):
        measure.compliance(voltages, [1.0] * 6 + [0.5])


def test_compliance_nan_at_reference_raises():
    with pytest.raises(MeasureError):
        measure.compliance(VOLTAGES, [1.0, 1.0, NAN, 1.0, 1.0, 1.0, 0.5])


def test_compliance_nan_current_raises():
    with pytest.raises(MeasureError):
        measure.compliance(VOLTAGES, [1.0, 1.0, 1.0, NAN, 1.0, 1.0, 0.5])


# CHARGE TIME

def test_charge_time_of_gate_and_load():
    assert measure.charge_time(2e-12, 3e-12, 1.8, 1e-6) == pytest.approx(9e-6)


def test_charge_time_zero_capacitance_and_voltage_pass():
    assert measure.charge_time(0.0, 1e-12, 1.0, 1e-6) == pytest.approx(1e-6)
    assert measure.charge_time(1e-12, 0.0, 1.0, 1e-6) == pytest.approx(1e-6)
    assert measure.charge_time(1e-12, 1e-12, 0.0, 1e-6) == 0.0


@pytest.mark.parametrize("position", range(4))
def test_charge_time_just_negative_input_raises(position):
    inputs = [1e-12, 1e-12, 1.0, 1e-6]
    inputs[position] = -1e-30
    with pytest.raises(MeasureError, match="at least zero"):
        measure.charge_time(*inputs)


@pytest.mark.parametrize("bad", [NAN, math.inf, "1e-12", None])
def test_charge_time_non_finite_or_non_number_raises(bad):
    with pytest.raises(MeasureError):
        measure.charge_time(bad, 1e-12, 1.0, 1e-6)


def test_charge_time_zero_current_raises_and_tiny_current_passes():
    with pytest.raises(MeasureError, match="no current"):
        measure.charge_time(1e-12, 1e-12, 1.0, 0.0)
    assert measure.charge_time(1e-12, 1e-12, 1.0, 1e-30) == pytest.approx(2e18)


# BAND ENTRY

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]


def test_band_entry_last_value_just_outside_gives_window_and_false():
    values = [0.0, 0.5, 1.0, 1.0, 1.0, 1.0101]
    assert measure.band_entry(TIMES, values, 1.0) == (5.0, False)


def test_band_entry_last_value_just_inside_gives_entry_and_true():
    values = [0.0, 0.5, 1.0, 1.0, 1.0, 1.0099]
    assert measure.band_entry(TIMES, values, 1.0) == (1.0, True)


def test_band_entry_counts_last_excursion():
    values = [0.0, 1.0, 1.0, 0.98, 1.0, 1.0]
    assert measure.band_entry(TIMES, values, 1.0) == (3.0, True)


def test_band_entry_from_start():
    values = [0.0, 0.5, 1.0, 1.0, 1.0, 1.0]
    assert measure.band_entry(TIMES, values, 1.0, start=0.5) == (0.5, True)
    assert measure.band_entry(TIMES, values, 1.0, start=2.0) == (0.0, True)
    assert measure.band_entry(TIMES, [0.0] * 6, 1.0, start=2.0) == (3.0, False)


def test_band_entry_inside_throughout_gives_zero():
    assert measure.band_entry(TIMES, [1.0] * 6, 1.0) == (0.0, True)


def test_band_entry_negative_final():
    values = [0.0, -0.5, -0.995, -1.0, -1.0, -1.0]
    assert measure.band_entry(TIMES, values, -1.0) == (1.0, True)


def test_band_entry_follows_given_band():
    values = [0.0, 0.5, 0.97, 1.0, 1.0, 1.0]
    assert measure.band_entry(TIMES, values, 1.0, band=0.02) == (2.0, True)
    assert measure.band_entry(TIMES, values, 1.0, band=0.04) == (1.0, True)


@pytest.mark.parametrize("final", [0.0, NAN, math.inf])
def test_band_entry_bad_final_raises(final):
    with pytest.raises(MeasureError, match="final value"):
        measure.band_entry(TIMES, [1.0] * 6, final)


def test_band_entry_mismatched_lengths_raise():
    with pytest.raises(MeasureError, match="one value"):
        measure.band_entry(TIMES, [1.0] * 5, 1.0)


def test_band_entry_unsorted_times_raise():
    with pytest.raises(MeasureError, match="increasing"):
        measure.band_entry([0.0, 2.0, 1.0, 3.0], [1.0] * 4, 1.0)


def test_band_entry_nan_value_raises():
    with pytest.raises(MeasureError):
        measure.band_entry(TIMES, [0.0, 0.5, 1.0, 1.0, 1.0, NAN], 1.0)


# PRINTED VALUES

LOG = """\
Circuit: loop
t63 = 1.250000e-06
t63_fall = 2.5e-06
vout               =  9.000000e-01
"""


def test_printed_reads_named_values():
    assert measure.printed(LOG, ["t63", "vout"]) == {"t63": 1.25e-06, "vout": 0.9}


def test_printed_longer_name_with_same_start_does_not_count():
    assert measure.printed(LOG, ["t63_fall"]) == {"t63_fall": 2.5e-06}


def test_printed_name_twice_raises():
    with pytest.raises(MeasureError, match="2 times"):
        measure.printed(LOG + "t63 = 1.3e-06\n", ["t63"])


def test_printed_name_absent_raises():
    with pytest.raises(MeasureError, match="0 times"):
        measure.printed(LOG, ["t_band"])


def test_printed_indented_name_does_not_count():
    with pytest.raises(MeasureError, match="0 times"):
        measure.printed("  t_band = 1e-6\n", ["t_band"])


def test_printed_non_numeric_value_raises():
    with pytest.raises(MeasureError, match="not a number"):
        measure.printed("t63 = failed\n", ["t63"])


def test_printed_nan_value_raises():
    with pytest.raises(MeasureError):
        measure.printed("t63 = nan\n", ["t63"])
