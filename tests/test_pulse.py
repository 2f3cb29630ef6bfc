import numpy as np
import pytest

from siclo import pulse
from siclo.measure import MeasurementError

PS = 1e-12
PERIOD = 1250 * PS


# TRIM

def test_trim_steps_known_answer():
    centres = 600 * PS + 20 * PS * np.arange(16)
    steps = pulse.trim_steps(centres)
    assert steps.size == 15
    assert np.allclose(steps, 20 * PS)


def test_trim_steps_keep_a_falling_step():
    centres = np.array([0, 20, 15, 40]) * PS
    assert pulse.trim_steps(centres).min() == pytest.approx(-5 * PS)


def test_aligning_code_inside_the_range():
    centres = 600 * PS + 20 * PS * np.arange(16)
    code, margin = pulse.aligning_code(centres, 765 * PS)
    assert code == pytest.approx(8.25)
    assert margin == pytest.approx(135 * PS)


def test_aligning_code_below_and_above_the_range():
    centres = 600 * PS + 20 * PS * np.arange(16)
    code, margin = pulse.aligning_code(centres, 560 * PS)
    assert code == pytest.approx(-2.0)
    assert margin == pytest.approx(-40 * PS)
    code, margin = pulse.aligning_code(centres, 940 * PS)
    assert code == pytest.approx(17.0)
    assert margin == pytest.approx(-40 * PS)


def test_aligning_code_needs_rising_delays():
    centres = 600 * PS + 20 * PS * np.arange(16)
    centres[5] = centres[4]
    with pytest.raises(MeasurementError):
        pulse.aligning_code(centres, 700 * PS)


def test_aligning_code_rejects_garbled_input():
    with pytest.raises(MeasurementError):
        pulse.aligning_code([600 * PS, np.nan, 640 * PS], 620 * PS)
    with pytest.raises(MeasurementError):
        pulse.aligning_code([600 * PS], 620 * PS)
    with pytest.raises(MeasurementError):
        pulse.aligning_code([600 * PS, 620 * PS], float("nan"))


def test_worst_code_distance_in_both_orders():
    assert pulse.worst_code_distance([7.0, 11.5]) == pytest.approx(3.5)
    assert pulse.worst_code_distance([11.5, 7.0]) == pytest.approx(3.5)
    assert pulse.worst_code_distance([9.0, 3.0]) == pytest.approx(-5.0)
    assert pulse.worst_code_distance([3.0, 9.0]) == pytest.approx(-5.0)


def test_worst_margin_in_both_orders():
    assert pulse.worst_margin([40 * PS, -10 * PS]) == pytest.approx(-10 * PS)
    assert pulse.worst_margin([-10 * PS, 40 * PS]) == pytest.approx(-10 * PS)
    with pytest.raises(MeasurementError):
        pulse.worst_margin([])


# EDGES

def test_edge_pairs_known_answer():
    first = np.array([1.0, 21.0]) * 1e-9
    second = np.array([2.7, 22.5]) * 1e-9
    assert np.allclose(pulse.edge_pairs(first, second), [1.7e-9, 1.5e-9])


def test_edge_pairs_swapped_edges_fail():
    first = np.array([2.7, 22.5]) * 1e-9
    second = np.array([1.0, 21.0]) * 1e-9
    delays = pulse.edge_pairs(first, second)
    assert delays.size == 1 and delays[0] == pytest.approx(18.3e-9)
    with pytest.raises(MeasurementError):
        pulse.edge_pairs([30e-9], second)


def test_divider_delay_longer_than_a_ring_period():
    ring = np.arange(40) * PERIOD
    clock = ring + 400 * PS
    feedback = np.array([ring[16] + 1400 * PS, ring[32] + 1400 * PS])
    # The last crossing before fb is a later one (150 ps before it); the clocking one is read
    # through the buffer edge.
    assert pulse.divider_delay(ring, feedback, clock) == pytest.approx(1400 * PS)
    assert pulse.divider_delay(ring, feedback - 700 * PS, clock) == pytest.approx(700 * PS)


def test_divider_delay_without_edges_fails():
    ring = np.arange(10) * PERIOD
    with pytest.raises(MeasurementError):
        pulse.divider_delay(ring, [0.1e-12], ring + 400 * PS)


# INJECTION

def pulsed_ring(beta, neutral, positions, period=PERIOD, spacing=8):
    """Crossings of a ring whose phase each pulse moves by beta (x - neutral), towards the pulse."""
    pulses = []
    crossings = []
    phase = 0.0
    pending = list(positions)
    for index in range(spacing * (len(positions) + 1)):
        crossing = index * period + phase
        if pending and index % spacing == spacing // 2:
            position = pending.pop(0)
            pulses.append(crossing + position)
            phase += beta * (position - neutral)
            if position < 0:
                crossing = index * period + phase
        crossings.append(crossing)
    crossings = np.array(crossings)
    # crossings during and just after a pulse are disturbed; move them off the line
    for pulse_time in pulses:
        near = (crossings > pulse_time) & (crossings < pulse_time + 1.5 * period)
        crossings[near] += 100 * PS
    return crossings, np.array(pulses)


def test_ring_phase_known_answer():
    positions = np.array([-100, 0, 120]) * PS
    crossings, pulses = pulsed_ring(0.3, 10 * PS, positions)
    found, steps = pulse.ring_phase(crossings, pulses, PERIOD, 2 * PERIOD)
    assert np.allclose(found, positions, atol=1e-15)
    assert np.allclose(steps, 0.3 * (positions - 10 * PS), atol=1e-15)


def test_ring_phase_sign_of_a_late_pulse():
    crossings, pulses = pulsed_ring(0.3, 0.0, [200 * PS])
    _, steps = pulse.ring_phase(crossings, pulses, PERIOD, 2 * PERIOD)
    assert steps[0] == pytest.approx(60 * PS)


def test_ring_phase_needs_crossings_between_pulses():
    crossings, pulses = pulsed_ring(0.3, 0.0, [0.0, 50 * PS], spacing=2)
    with pytest.raises(MeasurementError):
        pulse.ring_phase(crossings, pulses, PERIOD, 2 * PERIOD)


def test_neutral_point_known_answer():
    positions = np.linspace(-30, 30, 7) * PS + 12 * PS
    steps = 0.28 * (positions - 12 * PS)
    neutral, beta = pulse.neutral_point(positions, steps, PERIOD)
    assert beta == pytest.approx(0.28, rel=1e-9)
    assert neutral == pytest.approx(12 * PS, rel=1e-9)


def test_neutral_point_ignores_far_pulses():
    positions = np.array([-30, -10, 10, 30, 400, -500, 600]) * PS
    steps = 0.3 * positions
    # a falling zero near 500 ps, where the ring is pushed away, must not be taken
    steps[4:] = [30 * PS, -40 * PS, -30 * PS]
    neutral, beta = pulse.neutral_point(positions, steps, PERIOD)
    assert beta == pytest.approx(0.3)
    assert neutral == pytest.approx(0.0, abs=1e-15)


def sine_response(beta, neutral, positions):
    """Phase step of a ring pulled by beta T / 2 pi sin(2 pi (x - x0) / T), slope beta at x0."""
    return beta * PERIOD / (2 * np.pi) * np.sin(2 * np.pi * (positions - neutral) / PERIOD)


def bent_response(beta, neutral, positions):
    """A step that rises at slope beta within 40 ps of x0 and stays flat beyond, as the ring's
    nearly does."""
    return beta * np.clip(positions - neutral, -40 * PS, 40 * PS)


@pytest.mark.parametrize("beta", [0.17, 0.3])
def test_beta_is_the_slope_at_the_neutral_point(beta):
    # A coarse sweep every sixteenth of the period and small offsets either side of the neutral
    # point. A line over the pulses within T/8 reads 6 % low on the sine.
    coarse = (np.arange(17) - 8) * PERIOD / 16 + 7 * PS
    fine = 20 * PS + np.array([-35, -22, -9, 4, 16, 29, 37]) * PS
    positions = np.concatenate([coarse, fine])
    neutral, found = pulse.neutral_point(positions, sine_response(beta, 20 * PS, positions), PERIOD)
    assert found == pytest.approx(beta, rel=0.01)
    assert neutral == pytest.approx(20 * PS, abs=0.2 * PS)


def test_beta_on_a_bent_response_is_taken_near_its_zero():
    # A line over the pulses within T/8 reads about 0.1 here
    coarse = (np.arange(17) - 8) * PERIOD / 16 + 7 * PS
    fine = -40 * PS + np.array([-30, -16, -5, 6, 15, 28]) * PS
    positions = np.concatenate([coarse, fine])
    neutral, found = pulse.neutral_point(positions, bent_response(0.25, -40 * PS, positions), PERIOD)
    assert found == pytest.approx(0.25, rel=1e-6)
    assert neutral == pytest.approx(-40 * PS, abs=0.01 * PS)


def test_neutral_point_fails_without_near_pulses_or_with_a_sign_error():
    with pytest.raises(MeasurementError):
        pulse.neutral_point(np.array([300, 400, -400, -300]) * PS, np.zeros(4), PERIOD)
    positions = np.linspace(-30, 30, 7) * PS
    with pytest.raises(MeasurementError):
        pulse.neutral_point(positions, -0.3 * positions, PERIOD)
    one_sided = np.array([-8, 10, 20, 30, 35, 38]) * PS
    with pytest.raises(MeasurementError):
        pulse.neutral_point(one_sided, 0.3 * one_sided, PERIOD)
    coarse_only = (np.arange(17) - 8) * PERIOD / 16
    with pytest.raises(MeasurementError):
        pulse.neutral_point(coarse_only, sine_response(0.3, 0.0, coarse_only), PERIOD)
    with pytest.raises(MeasurementError):
        pulse.neutral_point(positions, 0.3 * positions + np.array([0, 0, 0, np.nan, 0, 0, 0]), PERIOD)


def test_coverage():
    assert pulse.coverage(np.arange(16) * PERIOD / 16, PERIOD) == pytest.approx(1 / 16)
    assert pulse.coverage(np.array([0, 0.1, 0.2]) * PERIOD, PERIOD) == pytest.approx(0.8)


# DIVIDER

def test_divider_slips_none():
    ring = np.arange(100) * PERIOD + 3 * PS
    feedback = ring[[2, 18, 34, 50, 66]] + 900 * PS
    slips, counts = pulse.divider_slips(feedback, ring, 16)
    assert slips == 0
    assert list(counts) == [16] * 4


def test_divider_slips_an_added_edge_and_a_lost_one():
    ring = np.arange(100) * PERIOD
    feedback = ring[[2, 17, 34, 51, 67]] + 900 * PS
    slips, counts = pulse.divider_slips(feedback, ring, 16)
    assert list(counts) == [15, 17, 17, 16]
    assert slips == 3


def test_divider_slips_fb_on_a_ring_edge():
    # fb 1 ps either side of a ring edge, as in lock: each period still holds 16
    ring = np.arange(100) * PERIOD + 3 * PS
    feedback = ring[[2, 18, 34, 50, 66]] + np.array([1, -1, 1, -1, 1]) * PS
    slips, counts = pulse.divider_slips(feedback, ring, 16)
    assert slips == 0
    assert list(counts) == [16] * 4
    moved = feedback.copy()
    moved[2] += PERIOD
    slips, counts = pulse.divider_slips(moved, ring, 16)
    assert list(counts) == [16, 17, 15, 16]
    assert slips == 2


def test_divider_slips_garbled_input():
    ring = np.arange(40) * PERIOD
    with pytest.raises(MeasurementError):
        pulse.divider_slips([ring[5]], ring, 16)
    with pytest.raises(MeasurementError):
        pulse.divider_slips([ring[5], ring[45 - 40] + 60 * PERIOD], ring, 16)
    with pytest.raises(MeasurementError):
        pulse.divider_slips([ring[20], ring[4]], ring, 16)


# OPERATING POINTS

BANDS = 500e6 * 1.12 ** np.arange(8)
CURVE = np.array([-0.4, 0.5, 1.0])       # f / f(vmid) = 1 + 0.5 v - 0.4 v^2


def test_tuning_curve_known_answer():
    offsets = np.array([-0.25, 0.0, 0.25])
    curve = pulse.tuning_curve(offsets, 700e6 * np.polyval(CURVE, offsets))
    assert np.allclose(curve, CURVE, rtol=1e-9, atol=0)


def test_tuning_curve_garbled_input():
    with pytest.raises(MeasurementError):
        pulse.tuning_curve([-0.25, 0.0], [600e6, 700e6])
    with pytest.raises(MeasurementError):
        pulse.tuning_curve([-0.25, 0.0, 0.25], [700e6, 650e6, 800e6])
    with pytest.raises(MeasurementError):
        pulse.tuning_curve([0.25, 0.0, -0.25], [600e6, 700e6, 800e6])
    with pytest.raises(MeasurementError):
        pulse.tuning_curve([-0.25, 0.0, 0.25], [600e6, np.nan, 800e6])


def test_band_at_each_end_of_the_window():
    target = 800e6
    low_band, low = pulse.band_at_end(BANDS, CURVE, target, -0.25, 0.4)
    high_band, high = pulse.band_at_end(BANDS, CURVE, target, 0.25, 0.4)
    # band 4 runs 787 MHz at vmid and band 5 881 MHz, so band 5 holds 800 MHz nearer the bottom.
    # Band 6 would need vi 0.305 V below vmid, outside the window.
    assert (low_band, high_band) == (5, 4)
    assert BANDS[5] * np.polyval(CURVE, low) == pytest.approx(target, rel=1e-9)
    assert BANDS[4] * np.polyval(CURVE, high) == pytest.approx(target, rel=1e-9)
    assert -0.25 < low < -0.15 and 0.0 < high < 0.1
    # the same bands whichever order they are listed in
    band, offset = pulse.band_at_end(BANDS[::-1], CURVE, target, -0.25, 0.4)
    assert band == 7 - 5 and offset == pytest.approx(low)


def test_band_beyond_the_window_only_when_none_is_inside():
    band, offset = pulse.band_at_end(BANDS[[0, 6]], CURVE, 800e6, -0.25, 0.4)
    assert band == 1 and offset == pytest.approx(-0.305, abs=0.001)


def test_band_at_end_fails_when_no_band_reaches():
    with pytest.raises(MeasurementError):
        pulse.band_at_end(BANDS, CURVE, 2e9, -0.25, 0.4)
    with pytest.raises(MeasurementError):
        pulse.band_at_end(BANDS, CURVE, float("nan"), -0.25, 0.4)


def test_aligning_code_from_some_codes():
    codes = np.array([0, 4, 8, 12, 15])
    centres = 600 * PS + 20 * PS * codes
    code, margin = pulse.aligning_code(centres, 765 * PS, codes)
    assert code == pytest.approx(8.25)
    assert margin == pytest.approx(135 * PS)
    code, _ = pulse.aligning_code(centres, 940 * PS, codes)
    assert code == pytest.approx(17.0)
    with pytest.raises(MeasurementError):
        pulse.aligning_code(centres, 765 * PS, codes[::-1])
    with pytest.raises(MeasurementError):
        pulse.aligning_code(centres, 765 * PS, codes[:4])


# FREE RUNS

NS = 1e-9


def test_mean_level_of_a_ramp_from_a_start_between_samples():
    time = np.array([0.0, 1.0, 4.0, 10.0]) * NS
    values = time / (10 * NS)
    assert pulse.mean_level(time, values, 2 * NS) == pytest.approx(0.6, rel=1e-12)
    assert pulse.mean_level(time, 1 - values, 2 * NS) == pytest.approx(0.4, rel=1e-12)


def test_mean_level_weights_by_time_not_by_sample():
    # dense samples at 0.9 V for 1 ns, sparse ones at 1.0 V for 3 ns
    time = np.concatenate([np.linspace(0, 1, 101), [1.0 + 1e-6, 4.0]]) * NS
    values = np.where(time <= 1 * NS, 0.9, 1.0)
    assert pulse.mean_level(time, values, 0.0) == pytest.approx(0.975, abs=1e-5)


def test_mean_level_garbled_input():
    time = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(MeasurementError):
        pulse.mean_level(time, [0.9, 0.9, 0.9], 2 * NS)
    with pytest.raises(MeasurementError):
        pulse.mean_level(time, [0.9, 0.9], 0.0)
    with pytest.raises(MeasurementError):
        pulse.mean_level(time, [0.9, np.nan, 0.9], 0.0)
    with pytest.raises(MeasurementError):
        pulse.mean_level(time[::-1], [0.9, 0.9, 0.9], 0.5 * NS)


def test_supply_groups_join_close_levels_in_either_order():
    levels = [0.960, 0.900, 0.905, 0.965]
    assert pulse.supply_groups(levels, 0.01) == [[1, 2], [0, 3]]
    assert pulse.supply_groups(levels[::-1], 0.01) == [[2, 1], [3, 0]]
    assert pulse.supply_groups(levels, 0.004) == [[1], [2], [0], [3]]


def test_supply_groups_are_no_wider_than_the_spread():
    # each level is 6 mV above the one before, so a chain must not join the third to the first
    assert pulse.supply_groups([0.900, 0.906, 0.912], 0.01) == [[0, 1], [2]]


def test_supply_groups_garbled_input():
    with pytest.raises(MeasurementError):
        pulse.supply_groups([], 0.01)
    with pytest.raises(MeasurementError):
        pulse.supply_groups([0.9, np.nan], 0.01)
    with pytest.raises(MeasurementError):
        pulse.supply_groups([0.9, 0.95], 0.0)


def test_settled_delay_takes_the_last_once_settled():
    delays = np.array([1844.05, 1798.41, 1798.58]) * PS
    assert pulse.settled_delay(delays, 1 * PS) == pytest.approx(1798.58 * PS, abs=1e-16)
    swapped = np.array([1844.05, 1798.58, 1798.41]) * PS
    assert pulse.settled_delay(swapped, 1 * PS) == pytest.approx(1798.41 * PS, abs=1e-16)


def test_settled_delay_refuses_a_moving_or_short_record():
    with pytest.raises(MeasurementError):
        pulse.settled_delay(np.array([1763.1, 1775.8, 1793.4]) * PS, 1 * PS)
    with pytest.raises(MeasurementError):
        pulse.settled_delay(np.array([1793.4, 1775.8, 1763.1]) * PS, 1 * PS)
    with pytest.raises(MeasurementError):
        pulse.settled_delay(np.array([1798.4, 1798.6]) * PS, 1 * PS)
    with pytest.raises(MeasurementError):
        pulse.settled_delay(np.array([1844.0, np.nan, 1798.6]) * PS, 1 * PS)


# SENSOR

STEPS = (2 * PS, 6 * PS, 10 * PS, 20 * PS, 40 * PS, 80 * PS)


def walk_sensor(flip, steps=STEPS):
    readings = {}
    while True:
        offset, found = pulse.sensor_search(readings, steps)
        if found is not None:
            return found, sorted(readings)
        readings[offset] = offset > flip


@pytest.mark.parametrize("flip, expected, tried", [
    (4 * PS, 4 * PS, [2, 6]),
    (0.5 * PS, 0.0, [-2, 2]),
    (-4 * PS, -4 * PS, [-6, -2, 2]),
    (15 * PS, 15 * PS, [2, 6, 10, 20]),
    (-70 * PS, -60 * PS, [-80, -40, -20, -10, -6, -2, 2]),
])
def test_sensor_search_known_answers(flip, expected, tried):
    found, offsets = walk_sensor(flip)
    assert found == pytest.approx(expected, abs=1e-18)
    assert np.allclose(np.array(offsets) / PS, tried)


@pytest.mark.parametrize("flip", np.array([-30, -8, -3, -1, 1, 3, 5, 8, 12, 50]) * PS)
def test_sensor_search_finds_the_flip_a_pair_about_the_zero_finds(flip):
    grid = sorted([-step for step in STEPS] + list(STEPS))
    readings = [offset > flip for offset in grid]
    first = readings.index(True)
    assert walk_sensor(flip)[0] == pytest.approx(0.5 * (grid[first - 1] + grid[first]), abs=1e-18)


def test_sensor_search_fails_without_a_flip_in_the_grid():
    with pytest.raises(MeasurementError):
        walk_sensor(200 * PS)
    with pytest.raises(MeasurementError):
        walk_sensor(-200 * PS)


def test_sensor_search_garbled_input():
    with pytest.raises(MeasurementError):
        pulse.sensor_search({3 * PS: False}, STEPS)
    with pytest.raises(MeasurementError):
        pulse.sensor_search({2 * PS: False, 10 * PS: True}, STEPS)
    with pytest.raises(MeasurementError):
        pulse.sensor_search({-2 * PS: True, 2 * PS: False}, STEPS)
    with pytest.raises(MeasurementError):
        pulse.sensor_search({}, (6 * PS, 2 * PS))
    with pytest.raises(MeasurementError):
        pulse.sensor_search({}, (-2 * PS, 6 * PS))
    with pytest.raises(MeasurementError):
        pulse.sensor_search({}, (2 * PS, float("nan")))


# CLOCK EDGE OF THE CROSSING UNDER A PULSE

def clocked_ring(period, lag, pulses, moves, steps, count=40):
    """Crossings of a ring whose phase steps by steps[i] after pulses[i], and clock edges lag after
    them, the edge of the crossing nearest each pulse moved by moves[i] instead."""
    crossings = np.arange(count) * period
    edges = crossings + lag
    for pulse, move, step in zip(pulses, moves, steps):
        under = np.argmin(np.abs(crossings - pulse))
        edges[under] += move
        edges[under + 1:] += step
        crossings[under + 1:] += step
    return crossings, edges


def test_launch_steps_reads_the_edge_under_each_pulse_and_not_the_phase():
    period = 1250e-12
    pulses = np.array([10.2, 20.1]) * 1e-9
    crossings, edges = clocked_ring(period, 370e-12, pulses, [21e-12, -8e-12], [7e-12, -3e-12])
    steps, lag = pulse.launch_steps(crossings, edges, pulses, period, 2 * period)
    assert lag == pytest.approx(370e-12, abs=1e-15)
    assert steps == pytest.approx([21e-12, -8e-12], abs=1e-15)
    # the opposite moves in the other order
    crossings, edges = clocked_ring(period, 370e-12, pulses, [-8e-12, 21e-12], [-3e-12, 7e-12])
    steps, _ = pulse.launch_steps(crossings, edges, pulses, period, 2 * period)
    assert steps == pytest.approx([-8e-12, 21e-12], abs=1e-15)


def test_launch_steps_fails_on_garbled_or_missing_edges():
    period = 1250e-12
    pulses = np.array([10.2]) * 1e-9
    crossings, edges = clocked_ring(period, 370e-12, pulses, [21e-12], [7e-12])
    with pytest.raises(MeasurementError):
        pulse.launch_steps(crossings, np.where(np.arange(edges.size) == 3, np.nan, edges), pulses, period, period)
    with pytest.raises(MeasurementError):
        pulse.launch_steps(crossings, edges[::-1], pulses, period, period)
    with pytest.raises(MeasurementError):
        pulse.launch_steps(crossings, edges[:2], pulses, period, period)
    # clock edges that do not follow the crossings at one lag
    wobbly = edges + np.where(np.arange(edges.size) % 2, 200e-12, 0.0)
    with pytest.raises(MeasurementError, match="follow the crossings"):
        pulse.launch_steps(crossings, wobbly, pulses, period, period)
    with pytest.raises(MeasurementError):
        pulse.launch_steps(crossings, edges, pulses, -period, period)
