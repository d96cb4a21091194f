"""Period and distortion measurements on oscillator waveforms."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform that can't give the figure asked for."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be one-dimensional and of equal length")
    if time.size < 3:
        raise MeasurementError("waveform has fewer than three points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def edges(time, value, low, high, which="both"):
    """Edge times, with hysteresis between low and high.

    An edge is confirmed once the waveform passes the far threshold, and is
    timed where it crossed the midpoint, interpolated linearly.
    """
    if not low < high:
        raise MeasurementError("the low threshold must lie below the high one")
    if which not in ("both", "rising", "falling"):
        raise MeasurementError(f"unknown edge kind {which!r}")
    time, value = _checked(time, value)
    middle = 0.5 * (low + high)
    state = None
    found = []
    last_below = last_above = None
    for index in range(value.size):
        level = value[index]
        if level < middle:
            last_below = index
        else:
            last_above = index
        if level <= low and state != "low":
            if state == "high" and which in ("both", "falling"):
                found.append(_crossing(time, value, last_above, middle))
            state = "low"
        elif level >= high and state != "high":
            if state == "low" and which in ("both", "rising"):
                found.append(_crossing(time, value, last_below, middle))
            state = "high"
    return np.array(found)


def _crossing(time, value, index, middle):
    first, second = value[index], value[index + 1]
    share = (middle - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def periods(edge_times):
    """Successive periods and the midpoint time of each."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise MeasurementError("fewer than two edges: no period")
    return np.diff(edge_times), 0.5 * (edge_times[1:] + edge_times[:-1])


def mean_period(edge_times, count):
    """Mean of the last count periods."""
    spans, _ = periods(edge_times)
    if spans.size < count:
        raise MeasurementError(f"only {spans.size} periods, {count} needed")
    return float(np.mean(spans[-count:]))


def harmonics(edge_times, fundamental, order=5):
    """Amplitudes of 1/T against time, fitted by least squares.

    Each period's 1/T is placed at its midpoint.  The fit covers whole
    cycles of the fundamental after the first, and returns the mean and
    the amplitudes of harmonics 1 to order.
    """
    if fundamental <= 0:
        raise MeasurementError("the fundamental must be positive")
    spans, middles = periods(edge_times)
    cycle = 1.0 / fundamental
    start = edge_times[0] + cycle
    whole = math.floor((edge_times[-1] - start) / cycle + 1e-9)
    if whole < 1:
        raise MeasurementError("the record holds no whole cycle after the first")
    stop = start + whole * cycle
    kept = (middles >= start) & (middles < stop)
    if np.count_nonzero(kept) < 2 * order + 1:
        raise MeasurementError("too few periods in the whole cycles for the fit")
    rate = 1.0 / spans[kept]
    phase = 2.0 * math.pi * fundamental * middles[kept]
    columns = [np.ones_like(phase)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), rate, rcond=None)
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    return float(solution[0]), amplitudes


def thd_db(edge_times, fundamental, order=5):
    """Total harmonic distortion of 1/T, in dB."""
    _, amplitudes = harmonics(edge_times, fundamental, order)
    if amplitudes[0] <= 0:
        raise MeasurementError("no fundamental in the record")
    return 20.0 * math.log10(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def thd_waveform_db(time, value, frequency, order=5, points_per_cycle=200):
    """Total harmonic distortion of a sampled waveform, in dB.

    The waveform is resampled evenly, so the simulator's uneven time steps
    weigh nothing, and fitted by least squares over whole cycles after the
    first.
    """
    if frequency <= 0:
        raise MeasurementError("the fundamental must be positive")
    time, value = _checked(time, value)
    cycle = 1.0 / frequency
    start = time[0] + cycle
    whole = math.floor((time[-1] - start) / cycle + 1e-9)
    if whole < 1:
        raise MeasurementError("the record holds no whole cycle after the first")
    inside = (time >= start) & (time <= start + whole * cycle)
    if np.count_nonzero(inside) < 2 * order + 1:
        raise MeasurementError("too few points in the whole cycles for the fit")
    count = whole * points_per_cycle
    even = start + (np.arange(count) + 0.5) * (whole * cycle / count)
    sampled = np.interp(even, time, value)
    phase = 2.0 * math.pi * frequency * even
    columns = [np.ones_like(phase)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(harmonic * phase), np.sin(harmonic * phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), sampled, rcond=None)
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    if not amplitudes[0] > 1e-9 * np.max(np.abs(sampled)):
        raise MeasurementError("no fundamental in the record")
    return 20.0 * math.log10(math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def load_wrdata(path, column=1):
    """Time and one vector from an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from error
    if data.shape[0] < 3 or data.shape[1] < 2 * column:
        raise MeasurementError(f"{path} holds no waveform")
    return data[:, 2 * (column - 1)], data[:, 2 * column - 1]
