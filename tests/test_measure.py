# ------------------------------------------------------------------ test_measure.py
# Known-answer and bad-input checks of the measurements

import math

import numpy as np
import pytest

from measure import (average_power, correction, crossings, frequency, model_error, overlap, period_counts,
                     phase_errors, slips, worst)


def edge_train(rises, ramp, step, stop):
    """Triangle wave from -1 to 1 whose rising crossings of 0 fall exactly on rises."""
    corners = np.ravel([[rise - ramp, rise + ramp] for rise in rises])
    levels = np.tile([-1.0, 1.0], len(rises))
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, corners, levels)


# ------------------------------------------------------------------ crossings
TRIANGLE_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRIANGLE_V = [0.0, 2.0, 0.0, 2.0, 0.0]


def test_rising_crossings_of_triangle():
    assert crossings(TRIANGLE_T, TRIANGLE_V, 1.0) == pytest.approx([0.5, 2.5])


def test_falling_crossings_of_triangle():
    assert crossings(TRIANGLE_T, TRIANGLE_V, 1.0, "fall") == pytest.approx([1.5, 3.5])


def test_both_edges_in_time_order():
    found = crossings(TRIANGLE_T, TRIANGLE_V, 1.0, "both")

    assert found == pytest.approx([0.5, 1.5, 2.5, 3.5])


def test_level_moves_the_crossing():
    assert crossings(TRIANGLE_T, TRIANGLE_V, 0.5) == pytest.approx([0.25, 2.25])
    assert crossings(TRIANGLE_T, TRIANGLE_V, 0.5, "fall") == pytest.approx([1.75, 3.75])


def test_sample_on_level_counts_once():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 1.0, 2.0, 1.0, 0.0]

    assert crossings(t, v, 1.0, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 1.0, "fall") == pytest.approx([3.0])


def test_sine_crossings_at_5p76_ghz():
    f = 5.76e9
    t = np.arange(0.0, 4e-9, 0.37e-12)
    v = 0.6 + 0.5 * np.sin(2 * math.pi * f * t + 0.3)
    first_rise = (2 * math.pi - 0.3) / (2 * math.pi * f)

    rises = crossings(t, v, 0.6)
    falls = crossings(t, v, 0.6, "fall")

    assert rises[0] == pytest.approx(first_rise, abs=1e-15)
    assert np.diff(rises) == pytest.approx(1 / f, abs=1e-15)
    assert falls[0] == pytest.approx(first_rise - 0.5 / f, abs=1e-15)


def test_no_crossing_gives_empty_array():
    assert crossings([0.0, 1.0, 2.0], [0.1, 0.2, 0.3], 1.0).size == 0



# ------------------------------------------------------------------ period_counts
def divided(f, ratios, step=0.5e-12, vdd=1.2):
    """Tank sine at f and a div pulse whose rising edges follow each ratio in turn,
    half a tank cycle after a tank crossing so that no edge sits on one."""
    periods = np.cumsum([0.0] + list(ratios)) / f + 0.5 / f
    t = np.arange(0.0, periods[-1] + 2 / f, step)
    tank = 0.6 * np.sin(2 * math.pi * f * t)
    div = np.zeros_like(t)
    for edge in periods:
        div[(t >= edge) & (t < edge + 1 / f)] = vdd
    return t, tank, div


def test_period_counts_follow_the_ratio():
    t, tank, div = divided(6e9, [30, 31, 30])

    found = period_counts(t, tank, div, 0.6)

    assert found[:, 2].tolist() == [30, 31, 30]
    assert found[:, 1] - found[:, 0] == pytest.approx(np.array([30, 31, 30]) / 6e9, abs=1e-12)


def test_period_counts_of_a_slow_divider():
    t, tank, div = divided(6e9, [40, 60])

    assert period_counts(t, tank, div, 0.6)[:, 2].tolist() == [40, 60]


def test_period_counts_read_rising_div_edges():
    t, tank, div = divided(6e9, [30, 31])

    inverted = period_counts(t, tank, 1.2 - div, 0.6)

    assert inverted[0, 0] == pytest.approx(1.5 / 6e9, abs=1e-12)


def test_period_counts_need_two_div_edges():
    t, tank, div = divided(6e9, [30])
    div[t > 20 / 6e9] = 0.0

    with pytest.raises(ValueError):
        period_counts(t, tank, div, 0.6)


def test_period_counts_reject_garbled_traces():
    t, tank, div = divided(6e9, [30, 31])
    tank[100] = math.nan

    with pytest.raises(ValueError):
        period_counts(t, tank, div, 0.6)
    with pytest.raises(ValueError):
        period_counts(t[:-1], tank[:-1], div, 0.6)

BAD_TRACES = {
    "lengths differ":   ([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise"),
    "one sample":       ([0.0], [0.0], 0.5, "rise"),
    "no samples":       ([], [], 0.5, "rise"),
    "time repeats":     ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    "time runs back":   ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5, "rise"),
    "NaN in v":         ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], 0.5, "rise"),
    "inf in t":         ([0.0, 1.0, math.inf], [0.0, 1.0, 0.0], 0.5, "rise"),
    "NaN level":        ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], math.nan, "rise"),
    "unknown edge":     ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, "up"),
}


@pytest.mark.parametrize("t, v, level, edge", BAD_TRACES.values(), ids=BAD_TRACES.keys())
def test_bad_trace_fails(t, v, level, edge):
    with pytest.raises(ValueError):
        crossings(t, v, level, edge)


# ------------------------------------------------------------------ frequency
def test_frequency_of_192_mhz_sine():
    t = np.arange(0.0, 50e-9, 5e-12)
    v = np.sin(2 * math.pi * 192e6 * t + 1.0)

    assert frequency(t, v, 0.0) == pytest.approx(192e6, rel=1e-6)


def test_frequency_skips_start_up():
    rises = [0.5e-9, 1.5e-9, 2.5e-9, 3.0e-9, 3.5e-9, 4.0e-9, 4.5e-9]
    t, v = edge_train(rises, 0.1e-9, 1e-12, 4.7e-9)

    assert frequency(t, v, 0.0) == pytest.approx(6 / 4.0e-9, rel=1e-9)
    assert frequency(t, v, 0.0, skip=3) == pytest.approx(2e9, rel=1e-9)


def test_frequency_uses_rising_edges_only():
    rises = [1e-9, 2e-9, 3e-9, 5e-9]
    t, v = edge_train(rises, 0.1e-9, 1e-12, 5.5e-9)

    assert frequency(t, v, 0.0) == pytest.approx(3 / 4e-9, rel=1e-9)


@pytest.mark.parametrize("skip", [0, 2])
def test_frequency_needs_three_crossings(skip):
    rises = [1e-9, 2e-9, 3e-9, 4e-9][2 - skip:]
    t, v = edge_train(rises, 0.1e-9, 1e-12, 4.5e-9)

    with pytest.raises(ValueError):
        frequency(t, v, 0.0, skip)


def test_frequency_of_flat_trace_fails():
    with pytest.raises(ValueError):
        frequency(np.arange(10.0), np.full(10, 0.6), 0.6)


def test_frequency_negative_skip_fails():
    t = np.arange(0.0, 50e-9, 5e-12)
    with pytest.raises(ValueError):
        frequency(t, np.sin(2 * math.pi * 192e6 * t), 0.0, skip=-1)


def test_frequency_garbled_trace_fails():
    t = np.arange(0.0, 50e-9, 5e-12)
    v = np.sin(2 * math.pi * 192e6 * t)
    v[100] = math.nan

    with pytest.raises(ValueError):
        frequency(t, v, 0.0)


# ------------------------------------------------------------------ phase errors
REFERENCE = [0.0, 10.0, 20.0, 30.0, 40.0]


def test_phase_errors_sign_follows_lag():
    div = [0.5, 9.7, 20.2, 31.0, 39.0]

    assert phase_errors(REFERENCE, div) == pytest.approx([0.5, -0.3, 0.2, 1.0, -1.0])
    assert slips(REFERENCE, div) == 0


def test_phase_errors_lagging_divider_is_positive():
    div = np.add(REFERENCE, 0.25)

    assert phase_errors(REFERENCE, div) == pytest.approx([0.25] * 5)


def test_phase_errors_keep_the_cycle_of_a_missing_edge():
    div = [4.0, 16.0, 36.0]

    found = phase_errors(REFERENCE, div)

    assert found[[0, 2, 4]] == pytest.approx([4.0, -4.0, -4.0])
    assert np.isnan(found[[1, 3]]).all()
    assert slips(REFERENCE, div) == 2


def test_phase_errors_mark_a_cycle_with_two_edges():
    div = [0.5, 10.5, 12.0, 20.5, 30.5, 40.5]

    found = phase_errors(REFERENCE, div)

    assert np.isnan(found[1])
    assert found[[0, 2, 3, 4]] == pytest.approx([0.5] * 4)
    assert slips(REFERENCE, div) == 1


def test_divider_running_slow_slips_once():
    # the divider loses 3 units a cycle, so its lag passes half a period after cycle 1
    div = [1.0, 14.0, 27.0, 40.0]

    found = phase_errors(REFERENCE, div)

    assert found[[0, 1, 3, 4]] == pytest.approx([1.0, 4.0, -3.0, 0.0])
    assert np.isnan(found[2])
    assert slips(REFERENCE, div) == 1


def test_divider_running_fast_slips_twice():
    div = [-1.0, 6.0, 13.0, 20.0, 27.0, 34.0, 41.0]

    found = phase_errors(REFERENCE, div)

    assert found[[0, 2, 4]] == pytest.approx([-1.0, 0.0, 1.0])
    assert np.isnan(found[[1, 3]]).all()
    assert slips(REFERENCE, div) == 2


def test_divider_edges_outside_the_cycles_are_not_slips():
    div = [-30.0, -20.0, 0.5, 10.5, 20.5, 30.5, 40.5, 50.0, 60.0]

    assert slips(REFERENCE, div) == 0
    assert phase_errors(REFERENCE, div) == pytest.approx([0.5] * 5)


def test_phase_errors_at_192_mhz():
    period = 1 / 192e6
    reference = np.arange(20) * period
    lags = np.linspace(-40e-12, 60e-12, 20)

    assert phase_errors(reference, reference + lags) == pytest.approx(lags, abs=1e-18)
    assert slips(reference, reference + lags) == 0


BAD_EDGES = {
    "no pair":           (REFERENCE, [105.0]),
    "empty reference":   ([], [1.0]),
    "empty divider":     (REFERENCE, []),
    "one reference":     ([0.0], [0.5]),
    "reference repeats": ([0.0, 10.0, 10.0, 20.0], [0.5]),
    "reference gap":     ([0.0, 10.0, 20.0, 30.0, 70.0], [1.0, 38.0]),
    "divider runs back": (REFERENCE, [10.5, 0.5]),
    "NaN divider":       (REFERENCE, [0.5, math.nan]),
}


@pytest.mark.parametrize("reference, divider", BAD_EDGES.values(), ids=BAD_EDGES.keys())
def test_phase_errors_bad_edges_fail(reference, divider):
    with pytest.raises(ValueError):
        phase_errors(reference, divider)


@pytest.mark.parametrize("reference, divider", list(BAD_EDGES.values())[1:], ids=list(BAD_EDGES)[1:])
def test_slips_bad_edges_fail(reference, divider):
    with pytest.raises(ValueError):
        slips(reference, divider)


# ------------------------------------------------------------------ correction
@pytest.mark.parametrize("error, control, expected", [
    (50.0,   100.0,   50.0),
    (-50.0,  -100.0,  50.0),
    (100.0,  100.0,    0.0),
    (150.0,  100.0,  -50.0),
    (-150.0, -100.0, -50.0),
    (0.0,    100.0,  100.0),
    (-90.0,  100.0,  -90.0),
    (90.0,   -100.0, -90.0),
    (-1.0,   100.0,   -1.0),
])
def test_correction_is_signed(error, control, expected):
    assert correction(error, control) == pytest.approx(expected)


def test_correction_below_the_row_for_overshoot_or_wrong_sign():
    assert correction(-90e-12, 100e-12) < 10
    assert correction(120e-12, 100e-12) < 10
    assert correction(40e-12, 100e-12) > 10


@pytest.mark.parametrize("error, control", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_correction_bad_input_fails(error, control):
    with pytest.raises(ValueError):
        correction(error, control)


# ------------------------------------------------------------------ worst
@pytest.mark.parametrize("values, expected", [
    ([-3.0, 2.0],        -3.0),
    ([2.0, -3.0],        -3.0),
    ([3.0, -2.0],         3.0),
    ([-2.0, 3.0],         3.0),
    ([1.0, -5e-12, 4.0],  4.0),
    ([-7e-12],           -7e-12),
])
def test_worst_keeps_sign_of_largest(values, expected):
    assert worst(values) == expected


def test_worst_of_array():
    assert worst(np.array([10e-12, -25e-12, 20e-12])) == -25e-12


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf, 1.0], [-math.inf]])
def test_worst_bad_values_fail(values):
    with pytest.raises(ValueError):
        worst(values)


# ------------------------------------------------------------------ average power
def test_power_of_constant_current():
    t = np.linspace(0.0, 1e-6, 101)

    assert average_power(t, np.full(101, 2e-3), 1.2, 0.0, 1e-6) == pytest.approx(2.4e-3)


def test_power_window_between_samples():
    t = np.arange(0.0, 11.0)

    # Mean of a current equal to t over [2.5, 7.25] is 4.875 A.
    assert average_power(t, t, 1.2, 2.5, 7.25) == pytest.approx(1.2 * 4.875, rel=1e-12)


def test_power_counts_only_the_window():
    t = np.linspace(0.0, 2e-6, 201)
    current = np.where(t < 1e-6, 10e-3, 0.0)

    assert average_power(t, current, 1.2, 0.0, 0.99e-6) == pytest.approx(12e-3)
    assert average_power(t, current, 1.2, 0.0, 2e-6) == pytest.approx(6e-3, rel=1e-2)
    with pytest.raises(ValueError, match="not positive"):
        average_power(t, current, 1.2, 1.01e-6, 2e-6)


@pytest.mark.parametrize("current", [-1e-3, 0.0])
def test_power_that_is_not_positive_fails(current):
    t = np.linspace(0.0, 1e-6, 11)

    with pytest.raises(ValueError, match="not positive"):
        average_power(t, np.full(11, current), 1.2, 0.0, 1e-6)


def test_power_of_current_that_changes_sign():
    t = np.linspace(0.0, 1e-6, 101)
    current = np.where(t < 0.5e-6, 3e-3, -1e-3)

    assert average_power(t, current, 1.2, 0.0, 1e-6) == pytest.approx(1.2e-3, rel=3e-2)
    with pytest.raises(ValueError):
        average_power(t, -current, 1.2, 0.0, 1e-6)


def test_power_of_sine_ripple_is_dc_part():
    t = np.linspace(0.0, 100e-9, 20001)
    current = 3e-3 + 1e-3 * np.sin(2 * math.pi * 192e6 * t)
    stop = 18 / 192e6

    assert average_power(t, current, 1.14, 0.0, stop) == pytest.approx(1.14 * 3e-3, rel=1e-6)


BAD_WINDOWS = {
    "empty":           (2.0, 2.0),
    "reversed":        (6.0, 3.0),
    "before the data": (-1.0, 5.0),
    "after the data":  (5.0, 11.0),
    "NaN start":       (math.nan, 5.0),
}


@pytest.mark.parametrize("start, stop", BAD_WINDOWS.values(), ids=BAD_WINDOWS.keys())
def test_power_bad_window_fails(start, stop):
    t = np.arange(0.0, 11.0)
    with pytest.raises(ValueError):
        average_power(t, np.ones(11), 1.2, start, stop)


def test_power_garbled_current_fails():
    t = np.arange(0.0, 11.0)
    current = np.ones(11)
    current[4] = math.nan

    with pytest.raises(ValueError):
        average_power(t, current, 1.2, 0.0, 10.0)
    with pytest.raises(ValueError):
        average_power(t, current[:5], 1.2, 0.0, 4.0)


# ------------------------------------------------------------------ band overlap
def test_overlap_of_two_equal_bands():
    bands = [(5.60e9, 5.80e9), (5.75e9, 5.95e9)]

    assert overlap(bands) == pytest.approx(0.25)


def test_overlap_ends_and_codes_in_any_order():
    bands = [(5.95e9, 5.75e9), (5.80e9, 5.60e9)]

    assert overlap(bands) == pytest.approx(0.25)


def test_overlap_pairs_codes_in_code_order():
    # Sorted by centre these would overlap by 0.25, but code 2 steps back below code 1.
    assert overlap([(0.0, 4.0), (5.0, 9.0), (3.0, 7.0)]) == pytest.approx(-0.5)


@pytest.mark.parametrize("bands", [
    [(6.0, 6.2), (5.8, 6.0), (5.95, 6.15), (5.6, 5.8)],
    [(5.6, 5.8), (5.95, 6.15), (5.8, 6.0), (6.0, 6.2)],
])
def test_overlap_of_a_code_out_of_order_is_negative(bands):
    assert overlap(bands) == pytest.approx(-0.75)


def test_overlap_of_a_repeated_band_is_negative():
    assert overlap([(5.9, 6.1), (5.8, 6.0), (5.8, 6.0), (5.7, 5.9)]) == pytest.approx(-1.0)


def test_overlap_of_bank_bit_3_sized_as_bit_2():
    step = np.array([8, 4, 2, 1]) @ [[(code >> bit) & 1 for code in range(16)] for bit in (3, 2, 1, 0)]
    faulty = np.array([4, 4, 2, 1]) @ [[(code >> bit) & 1 for code in range(16)] for bit in (3, 2, 1, 0)]
    bands = lambda units: [(6.10e9 - 20e6 * u, 6.15e9 - 20e6 * u) for u in units]

    assert overlap(bands(step)) == pytest.approx(0.6)
    assert overlap(bands(faulty)) < 0


def test_overlap_divides_by_narrower_band():
    assert overlap([(5.0, 6.0), (5.9, 6.1)]) == pytest.approx(0.5)


@pytest.mark.parametrize("bands", [
    [(0.0, 4.0), (3.0, 7.0), (5.0, 9.0)],
    [(0.0, 4.0), (2.0, 6.0), (5.0, 9.0)],
])
def test_overlap_picks_least_pair(bands):
    assert overlap(bands) == pytest.approx(0.25)


def test_overlap_gap_is_negative():
    assert overlap([(1.0, 2.0), (3.0, 4.0)]) == pytest.approx(-1.0)
    assert overlap([(5.70e9, 5.80e9), (5.81e9, 5.91e9), (5.90e9, 6.00e9)]) == pytest.approx(-0.1)


def test_overlap_of_sixteen_codes():
    low = 5.60e9 + 30e6 * np.arange(16)
    bands = [(f, f + 50e6) for f in low[::-1]]

    assert overlap(bands) == pytest.approx(0.4)


BAD_BANDS = {
    "no bands":     [],
    "one band":     [(5.7e9, 5.9e9)],
    "zero width":   [(5.7e9, 5.9e9), (5.8e9, 5.8e9)],
    "NaN end":      [(5.7e9, 5.9e9), (5.8e9, math.nan)],
    "inf end":      [(5.7e9, math.inf), (5.8e9, 6.0e9)],
    "three ends":   [(5.7e9, 5.8e9, 5.9e9), (5.8e9, 5.9e9, 6.0e9)],
    "ragged":       [(5.7e9, 5.9e9), (5.8e9,)],
}


@pytest.mark.parametrize("bands", BAD_BANDS.values(), ids=BAD_BANDS.keys())
def test_overlap_bad_bands_fail(bands):
    with pytest.raises(ValueError):
        overlap(bands)


# ------------------------------------------------------------------ model error
@pytest.mark.parametrize("measured, modelled, step, expected", [
    ([280.0, 200.0, 100.0], [280.0, 180.0, 110.0], 280.0, 100 * 20 / 280),
    ([280.0, 180.0, 110.0], [280.0, 200.0, 100.0], 280.0, 100 * 20 / 280),
    ([-100.0, -60.0], [-100.0, -75.0], -100.0, 15.0),
    ([1.0, 2.0], [1.0, 2.0], 1.0, 0.0),
])
def test_model_error_is_the_largest_paired_difference(measured, modelled, step, expected):
    assert model_error(measured, modelled, step) == pytest.approx(expected)


@pytest.mark.parametrize("measured, modelled, step", [
    ([1.0, 2.0], [1.0], 1.0),
    ([], [], 1.0),
    ([1.0, math.nan], [1.0, 2.0], 1.0),
    ([1.0, 2.0], [1.0, math.nan], 1.0),
    ([1.0, 2.0], [1.0, 2.0], 0.0),
    ([1.0, 2.0], [1.0, 2.0], math.inf),
])
def test_model_error_bad_input_fails(measured, modelled, step):
    with pytest.raises(ValueError):
        model_error(measured, modelled, step)
