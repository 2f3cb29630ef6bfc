import numpy as np

from siclo.measure import MeasurementError, crossings


def _samples(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be a one-dimensional array, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} contains NaN or inf")
    if values.size < least:
        raise MeasurementError(f"{name} needs at least {least} values, got {values.size}")
    return values


def _increasing(values, name):
    if np.any(np.diff(values) <= 0):
        index = int(np.flatnonzero(np.diff(values) <= 0)[0]) + 1
        raise MeasurementError(f"{name} do not increase at index {index}")


# TRIM

def trim_steps(centres):
    """Delay added by each code step, from the pulse centre at every code."""
    centres = _samples(centres, "pulse centres", 2)
    return np.diff(centres)


def aligning_code(centres, delay, codes=None):
    """Fractional trim code whose pulse centre equals delay, and the margin to the nearer end of
    the trim range (negative outside it). centres are those of codes (every code from 0 when not
    given), and outside their range the code is extended by the end step."""
    centres = _samples(centres, "pulse centres", 2)
    codes = np.arange(centres.size, dtype=float) if codes is None else _samples(codes, "trim codes", 2)
    if codes.size != centres.size:
        raise MeasurementError(f"{codes.size} codes and {centres.size} pulse centres")
    if not np.isfinite(delay):
        raise MeasurementError("the aligning delay is not a number")
    _increasing(codes, "trim codes")
    _increasing(centres, "pulse centres")
    if delay < centres[0]:
        code = codes[0] + (delay - centres[0]) * (codes[1] - codes[0]) / (centres[1] - centres[0])
    elif delay > centres[-1]:
        code = codes[-1] + (delay - centres[-1]) * (codes[-1] - codes[-2]) / (centres[-1] - centres[-2])
    else:
        code = float(np.interp(delay, centres, codes))
    margin = min(delay - centres[0], centres[-1] - delay)
    return float(code), float(margin)


def worst_code_distance(codes, middle=8.0):
    """The code farthest from the middle of the trim range, with its signed distance."""
    codes = _samples(codes, "aligning codes")
    index = int(np.argmax(np.abs(codes - middle)))
    return float(codes[index] - middle)


def worst_margin(margins):
    return float(np.min(_samples(margins, "trim margins")))


# OPERATING POINTS

def tuning_curve(offsets, frequencies):
    """Quadratic of the ring's frequency, as a fraction of its value at offset 0, against vi - vmid,
    through three measured points of one band."""
    offsets = _samples(offsets, "vi offsets", 3)
    frequencies = _samples(frequencies, "frequencies", 3)
    if offsets.size != 3 or frequencies.size != 3:
        raise MeasurementError("the tuning curve needs exactly three points")
    _increasing(offsets, "vi offsets")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"frequencies {frequencies} do not rise with vi")
    middle = float(np.interp(0.0, offsets, frequencies))
    return np.polyfit(offsets, frequencies / middle, 2)


def offset_for(curve, frequency_at_vmid, target, reach):
    """vi - vmid that runs a band of the given frequency at vmid on target, or None beyond reach."""
    roots = np.roots(np.asarray(curve, dtype=float) - np.array([0.0, 0.0, target / frequency_at_vmid]))
    roots = roots[np.isreal(roots)].real
    roots = roots[np.abs(roots) <= reach]
    if roots.size == 0:
        return None
    return float(roots[np.argmin(np.abs(roots))])


def band_at_end(band_frequencies, curve, target, end, reach):
    """The band whose vi for target lies nearest the given end of the control window, and that vi.
    That is the fastest band holding the target inside the window for the low end and the slowest
    for the high end. A band that needs vi beyond the window's end is taken only when no band holds
    the target inside it, since the loop would not stay there."""
    bands = _samples(band_frequencies, "band frequencies", 2)
    if not target > 0 or not np.isfinite(end) or not reach >= abs(end) > 0:
        raise MeasurementError(f"target {target}, end {end} and reach {reach} are not usable")
    found = {}
    for band, frequency in enumerate(bands):
        offset = offset_for(curve, frequency, target, reach)
        if offset is not None:
            found[band] = offset
    if not found:
        raise MeasurementError(f"no band reaches {target / 1e6:.1f} MHz within {reach:.2f} V of vmid")
    inside = {band: offset for band, offset in found.items() if abs(offset) <= abs(end)} or found
    band = min(inside, key=lambda key: abs(inside[key] - end))
    return band, inside[band]


# EDGES

def edge_pairs(first, second):
    """For every edge of first, the delay to the next edge of second (edges with none after are dropped)."""
    first = _samples(first, "first edges")
    second = _samples(second, "second edges")
    _increasing(second, "second edges")
    later = np.searchsorted(second, first, side="right")
    keep = later < second.size
    if not np.any(keep):
        raise MeasurementError("no edge of the second signal follows an edge of the first")
    return second[later[keep]] - first[keep]


def divider_delay(ring_crossings, feedback_edges, clock_edges):
    """Delay from the stage-1 crossing that clocks the divider to fb.

    The crossing is the last one before the stage-1 buffer's edge that comes last before fb, so
    a divider path longer than a ring period is still read against its own crossing."""
    ring = _samples(ring_crossings, "ring crossings", 2)
    feedback = _samples(feedback_edges, "fb edges")
    clock = _samples(clock_edges, "clock edges")
    _increasing(ring, "ring crossings")
    _increasing(clock, "clock edges")
    delays = []
    for edge in feedback:
        before = clock[clock < edge - 150e-12]
        if before.size == 0:
            continue
        crossing = ring[ring < before[-1]]
        if crossing.size:
            delays.append(edge - crossing[-1])
    if not delays:
        raise MeasurementError("no fb edge follows a ring crossing and a buffer edge")
    return float(np.median(delays))


# FREE RUNS

def mean_level(time, values, start):
    """Time average of a waveform from start to its end, its points taken as a piecewise line."""
    time = _samples(time, "times", 2)
    values = _samples(values, "values", 2)
    if time.size != values.size:
        raise MeasurementError(f"{time.size} times and {values.size} values")
    _increasing(time, "times")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start * 1e9:.3f} ns lies outside the record, "
                               f"{time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns")
    inside = time > start
    t = np.concatenate([[start], time[inside]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def supply_groups(levels, spread):
    """Indices of the levels in groups, each no wider than spread, taken in rising order."""
    levels = _samples(levels, "supply levels")
    if not spread > 0:
        raise MeasurementError(f"spread {spread} must be positive")
    groups = []
    for index in np.argsort(levels, kind="stable"):
        if groups and levels[index] - levels[groups[-1][0]] <= spread:
            groups[-1].append(int(index))
        else:
            groups.append([int(index)])
    return groups


def settled_delay(delays, tolerance):
    """The last of a run's replica delays, once the last two agree within tolerance. The first
    delay follows the operating point and is never taken."""
    delays = _samples(delays, "replica delays", 3)
    if abs(delays[-1] - delays[-2]) > tolerance:
        raise MeasurementError(f"the replica delay still moves: {delays[-2] * 1e12:.2f} ps, then "
                               f"{delays[-1] * 1e12:.2f} ps")
    return float(delays[-1])


# INJECTION

def ring_phase(ring_crossings, pulses, period, settle):
    """Position of each pulse on the ring and the phase step it causes.

    ring_crossings are the rising crossings of stage 1, pulses the pulse centres. The crossings
    from settle after one pulse to the next pulse lie on a line of slope period. A pulse's
    position is its distance from the nearest crossing of the line before it, and its step is
    how far the line after it has moved (positive later). Both lie within half a period."""
    ring = _samples(ring_crossings, "ring crossings", 4)
    pulses = _samples(pulses, "pulse centres", 1)
    _increasing(ring, "ring crossings")
    _increasing(pulses, "pulse centres")
    if not period > 0 or not settle >= 0:
        raise MeasurementError(f"period {period} and settle {settle} must be positive")

    def offset(start, end):
        inside = ring[(ring > start) & (ring < end)]
        if inside.size < 2:
            raise MeasurementError(f"fewer than two ring crossings between {start * 1e9:.3f} and "
                                   f"{end * 1e9:.3f} ns")
        turns = np.round((inside - inside[0]) / period)
        return float(np.mean(inside - turns * period))

    def wrap(value):
        return (value + period / 2) % period - period / 2

    bounds = np.concatenate([[ring[0] - 1e-15], pulses, [ring[-1] + 1e-15]])
    positions, steps = [], []
    for index, pulse in enumerate(pulses):
        before = offset(bounds[index] + (settle if index else 0.0), pulse - period / 4)
        after = offset(pulse + settle, bounds[index + 2])
        positions.append(wrap(pulse - before))
        steps.append(wrap(after - before))
    return np.array(positions), np.array(steps)


def launch_steps(ring_crossings, edges, pulses, period, settle):
    """How far each pulse moves the clock edge that the crossing under it launches.

    The ring's own crossings (rising, stage 1) and the clock edges that they launch, one a period,
    lie a fixed lag apart before the first pulse. For each pulse the crossing nearest it is taken
    on the line of the crossings before it, as in ring_phase, and its edge is expected that lag
    later. The step is the nearest edge's distance from there (positive later). fb is launched by
    this edge, so its step is what the comparison of the pulse's own cycle reads, where the
    crossings of the cycles after it follow ring_phase's step."""
    ring = _samples(ring_crossings, "ring crossings", 4)
    edges = _samples(edges, "clock edges", 4)
    pulses = _samples(pulses, "pulse centres", 1)
    for values, name in ((ring, "ring crossings"), (edges, "clock edges"), (pulses, "pulse centres")):
        _increasing(values, name)
    if not period > 0 or not settle >= 0:
        raise MeasurementError(f"period {period} and settle {settle} must be positive")
    clean = ring[ring < pulses[0] - period / 4]
    if clean.size < 2:
        raise MeasurementError("fewer than two ring crossings before the first pulse")
    lags = []
    for crossing in clean:
        later = edges[(edges >= crossing) & (edges < crossing + period)]
        if later.size:
            lags.append(later[0] - crossing)
    if len(lags) < 2:
        raise MeasurementError("fewer than two clock edges follow the ring's crossings before the first pulse")
    lag = float(np.median(lags))
    if max(lags) - min(lags) > period / 20:
        raise MeasurementError(f"the clock edges follow the crossings by {min(lags) * 1e12:.1f} to "
                               f"{max(lags) * 1e12:.1f} ps before the first pulse")
    bounds = np.concatenate([[ring[0] - 1e-15], pulses])
    steps = []
    for index, pulse in enumerate(pulses):
        inside = ring[(ring > bounds[index] + (settle if index else 0.0)) & (ring < pulse - period / 4)]
        if inside.size < 2:
            raise MeasurementError(f"fewer than two ring crossings before the pulse at {pulse * 1e9:.3f} ns")
        line = float(np.mean(inside - np.round((inside - inside[0]) / period) * period))
        expected = line + np.round((pulse - line) / period) * period + lag
        nearest = edges[np.argmin(np.abs(edges - expected))]
        if abs(nearest - expected) >= period / 2:
            raise MeasurementError(f"no clock edge within half a period of {expected * 1e9:.3f} ns")
        steps.append(nearest - expected)
    return np.array(steps), lag


def rising_zero(positions, steps):
    """Position where the phase step rises through zero, nearest the crossing, interpolated between
    the two pulses either side of it."""
    positions = _samples(positions, "pulse positions", 2)
    steps = _samples(steps, "phase steps", 2)
    if positions.size != steps.size:
        raise MeasurementError(f"{positions.size} positions and {steps.size} phase steps")
    order = np.argsort(positions)
    x, y = positions[order], steps[order]
    rising = np.flatnonzero((y[:-1] < 0) & (y[1:] >= 0))
    if rising.size == 0:
        raise MeasurementError("the phase step never rises through zero over the pulse positions")
    zeros = x[rising] - y[rising] * (x[rising + 1] - x[rising]) / (y[rising + 1] - y[rising])
    return float(zeros[np.argmin(np.abs(zeros))])


def neutral_point(positions, steps, period, reach=None):
    """The pulse position that leaves the ring's phase unchanged, and beta, the slope of the step
    against the position there.

    A pulse pulls the crossing towards itself, so the step rises through zero at a stable neutral
    point. beta is the slope of a line through the pulses within reach (T/32 unless given) either
    side of that zero, at least two on each side. The step bends sharply near the zero, so a line
    over a wider reach reads a lower slope than the one the locked ring sees. Where the step falls
    through zero the ring is pushed away, and that point is never the aligned one."""
    positions = _samples(positions, "pulse positions", 4)
    steps = _samples(steps, "phase steps", 4)
    if positions.size != steps.size:
        raise MeasurementError(f"{positions.size} positions and {steps.size} phase steps")
    reach = period / 32 if reach is None else reach
    guess = rising_zero(positions, steps)
    near = np.abs(positions - guess) <= reach
    before = np.count_nonzero(near & (positions < guess))
    after = np.count_nonzero(near & (positions > guess))
    if min(before, after) < 2:
        raise MeasurementError(f"{before} pulses before and {after} after the neutral point near "
                               f"{guess * 1e12:.1f} ps within {reach * 1e12:.1f} ps, at least 2 needed on each side")
    slope, intercept = np.polyfit(positions[near], steps[near], 1)
    beta = float(slope)
    if not 0.0 < beta < 1.0:
        raise MeasurementError(f"beta {beta:.3f} at the neutral point is outside 0 to 1")
    return float(-intercept / beta), beta


def coverage(positions, period):
    """Largest gap between pulse positions around one ring period, as a fraction of it."""
    positions = _samples(positions, "pulse positions", 2)
    ordered = np.sort(positions % period)
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + period]]))
    return float(gaps.max() / period)


# DIVIDER

def divider_slips(feedback_edges, ring_edges, ratio):
    """fb periods that do not hold exactly ratio ring periods, and the count of each period.

    In lock an fb edge can sit within a picosecond of a ring edge, so ring edges are counted
    between points half a ring period before each fb edge's own ring edge, found by the mean lag
    of fb over the record (a circular mean, so a lag near a whole period is not split)."""
    feedback = _samples(feedback_edges, "fb edges", 2)
    ring = _samples(ring_edges, "ring edges", 2)
    _increasing(feedback, "fb edges")
    _increasing(ring, "ring edges")
    if ratio < 1:
        raise MeasurementError(f"ratio must be positive, got {ratio}")
    period = float(np.median(np.diff(ring)))
    earlier = np.searchsorted(ring, feedback) - 1
    if earlier[0] < 0:
        raise MeasurementError("an fb edge comes before the first ring edge")
    angle = 2 * np.pi * (feedback - ring[earlier]) / period
    lag = (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * period / (2 * np.pi)
    bounds = feedback - lag - period / 2
    if bounds[0] < ring[0] - period or bounds[-1] > ring[-1]:
        raise MeasurementError("the ring edges do not span the fb edges")
    counts = np.diff(np.searchsorted(ring, bounds, side="right"))
    return int(np.count_nonzero(counts != ratio)), counts


def rising_differential(time, positive, negative):
    return crossings(time, np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float), 0.0, "rise")


# SENSOR

def sensor_search(readings, steps):
    """Next skew offset to read, or the flip once found, from the drift readings so far.

    Skews lie on a grid of offsets about the pump's zero, steps either side. The first reading is
    at the first late step, and each next one is a grid point farther out on the side that has not
    yet flipped. The flip is the midpoint of the two neighbouring grid points that read 0 and 1.
    readings maps each tried offset to its reading. Returns (offset, None) or (None, flip)."""
    steps = _samples(steps, "sensor steps", 1)
    if np.any(steps <= 0):
        raise MeasurementError("sensor steps must be positive")
    _increasing(steps, "sensor steps")
    grid = np.concatenate([-steps[::-1], steps])
    if not readings:
        return float(steps[0]), None

    tried = sorted(readings)
    places = []
    for offset in tried:
        match = np.flatnonzero(np.abs(grid - offset) < 1e-15)
        places.append(int(match[0]) if match.size else -1)
    if -1 in places or np.any(np.diff(places) != 1):
        raise MeasurementError("the sensor's skews are not neighbouring points of its grid")
    levels = [bool(readings[offset]) for offset in tried]
    if np.any(np.diff(np.array(levels, dtype=int)) < 0):
        raise MeasurementError("the drift readings fall as fb grows later")
    if not levels[0] and levels[-1]:
        first = levels.index(True)
        return None, float(0.5 * (tried[first - 1] + tried[first]))
    farther = places[-1] + 1 if not levels[-1] else places[0] - 1
    if not 0 <= farther < grid.size:
        shown = " ".join(f"{int(level)}@{offset * 1e12:+.0f}" for offset, level in zip(tried, levels))
        raise MeasurementError(f"drift readings {shown} ps about the pump's zero do not flip")
    return float(grid[farther]), None
