import numpy as np
from scipy.optimize import least_squares

from siclo.measure import MeasurementError, _increasing, _samples


# EDGE SHIFT

def edge_shift(base_edges, moved_edges, step_time):
    """Times of the moved run's edges and how far each lands after the baseline's edge of the same
    count, from the last edge before the step on. Both runs must share their edges before it."""
    base = _samples(base_edges, "baseline edges")
    moved = _samples(moved_edges, "moved edges")
    _increasing(base, "baseline edges")
    _increasing(moved, "moved edges")
    count = min(base.size, moved.size)
    before = np.flatnonzero(moved[:count] < step_time)
    if before.size < 2:
        raise MeasurementError("fewer than two edges before the step")
    first = before[-1]
    if count - first < 6:
        raise MeasurementError(f"{count - first} edges from the step on are too few for a fit")
    early = np.abs(moved[:first] - base[:first])
    if early.size and early.max() > 1e-12:
        raise MeasurementError(f"the runs differ by {early.max() * 1e12:.2f} ps before the step")
    return moved[first:count], moved[first:count] - base[first:count]


# STEP RESPONSES

def lagged_ramp(time, step_time, tau, delay=0.0):
    """Integral of a unit step at step_time seen through delay and a single pole tau."""
    elapsed = np.maximum(np.asarray(time, dtype=float) - step_time - delay, 0.0)
    if tau <= 0:
        return elapsed
    return elapsed - tau * -np.expm1(-elapsed / tau)


def window_mean(starts, ends, step_time, tau):
    """Mean over each window [start, end] of a unit step at step_time through a single pole tau."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    area = lagged_ramp(ends, step_time, tau) - lagged_ramp(starts, step_time, tau)
    return area / (ends - starts)


def _checked_pairs(times, values, names):
    times = _samples(times, names[0])
    values = _samples(values, names[1])
    if times.size != values.size:
        raise MeasurementError(f"{times.size} {names[0]} against {values.size} {names[1]}")
    return times, values


def fit_edge_lag(times, shifts, step_time, period, delay=False, pole=True):
    """Fits the edge shifts after a frequency step with the step's fractional size, a single pole
    and, if asked, a pure delay. A later edge is a lower frequency, so a negative fraction."""
    times, shifts = _checked_pairs(times, shifts, ("edge times", "edge shifts"))
    if not (np.isfinite(period) and period > 0):
        raise MeasurementError(f"a ring period of {period} s gives no scale")
    if not (pole or delay):
        raise MeasurementError("a fit needs a pole, a delay or both")
    span = times[-1] - step_time
    if span <= 0:
        raise MeasurementError("no edge after the step")
    scale = 1e-9

    def unpack(guess):
        fraction = guess[0] * 1e-3
        tau = guess[1] * scale if pole else 0.0
        lag = guess[-1] * scale if delay else 0.0
        return fraction, tau, lag

    def miss(guess):
        fraction, tau, lag = unpack(guess)
        return (-fraction * lagged_ramp(times, step_time, tau, lag) - shifts) / 1e-12

    # Start from the slope of the last third, taken as settled
    tail = times > step_time + 2 * span / 3
    if tail.sum() < 2:
        raise MeasurementError("too few edges in the last third of the record")
    slope = np.polyfit(times[tail], shifts[tail], 1)[0]
    guess = [-slope * 1e3] + ([1.0] if pole else []) + ([0.2] if delay else [])
    low = [-np.inf] + ([0.0] if pole else []) + ([0.0] if delay else [])
    high = [np.inf] + ([span / scale] if pole else []) + ([span / scale] if delay else [])
    found = least_squares(miss, guess, bounds=(low, high), xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise MeasurementError(f"the lag fit did not converge: {found.message}")
    fraction, tau, lag = unpack(found.x)
    return {"fraction": fraction, "tau": tau, "delay": lag,
            "misfit": float(np.sqrt(np.mean(found.fun ** 2))) * 1e-12}


def fit_window_settling(starts, ends, means, step_time):
    """Fits window means of a node's deviation after a step with a single pole: size and tau."""
    starts, ends = _checked_pairs(starts, ends, ("window starts", "window ends"))
    starts, means = _checked_pairs(starts, means, ("window starts", "window means"))
    if np.any(ends <= starts):
        raise MeasurementError("a window ends before it starts")
    after = ends > step_time
    if after.sum() < 4:
        raise MeasurementError("fewer than four windows after the step")
    late = means[starts > step_time + 0.6 * (ends[-1] - step_time)]
    if late.size < 2:
        raise MeasurementError("too few windows late in the record")
    size = float(np.mean(late))
    if size == 0:
        raise MeasurementError("the node does not move after the step")

    def miss(guess):
        return (guess[0] * size * window_mean(starts, ends, step_time, guess[1] * 1e-9) - means) / abs(size)

    found = least_squares(miss, [1.0, 1.0], bounds=([-np.inf, 1e-4], [np.inf, (ends[-1] - step_time) * 1e9]),
                          xtol=1e-12, ftol=1e-12)
    if not found.success:
        raise MeasurementError(f"the settling fit did not converge: {found.message}")
    return {"size": float(found.x[0] * size), "tau": float(found.x[1] * 1e-9),
            "misfit": float(np.sqrt(np.mean(found.fun ** 2)) * abs(size))}


def cycle_means(time, value, edges):
    """Mean of value over each period between consecutive edges, by the trapezoid rule."""
    time, value = _checked_pairs(time, value, ("times", "values"))
    edges = _samples(edges, "edges")
    _increasing(time, "times")
    _increasing(edges, "edges")
    if edges.size < 2 or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("the edges must lie inside the waveform, at least two of them")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))])
    at_edges = np.interp(edges, time, area)
    return edges[:-1], edges[1:], np.diff(at_edges) / np.diff(edges)

