import math

import numpy as np


class MeasurementError(Exception):
    pass


# CHECKS AND FITS

def _samples(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be a one-dimensional array, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} contains NaN or inf")
    return values


def _increasing(values, name):
    steps = np.flatnonzero(np.diff(values) <= 0)
    if steps.size:
        index = steps[0] + 1
        raise MeasurementError(f"{name} do not increase at index {index} ({values[index]:.9g} s)")


def _last(errors, last, least):
    errors = _samples(errors, "phase errors")
    if last < least:
        raise MeasurementError(f"last must be at least {least}, got {last}")
    if errors.size < last:
        raise MeasurementError(f"needs the last {last} cycles, the record has {errors.size}")
    return errors[-last:]


def _line_fit(x, y):
    x_mean, y_mean = x.mean(), y.mean()
    slope = np.sum((x - x_mean) * (y - y_mean)) / np.sum((x - x_mean) ** 2)
    return slope, y_mean - slope * x_mean


# EDGES

def crossings(time, value, level, edge):
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', got {edge!r}")
    time = _samples(time, "time")
    value = _samples(value, "value")
    if time.size != value.size:
        raise MeasurementError(f"time has {time.size} samples and value has {value.size}")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    _increasing(time, "times")

    # A sample exactly at the level counts as above it. Rises and falls then alternate, and a
    # crossing that lands on a sample is found once.
    above = value >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(edge_times):
    edges = _samples(edge_times, "edge times")
    if edges.size < 3:
        raise MeasurementError(f"a frequency needs at least 3 edges, got {edges.size}")
    _increasing(edges, "edge times")

    period, _ = _line_fit(np.arange(edges.size), edges)
    return float(1 / period)


# PHASE ERROR

def phase_errors(reference_edges, feedback_edges, period):
    reference = _samples(reference_edges, "reference edges")
    feedback = _samples(feedback_edges, "feedback edges")
    if period <= 0:
        raise MeasurementError(f"period must be positive, got {period}")
    if feedback.size == 0:
        raise MeasurementError("there are no feedback edges")
    _increasing(feedback, "feedback edges")

    # nearest feedback edge on either side
    later = np.searchsorted(feedback, reference)
    earlier = np.clip(later - 1, 0, feedback.size - 1)
    later = np.clip(later, 0, feedback.size - 1)
    late = feedback[later] - reference
    early = feedback[earlier] - reference
    errors = np.where(np.abs(early) < np.abs(late), early, late)

    outside = np.flatnonzero(np.abs(errors) >= period / 2)
    if outside.size:
        cycle = outside[0]
        raise MeasurementError(
            f"reference cycle {cycle} (edge at {reference[cycle] * 1e9:.4f} ns): the nearest "
            f"feedback edge is {errors[cycle] * 1e12:.1f} ps away, not within half a period "
            f"({period / 2 * 1e12:.1f} ps)"
        )
    return errors


def lock_error_ps(errors, last=20):
    window = _last(errors, last, 1)
    return float(np.max(np.abs(window)) * 1e12)


def residual_drift_ps(errors, last=16):
    window = _last(errors, last, 2)
    slope, _ = _line_fit(np.arange(last), window)
    return float(slope * 1e12)


def settling_cycle(errors, tolerance):
    errors = _samples(errors, "phase errors")
    if errors.size == 0:
        raise MeasurementError("there are no phase errors")

    outside = np.flatnonzero(np.abs(errors) > tolerance)
    if outside.size == 0:
        return 0
    if outside[-1] == errors.size - 1:
        raise MeasurementError(
            f"not settled: the last error is {errors[-1] * 1e12:.1f} ps, "
            f"the tolerance {tolerance * 1e12:.1f} ps"
        )
    return int(outside[-1] + 1)


# SPUR

def spur_dbc(edge_times, reference_frequency, cycles=16):
    edges = _samples(edge_times, "edge times")
    if reference_frequency <= 0 or cycles < 1:
        raise MeasurementError(
            f"reference frequency and cycles must be positive, got {reference_frequency} and {cycles}"
        )
    if edges.size < 2:
        raise MeasurementError(f"a spur needs at least two edges, got {edges.size}")
    _increasing(edges, "edge times")

    # The window opens half an output period late, so that rounding never admits the edge that lies
    # exactly `cycles` reference periods before the last one.
    output_period = np.median(np.diff(edges))
    start = edges[-1] - cycles / reference_frequency + output_period / 2
    if edges[0] > start:
        raise MeasurementError(
            f"the record spans {(edges[-1] - edges[0]) * reference_frequency:.2f} reference periods, "
            f"the window needs {cycles}"
        )
    window = edges[edges > start]
    if window.size < 4 * cycles:
        raise MeasurementError(f"{window.size} edges in {cycles} reference periods, at least {4 * cycles} needed")

    # residual phase
    index = np.arange(window.size)
    period, offset = _line_fit(index, window)
    phase = 2 * np.pi * (window - (offset + period * index)) / period

    # The carrier is subtracted first. In a window slightly longer or shorter than a whole number of
    # reference periods it would otherwise leak into both sidebands at about the relative frequency error.
    modulation = np.exp(1j * phase)
    modulation -= modulation.mean()

    rotation = np.exp(2j * np.pi * reference_frequency * window)
    upper = abs(np.mean(modulation / rotation))
    lower = abs(np.mean(modulation * rotation))

    # floored at -300 dBc so that an ideal clock still gives a finite figure
    return 20 * math.log10(max(upper, lower, 1e-15))


# SUPPLY

def power_mw(time, supply_current, vdd, start, end):
    time = _samples(time, "time")
    current = _samples(supply_current, "supply current")
    if time.size != current.size:
        raise MeasurementError(f"time has {time.size} samples and supply current has {current.size}")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    _increasing(time, "times")
    if not end > start:
        raise MeasurementError(f"the window [{start:.9g}, {end:.9g}] s is empty")
    if start < time[0] or end > time[-1]:
        raise MeasurementError(
            f"the window [{start:.9g}, {end:.9g}] s is not inside the record [{time[0]:.9g}, {time[-1]:.9g}] s"
        )

    inside = (time > start) & (time < end)
    window_time = np.concatenate(([start], time[inside], [end]))
    window_current = np.interp(window_time, time, current)
    charge = np.sum(np.diff(window_time) * (window_current[1:] + window_current[:-1]) / 2)

    # the source's branch current is negative while it delivers power
    return float(-vdd * charge / (end - start) * 1e3)
