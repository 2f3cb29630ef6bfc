import numpy as np
import pytest

from siclo import lag
from siclo.measure import MeasurementError


F_RING = 800e6
STEP_TIME = 30.05e-9
STOP = 70e-9


def ring_edges(fraction, tau, delay=0.0, phase=0.3):
    """Rising edges of a ring at F_RING whose frequency moves by fraction at STEP_TIME, seen
    through delay and a pole tau."""
    count = np.arange(int(STOP * F_RING * 0.95))
    times = (count + phase) / F_RING
    for _ in range(30):
        cycles = F_RING * (times + fraction * lag.lagged_ramp(times, STEP_TIME, tau, delay))
        elapsed = times - STEP_TIME - delay
        rate = F_RING * (1 + fraction * (elapsed > 0) * (1 - np.exp(-np.maximum(elapsed, 0) / max(tau, 1e-18))))
        times = times - (cycles - count - phase) / rate
    return times


def shifts(fraction, tau, delay=0.0):
    return lag.edge_shift(ring_edges(0.0, tau, delay), ring_edges(fraction, tau, delay), STEP_TIME)


# EDGE SHIFT

def test_edge_shift_is_zero_before_the_step_and_negative_for_a_faster_ring():
    times, moved = shifts(2e-3, 3e-9)
    assert times[0] < STEP_TIME < times[1]
    assert moved[0] == 0.0
    assert moved[-1] < -50e-12


def test_edge_shift_rejects_runs_that_differ_before_the_step():
    base = ring_edges(0.0, 3e-9)
    with pytest.raises(MeasurementError, match="before the step"):
        lag.edge_shift(base, base + 2e-12, STEP_TIME)


def test_edge_shift_rejects_garbled_edges():
    base = ring_edges(0.0, 3e-9)
    moved = base.copy()
    moved[40] = np.nan
    with pytest.raises(MeasurementError):
        lag.edge_shift(base, moved, STEP_TIME)
    with pytest.raises(MeasurementError, match="do not increase"):
        lag.edge_shift(base, base[::-1], STEP_TIME)
    with pytest.raises(MeasurementError, match="too few"):
        lag.edge_shift(base[:26], base[:26], STEP_TIME)


# LAG FIT

def test_pole_fit_finds_tau_and_fraction():
    times, moved = shifts(2e-3, 3e-9)
    found = lag.fit_edge_lag(times, moved, STEP_TIME, 1 / F_RING)
    assert found["tau"] == pytest.approx(3e-9, rel=0.01)
    assert found["fraction"] == pytest.approx(2e-3, rel=0.005)
    assert found["misfit"] < 0.01e-12


def test_pole_fit_reads_a_slower_ring_as_a_negative_step():
    times, moved = shifts(-1.5e-3, 5e-9)
    found = lag.fit_edge_lag(times, moved, STEP_TIME, 1 / F_RING)
    assert found["fraction"] == pytest.approx(-1.5e-3, rel=0.005)
    assert found["tau"] == pytest.approx(5e-9, rel=0.01)


def test_swapped_runs_flip_the_step_but_keep_tau_near():
    base, moved = ring_edges(0.0, 3e-9), ring_edges(2e-3, 3e-9)
    times, swapped = lag.edge_shift(moved, base, STEP_TIME)
    found = lag.fit_edge_lag(times, swapped, STEP_TIME, 1 / F_RING)
    assert found["fraction"] < 0
    assert found["tau"] == pytest.approx(3e-9, rel=0.05)


def test_delay_and_pole_are_told_apart():
    times, moved = shifts(2e-3, 2e-9, 0.6e-9)
    both = lag.fit_edge_lag(times, moved, STEP_TIME, 1 / F_RING, delay=True)
    assert both["tau"] == pytest.approx(2e-9, rel=0.02)
    assert both["delay"] == pytest.approx(0.6e-9, rel=0.05)
    pole = lag.fit_edge_lag(times, moved, STEP_TIME, 1 / F_RING)
    assert pole["misfit"] > 10 * both["misfit"]


def test_pure_delay_fit():
    times, moved = shifts(2e-3, 0.0, 1.5e-9)
    found = lag.fit_edge_lag(times, moved, STEP_TIME, 1 / F_RING, delay=True, pole=False)
    assert found["delay"] == pytest.approx(1.5e-9, rel=0.01)
    assert found["tau"] == 0.0


def test_lag_fit_rejects_bad_input():
    times, moved = shifts(2e-3, 3e-9)
    with pytest.raises(MeasurementError):
        lag.fit_edge_lag(times, moved[:-1], STEP_TIME, 1 / F_RING)
    with pytest.raises(MeasurementError):
        lag.fit_edge_lag(times, np.where(times > 50e-9, np.inf, moved), STEP_TIME, 1 / F_RING)
    with pytest.raises(MeasurementError):
        lag.fit_edge_lag(times, moved, STEP_TIME, 0.0)
    with pytest.raises(MeasurementError, match="no edge after"):
        lag.fit_edge_lag(times, moved, times[-1] + 1e-9, 1 / F_RING)


# NODE SETTLING

def test_cycle_means_and_settling_fit_through_ripple():
    period = 1 / F_RING
    time = np.arange(0, STOP, 2e-12)
    size, tau = -3e-3, 4e-9
    settling = size * np.where(time > STEP_TIME, -np.expm1(-(time - STEP_TIME) / tau), 0.0)
    value = 1.0 + settling + 0.05 * np.sin(2 * np.pi * 2 * time / period)
    edges = np.arange(0.25, 54) * period
    starts, ends, means = lag.cycle_means(time, value, edges)
    assert np.all(np.abs(means[ends < STEP_TIME] - 1.0) < 1e-6)
    found = lag.fit_window_settling(starts, ends, means - 1.0, STEP_TIME)
    assert found["size"] == pytest.approx(size, rel=0.005)
    assert found["tau"] == pytest.approx(tau, rel=0.01)


def test_settling_fit_rejects_a_node_that_does_not_move():
    starts = np.arange(40) * 1.25e-9
    with pytest.raises(MeasurementError, match="does not move"):
        lag.fit_window_settling(starts, starts + 1.25e-9, np.zeros(40), STEP_TIME)
    with pytest.raises(MeasurementError, match="inside the waveform"):
        lag.cycle_means(np.arange(10.0), np.arange(10.0), [2.0, 11.0])

