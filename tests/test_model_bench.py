import importlib.util
from pathlib import Path

import numpy as np
import pytest

from siclo.model import ModelError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

NS = 1e-9


def crossings(first, second, start=0.0, stop=14 * NS, middle=10 * NS):
    """Rising crossings at period first before middle and second after it."""
    found = [start]
    while found[-1] < stop:
        found.append(found[-1] + (first if found[-1] < middle else second))
    return np.array(found)


def test_settling_reads_a_steady_ring():
    rising = crossings(1.25 * NS, 1.25 * NS)
    time = np.linspace(0, 14 * NS, 1401)
    whole, change, vbp = bench.settling(time, np.full(time.size, 0.9), rising, 6 * NS, 14 * NS)
    assert whole == pytest.approx(800e6, rel=1e-9)
    assert change == pytest.approx(0.0, abs=1e-12)
    assert vbp == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second, sign", [(1.25, 1.24, 1), (1.24, 1.25, -1)])
def test_settling_shows_a_drifting_ring(first, second, sign):
    # Three periods end in each half of the window, and the ring's frequency moves by 1/124 between them
    rising = 10 * NS + np.concatenate([np.arange(-3, 1) * first, np.arange(1, 4) * second]) * NS
    time = np.linspace(0, 14 * NS, 1401)
    vbp = 0.9 + sign * 1e-3 * (time > 10 * NS)
    whole, change, moved = bench.settling(time, vbp, rising, 6 * NS, 14 * NS)
    assert change == pytest.approx(sign * 0.01 / 1.245, rel=0.05)
    assert moved == pytest.approx(sign * 1e-3, rel=0.01)


def test_settling_needs_a_period_in_each_half():
    rising = np.array([6.5, 7.7, 8.9, 9.9]) * NS
    time = np.linspace(0, 14 * NS, 1401)
    with pytest.raises(ModelError):
        bench.settling(time, np.full(time.size, 0.9), rising, 6 * NS, 14 * NS)


# CPU BY STEP

def test_step_minutes_are_the_differences_of_the_marks():
    marks = {"start": 0.25, "bands": 0.75, "gains": 2.0, "pumps": 2.0}
    assert bench.step_minutes(marks) == pytest.approx({"bands": 0.5, "gains": 1.25, "pumps": 0.0})


@pytest.mark.parametrize("marks", [{}, {"start": 1.0}, {"start": 1.0, "bands": 0.5},
                                   {"start": 0.0, "bands": float("nan")}])
def test_step_minutes_need_rising_marks(marks):
    with pytest.raises(ModelError):
        bench.step_minutes(marks)


def test_scaled_vp_gains_move_only_vp_in_every_band():
    found = {3: {"kv_vi": (480e6, 370e6), "kv_vp": (500e6, 380e6), "f_low": 700e6, "f_high": 905e6},
             5: {"kv_vi": (600e6, 450e6), "kv_vp": (380e6, 500e6), "f_low": 880e6, "f_high": 1130e6}}
    scaled = bench.scaled_vp_gains(found, 1.5)
    assert scaled[3]["kv_vp"] == pytest.approx((750e6, 570e6), rel=1e-12)
    assert scaled[5]["kv_vp"] == pytest.approx((570e6, 750e6), rel=1e-12)
    assert scaled[3]["kv_vi"] == found[3]["kv_vi"] and scaled[5]["f_high"] == 1130e6
    assert found[3]["kv_vp"] == (500e6, 380e6)
    halved = bench.scaled_vp_gains(found, 0.5)
    assert halved[3]["kv_vp"] == pytest.approx((250e6, 190e6), rel=1e-12)
    for scale in (0.0, -1.2, float("nan")):
        with pytest.raises(ModelError, match="times the deck"):
            bench.scaled_vp_gains(found, scale)



@pytest.mark.parametrize("step, followed", [(270e6, 320e6), (320e6, 270e6)])
def test_loop_gains_scale_vp_by_the_step_not_the_followed_reading(monkeypatch, step, followed):
    found = {3: {"kv_vi": (480e6, 370e6), "kv_vp": (500e6, 380e6), "f_low": 700e6, "f_high": 905e6}}
    lag = {"kv": step, "lag": 1.3e-9, "tau": 0.9e-9, "delay": 0.4e-9}
    monkeypatch.setattr(bench, "operating_point", lambda ratio, bands, gains: (3, 0.02))
    asked = []
    monkeypatch.setattr(bench, "core_vp_gain",
                        lambda corner, band, offset, vmid: asked.append((band, offset, vmid)) or (followed, 300e6, lag))
    scaled, read = bench.loop_gains(None, np.array([800e6]), found, 0.9)
    assert asked == [(3, 0.02, 0.9)]
    assert scaled[3]["kv_vp"] == pytest.approx((500e6 * step / 300e6, 380e6 * step / 300e6), rel=1e-12)
    assert scaled[3]["kv_vi"] == found[3]["kv_vi"]
    assert read["core"] == step and read["followed"] == followed and read["deck"] == 300e6
    assert read["lag"]["lag"] == 1.3e-9 and (read["band"], read["offset"]) == (3, 0.02)


def test_loop_gains_fail_on_a_step_that_does_not_speed_the_ring(monkeypatch):
    found = {3: {"kv_vi": (480e6, 370e6), "kv_vp": (500e6, 380e6), "f_low": 700e6, "f_high": 905e6}}
    monkeypatch.setattr(bench, "operating_point", lambda ratio, bands, gains: (3, 0.02))
    monkeypatch.setattr(bench, "core_vp_gain", lambda corner, band, offset, vmid: (300e6, 300e6, {"kv": -5e6}))
    with pytest.raises(ModelError, match="times the deck"):
        bench.loop_gains(None, np.array([800e6]), found, 0.9)


# PUMPS


def pump_log(cuts=(0.26, 0.26, 0.26), rp_ip=0.39, r_p=19e3, up=-6.3e-6, dn=6.1e-6, boost=3.9, rest=-0.007):
    found = {}
    for point, cut in enumerate(cuts):
        for flag, scale in ((0, 1.0), (1, boost)):
            found[f"up{flag}_i_{point}"] = up * scale
            found[f"dn{flag}_i_{point}"] = dn * scale
            found[f"up{flag}_vp_{point}"] = rest + rp_ip
            found[f"dn{flag}_vp_{point}"] = rest - rp_ip
        found[f"upcut_vp_{point}"] = rest + cut * rp_ip
        found[f"dncut_vp_{point}"] = rest - cut * rp_ip
        found[f"rest_vp_{point}"] = rest
        found[f"test_vp_{point}"] = rest + r_p * bench.TEST_CURRENT
    return found


def test_pump_figures_read_each_point_from_its_own_lines():
    found = pump_log()
    found["up0_vp_2"], found["dn0_vp_2"] = -0.007 + 0.42, -0.007 - 0.42
    found["dn1_i_0"] = 6.1e-6 * 5.0
    figures = bench.pump_figures(found)
    assert [figure["offset"] for figure in figures] == list(bench.PUMP_OFFSETS)
    assert [figure["rp_ip"] for figure in figures] == [pytest.approx(value, rel=1e-9) for value in (0.39, 0.39, 0.42)]
    assert figures[0]["boost"] == pytest.approx((6.3 * 3.9 + 6.1 * 5.0) / 12.4, rel=1e-9)
    assert figures[1]["boost"] == pytest.approx(3.9, rel=1e-9)
    assert figures[2]["r_p"] == pytest.approx(19e3, rel=1e-9)


def test_pump_figures_keep_each_offset_cut_in_either_order():
    for cuts in ((0.22, 0.25, 0.31), (0.31, 0.25, 0.22)):
        figures = bench.pump_figures(pump_log(cuts=cuts))
        assert [figure["prop_cut"] for figure in figures] == [pytest.approx(cut, rel=1e-9) for cut in cuts]


def test_pump_figures_refuse_a_raised_a_reversed_or_a_missing_cut():
    with pytest.raises(ModelError, match="raises R_P I_P"):
        bench.pump_figures(pump_log(cuts=(0.25, 1.3, 0.25)))
    with pytest.raises(ModelError, match="wrong sign"):
        bench.pump_figures(pump_log(cuts=(0.25, -0.25, 0.25)))
    found = pump_log()
    del found["dncut_vp_2"]
    with pytest.raises(ModelError, match="dncut_vp_2"):
        bench.pump_figures(found)
    found = pump_log()
    found["upcut_vp_0"] = float("nan")
    with pytest.raises(ModelError, match="not finite"):
        bench.pump_figures(found)
    with pytest.raises(ModelError, match="wrong sign"):
        bench.pump_figures(pump_log(up=6.3e-6, dn=-6.1e-6))


def test_loop_capacitors_are_read_as_measured():
    found = {"c_i": 11.93e-12, "c_p": 0.602e-12}
    assert bench.loop_capacitors(found) == {"c_i": 11.93e-12, "c_p": 0.602e-12}


@pytest.mark.parametrize("value", [None, 0.0, -1e-12, float("nan")])
def test_loop_capacitors_refuse_a_missing_or_wrong_value(value):
    for name in ("c_i", "c_p"):
        found = {"c_i": 11.93e-12, "c_p": 0.602e-12}
        if value is None:
            del found[name]
        else:
            found[name] = value
        with pytest.raises(ModelError, match=f"no positive {name}"):
            bench.loop_capacitors(found)


def test_pump_control_sets_prop_cut_for_the_cut_readings_only():
    control = bench.pump_control(1.8)
    levels = {}
    names = []
    for line in control:
        if line.startswith("alter v"):
            source, value = line[len("alter "):].split(" dc = ")
            levels[source] = float(value)
        if line.startswith("echo result"):
            name = line.split()[2]
            names.append(name)
            assert (levels["vprop_cut"] == 1.8) == ("cut" in name), name
            if "cut" in name:
                assert levels["vinj_en"] == 1.8
    assert levels["vprop_cut"] == 0.0
    assert sorted(name for name in names if "cut" in name) == sorted(
        f"{state}cut_vp_{point}" for state in ("up", "dn") for point in range(len(bench.PUMP_OFFSETS)))
    assert bench.PUMPS.count("vprop_cut prop_cut 0 dc 0") == 1
    assert " cp_en prop_cut vmid ibn_cpp vp cp_prop" in bench.PUMPS


def test_model_parameters_take_the_measured_cut():
    capacitors = {"c_i": 11.93e-12, "c_p": 0.58e-12}
    figures = [dict(figure, **capacitors) for figure in bench.pump_figures(pump_log(cuts=(0.22, 0.25, 0.31)))]
    bands = np.array([500e6, 560e6, 630e6, 700e6, 790e6, 880e6, 990e6, 1100e6])
    gains = {band: {"kv_vi": (400e6, 380e6), "kv_vp": (300e6, 280e6)} for band in range(8)}
    measured = {"beta": 0.28, "trim_step": 9e-12, "rows": [{"ratio": 16, "code": 7.5}]}
    parameters, band = bench.parameters_for(16, bands, gains, figures[1], 0.9, measured)
    assert band == 4 and parameters.prop_cut == pytest.approx(0.25, rel=1e-9)
    assert (parameters.c_i, parameters.c_p) == (11.93e-12, 0.58e-12)
    assert bench.at_end(parameters, figures[0]).prop_cut == pytest.approx(0.22, rel=1e-9)
    assert bench.at_end(parameters, figures[2]).prop_cut == pytest.approx(0.31, rel=1e-9)
