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


# ALIGNMENT

PERIOD = 1.25 * NS
PS = 1e-12


class FakeBench:
    vdd = 1.8

    def __init__(self):
        self.sessions = []

    def session(self, name, body, steps, **settings):
        self.sessions.append((name, body, steps))
        return {step.stem: {"stem": step.stem} for step in steps}


def phase_step(positions, neutral, beta):
    return np.clip(beta * (positions - neutral), -60 * PS, 60 * PS)


@pytest.fixture
def walked(monkeypatch):
    """The pulse bench's readings replaced by a ring whose step is beta times the pulse's offset."""
    pulse_bench = bench.pulse_bench_module
    settings = {"neutral": -16 * PS, "beta": 0.22}
    sweep_positions = np.linspace(-600, 600, 9) * PS
    fine_offsets = np.array([-14, -9, -4, 3, 8, 13]) * PS
    delays = {(1, -0.03): (2000 * PS, 1120 * PS, 1 / 600e6), (2, -0.02): (1880 * PS, 1000 * PS, 1 / 700e6),
              (3, 0.02): (1800 * PS, 925 * PS, PERIOD)}
    monkeypatch.setattr(pulse_bench, "free_delays", lambda bench_, name, points: {point: delays[point] for point in points})

    def steps(wave, vdd, start):
        positions = sweep_positions if wave["stem"] == "sweep" else settings["neutral"] + fine_offsets
        return positions, phase_step(positions, settings["neutral"], settings["beta"]), PERIOD, None

    monkeypatch.setattr(pulse_bench, "pulse_steps", steps)
    monkeypatch.setattr(pulse_bench, "fine_step",
                        lambda bench_, band, offset, clean, period, neutral, centre:
                        (pulse_bench.Step("fine", 20 * NS, pulse_bench.WALK_OUTPUTS), 12 * NS))
    chosen = [(12, 1, -0.03, -0.03), (14, 2, -0.02, -0.02), (16, 3, 0.02, 0.02)]
    centres = np.array([780, 850, 880, 960, 1040]) * PS
    return settings, chosen, centres


@pytest.mark.parametrize("neutral, beta", [(-16e-12, 0.22), (9e-12, 0.31)])
def test_alignment_reads_neutral_point_and_codes(walked, neutral, beta):
    settings, chosen, centres = walked
    settings.update(neutral=neutral, beta=beta)
    fake = FakeBench()
    sweep, rows = bench.alignment(fake, centres, chosen, 3, 0.02)
    assert sweep["neutral"] == pytest.approx(neutral, abs=0.01 * PS)
    assert sweep["beta"] == pytest.approx(beta, rel=1e-6)
    aligned = [2000 * PS - 1120 * PS + neutral, 1880 * PS - 1000 * PS + neutral, 1800 * PS - 925 * PS + neutral]
    assert [row["aligned"] for row in rows] == pytest.approx(aligned, abs=1e-15)
    for row, delay in zip(rows, aligned):
        assert row["code"] == pytest.approx(np.interp(delay, centres, bench.TRIM_CODES), abs=1e-9)
    assert rows[0]["ring"] == pytest.approx(600e6)


def test_alignment_sweeps_on_the_walk_deck(walked):
    _, chosen, centres = walked
    fake = FakeBench()
    bench.alignment(fake, centres, chosen, 3, 0.02)
    names = [name for name, _, _ in fake.sessions]
    assert names == ["pulse_sweep", "pulse_fine"]
    for _, body, steps in fake.sessions:
        assert body == bench.pulse_bench_module.WALK
        assert "xdivn" not in body
        assert "v(fb)" not in steps[0].outputs


def test_alignment_needs_a_rising_zero(walked):
    settings, chosen, centres = walked
    settings.update(beta=-0.2)
    with pytest.raises(bench.MeasurementError):
        bench.alignment(FakeBench(), centres, chosen, 3, 0.02)


# CPU BY STEP

def test_step_minutes_are_the_differences_of_the_marks():
    marks = {"start": 0.25, "bands": 0.75, "gains": 2.0, "pumps": 2.0}
    assert bench.step_minutes(marks) == pytest.approx({"bands": 0.5, "gains": 1.25, "pumps": 0.0})


@pytest.mark.parametrize("marks", [{}, {"start": 1.0}, {"start": 1.0, "bands": 0.5},
                                   {"start": 0.0, "bands": float("nan")}])
def test_step_minutes_need_rising_marks(marks):
    with pytest.raises(ModelError):
        bench.step_minutes(marks)
