"""Measurements on sampled waveforms (time t, values v; piecewise linear between samples, as ngspice
writes them). Every window is a list of carrier-cycle boundaries: times of the carrier clock's rising
edges. A measurement that cannot be made raises MeasureError: it never returns a zero or a guess."""

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement needs (no edge, a window past the run, ...)."""


def _check(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and values must be two equal vectors of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise MeasureError("time must rise, and every value must be a number")
    return t, v


def crossings(t, v, level):
    """Times at which v crosses level, and the direction of each (+1 rising, -1 falling)."""
    t, v = _check(t, v)
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[index], v[index + 1]
    times = t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])
    return times, np.where(v1 > v0, 1, -1), index


def edges(t, v, low, high):
    """Rising and falling edges with hysteresis: an edge counts once the signal has gone from below low
    to above high (or back); its time is where it last crossed the middle on the way. A bounce that does
    not reach the far threshold is no edge."""
    if not low < high:
        raise MeasureError("edges need low below high")
    t, v = _check(t, v)
    state = np.where(v >= high, 1, np.where(v <= low, -1, 0))
    known = np.nonzero(state)[0]
    if len(known) == 0:
        return np.array([]), np.array([]), 0
    filled = state[known]
    change = np.nonzero(filled[1:] != filled[:-1])[0] + 1
    mid_times, mid_dirs, mid_index = crossings(t, v, 0.5 * (low + high))
    rises, falls = [], []
    for k in change:
        j, direction = known[k], filled[k]
        candidates = np.nonzero((mid_index < j) & (mid_dirs == direction))[0]
        if len(candidates) == 0:
            raise MeasureError("an edge with no crossing of the middle")
        (rises if direction > 0 else falls).append(mid_times[candidates[-1]])
    return np.array(rises), np.array(falls), int(filled[0])


def cycle_bounds(clock_rises, start, cycles):
    """cycles + 1 boundaries: the first clock rise at or after start, and the cycles that follow."""
    rises = np.asarray(clock_rises, float)
    first = np.searchsorted(rises, start)
    if cycles < 1 or first + cycles >= len(rises):
        raise MeasureError(f"the run holds {max(0, len(rises) - first - 1)} carrier cycles after "
                           f"{start * 1e6:.3f} us, {cycles} are needed")
    return rises[first:first + cycles + 1]


def integral_at(t, y, points):
    """The integral of y from t[0] to each of points (trapezoids, with the end segments interpolated)."""
    t, y = _check(t, y)
    points = np.asarray(points, float)
    if np.any(points < t[0]) or np.any(points > t[-1]):
        raise MeasureError("a window reaches outside the run")
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))])
    i = np.clip(np.searchsorted(t, points, side="right") - 1, 0, len(t) - 2)
    step = t[i + 1] - t[i]
    frac = np.where(step > 0, (points - t[i]) / np.where(step > 0, step, 1), 0.0)
    y_at = y[i] + frac * (y[i + 1] - y[i])
    return cumulative[i] + 0.5 * (y[i] + y_at) * (points - t[i])


def cycle_average(t, y, bounds):
    """The mean of y over each cycle between consecutive bounds (carrier averaging)."""
    bounds = np.asarray(bounds, float)
    if len(bounds) < 2 or np.any(np.diff(bounds) <= 0):
        raise MeasureError("cycle bounds must be two or more rising times")
    total = integral_at(t, y, bounds)
    return np.diff(total) / np.diff(bounds)


def duty(rises, falls, state0, bounds):
    """The share of each cycle that a two-level signal spends high, from its edges (state0: +1 high or
    -1 low before the first edge), and the number of edges in each cycle."""
    rises, falls, bounds = (np.asarray(x, float) for x in (rises, falls, bounds))
    times = np.concatenate([rises, falls])
    order = np.argsort(times, kind="stable")
    times = times[order]
    after = np.concatenate([np.ones(len(rises)), np.zeros(len(falls))])[order]
    level = np.concatenate([[1.0 if state0 > 0 else 0.0], after])
    if np.any(level[1:] == level[:-1]):
        raise MeasureError("two edges of the same direction in a row")
    # Cumulative time high at each edge, then at each bound.
    starts = np.concatenate([[min(bounds[0], times[0]) if len(times) else bounds[0]], times])
    high_at = np.concatenate([[0.0], np.cumsum(level[:-1] * np.diff(starts))]) if len(times) else np.array([0.0])
    k = np.searchsorted(starts, bounds, side="right") - 1
    cumulative = high_at[k] + level[k] * (bounds - starts[k])
    counts = np.histogram(times, bins=bounds)[0] if len(times) else np.zeros(len(bounds) - 1, int)
    return np.diff(cumulative) / np.diff(bounds), counts


def pop(t, diff, bounds, t_enable):
    """The largest carrier-averaged |diff| from enable on: the part cycle from enable to the first bound,
    then every whole cycle. Returns the signed value of largest magnitude."""
    bounds = np.asarray(bounds, float)
    if t_enable > bounds[0]:
        raise MeasureError("enable comes after the first carrier cycle")
    edges_ = np.concatenate([[t_enable], bounds]) if bounds[0] > t_enable else bounds
    averages = cycle_average(t, diff, edges_)
    return averages[np.argmax(np.abs(averages))]


def first_regulated(duty_a, duty_b, counts_a, counts_b, run=5, centre=0.5, tolerance=0.05):
    """Index of the first of `run` cycles in a row in which both legs switch (one rise and one fall
    each) with a duty within centre +- tolerance; MeasureError if there is none."""
    good = ((np.asarray(counts_a) == 2) & (np.asarray(counts_b) == 2)
            & (np.abs(np.asarray(duty_a) - centre) <= tolerance) & (np.abs(np.asarray(duty_b) - centre) <= tolerance))
    for k in range(len(good) - run + 1):
        if good[k:k + run].all():
            return k
    raise MeasureError(f"no {run} regulated cycles in a row")


def unstable_cycles(duty_a, duty_b, counts_a, counts_b, limit=0.01):
    """Cycles with an extra edge on either leg, or a differential duty off the window's mean by more
    than limit."""
    differential = np.asarray(duty_a) - np.asarray(duty_b)
    extra = (np.asarray(counts_a) > 2) | (np.asarray(counts_b) > 2)
    return int(np.sum(extra | (np.abs(differential - differential.mean()) > limit)))


def gain_error_pct(out_mean, in_mean, gain):
    """|out / (gain x in) - 1| in percent: a magnitude, so a low gain fails as a high one does."""
    if in_mean == 0 or gain == 0:
        raise MeasureError("no input to hold the output against")
    return abs(out_mean / (gain * in_mean) - 1.0) * 100.0


def tone_amplitude(t, y, frequency, t0):
    """Amplitude of the component of y at frequency over exactly one period from t0 (Fourier integral)."""
    period = 1.0 / frequency
    t, y = _check(t, y)
    if t0 < t[0] or t0 + period > t[-1]:
        raise MeasureError("one period of the tone does not fit in the run after the window start")
    inside = (t > t0) & (t < t0 + period)
    grid = np.concatenate([[t0], t[inside], [t0 + period]])
    values = np.interp(grid, t, y)
    phase = 2 * np.pi * frequency * (grid - t0)
    a = 2 / period * np.trapezoid(values * np.cos(phase), grid)
    b = 2 / period * np.trapezoid(values * np.sin(phase), grid)
    return float(np.hypot(a, b))


def gain_error_db(out_amplitude, in_amplitude, gain):
    """|20 log10(out / in) - 20 log10(gain)| in dB: a magnitude."""
    if in_amplitude <= 0 or out_amplitude <= 0:
        raise MeasureError("a tone amplitude of zero")
    return abs(20 * np.log10(out_amplitude / in_amplitude) - 20 * np.log10(gain))


def harmonics(times, values, frequency, orders=7):
    """Amplitudes of harmonics 1..orders of `frequency` in samples (times, values) that cover one or more
    whole periods, by least squares on a constant and a sine and cosine per harmonic (the samples need not
    be evenly spaced: carrier-cycle averages sit at each cycle's middle)."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times.shape != values.shape or len(times) < 2 * orders + 2:
        raise MeasureError(f"{len(times)} samples cannot resolve {orders} harmonics")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasureError("every sample must be a number")
    if (times.max() - times.min()) * frequency < 0.9:
        raise MeasureError("the samples cover less than one period")
    columns = [np.ones_like(times)]
    for k in range(1, orders + 1):
        phase = 2 * np.pi * k * frequency * times
        columns += [np.sin(phase), np.cos(phase)]
    coef = np.linalg.lstsq(np.array(columns).T, values, rcond=None)[0]
    return np.hypot(coef[1::2], coef[2::2])


def thd_pct(amplitudes):
    """Total harmonic distortion from harmonic amplitudes (the first being the fundamental), in percent."""
    amplitudes = np.asarray(amplitudes, float)
    if len(amplitudes) < 2 or amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return 100.0 * float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])
