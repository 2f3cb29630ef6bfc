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
