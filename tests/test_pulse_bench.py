import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from siclo.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("pulse_bench", ROOT / "benches" / "pulse.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

NS = 1e-9
PS = 1e-12
VDD = 1.8


# DIVIDER PRESET

def preset_levels(text):
    return {node: float(value) for node, value in re.findall(r"v\(([^)]+)\)=(\S+)", text)}


def divn_clock(state, en6=1, en68=1):
    """divn's next state from circuits/divn.spice: q1 to q5 and the retiming flop fbq."""
    q1, q2, q3, q4, q5, _ = state
    d1 = int(not ((q2 and en6) or (q3 and q4) or (q4 and q5)))
    return (d1, q1, q2, q3, int(q4 and en68), q4)


def test_divider_preset_sets_both_latch_nodes_and_the_output():
    levels = preset_levels(bench.divider_preset(VDD))
    assert bench.divider_preset(VDD).startswith(".ic ")
    for cell, output, bit in bench.DIVIDER_STATE:
        assert levels[f"xdivn.{cell}.a_891_413#"] == pytest.approx(VDD * bit)
        assert levels[f"xdivn.{cell}.a_1059_315#"] == pytest.approx(VDD * (1 - bit))
        assert levels[f"xdivn.{output}"] == pytest.approx(VDD * bit)
    assert len(levels) == 3 * 6
    assert preset_levels(bench.divider_preset(1.71))["xdivn.q1"] == pytest.approx(1.71)


def test_divider_preset_is_three_clocks_before_fb_rises_and_in_the_counting_cycle():
    state = tuple(bit for _, _, bit in bench.DIVIDER_STATE)
    fb = [state[5]]
    visited = [state]
    for _ in range(12):
        state = divn_clock(state)
        fb.append(state[5])
        visited.append(state)
    assert fb[:4] == [0, 0, 0, 1]
    # the counter by 6 repeats every six clocks from the preset on, so the preset is in its cycle
    assert visited[6] == visited[0] and visited[12] == visited[0]
    assert sum(fb[1:7]) == 2


# FREE RUNS

def free_run(replicas, fb_edges, period=1.25 * NS, stop=29.5 * NS, step=2 * PS):
    """Waves of a free run: the reference from FREE_DELAY every TRIM_PERIOD, ref_pfd each replica
    delay after it, a ring crossing at every whole period from 0.3 ns, clk1 200 ps after each
    crossing and fb rising at the given times."""
    time = np.arange(0, stop + step / 2, step)

    def pulses(starts, width):
        level = np.zeros(time.size)
        for start in starts:
            level[(time >= start) & (time < start + width)] = VDD
        return level

    sources = bench.FREE_DELAY + bench.TRIM_PERIOD * np.arange(bench.FREE_EDGES)
    source = pulses(sources + 50 * PS - step / 2, bench.TRIM_PERIOD / 2)
    ref_pfd = pulses([edge + 50 * PS + delay - step / 2 for edge, delay in zip(sources, replicas)], 1 * NS)
    phase = 2 * np.pi * (time - 0.3 * NS) / period
    crossings = 0.3 * NS + period * np.arange(int(stop / period) + 1)
    return {"time": time, "v(ref_source)": source, "v(ref_pfd)": ref_pfd,
            "v(p1)": 0.5 + 0.3 * np.sin(phase), "v(n1)": 0.5 - 0.3 * np.sin(phase),
            "v(clk1)": pulses(crossings + 200 * PS, period / 2), "v(fb)": pulses(fb_edges, 2 * NS)}


def test_path_delays_known_answer():
    wave = free_run([1844 * PS, 1797.1 * PS, 1798.4 * PS, 1798.6 * PS], [0.3 * NS + 5 * 1.25 * NS + 920 * PS])
    replica, divider, period = bench.path_delays(wave, VDD)
    assert replica == pytest.approx(1798.6 * PS, abs=3 * PS)
    assert divider == pytest.approx(920 * PS, abs=3 * PS)
    assert period == pytest.approx(1.25 * NS, rel=1e-4)


def test_path_delays_refuse_an_unsettled_replica_or_a_missing_edge():
    with pytest.raises(MeasurementError):
        bench.path_delays(free_run([1763 * PS, 1776 * PS, 1793 * PS, 1796 * PS], [7.45 * NS]), VDD)
    # the last replica edge falls after the run's end
    with pytest.raises(MeasurementError):
        bench.path_delays(free_run([1844 * PS, 1797.1 * PS, 1798.4 * PS, 5 * NS], [7.45 * NS]), VDD)
    with pytest.raises(MeasurementError):
        bench.path_delays(free_run([1844 * PS, 1797.1 * PS, 1798.4 * PS, 1798.6 * PS], []), VDD)


# SENSOR

def test_sense_run_ends_after_the_sixteenth_decision_and_before_the_next_edge():
    decisions = 15 * NS + 20 * NS * np.arange(40)
    after_reset = decisions[decisions > bench.RESET_RELEASE]
    last = after_reset[bench.SENSE_CYCLES - 1]
    assert last == pytest.approx(335 * NS)
    assert last + 1 * NS < bench.SENSE_STOP < 345 * NS


def test_drift_reading_at_both_rails_and_between():
    time = np.linspace(0, 10 * NS, 11)
    assert bench.drift_reading({"time": time, "v(drift)": np.full(11, VDD)}, VDD) is True
    assert bench.drift_reading({"time": time, "v(drift)": np.zeros(11)}, VDD) is False
    with pytest.raises(bench.CalibrationError):
        bench.drift_reading({"time": time, "v(drift)": np.full(11, 0.9)}, VDD)
