from dataclasses import replace

import numpy as np
import pytest

from siclo.model import LoopParameters, ModelError
from siclo.plant import Plant, resolves_new

PLAN = LoopParameters()
RESET = dict(icp_i=3, icp_p=3)


def run(plant, cycles, **controls):
    # prop_cut and copy_track follow the logic unless given: prop_cut set in injected lock only,
    # copy_track through band search and fallback lock
    values = dict(band=4, trim=8, ratio_code=2, inj_en=0, cp_en=0, cpi_hold=0, vi_rst=0, drift_rst=1, **RESET)
    values.update(controls)
    values.setdefault("prop_cut", int(values["inj_en"] and not values["cpi_hold"]))
    values.setdefault("copy_track", int(values["vi_rst"] or (values["cp_en"] and not values["inj_en"])))
    return [plant.cycle(**values) for _ in range(cycles)]


@pytest.mark.parametrize("band, count", [(4, 32), (3, 29), (5, 36)])
def test_band_search_counts(band, count):
    # 32 cycles count 32 f_band / 800 MHz edges, within one for the divider's phase
    plant = Plant(PLAN, seed=2)
    edges = sum(edge for edge, _ in run(plant, 32, band=band, vi_rst=1))
    expected = 32 * PLAN.band_frequencies[band] / 800e6
    assert abs(edges - expected) < 1.0
    assert abs(edges - count) <= 1


@pytest.mark.parametrize("ratio_code, ratio", [(0, 12), (1, 14), (2, 16), (3, 16)])
def test_ratio_codes(ratio_code, ratio):
    parameters = replace(PLAN, band_frequencies=(ratio * 50e6,) * 8, ratio=ratio)
    plant = Plant(parameters)
    edges = sum(edge for edge, _ in run(plant, 64, ratio_code=ratio_code, vi_rst=1))
    assert edges == 64


def test_vi_rst_ties_vi_to_vmid_and_cp_en_stops_the_pumps():
    plant = Plant(PLAN)
    plant.step_frequency(-0.05)
    run(plant, 40, cp_en=1)
    assert plant.vi > PLAN.vmid + 0.05       # slow ring, fb late, the pumps raise vi
    run(plant, 1, cp_en=1, vi_rst=1)
    assert plant.vi == PLAN.vmid
    run(plant, 20, cp_en=0)
    assert plant.vi == PLAN.vmid


def test_copy_track_is_carried_to_the_controls_and_leaves_the_loop_alone():
    # The model's K_V on vp follows vi, so the tracking copy changes no edge
    held, tracking = Plant(PLAN), Plant(PLAN)
    held.step_frequency(-0.05)
    tracking.step_frequency(-0.05)
    assert run(held, 60, cp_en=1, copy_track=0) == run(tracking, 60, cp_en=1, copy_track=1)
    assert held.vi == tracking.vi and held.vi > PLAN.vmid + 0.05
    assert not held.controls.copy_track and tracking.controls.copy_track


def test_fallback_locks_a_slow_ring():
    plant = Plant(PLAN)
    plant.step_frequency(-0.06)
    run(plant, 200, cp_en=1)
    edges = sum(edge for edge, _ in run(plant, 32, cp_en=1))
    assert edges == 32
    assert plant.f_out == pytest.approx(800e6, rel=1e-4)
    assert abs(plant.phase_error) < 2e-12


@pytest.mark.parametrize("offset, sign", [(+1, 1), (-1, -1)])
def test_pulse_off_its_code_pulls_fb_its_way(offset, sign):
    plant = Plant(PLAN)
    run(plant, 300, cp_en=1)
    run(plant, 200, inj_en=1, trim=8 + offset)
    assert plant.phase_error == pytest.approx(sign * PLAN.trim_step, rel=0.01)


@pytest.mark.parametrize("aligning, late_codes", [(5.4, [6, 7, 8, 9, 10]), (8.5, [9, 10]), (10.6, [])])
def test_drift_says_late_above_the_aligning_code(aligning, late_codes):
    parameters = replace(PLAN, aligning_code=aligning)
    for trim in (6, 7, 8, 9, 10):
        plant = Plant(parameters)
        run(plant, 300, cp_en=1)                          # fallback lock at band 4
        run(plant, 8, trim=trim, inj_en=1, cp_en=1, cpi_hold=1)
        readings = run(plant, 16, trim=trim, inj_en=1, cp_en=1, cpi_hold=1, drift_rst=0)
        assert readings[-1][1] == int(trim in late_codes), trim


def test_sensor_offset_moves_the_flip():
    parameters = replace(PLAN, aligning_code=8.0, sensor_offset=-40e-12)
    plant = Plant(parameters)
    run(plant, 300, cp_en=1)
    run(plant, 8, trim=7, inj_en=1, cp_en=1, cpi_hold=1)
    readings = run(plant, 16, trim=7, inj_en=1, cp_en=1, cpi_hold=1, drift_rst=0)
    # The pulse lands 25 ps early, but the sensor's zero sits 40 ps earlier still
    assert readings[-1][1] == 1


def test_drift_reset_holds_the_sense_node():
    plant = Plant(replace(PLAN, aligning_code=4.0))
    run(plant, 300, cp_en=1)
    readings = run(plant, 16, inj_en=1, cp_en=1, cpi_hold=1, drift_rst=1)
    assert all(drift == 0 for _, drift in readings)


def test_frequency_step_loses_count():
    plant = Plant(PLAN)
    run(plant, 300, cp_en=1, inj_en=1)
    plant.step_frequency(0.02)
    edges = sum(edge for edge, _ in run(plant, 64, cp_en=0, inj_en=0))
    assert edges > 64


def test_seed_sets_the_divider_phase():
    first, second = Plant(PLAN, seed=1), Plant(PLAN, seed=2)
    assert first.state.theta != second.state.theta
    again = Plant(PLAN, seed=1)
    assert again.state.theta == first.state.theta


@pytest.mark.parametrize("bad", [dict(band=8), dict(trim=16), dict(ratio_code=4), dict(icp_i=9), dict(band=-1)])
def test_codes_out_of_range_fail(bad):
    plant = Plant(PLAN)
    with pytest.raises(ModelError):
        run(plant, 1, **bad)


def test_pulse_near_the_edge_counts_each_fb_edge_once():
    # At trim 9 the injected loop rests with fb edges right at the reference edges
    plant = Plant(PLAN)
    run(plant, 300, cp_en=1)
    edges = sum(edge for edge, _ in run(plant, 300, trim=9, inj_en=1, cp_en=1))
    assert edges == 300


# METASTABLE SAMPLES

def test_samples_resolve_either_way_at_even_odds():
    plant = Plant(PLAN, seed=3)
    draws = [plant.resolves_new() for _ in range(4000)]
    assert set(draws) == {True, False}
    assert 0.47 < sum(draws) / len(draws) < 0.53
    # Runs of the same side are as long as a fair coin's, not alternating
    changes = sum(a != b for a, b in zip(draws, draws[1:])) / (len(draws) - 1)
    assert 0.47 < changes < 0.53


def test_samples_repeat_with_the_seed_only():
    def draws(seed):
        plant = Plant(PLAN, seed=seed)
        return [plant.resolves_new() for _ in range(64)]
    assert draws(5) == draws(5)
    assert draws(5) != draws(6)


@pytest.mark.parametrize("chance, low, high", [(0.25, 0.22, 0.28), (0.75, 0.72, 0.78), (0.0, 0.0, 0.0), (1.0, 1.0, 1.0)])
def test_sample_chance_is_the_share_of_new_counts(chance, low, high):
    generator = np.random.default_rng(7)
    share = sum(resolves_new(generator, chance) for _ in range(4000)) / 4000
    assert low <= share <= high


@pytest.mark.parametrize("chance", [-0.1, 1.5, float("nan")])
def test_sample_chance_outside_zero_to_one_fails(chance):
    with pytest.raises(ModelError):
        resolves_new(np.random.default_rng(1), chance)
