import numpy as np
import pytest

from atimbre import measure
from tests import signals


def test_crossings_of_a_sine_are_at_known_times():
    t = np.linspace(0, 1e-3, 20001)
    v = np.sin(2 * np.pi * 1e3 * t)
    times, dirs, _ = measure.crossings(t, v, 0.5)
    assert np.allclose(times[:2], [1 / 12 * 1e-3, 5 / 12 * 1e-3], atol=1e-8)
    assert list(dirs[:2]) == [1, -1]


def test_edges_ignore_a_bounce_that_does_not_reach_the_far_threshold():
    t = np.array([0, 1, 2, 3, 4, 5, 6.0])
    v = np.array([0, 3, 1.4, 3, 3, 0, 0.0])      # 1.4 V dips below the middle but not below low (0.9 V)
    rises, falls, state = measure.edges(t, v, 0.9, 2.1)
    assert np.allclose(rises, [0.5]) and np.allclose(falls, [4.5]) and state == -1


def test_edges_tell_rise_from_fall():
    t = np.array([0, 1, 2, 3.0])
    rises, falls, state = measure.edges(t, np.array([3, 0, 0, 3.0]), 0.9, 2.1)
    assert np.allclose(falls, [0.5]) and np.allclose(rises, [2.5]) and state == 1


def test_cycle_average_of_a_pwm_is_its_duty_times_the_level():
    t, v, bounds = signals.pwm([0.2, 0.6, 0.85], vdd=3.0)
    averages = measure.cycle_average(t, v, bounds)
    assert np.allclose(averages, [0.6, 1.8, 2.55], atol=2e-3)


def test_cycle_average_catches_a_factor_of_two():
    t, v, bounds = signals.pwm([0.4] * 3, vdd=3.0)
    assert not np.allclose(measure.cycle_average(t, 2 * v, bounds), 1.2, atol=0.05)


def test_duty_and_edge_count_per_cycle():
    t, v, bounds = signals.pwm([0.15, 0.5, 0.85], vdd=3.0)
    rises, falls, state = measure.edges(t, v, 0.9, 2.1)
    duty, counts = measure.duty(rises, falls, state, bounds)
    assert np.allclose(duty, [0.15, 0.5, 0.85], atol=1e-3)
    assert list(counts) == [2, 2, 2]


def test_duty_of_the_complement_is_one_minus_duty():
    t, v, bounds = signals.pwm([0.3, 0.3], vdd=3.0)
    rises, falls, state = measure.edges(t, 3.0 - v, 0.9, 2.1)
    duty, _ = measure.duty(rises, falls, state, bounds)
    assert np.allclose(duty, 0.7, atol=1e-3)


def test_cycle_bounds_count_cycles_from_the_start():
    rises = np.arange(0, 20) * 1e-6
    bounds = measure.cycle_bounds(rises, 3.5e-6, 5)
    assert np.allclose(bounds, np.arange(4, 10) * 1e-6)


def test_cycle_bounds_past_the_run_fail():
    with pytest.raises(measure.MeasureError):
        measure.cycle_bounds(np.arange(0, 10) * 1e-6, 5e-6, 10)


@pytest.mark.parametrize("order", [1, -1])
def test_pop_picks_the_largest_magnitude_in_either_order(order):
    levels = [0.010, -0.030, 0.020][::order]
    t = np.linspace(0, 3e-6, 3001)
    diff = np.array(levels)[np.minimum((t / 1e-6).astype(int), 2)]
    assert measure.pop(t, diff, [0, 1e-6, 2e-6, 3e-6], 0.0) == pytest.approx(-0.030, abs=5e-5)


def test_pop_counts_the_part_cycle_from_enable():
    t = np.linspace(0, 3e-6, 3001)
    diff = np.where(t < 0.5e-6, 0.05, 0.0)
    assert measure.pop(t, diff, [1e-6, 2e-6, 3e-6], 0.2e-6) == pytest.approx(0.05 * 0.3 / 0.8, rel=1e-2)


def test_pop_with_enable_after_the_first_cycle_fails():
    with pytest.raises(measure.MeasureError):
        measure.pop(np.linspace(0, 3, 4), np.zeros(4), [1.0, 2.0], 1.5)


def test_first_regulated_needs_five_in_a_row():
    duty = np.array([0.5, 0.5, 0.5, 0.5, 0.7, 0.5, 0.52, 0.48, 0.5, 0.5, 0.5])
    counts = np.full(len(duty), 2)
    assert measure.first_regulated(duty, duty, counts, counts) == 5


def test_first_regulated_needs_both_legs_switching():
    duty = np.full(8, 0.5)
    counts_b = np.array([2, 2, 0, 2, 2, 2, 2, 2])
    assert measure.first_regulated(duty, duty, np.full(8, 2), counts_b) == 3
    with pytest.raises(measure.MeasureError):
        measure.first_regulated(duty, duty, np.full(8, 2), np.zeros(8))


def test_unstable_cycles_count_extra_edges_and_duty_steps():
    a = np.array([0.85] * 10)
    b = np.array([0.15] * 10)
    b[3] = 0.13          # differential duty 0.02 above the mean
    counts = np.full(10, 2)
    counts_a = counts.copy()
    counts_a[7] = 4      # an extra pulse
    assert measure.unstable_cycles(a, b, counts_a, counts) == 2
    assert measure.unstable_cycles(a, a - 0.7, counts, counts) == 0


@pytest.mark.parametrize("out,expected", [(1.89, 0.0), (1.85, 2.116), (1.93, 2.116), (0.945, 50.0)])
def test_gain_error_is_a_magnitude(out, expected):
    assert measure.gain_error_pct(out, 0.945, 2.0) == pytest.approx(expected, abs=0.01)


def test_gain_error_without_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct(1.0, 0.0, 2.0)


def test_tone_amplitude_ignores_harmonics_and_the_carrier():
    f = 6e3
    t = np.linspace(0, 2 / f, 400001)
    y = 1.9 * np.sin(2 * np.pi * f * t + 0.3) + 0.01 * np.sin(6 * np.pi * f * t) + 0.5 * np.sin(2 * np.pi * 0.96e6 * t)
    assert measure.tone_amplitude(t, y, f, 0.2 / f) == pytest.approx(1.9, rel=2e-3)


def test_tone_amplitude_catches_a_factor_of_two():
    f = 6e3
    t = np.linspace(0, 2 / f, 20001)
    assert measure.tone_amplitude(t, 2 * np.sin(2 * np.pi * f * t), f, 0.0) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("out,expected", [(2.0, 0.0), (1.0, 6.0206), (4.0, 6.0206)])
def test_gain_error_db_is_a_magnitude(out, expected):
    assert measure.gain_error_db(out, 1.0, 2.0) == pytest.approx(expected, abs=1e-3)


def test_tone_window_past_the_run_fails():
    t = np.linspace(0, 1e-4, 100)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(t, np.zeros(100), 6e3, 0.0)


def test_nan_input_fails():
    t = np.linspace(0, 1, 5)
    v = np.array([0, 1, np.nan, 1, 0])
    with pytest.raises(measure.MeasureError):
        measure.crossings(t, v, 0.5)


def test_unequal_vectors_fail():
    with pytest.raises(measure.MeasureError):
        measure.cycle_average(np.linspace(0, 1, 5), np.zeros(4), [0, 1])


def test_harmonics_of_a_known_record_with_third_and_fifth():
    f = 6e3
    t = np.sort(np.random.default_rng(1).uniform(0, 1 / f, 160))    # uneven samples over one period
    y = 1.0 * np.sin(2 * np.pi * f * t + 0.3) + 2e-3 * np.sin(3 * 2 * np.pi * f * t) + 1e-3 * np.cos(5 * 2 * np.pi * f * t) + 0.1
    amps = measure.harmonics(t, y, f)
    assert np.allclose(amps[[0, 2, 4]], [1.0, 2e-3, 1e-3], atol=1e-9)
    assert measure.thd_pct(amps) == pytest.approx(100 * np.hypot(2e-3, 1e-3), rel=1e-6)


def test_thd_catches_a_doubled_third():
    f = 6e3
    t = np.linspace(0, 1 / f, 161)[:-1]
    one = measure.thd_pct(measure.harmonics(t, np.sin(2 * np.pi * f * t) + 1e-3 * np.sin(6 * np.pi * f * t), f))
    two = measure.thd_pct(measure.harmonics(t, np.sin(2 * np.pi * f * t) + 2e-3 * np.sin(6 * np.pi * f * t), f))
    assert one == pytest.approx(0.1, rel=1e-6) and two == pytest.approx(0.2, rel=1e-6)


def test_harmonics_fail_on_too_few_samples_a_short_record_or_a_gap():
    f = 6e3
    with pytest.raises(measure.MeasureError):
        measure.harmonics(np.linspace(0, 1 / f, 10), np.zeros(10), f)
    with pytest.raises(measure.MeasureError):
        measure.harmonics(np.linspace(0, 0.5 / f, 100), np.zeros(100), f)
    t = np.linspace(0, 1 / f, 100)
    y = np.sin(2 * np.pi * f * t)
    y[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.harmonics(t, y, f)
    with pytest.raises(measure.MeasureError):
        measure.thd_pct([0.0, 1e-3])
