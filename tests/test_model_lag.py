from dataclasses import replace

import numpy as np
import pytest

from siclo import model, noise
from siclo.model import LoopParameters, ModelError

# Equal gains at both window ends, so that the cycle map and the cycle-level loop are both linear
LINEAR = LoopParameters(kv_vi=(400e6, 400e6), kv_vp=(300e6, 300e6), r_p=18.9e3, c_p=0.6e-12)
LAG = 4e-9


def lagged(lag=LAG, **changes):
    return replace(LINEAR, vtoi_lag=lag, **changes)


# CYCLE MAP

def test_a_vanishing_lag_leaves_the_cycle_map():
    for mode in ("fallback", "inject"):
        plain = model.cycle_matrix(LINEAR, mode)
        tiny = model.cycle_matrix(lagged(1e-15), mode)
        assert tiny.shape == (5, 5)
        assert np.allclose(tiny[:3, 0], plain[:, 0], rtol=1e-6, atol=0)
        assert model.slowest_pole(lagged(1e-15), mode) == pytest.approx(model.slowest_pole(LINEAR, mode), rel=1e-6)


def test_first_correction_with_the_lag_matches_the_closed_form():
    period, tau = LINEAR.t_reference, LINEAR.r_p * LINEAR.c_p
    proportional = tau / (tau - LAG) * (tau * -np.expm1(-period / tau) - LAG * -np.expm1(-period / LAG))
    integral = period - LAG * -np.expm1(-period / LAG)
    expected = (LINEAR.kv_vp[0] * LINEAR.i_prop / LINEAR.c_p * proportional
                + LINEAR.kv_vi[0] * LINEAR.i_int / LINEAR.c_i * integral) / LINEAR.f_target
    without = 1 - model.cycle_matrix(LINEAR, "fallback")[0, 0]
    with_lag = 1 - model.cycle_matrix(lagged(), "fallback")[0, 0]
    assert with_lag == pytest.approx(expected, rel=1e-9)
    # A 4 ns pole takes about a tenth of the first cycle's correction
    assert 0.85 < with_lag / without < 0.92


def test_injection_keeps_its_share_after_the_lagged_flow():
    fallback = model.cycle_matrix(lagged(), "fallback")
    injected = model.cycle_matrix(lagged(beta=0.3, boost=1.0, prop_cut=1.0), "inject")
    assert injected[0] == pytest.approx(0.7 * fallback[0], rel=1e-12)
    assert np.allclose(injected[1:], fallback[1:], rtol=1e-12, atol=0)


# CYCLE-LEVEL LOOP

@pytest.mark.parametrize("lag", [1e-9, LAG, 9e-9])
def test_cycle_level_loop_follows_the_lagged_map(lag):
    """A small step taken from rest: the closed forms of advance against the matrix exponential. A
    later reference reads as a negative error."""
    parameters = lagged(lag)
    step = 2e-12
    errors = model.step_from_state(parameters, "fallback", 0.0, 0.0, 0.0, step, 12)
    assert errors[0] == pytest.approx(-step, rel=1e-6)
    matrix = model.cycle_matrix(parameters, "fallback")
    state = np.zeros(5)
    state[0] = -step
    expected = []
    for _ in range(12):
        expected.append(state[0])
        state = matrix @ state
    assert errors == pytest.approx(np.array(expected), abs=2e-3 * step)


def test_lag_slows_the_first_cycle_of_the_cycle_level_loop():
    step = 2e-12
    plain = model.step_from_state(LINEAR, "fallback", 0.0, 0.0, 0.0, step, 2)
    slow = model.step_from_state(lagged(), "fallback", 0.0, 0.0, 0.0, step, 2)
    assert plain[0] == pytest.approx(-step, rel=1e-6) and slow[0] == pytest.approx(-step, rel=1e-6)
    assert slow[1] - slow[0] < plain[1] - plain[0]
    assert (slow[1] - slow[0]) / (plain[1] - plain[0]) == pytest.approx(
        (1 - model.cycle_matrix(lagged(), "fallback")[0, 0]) / (1 - model.cycle_matrix(LINEAR, "fallback")[0, 0]),
        rel=2e-3)


# LOOP IN S

def test_lag_costs_its_own_phase_and_gain():
    omega = 2 * np.pi * 2e6
    loss = model.open_loop_phase(LINEAR, omega) - model.open_loop_phase(lagged(), omega)
    assert loss == pytest.approx(np.degrees(np.arctan(omega * LAG)), rel=1e-9)
    ratio = model.open_loop(lagged(), 1j * omega) / model.open_loop(LINEAR, 1j * omega)
    assert ratio == pytest.approx(1 / (1 + 1j * omega * LAG), rel=1e-12)
    assert model.phase_margin(lagged()) < model.phase_margin(LINEAR)


def test_noise_transfers_take_the_lagged_map():
    grid = np.array([1e4, 1e5, 1e6, 1e7])
    plain = noise.transfers(LINEAR, "fallback", grid)
    slow = noise.transfers(lagged(), "fallback", grid)
    for name in ("ring", "pulse", "reference"):
        assert np.all(np.isfinite(slow[name]))
    assert abs(slow["reference"][0]) == pytest.approx(abs(plain["reference"][0]), rel=1e-3)
    assert abs(slow["reference"][2]) != pytest.approx(abs(plain["reference"][2]), rel=1e-3)


# BAD INPUT

@pytest.mark.parametrize("lag", [-1e-9, np.nan, np.inf, 20e-9])
def test_lag_outside_a_reference_period_is_refused(lag):
    with pytest.raises(ModelError, match="vtoi_lag"):
        lagged(lag)


# BOOST

def test_boost_range_finds_the_boost_below_a_lag_that_rings():
    slow = replace(LoopParameters(), vtoi_lag=5e-9)
    assert model.slow_time_constant(slow, "inject", 0, 200.0) > 10
    needed, stable = model.boost_range([slow], ends=(0,))
    assert model.slow_time_constant(slow, "inject", 0, needed) == pytest.approx(10.0, abs=1e-3)
    assert model.slow_time_constant(slow, "inject", 0, 0.9 * needed) > 10
    assert needed < stable


def test_boost_range_fails_when_no_boost_meets_the_slow_mode():
    with pytest.raises(ModelError, match="no boost up to 200"):
        model.boost_range([replace(LoopParameters(), vtoi_lag=5e-9)], cycles=4.0, ends=(0,))
