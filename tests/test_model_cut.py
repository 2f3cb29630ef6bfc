from dataclasses import replace

import numpy as np
import pytest

from siclo import model
from siclo.model import Controls, LoopParameters, LoopState, ModelError
from siclo.plant import Plant

PLAN = LoopParameters()
DECAY = np.exp(-20e-9 / (16e3 * 0.6e-12))
# No pull, so that the first comparison reads the start error under injection too
STILL = replace(PLAN, beta=0.0)
ERROR = 5e-12
FULL_KICK = 20e-6 * ERROR / 0.6e-12        # 166.7 mV, within R_P I_P = 0.32 V


def residual_after_one_cycle(parameters, controls):
    vi = model.equilibrium_vi(parameters, controls)
    state = model.start_state(parameters, controls, ERROR, vi, residual=0.0)
    model.advance(parameters, controls, state)
    assert state.error == pytest.approx(ERROR, abs=1e-16)
    return state.residual


# INJECTED LOCK

def test_step_controls_cut_only_in_injected_lock():
    assert model.step_controls(PLAN, "inject").prop_cut
    assert not model.step_controls(PLAN, "fallback").prop_cut


def test_injected_kick_is_a_quarter():
    residual = residual_after_one_cycle(STILL, model.step_controls(STILL, "inject"))
    assert residual == pytest.approx(0.25 * FULL_KICK * DECAY, rel=1e-9)


def test_injected_kick_follows_the_measured_ratio():
    measured = replace(STILL, prop_cut=0.31)
    residual = residual_after_one_cycle(measured, model.step_controls(measured, "inject"))
    assert residual == pytest.approx(0.31 * FULL_KICK * DECAY, rel=1e-9)


def test_cut_reach_holds_vp_within_a_quarter():
    # A whole-period error drives vp no further than R_P I_P times the ratio
    state = LoopState(vi=PLAN.vmid, theta=-0.9)
    controls = model.step_controls(STILL, "inject")
    model.advance(STILL, controls, state)
    assert state.residual == pytest.approx(16e3 * 5e-6 * DECAY, rel=1e-9)


def test_injected_cycle_matrix_takes_the_cut_current():
    matrix = model.cycle_matrix(PLAN, "inject")
    assert matrix[2, 0] == pytest.approx(DECAY * 5e-6 / 0.6e-12, rel=1e-12)
    quarter = replace(PLAN, i_prop=5e-6, prop_cut=1.0)
    assert np.allclose(matrix, model.cycle_matrix(quarter, "inject"), rtol=1e-12, atol=0)


def test_injected_rest_residual_is_a_quarter():
    parameters = replace(PLAN, pump_zero=8e-12)
    full = DECAY * 20e-6 * 8e-12 / 0.6e-12 / (1 - DECAY)
    cut = model.rest_residual(parameters, model.step_controls(parameters, "inject"))
    assert cut == pytest.approx(0.25 * full, rel=1e-9)
    assert model.rest_residual(parameters, model.step_controls(parameters, "fallback")) == pytest.approx(full, rel=1e-9)


def test_cut_lowers_the_slow_mode_and_the_boost_needed():
    uncut = replace(PLAN, prop_cut=1.0)
    assert model.slow_time_constant(PLAN, "inject", 0, 4.0) < 0.9 * model.slow_time_constant(uncut, "inject", 0, 4.0)
    assert model.boost_range([PLAN])[0] < 0.8 * model.boost_range([uncut])[0]


def test_injected_step_response_sees_the_cut():
    uncut = replace(PLAN, prop_cut=1.0)
    cut = model.step_response(PLAN, "inject", 150e-12, 20)
    assert np.max(np.abs(cut - model.step_response(uncut, "inject", 150e-12, 20))) > 5e-12


# FALLBACK AND CALIBRATION

def test_calibration_kick_is_uncut():
    # Calibration has injection on and vi frozen; cp_prop must keep its whole current there
    controls = Controls(band=4, trim=8.0, ratio=16, inj_en=True, cp_en=True, cpi_hold=True, drift_rst=True,
                        prop_cut=False)
    assert residual_after_one_cycle(STILL, controls) == pytest.approx(FULL_KICK * DECAY, rel=1e-9)


def test_fallback_kick_is_uncut():
    residual = residual_after_one_cycle(STILL, model.step_controls(STILL, "fallback"))
    assert residual == pytest.approx(FULL_KICK * DECAY, rel=1e-9)


def test_fallback_ignores_the_ratio():
    other = replace(PLAN, prop_cut=0.5)
    assert model.fallback_figures(other) == model.fallback_figures(PLAN)
    assert np.array_equal(model.cycle_matrix(other, "fallback"), model.cycle_matrix(PLAN, "fallback"))
    assert model.cycle_matrix(PLAN, "fallback")[2, 0] == pytest.approx(DECAY * 20e-6 / 0.6e-12, rel=1e-12)
    assert np.array_equal(model.step_response(other, "fallback", 50e-12, 30),
                          model.step_response(PLAN, "fallback", 50e-12, 30))


# PLANT

def plant_residual(cpi_hold, prop_cut):
    plant = Plant(STILL, seed=3)
    plant.state.theta = -ERROR * 800e6 / 16
    plant.cycle(4, 8, 2, 1, 1, cpi_hold, 0, 1, 3, 3, prop_cut, 0)
    return plant


def test_plant_passes_the_cut_from_the_logic():
    sensing, locked = plant_residual(1, 0), plant_residual(0, 1)
    assert not sensing.controls.prop_cut and locked.controls.prop_cut
    assert sensing.state.residual == pytest.approx(FULL_KICK * DECAY, rel=1e-6)
    assert locked.state.residual == pytest.approx(0.25 * FULL_KICK * DECAY, rel=1e-6)


# PARAMETERS

@pytest.mark.parametrize("ratio", [0.0, -0.25, 1.5, float("nan")])
def test_a_ratio_outside_zero_to_one_fails(ratio):
    with pytest.raises(ModelError, match="prop_cut"):
        replace(PLAN, prop_cut=ratio)


def test_the_ratio_survives_saving(tmp_path):
    parameters = replace(PLAN, prop_cut=0.27)
    model.save_parameters(parameters, tmp_path / "p.json")
    assert model.load_parameters(tmp_path / "p.json").prop_cut == 0.27
