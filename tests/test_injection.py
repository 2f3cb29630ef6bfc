import re

import numpy as np
import pytest

from siclo import injection
from siclo.decks import SOURCE_RISE
from siclo.measure import MeasurementError

PS = 1e-12
VDD = 1.8
WIDTH = 270 * PS
CENTRE = 1900 * PS            # reference edge to pulse centre at the code measured
LAG = 370 * PS                # stage-1 crossing to its clk1 edge
PULSE = re.compile(r"alter @vref\[pulse\] = \[ 0 \S+ (\S+) \S+ \S+ \S+ (\S+) \]")


def sine(beta, neutral, period):
    return lambda x: beta * period / (2 * np.pi) * np.sin(2 * np.pi * (x - neutral) / period)


def bent(beta, neutral):
    return lambda x: beta * np.clip(x - neutral, -60 * PS, 60 * PS)


class RingBench:
    """Stands in for a bench: each session returns the waves of a ring of the given period whose
    crossings move by response(position) a short time after each pulse centre. Pulses follow the
    reference placed by the step, CENTRE after each edge."""

    def __init__(self, response, period, garble=False, pulses=True, clock=None):
        self.response = response
        self.clock = clock or response
        self.period = period
        self.garble = garble
        self.pulses = pulses
        self.vdd = VDD
        self.sessions = []

    def session(self, name, body, steps, **settings):
        (step,) = steps
        self.sessions.append((name, body, step))
        time = np.arange(0.0, step.stop + 2 * PS, 2 * PS)
        placed = [PULSE.match(change) for change in step.changes if PULSE.match(change)]
        centres = np.array([])
        if placed and self.pulses:
            delay, spacing = (float(value) for value in placed[0].groups())
            first = delay + SOURCE_RISE / 2 + CENTRE
            centres = first + spacing * np.arange(int((step.stop - first) / spacing) + 1)
        lag = np.zeros_like(time)
        inj = np.zeros_like(time)
        moved = 0.0
        # rising clock edges LAG after each rising crossing of the free ring, the one of the crossing
        # under each pulse moved by clock(position) and the later ones by the phase step
        crossings = np.arange(0.0, step.stop + self.period, self.period)
        clock = crossings + LAG
        for centre in centres:
            position = (centre - moved + self.period / 2) % self.period - self.period / 2
            under = np.argmin(np.abs(crossings + moved - centre))
            clock[under] += self.clock(position) - self.response(position)
            moved += self.response(position)
            lag[time > centre + 150 * PS] += self.response(position)
            clock[under:] += self.response(position)
            inj += VDD * np.clip((WIDTH / 2 + 20 * PS - np.abs(time - centre)) / (40 * PS), 0, 1)
        phase = 2 * np.pi * (time - lag) / self.period
        clk1 = np.zeros_like(time)
        for edge in clock:
            clk1 += VDD * np.clip((time - edge) / (20 * PS) + 0.5, 0, 1) * (time < edge + self.period / 2)
        wave = {"time": time, "v(p1)": 0.9 + 0.4 * np.sin(phase), "v(n1)": 0.9 - 0.4 * np.sin(phase),
                "v(inj)": inj, "v(clk1)": clk1}
        if self.garble:
            wave["v(p1)"][len(time) // 2] = np.nan
        return {step.stem: wave}


@pytest.mark.parametrize("beta, neutral", [(0.22, -25 * PS), (0.31, 15 * PS)])
def test_phase_response_reads_the_slope_of_a_sine(beta, neutral):
    period = 1 / 803e6
    bench = RingBench(sine(beta, neutral, period), period)
    found = injection.phase_response(bench, 3, 0.05, 6, CENTRE)
    assert found["beta"] == pytest.approx(beta, rel=0.01)
    assert found["neutral"] == pytest.approx(neutral, abs=0.5 * PS)
    assert found["period"] == pytest.approx(period, rel=1e-5)
    assert found["trim"] == 6
    # the walk put pulses either side of the neutral point, and every step was read
    near = np.abs(found["positions"] - neutral) <= period / 32
    assert np.count_nonzero(near & (found["positions"] < neutral)) >= 2
    assert np.count_nonzero(near & (found["positions"] > neutral)) >= 2
    assert found["steps"] == pytest.approx(sine(beta, neutral, period)(found["positions"]), abs=0.05 * PS)


def test_phase_response_runs_at_the_code_asked_for():
    period = 1 / 800e6
    bench = RingBench(sine(0.25, 0.0, period), period)
    injection.phase_response(bench, 5, -0.02, 11, CENTRE)
    assert [name for name, _, _ in bench.sessions] == ["response_period", "response_sweep", "response_fine"]
    for _, body, step in bench.sessions:
        assert step.codes["trim"] == 11 and step.codes["band"] == 5
        assert "alter vvi_offset dc = -0.020000" in step.changes
    assert all(body == injection.WALK for _, body, _ in bench.sessions)
    assert "v(fb)" not in bench.sessions[1][2].outputs


def test_phase_response_takes_the_slope_of_a_bent_response_exactly():
    period = 1 / 797e6
    bench = RingBench(bent(0.28, -40 * PS), period)
    found = injection.phase_response(bench, 3, 0.0, 8, CENTRE)
    assert found["beta"] == pytest.approx(0.28, rel=1e-3)
    assert found["neutral"] == pytest.approx(-40 * PS, abs=0.1 * PS)


def test_phase_response_fails_on_garbled_missing_or_inverted_waves():
    period = 1 / 800e6
    with pytest.raises(MeasurementError):
        injection.phase_response(RingBench(sine(0.25, 0.0, period), period, garble=True), 3, 0.0, 8, CENTRE)
    # no pulse reached the ring
    with pytest.raises(MeasurementError):
        injection.phase_response(RingBench(sine(0.25, 0.0, period), period, pulses=False), 3, 0.0, 8, CENTRE)
    # a response of the wrong sign pushes the crossing away from the pulse everywhere near it
    with pytest.raises(MeasurementError, match="never rises"):
        injection.phase_response(RingBench(sine(-0.25, 0.0, period), period), 3, 0.0, 8, CENTRE)


def steep(beta, neutral, knee, slope):
    return lambda x: np.clip(np.where(x - neutral < knee, beta * (x - neutral),
                                      beta * knee + slope * (x - neutral - knee)), -60 * PS, 60 * PS)


def test_the_far_walk_reads_the_steep_part_past_the_neutral_point():
    period = 1 / 800e6
    response = steep(0.22, -17 * PS, 20 * PS, 0.8)
    bench = RingBench(response, period)
    found = injection.phase_response(bench, 3, 0.0, 6, CENTRE, far=True)
    assert [name for name, _, _ in bench.sessions][-1] == "response_far"
    assert bench.sessions[-1][1] == injection.WALK
    # beta is still the slope at the neutral point from the sweep and fine walk
    without = injection.phase_response(RingBench(response, period), 3, 0.0, 6, CENTRE)
    assert found["beta"] == without["beta"] and found["neutral"] == without["neutral"]
    places = found["far_positions"] - found["neutral"]
    assert np.count_nonzero((places > 20 * PS) & (places < 60 * PS)) >= 2
    assert found["far_steps"] == pytest.approx(response(found["far_positions"]), abs=0.05 * PS)
    # the clock edge under each pulse moved as the bench moved it, not by the phase step
    assert found["far_launches"] == pytest.approx(response(found["far_positions"]), abs=0.05 * PS)
    clocked = RingBench(response, period, clock=lambda x: 1.6 * response(x) + 3 * PS)
    found = injection.phase_response(clocked, 3, 0.0, 6, CENTRE, far=True)
    for positions, launches in ((found["positions"], found["launches"]),
                                (found["far_positions"], found["far_launches"])):
        assert launches == pytest.approx(1.6 * response(positions) + 3 * PS, abs=0.05 * PS)


def test_the_relative_response_is_wrapped_about_the_neutral_point_and_sorted():
    period = 1000 * PS
    found = {"positions": np.array([-490, 480, -10, 10, 30, 200, -300, 100]) * PS,
             "steps": np.array([1, 2, -3, 4, 5, 6, 7, 8]) * PS, "launches": np.array([11, 12, 13, 14, 15, 16, 17, 18]) * PS,
             "period": period, "neutral": -20 * PS,
             "far_positions": np.array([40]) * PS, "far_steps": np.array([9]) * PS, "far_launches": np.array([19]) * PS}
    triples = np.array(injection.relative_response(found)) / PS
    # -490 ps is 470 ps before the neutral point, 480 ps is 500 ps past it, which wraps to -500
    assert triples[:, 0] == pytest.approx([-500, -470, -280, 10, 30, 50, 60, 120, 220])
    assert triples[:, 1] == pytest.approx([2, 1, 7, -3, 4, 5, 9, 8, 6])
    assert triples[:, 2] == pytest.approx([12, 11, 17, 13, 14, 15, 19, 18, 16])


def test_a_garbled_relative_response_fails():
    found = {"positions": np.arange(8) * PS, "steps": np.arange(8) * PS, "launches": np.arange(8) * PS,
             "period": 1000 * PS, "neutral": 0.0}
    with pytest.raises(MeasurementError):
        injection.relative_response(dict(found, steps=np.arange(7) * PS))
    with pytest.raises(MeasurementError):
        injection.relative_response(dict(found, steps=np.where(np.arange(8) == 3, np.nan, 1.0) * PS))
    with pytest.raises(MeasurementError):
        injection.relative_response(dict(found, positions=np.arange(5) * PS, steps=np.arange(5) * PS))
    with pytest.raises(MeasurementError):
        injection.relative_response(dict(found, launches=np.arange(6) * PS))
    with pytest.raises(KeyError):
        injection.relative_response({key: value for key, value in found.items() if key != "launches"})
