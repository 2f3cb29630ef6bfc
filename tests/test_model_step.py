from dataclasses import replace

import numpy as np
import pytest

from siclo import model
from siclo.model import LoopParameters, ModelError

PLAN = LoopParameters(pump_zero=2e-12)


def rest(parameters, mode):
    return model.rest_residual(parameters, model.step_controls(parameters, mode))


@pytest.mark.parametrize("mode", ["fallback", "inject"])
def test_without_a_step_the_settled_state_stays(mode):
    errors = model.step_from_state(PLAN, mode, 2e-12, 0.0, rest(PLAN, mode), 0.0, 12)
    assert errors == pytest.approx(np.full(12, 2e-12), abs=0.05e-12)


def test_fallback_reads_the_whole_step_at_the_first_comparison():
    late = model.step_from_state(PLAN, "fallback", 2e-12, 0.0, rest(PLAN, "fallback"), 50e-12, 3)
    assert late[0] == pytest.approx(-48e-12, abs=0.01e-12)
    early = model.step_from_state(PLAN, "fallback", 2e-12, 0.0, rest(PLAN, "fallback"), -20e-12, 3)
    assert early[0] == pytest.approx(22e-12, abs=0.01e-12)
    assert late[1] > late[0] and early[1] < early[0]


def test_the_pulse_takes_part_of_the_step_at_the_first_comparison():
    errors = model.step_from_state(PLAN, "inject", 2e-12, 0.0, rest(PLAN, "inject"), 50e-12, 3)
    removed = (errors[0] - (2e-12 - 50e-12)) / 50e-12
    assert removed == pytest.approx(PLAN.beta, abs=0.03)
    stronger = model.step_from_state(replace(PLAN, beta=0.6), "inject", 2e-12, 0.0, 0.0, 50e-12, 1)
    assert stronger[0] > errors[0]


def test_vi_above_equilibrium_and_a_positive_residual_pull_fb_early():
    settled = model.step_from_state(PLAN, "fallback", 2e-12, 0.0, rest(PLAN, "fallback"), 50e-12, 4)
    fast = model.step_from_state(PLAN, "fallback", 2e-12, 0.002, rest(PLAN, "fallback"), 50e-12, 4)
    pushed = model.step_from_state(PLAN, "fallback", 2e-12, 0.0, 0.02, 50e-12, 4)
    assert fast[0] == pytest.approx(settled[0], abs=1e-15)
    assert np.all(fast[1:] < settled[1:]) and np.all(pushed[1:] < settled[1:])


def test_a_broken_start_fails():
    with pytest.raises(ModelError, match="not finite"):
        model.step_from_state(PLAN, "inject", np.nan, 0.0, 0.0, 50e-12, 4)
    with pytest.raises(ModelError, match="cycles"):
        model.step_from_state(PLAN, "inject", 0.0, 0.0, 0.0, 50e-12, 0)
    with pytest.raises(ModelError, match="not inject or fallback"):
        model.step_from_state(PLAN, "locked", 0.0, 0.0, 0.0, 50e-12, 4)


def test_the_model_runs_in_the_band_it_is_given():
    tied = replace(PLAN, band_frequencies=tuple(800e6 * 1.12 ** (band - 4.5) for band in range(8)))
    assert model.step_controls(tied, "fallback", band=5).band == 5
    assert model.step_controls(tied, "fallback", band=4).band == 4
    assert model.step_controls(tied, "fallback").band == model.nearest_band(tied)
    in_four = model.step_from_state(tied, "fallback", 0.0, 0.0, 0.0, 50e-12, 4, band=4)
    in_five = model.step_from_state(tied, "fallback", 0.0, 0.0, 0.0, 50e-12, 4, band=5)
    assert np.all(np.isfinite(in_four)) and np.all(np.isfinite(in_five))
    with pytest.raises(ModelError):
        model.step_controls(tied, "fallback", band=8)


# REST FIT

QUIET = LoopParameters(i_int=1e-12, i_prop=1e-12, beta=0.25, aligning_code=8.0)


def drifting(start, drift, cycles, beta=0.25):
    """Errors of a loop held only by pulses of slope beta about zero, fb drifting late by drift a cycle."""
    errors = [start]
    for _ in range(cycles - 1):
        errors.append((1 - beta) * (errors[-1] + drift))
    return np.array(errors)


def test_a_frequency_step_sets_the_drift_and_its_sign():
    for offset in (1e-4, -2e-4):
        errors = model.step_from_state(PLAN, "fallback", 2e-12, 0.0, rest(PLAN, "fallback"), 0.0, 2,
                                       frequency_step=offset)
        assert errors[1] - errors[0] == pytest.approx(-offset * PLAN.t_reference, rel=0.02)


def test_rest_fit_of_a_held_phase_reads_the_drift_not_the_slope():
    # 5 ps a cycle from rest: the slope of two cycles reads 2.8 ps, the rest lies at 15 ps
    errors = drifting(3.75e-12, 5e-12, 3)
    assert errors[1] - errors[0] == pytest.approx(2.8125e-12)
    start, offset, misfit = model.fit_rest(QUIET, "inject", errors, 0.0, 0.0, trim=8.0)
    assert -offset * QUIET.t_reference == pytest.approx(5e-12, abs=0.05e-12)
    assert start == pytest.approx(errors[0], abs=0.02e-12) and misfit < 0.02e-12
    rested = model.step_from_state(QUIET, "inject", start, 0.0, 0.0, 0.0, 60, trim=8.0, frequency_step=offset)
    assert rested[-1] == pytest.approx(15e-12, abs=0.2e-12)

    early = drifting(-1.5e-12, -2e-12, 3)
    _, offset, _ = model.fit_rest(QUIET, "inject", early, 0.0, 0.0, trim=8.0)
    assert -offset * QUIET.t_reference == pytest.approx(-2e-12, abs=0.05e-12)


@pytest.mark.parametrize("offset", [5e-5, -1e-4])
def test_rest_fit_of_a_fallback_run_finds_its_own_offset(offset):
    made = model.step_from_state(PLAN, "fallback", 4e-12, 0.003, 0.01, 0.0, 3, frequency_step=offset)
    start, found, misfit = model.fit_rest(PLAN, "fallback", made, 0.003, 0.01)
    assert found == pytest.approx(offset, rel=1e-4) and start == pytest.approx(4e-12, abs=1e-16)


def test_rest_fit_of_too_few_or_broken_comparisons_fails():
    with pytest.raises(ModelError, match="too few"):
        model.fit_rest(PLAN, "fallback", [1e-12, 2e-12], 0.0, 0.0)
    with pytest.raises(ModelError, match="not finite"):
        model.fit_rest(PLAN, "fallback", [1e-12, np.nan, 2e-12], 0.0, 0.0)
    with pytest.raises(ModelError, match="not finite"):
        model.fit_rest(PLAN, "fallback", [1e-12, 1e-12, 2e-12], np.inf, 0.0)


# MEASURED PHASE RESPONSE

def line(slope, reach=600e-12, points=25, clock=None):
    places = np.linspace(-reach, reach, points)
    clock = slope if clock is None else clock
    return tuple(zip(places, slope * places, clock * places))


def test_a_measured_line_pulls_as_the_sine_of_its_slope_for_a_small_step():
    sine = model.step_from_state(QUIET, "inject", 0.0, 0.0, 0.0, 5e-12, 2, trim=8.0)
    measured = model.step_from_state(replace(QUIET, response=line(0.25)), "inject", 0.0, 0.0, 0.0, 5e-12, 2,
                                     trim=8.0)
    assert measured == pytest.approx(sine, abs=0.01e-12)
    assert measured[0] == pytest.approx(-5e-12 * 0.75, abs=0.01e-12)


def test_a_step_that_bends_up_past_the_neutral_point_pulls_more_on_a_late_reference():
    # The steps follow the slope 0.25 up to 20 ps past the neutral point, then 0.8: a reference
    # 50 ps late puts the pulse 50 ps past it, where the step is 5 + 0.8 * 30 = 29 ps
    places = np.linspace(-600e-12, 600e-12, 241)
    steps = np.where(places < 20e-12, 0.25 * places, 5e-12 + 0.8 * (places - 20e-12))
    bent = replace(QUIET, response=tuple(zip(places, steps, steps)))
    late = model.step_from_state(bent, "inject", 0.0, 0.0, 0.0, 50e-12, 1, trim=8.0)
    assert late[0] == pytest.approx(-50e-12 + 29e-12, abs=0.05e-12)
    # early, the pulse lands 50 ps before the neutral point, on the shallow side
    early = model.step_from_state(bent, "inject", 0.0, 0.0, 0.0, -50e-12, 1, trim=8.0)
    assert early[0] == pytest.approx(50e-12 - 12.5e-12, abs=0.05e-12)


def test_the_comparison_of_the_pulse_cycle_reads_the_clock_step_and_the_next_the_phase_step():
    # The clock edge under the pulse moves 0.4 of the pulse's place, the phase 0.25. With the pumps
    # quiet, a reference 40 ps late reads -40 + 16 ps at its own comparison, and from the phase
    # -40 + 10 ps the next one reads that less 0.25 of it, plus the clock step's excess there
    measured = replace(QUIET, response=line(0.25, clock=0.4))
    errors = model.step_from_state(measured, "inject", 0.0, 0.0, 0.0, 40e-12, 2, trim=8.0)
    assert errors[0] == pytest.approx(-24e-12, abs=0.02e-12)
    assert errors[1] == pytest.approx(-30e-12 * 0.6, abs=0.05e-12)
    # the same edge moved early reads the opposite
    early = model.step_from_state(measured, "inject", 0.0, 0.0, 0.0, -40e-12, 1, trim=8.0)
    assert early[0] == pytest.approx(24e-12, abs=0.02e-12)


def test_a_start_with_a_clock_step_reads_the_error_asked_for():
    measured = replace(QUIET, response=line(0.25, clock=0.4))
    controls = model.step_controls(measured, "inject", 8.0)
    state = model.start_state(measured, controls, 6e-12, model.equilibrium_vi(measured, controls))
    edge = model.inject(measured, controls, state)
    assert model.phase_error(measured, controls, state) + edge == pytest.approx(6e-12, abs=1e-15)


def test_a_garbled_phase_response_fails():
    with pytest.raises(ModelError, match="phase response"):
        LoopParameters(response=((0.0, 0.0, 0.0), (1e-12, 1e-13, 0.0), (-1e-12, 0.0, 0.0), (2e-12, 0.0, 0.0)))
    with pytest.raises(ModelError, match="phase response"):
        LoopParameters(response=((0.0, 0.0, 0.0), (1e-12, np.nan, 0.0), (2e-12, 0.0, 0.0), (3e-12, 0.0, 0.0)))
    with pytest.raises(ModelError, match="phase response"):
        LoopParameters(response=((0.0, 0.0, 0.0), (1e-12, 0.0, 0.0)))
    with pytest.raises(ModelError, match="triples"):
        LoopParameters(response=((0.0, 0.0), (1e-12, 0.0), (2e-12, 0.0), (3e-12, 0.0)))


def test_a_measured_response_survives_saving(tmp_path):
    parameters = replace(QUIET, response=line(0.2, points=5, clock=0.3))
    model.save_parameters(parameters, tmp_path / "model.json")
    assert model.load_parameters(tmp_path / "model.json").response == parameters.response
