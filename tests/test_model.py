from dataclasses import replace

import numpy as np
import pytest

from siclo import model
from siclo.model import LoopParameters, ModelError

PLAN = LoopParameters()


def proportional_only(**changes):
    # Integral path and ripple pole pushed out of the way, and a short sampling delay
    values = dict(i_int=1e-15, c_p=1e-18, f_reference=5e9, kv_vp=(400e6, 400e6))
    values.update(changes)
    return LoopParameters(**values)


def test_crossover_is_kv_rp_ip_over_n():
    parameters = proportional_only()
    expected = 400e6 * 16e3 * 20e-6 / 16 / (2 * np.pi)
    assert model.crossover(parameters) == pytest.approx(expected, rel=1e-3)


def test_first_order_loop_bandwidth_equals_crossover():
    parameters = proportional_only()
    assert model.bandwidth(parameters) == pytest.approx(model.crossover(parameters), rel=5e-3)
    assert model.phase_margin(parameters) == pytest.approx(90.0, abs=0.2)


def test_phase_margin_matches_the_complex_gain():
    for end in (0, 1):
        omega = 2 * np.pi * model.crossover(PLAN, end)
        direct = 180 + np.degrees(np.angle(model.open_loop(PLAN, 1j * omega, end)))
        assert model.phase_margin(PLAN, end) == pytest.approx(direct, abs=1e-6)
        assert abs(model.open_loop(PLAN, 1j * omega, end)) == pytest.approx(1.0, rel=1e-6)


def test_plan_figures_at_tt():
    # The plan's tt loop: f_c 1.3 MHz, 66 degrees, closed loop near 2 MHz
    assert model.crossover(PLAN, 0) == pytest.approx(1.31e6, rel=0.02)
    assert model.phase_margin(PLAN, 0) == pytest.approx(66.3, abs=0.5)
    assert 1.8e6 < model.bandwidth(PLAN, 0) < 2.1e6


def test_window_ends_use_their_own_gain():
    parameters = replace(PLAN, kv_vp=(600e6, 300e6), kv_vi=(600e6, 300e6))
    low, high = model.fallback_figures(parameters)
    assert low["crossover"] == pytest.approx(2 * high["crossover"], rel=0.05)
    assert low["bandwidth"] > high["bandwidth"]


def test_worst_bandwidth_in_both_orders():
    assert model.worst_inside([1.5, 2.9], 1.2, 3.0) == 2.9
    assert model.worst_inside([2.9, 1.5], 1.2, 3.0) == 2.9
    assert model.worst_inside([1.25, 2.5], 1.2, 3.0) == 1.25
    assert model.worst_inside([2.5, 1.25], 1.2, 3.0) == 1.25
    assert model.worst_low([70.0, 60.0]) == model.worst_low([60.0, 70.0]) == 60.0
    assert model.worst_high([4.0, 6.5]) == model.worst_high([6.5, 4.0]) == 6.5
    with pytest.raises(ModelError):
        model.worst_high([])
    with pytest.raises(ModelError):
        model.worst_inside([np.nan, 2.0], 1.2, 3.0)


def test_injected_slow_mode_with_the_first_loops_boost():
    # A boost of four gave about 21 cycles at tt in the first loop, which had no current cut
    uncut = replace(PLAN, prop_cut=1.0)
    assert 17 < model.slow_time_constant(uncut, "inject", 0, 4.0) < 26
    assert model.slow_time_constant(uncut, "inject", 0, 12.0) < 10


def test_slow_mode_matches_a_simulated_decay():
    errors = model.step_response(PLAN, "inject", 150e-12, 120)
    tail = np.abs(errors[40:110])
    rate = -np.polyfit(np.arange(tail.size), np.log(tail), 1)[0]
    assert 1 / rate == pytest.approx(model.slow_time_constant(PLAN, "inject", 0), rel=0.25)


def test_boost_range_brackets_ten_cycles():
    needed, stable = model.boost_range([PLAN])
    assert model.slow_time_constant(PLAN, "inject", 1, needed) == pytest.approx(10.0, abs=0.05)
    assert model.slow_time_constant(PLAN, "inject", 0, needed) <= 10.0
    assert stable > needed
    strong = replace(PLAN, beta=0.35)
    assert model.slowest_pole(strong, "inject", 0, stable * 1.01) >= 1


def test_pulse_removes_beta_of_the_error():
    # Pumps off: each pulse takes beta of the distance to the pulse's own position
    parameters = replace(PLAN, i_int=1e-18, i_prop=1e-18, beta=0.3)
    errors = model.step_response(parameters, "inject", 10e-12, 4)
    assert errors[1] / errors[0] == pytest.approx(0.7, rel=0.002)
    assert errors[2] / errors[1] == pytest.approx(0.7, rel=0.002)


def test_pull_of_a_distant_pulse_follows_the_ring_period():
    # 100 ps from a 1.25 ns crossing the pull is sin(2 pi 0.08) / (2 pi 0.08) of beta
    parameters = replace(PLAN, i_int=1e-18, i_prop=1e-18, beta=0.3)
    errors = model.step_response(parameters, "inject", 100e-12, 2)
    assert errors[1] / errors[0] == pytest.approx(1 - 0.3 * 0.9597, rel=0.002)


def test_fallback_step_matches_the_continuous_loop():
    # The proportional kick alone takes omega_c T of the error a cycle
    parameters = replace(PLAN, i_int=1e-18, c_p=1e-15)
    errors = model.step_response(parameters, "fallback", 5e-12, 3)
    kick = 400e6 * 16e3 * 20e-6 / 16 * parameters.t_reference
    assert errors[1] / errors[0] == pytest.approx(1 - kick, rel=0.01)


def test_step_response_settles_to_the_pump_zero():
    parameters = replace(PLAN, pump_zero=8e-12, boost=12.0)
    for mode in ("inject", "fallback"):
        errors = model.step_response(parameters, mode, 150e-12, 400)
        assert errors[0] == pytest.approx(150e-12, abs=1e-15)
        assert errors[-1] == pytest.approx(8e-12, abs=0.5e-12)


def test_vi_offset_moves_the_injected_rest():
    start = model.step_response(PLAN, "inject", 0.0, 5, vi_offset=0.0)
    offset = model.step_response(PLAN, "inject", 0.0, 5, vi_offset=0.01)
    # vi 10 mV high runs the ring fast, so fb comes early
    assert offset[3] < start[3] - 1e-12


def test_fallback_locks_from_a_band_error():
    cycles = model.fallback_lock_cycles(PLAN, 0.09)
    assert 64 <= cycles <= 200


def test_sequence_walks_down_to_a_low_aligning_code():
    low = replace(PLAN, aligning_code=4.5)
    assert model.calibration_steps(low) == 4
    assert model.sequence_cycles(low, 0.06) > model.sequence_cycles(PLAN, 0.06)


def test_pump_scale_of_the_dac():
    assert model.pump_scale(3) == 1.0
    assert model.pump_scale(7) == pytest.approx(1.4)
    assert model.pump_scale(0) == pytest.approx(0.7)
    with pytest.raises(ModelError):
        model.pump_scale(8)


def test_parameters_round_trip(tmp_path):
    parameters = replace(PLAN, beta=0.27, kv_vi=(500e6, 350e6))
    model.save_parameters(parameters, tmp_path / "p.json")
    assert model.load_parameters(tmp_path / "p.json") == parameters


@pytest.mark.parametrize("text", ['{"beta": 1.5}', '{"bogus": 1}', '{"band_frequencies": [1, 2]}',
                                  '{"r_p": -5}', 'not json', '{"ratio": 15}', '{"kv_vi": [1]}'])
def test_garbled_parameters_fail(tmp_path, text):
    (tmp_path / "p.json").write_text(text)
    with pytest.raises((ModelError, TypeError)):
        model.load_parameters(tmp_path / "p.json")


def test_missing_parameters_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.load_parameters(tmp_path / "missing.json")


def test_unknown_mode_fails():
    with pytest.raises(ModelError):
        model.step_response(PLAN, "locked", 0.0, 3)


def test_band_that_cannot_reach_the_target_fails():
    far = replace(PLAN, band_frequencies=tuple(f * 2 for f in PLAN.band_frequencies))
    far = replace(far, band_frequencies=(2e9,) * 8)
    with pytest.raises(ModelError):
        model.step_response(far, "fallback", 0.0, 3)


def test_vp_stays_within_the_pump_reach():
    # A whole-period error drives vp no further than R_P I_P from vmid
    state = model.LoopState(vi=PLAN.vmid, theta=-0.9)
    controls = model.step_controls(PLAN, "fallback")
    model.advance(PLAN, controls, state)
    reach = PLAN.r_p * PLAN.i_prop
    assert state.residual == pytest.approx(reach * np.exp(-PLAN.t_reference / (PLAN.r_p * PLAN.c_p)), rel=1e-9)
