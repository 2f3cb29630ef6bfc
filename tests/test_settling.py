import math
import re
from pathlib import Path

import numpy as np
import pytest

from siclo import ngspice, settling
from siclo.decks import F_TARGET, T_REFERENCE
from siclo.measure import MeasurementError
from siclo.presets import CalibrationError


PERIOD = 1 / F_TARGET
PS = 1e-12


def sine_steps(beta, neutral, positions):
    """Phase step of a ring pulled by beta T / 2 pi sin(2 pi (x - x0) / T), slope beta at x0."""
    return beta * PERIOD / (2 * np.pi) * np.sin(2 * np.pi * (np.asarray(positions) - neutral) / PERIOD)


def sine_table(beta=0.25, neutral=-20 * PS):
    positions = (np.arange(16) - 8) * PERIOD / 16 + 7 * PS
    return settling.shape_table(positions, sine_steps(beta, neutral, positions), PERIOD, neutral, beta)


def make_fit(**changes):
    values = dict(band=3, vi_free=1.10, f_free=790e6, kv_vi=400e6, kv_vp=250e6, table=sine_table(),
                  neutral=-20 * PS, period=PERIOD, divider_delay=890e-12, vr=1.25)
    values.update(changes)
    return settling.Fit(**values)


# PARAMETER WRITING

def test_write_parameters_replaces_every_value():
    text = ".subckt a x\n.param pull=4.0 neutral=0.0\n.param  delay=800p\nR1 x 0 {delay}\n.ends a\n"
    written = settling.write_parameters(text, {"pull": 1.25, "neutral": -0.5, "delay": 7.5e-10})
    assert ".param pull=1.25 neutral=-0.5" in written
    assert ".param  delay=7.5e-10" in written
    assert "R1 x 0 {delay}" in written


def test_write_parameters_refuses_missing_unknown_and_bad_values():
    text = ".subckt a x\n.param pull=4.0 neutral=0.0\n.ends a\n"
    with pytest.raises(ValueError, match="neutral has no value"):
        settling.write_parameters(text, {"pull": 1.0})
    with pytest.raises(ValueError, match="no .param line holds"):
        settling.write_parameters(text, {"pull": 1.0, "neutral": 0.0, "gain": 3.0})
    with pytest.raises(ValueError, match="is nan"):
        settling.write_parameters(text, {"pull": math.nan, "neutral": 0.0})
    with pytest.raises(ValueError, match="unreadable"):
        settling.write_parameters(".param\n", {})


def test_every_fitted_block_takes_the_first_parameters():
    parameters = settling.first_parameters(make_fit(), 1.8)
    for block in settling.FITTED:
        text = (settling.BEHAVIOURAL / f"fitted_{block}.spice").read_text()
        written = settling.write_parameters(text, parameters[block])
        assert f".subckt {block} " in written



def driver_of(text, net):
    """The kit cell whose output pin (the last node before its name) is the net."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 2 and words[-2] == net:
            return words[-1]
    return None


def test_fitted_divider_drives_fb_through_the_divider_cell():
    # The PFD's zero moves with fb's edge, so the fitted divider keeps the transistor one's output cell
    transistor = (settling.decks.ROOT / "circuits" / "divn.spice").read_text()
    fitted = (settling.BEHAVIOURAL / "fitted_divn.spice").read_text()
    assert driver_of(transistor, "fb") == "sky130_fd_sc_hd__buf_2"
    assert driver_of(fitted, "fb") == driver_of(transistor, "fb")
    assert not any(line.split()[1] == "fb" for line in fitted.splitlines() if line[:1].upper() == "B")


# STEP GOVERNOR

def fb_window(text, angle):
    """The governor's fb window from its deck lines, at a state angle of the fitted ring."""
    match = re.search(r"tanh\(([\d.]+)\*\(v\(ring_c1\)\*([-\d.]+) \+ v\(ring_s1\)\*([-\d.]+) - ([-\d.]+)\)\)\)", text)
    gain, cosine, sine, threshold = (float(value) for value in match.groups())
    return 0.5 * (1 + math.tanh(gain * (math.cos(angle) * cosine + math.sin(angle) * sine - threshold)))


def test_governor_window_spans_the_divider_from_crossing_to_fb():
    parameters = settling.first_parameters(make_fit(divider_delay=900e-12), 1.8)
    text = settling.governor(parameters, 1.0)
    turn = 2 * math.pi / T_REFERENCE              # state angle a second
    crossing = math.pi / 64
    fb = crossing + turn * (parameters["divn"]["delay"] + settling.FB_LAG)
    for angle in (crossing - 0.3e-9 * turn, crossing, fb, fb + 0.3e-9 * turn):
        assert fb_window(text, angle) > 0.9
    for angle in (crossing - 0.8e-9 * turn, fb + 0.8e-9 * turn, crossing + math.pi, crossing - math.pi / 2):
        assert fb_window(text, angle) < 0.01


def test_governor_is_isolated_and_scales_with_the_step():
    parameters = settling.first_parameters(make_fit(), 1.8)
    text = settling.governor(parameters, 1.0)
    nodes = set()
    for line in text.splitlines():
        words = line.split()
        assert words[0][0].lower() in "vbc"
        nodes.update(words[1:3])
    assert nodes == {"govern_window", "govern_sin", "govern_cos", "0"}
    omega = 2 * math.pi * settling.GOVERNOR_FREQUENCY
    assert f"sin({omega:.6e}*time)" in text and f"cos({omega:.6e}*time)" in text
    assert f"sin({2 * omega:.6e}*time)" in settling.governor(parameters, 0.5)
    # the reference window is closed until the run places it
    assert "pulse(0 1 1 " in text


def test_governor_placed_opens_before_the_reference_edge():
    lines = settling.governor_placed()
    lead = settling.GOVERNOR_LEAD - settling.decks.SOURCE_RISE / 2
    assert lines[0] == f"let governor_delay = reference_delay - {lead:.6e}"
    assert lines[-1].startswith("alter @vgovern_window[pulse] = [ 0 1 $governor_delay ")
    assert f"{settling.GOVERNOR_WIDTH:.3e} {T_REFERENCE:.6e} ]" in lines[-1]


def test_fitted_deck_carries_the_governor(tmp_path):
    netlist = tmp_path / "blocks.spice"
    netlist.write_text(".subckt ring a\n.ends ring\n")
    bench = settling.decks.Bench(tmp_path, tmp_path / "header.spice", netlist, 1.8)
    parameters = settling.first_parameters(make_fit(), 1.8)
    deck = settling.fitted_bench(bench, parameters, "deck")
    assert deck.netlist.read_text().rstrip().endswith(settling.governor(parameters, 1.0).rstrip())


# FIT ARITHMETIC

def test_first_parameters_carry_the_fit():
    fit = make_fit()
    parameters = settling.first_parameters(fit, 1.8)
    assert parameters["vtoi"] == {"f_zero": 0.79, "kv_vi": 0.4, "kv_vp": 0.25, "vi_free": 1.10}
    assert parameters["ring"]["vr_level"] == 1.25
    assert parameters["ring"]["neutral"] == pytest.approx(-2 * math.pi * 20 / 1250)
    assert [parameters["ring"][f"step{index}"] for index in range(settling.TABLE_POINTS)] == list(fit.table)


def test_first_parameters_refuse_a_broken_fit():
    with pytest.raises(CalibrationError, match="phase steps"):
        settling.first_parameters(make_fit(table=sine_table()[:-1]), 1.8)
    with pytest.raises(CalibrationError, match="phase steps"):
        settling.first_parameters(make_fit(table=(math.nan,) + sine_table()[1:]), 1.8)
    with pytest.raises(CalibrationError, match="neutral point"):
        settling.first_parameters(make_fit(neutral=700 * PS), 1.8)
    with pytest.raises(CalibrationError, match="positive"):
        settling.first_parameters(make_fit(kv_vi=-1e6), 1.8)
    with pytest.raises(CalibrationError, match="vr"):
        settling.first_parameters(make_fit(vr=2.0), 1.8)


# SHAPE TABLE

def test_shape_table_follows_the_line_near_the_neutral_point_and_the_steps_elsewhere():
    beta, neutral = 0.22, -30 * PS
    positions = (np.arange(16) - 8) * PERIOD / 16 + 7 * PS
    positions = np.concatenate([positions, neutral + np.array([-30, -17, -5, 8, 21, 33]) * PS])
    steps = sine_steps(0.3, neutral, positions)      # steeper than beta, so the line shows
    table = np.array(settling.shape_table(positions, steps, PERIOD, neutral, beta)) * PERIOD
    places = neutral + (np.arange(33) - 16) * PERIOD / 32
    assert table.size == settling.TABLE_POINTS
    assert table[15:18] == pytest.approx(beta * (places[15:18] - neutral), abs=1e-18)
    assert table[16] == 0.0
    # between measured positions the table interpolates the measured steps
    order = np.argsort(positions % PERIOD)
    expected = np.interp(places % PERIOD, (positions % PERIOD)[order], steps[order],
                         period=PERIOD)
    outside = np.r_[0:15, 18:33]
    assert table[outside] == pytest.approx(expected[outside], abs=1e-16)
    assert table[0] == pytest.approx(table[32], abs=1e-18)
    # a sine that is sampled finely enough comes back within a tenth of a ps
    assert table[outside] == pytest.approx(sine_steps(0.3, neutral, places[outside]), abs=2.5 * PS)


def test_shape_table_is_the_same_for_any_order_of_the_pulses():
    positions = (np.arange(17) - 8) * PERIOD / 16 + 3 * PS
    steps = sine_steps(0.25, 10 * PS, positions)
    forward = settling.shape_table(positions, steps, PERIOD, 10 * PS, 0.25)
    backward = settling.shape_table(positions[::-1], steps[::-1], PERIOD, 10 * PS, 0.25)
    assert forward == pytest.approx(backward, abs=1e-15)


def test_shape_table_refuses_missing_and_garbled_responses():
    positions = (np.arange(16) - 8) * PERIOD / 16
    steps = sine_steps(0.25, 0.0, positions)
    with pytest.raises(MeasurementError, match="gap"):
        settling.shape_table(positions[:10], steps[:10], PERIOD, 0.0, 0.25)
    with pytest.raises(MeasurementError, match="table"):
        settling.shape_table(positions[:5], steps[:5], PERIOD, 0.0, 0.25)
    with pytest.raises(MeasurementError, match="table"):
        settling.shape_table(positions, steps[:-1], PERIOD, 0.0, 0.25)
    garbled = steps.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        settling.shape_table(positions, garbled, PERIOD, 0.0, 0.25)
    with pytest.raises(MeasurementError, match="beta"):
        settling.shape_table(positions, steps, PERIOD, 0.0, 1.3)
    with pytest.raises(MeasurementError, match="beta"):
        settling.shape_table(positions, steps, PERIOD, 0.7 * PERIOD, 0.25)


def test_free_run_correction_signs():
    fit = make_fit()
    parameters = settling.first_parameters(fit, 1.8)

    # the deck at 795 MHz where the whole core ran at 790 MHz: fb drifts early, f_zero must fall
    fast = settling.corrected(parameters, fit, T_REFERENCE * (F_TARGET / 795e6 - 1), 900e-12)
    slow = settling.corrected(parameters, fit, T_REFERENCE * (F_TARGET / 787e6 - 1), 880e-12)
    assert fast["vtoi"]["f_zero"] - parameters["vtoi"]["f_zero"] == pytest.approx(-5e-3, rel=1e-6)
    assert slow["vtoi"]["f_zero"] - parameters["vtoi"]["f_zero"] == pytest.approx(3e-3, rel=1e-6)
    assert fast["divn"]["delay"] == pytest.approx(parameters["divn"]["delay"] - 10e-12)
    assert slow["divn"]["delay"] == pytest.approx(parameters["divn"]["delay"] + 10e-12)
    assert parameters["divn"]["delay"] == pytest.approx(850e-12)    # the source is left as it was
    with pytest.raises(CalibrationError, match="divider line"):
        settling.corrected(parameters, fit, 0.0, 2e-9)


# SETTLED JUDGEMENT

def decaying(start, final, factor, cycles):
    return final + (start - final) * factor ** np.arange(cycles)


def test_judged_reads_a_settled_record():
    errors = decaying(150e-12, 3e-12, 0.7, 60)
    figures = settling.judged(errors)
    assert figures["settled"]
    assert figures["final_error"] == pytest.approx(3e-12, abs=1e-15)
    assert figures["lock_error_ps"] == pytest.approx(3.0, abs=0.01)
    assert figures["settle_cycle"] == 10     # 147 * 0.7^10 = 4.15 ps, the first within 5 ps
    assert abs(figures["residual_drift_ps"]) < 1e-3


def test_judged_gives_the_drift_as_a_size_and_keeps_its_sign():
    down = settling.judged(decaying(20e-12, 0.0, 0.97, 60))
    up = settling.judged(decaying(-20e-12, 0.0, 0.97, 60))
    assert not down["settled"] and not up["settled"]
    # slope of 20 ps 0.97^k over cycles 44 to 59, about 0.13 ps a cycle
    tail = 20 * 0.97 ** np.arange(44, 60)
    slope = np.polyfit(np.arange(16), tail, 1)[0]
    assert down["drift_ps"] == pytest.approx(slope, rel=1e-9) and -0.13 < slope < -0.12
    assert up["drift_ps"] == pytest.approx(-slope, rel=1e-9)
    assert down["residual_drift_ps"] == up["residual_drift_ps"] == pytest.approx(-slope, rel=1e-9)
    assert down["lock_error_ps"] == pytest.approx(20 * 0.97 ** 40, rel=1e-6)
    assert "earlier" in settling.drift_note(down["drift_ps"])
    assert "later" in settling.drift_note(up["drift_ps"])
    assert f"{-slope:.3f} ps" in settling.drift_note(down["drift_ps"])


def test_settled_needs_twenty_cycles_after_settling():
    errors = np.zeros(40)
    assert settling.settled(errors, 20, 0.0)
    assert not settling.settled(errors, 21, 0.0)
    assert not settling.settled(errors, None, 0.0)
    assert not settling.settled(errors, 0, 0.11)
    assert not settling.settled(errors, 0, -0.11)
    with pytest.raises(MeasurementError):
        settling.settled(errors, 0, math.nan)


def test_judged_refuses_short_and_garbled_records():
    with pytest.raises(MeasurementError):
        settling.judged(np.zeros(12))
    garbled = np.zeros(40)
    garbled[30] = np.nan
    with pytest.raises(MeasurementError):
        settling.judged(garbled)


# PLANNED LENGTH

def test_model_settle_cycle_known_answer():
    # 150 ps 0.8^(c-1): the drift into cycle c is 30 ps 0.8^(c-2), under 0.1 ps from c = 28 on
    errors = 150e-12 * 0.8 ** np.arange(200)
    assert settling.model_settle_cycle(errors) == 28
    assert settling.model_settle_cycle(-errors) == 28
    # a ringing record that crosses zero keeps moving until its swing is small
    ringing = 150e-12 * (-0.8) ** np.arange(200)
    assert settling.model_settle_cycle(ringing) == 38     # 270 ps 0.8^(c-2) under 0.1 ps from c = 38
    assert settling.model_settle_cycle(np.full(10, 5e-12)) == 2


def test_model_settle_cycle_refuses_a_moving_or_garbled_record():
    with pytest.raises(MeasurementError, match="still moves"):
        settling.model_settle_cycle(150e-12 * 0.99 ** np.arange(100))
    garbled = 150e-12 * 0.8 ** np.arange(100)
    garbled[50] = np.nan
    with pytest.raises(MeasurementError):
        settling.model_settle_cycle(garbled)
    with pytest.raises(MeasurementError):
        settling.model_settle_cycle([1e-12, 0.0])


def model_parameters(boost, prop_cut=1.0, i_prop=20e-6):
    # Uncut, so that both boosts leave a real slow pole whose decay the drift follows
    from siclo import model
    return model.LoopParameters(band_frequencies=tuple(800e6 * 1.12 ** (band - 4) for band in range(8)),
                                kv_vi=(400e6, 400e6), boost=boost, beta=0.25, prop_cut=prop_cut, i_prop=i_prop)


@pytest.mark.parametrize("boost", [4.0, 7.5])
def test_planned_cycles_follow_the_slow_mode(boost):
    from siclo import model

    parameters = model_parameters(boost)
    count, settle = settling.planned_cycles(parameters, 8.0, 4, 150e-12)
    assert count == settle + settling.TAIL_CYCLES
    errors = model.step_response(parameters, "inject", 150e-12, 400)
    drifts = np.abs(np.diff(errors))
    assert drifts[settle - 3] >= settling.DRIFT_LIMIT > np.max(drifts[settle - 2:])
    # past the settle cycle the drift decays at the slow mode's rate
    tau = model.slow_time_constant(parameters)
    assert drifts[settle + 10] / drifts[settle + 30] == pytest.approx(math.exp(20 / tau), rel=0.03)


def test_planned_cycles_grow_with_the_slow_mode():
    from siclo import model

    slow = settling.planned_cycles(model_parameters(4.0), 8.0, 4, 150e-12)[1]
    fast = settling.planned_cycles(model_parameters(7.5), 8.0, 4, 150e-12)[1]
    tau_slow = model.slow_time_constant(model_parameters(4.0))
    tau_fast = model.slow_time_constant(model_parameters(7.5))
    assert tau_slow > 1.5 * tau_fast
    assert slow > fast + 5


def test_planned_cycles_read_the_phase_and_not_the_clock_step():
    from dataclasses import replace

    places = np.linspace(-600e-12, 600e-12, 61)
    phase = tuple((x, 0.25 * x, 0.25 * x) for x in places)
    clocked = tuple((x, 0.25 * x, 0.6 * x) for x in places)
    parameters = model_parameters(4.0)
    plain = settling.planned_cycles(replace(parameters, response=phase), 8.0, 4, 150e-12)
    assert settling.planned_cycles(replace(parameters, response=clocked), 8.0, 4, 150e-12) == plain
    from siclo import model
    controls = model.step_controls(parameters, "inject", 8.0, 4)
    state = model.start_state(replace(parameters, response=clocked), controls, 150e-12,
                              model.equilibrium_vi(parameters, controls))
    assert model.inject(replace(parameters, response=clocked), controls, state) != 0


def test_planned_cycles_keep_room_for_the_judgement():
    # a start already at rest settles at once, and the run still holds the tail and the drift fit
    from siclo import model
    parameters = model_parameters(7.5)
    controls = model.step_controls(parameters, "inject", 8.0, 4)
    rest = model.equilibrium_vi(parameters, controls)
    state = model.start_state(parameters, controls, parameters.pump_zero, rest)
    for _ in range(200):
        model.advance(parameters, controls, state)
    count, settle = settling.planned_cycles(parameters, 8.0, 4, state.error)
    assert count == settling.TAIL_CYCLES + settling.DRIFT_CYCLES


def test_table_response_places_the_steps_t_over_32_apart_around_the_neutral_point():
    table = sine_table(beta=0.25, neutral=-20 * PS)
    response = settling.table_response(table, PERIOD)
    assert len(response) == settling.TABLE_POINTS
    places = np.array([place for place, _, _ in response])
    assert places[(settling.TABLE_POINTS - 1) // 2] == 0.0
    assert np.diff(places) == pytest.approx(np.full(settling.TABLE_POINTS - 1, PERIOD / 32), rel=1e-12)
    # within T/32 of the neutral point the step is beta times the place, later positive
    centre = (settling.TABLE_POINTS - 1) // 2
    assert response[centre + 1][1] == pytest.approx(0.25 * PERIOD / 32, rel=1e-9)
    assert response[centre - 1][1] == pytest.approx(-0.25 * PERIOD / 32, rel=1e-9)
    assert all(phase == clock for _, phase, clock in response)


def test_table_response_fails_on_a_short_or_garbled_table():
    table = list(sine_table())
    with pytest.raises(MeasurementError):
        settling.table_response(table[:-1], PERIOD)
    with pytest.raises(MeasurementError):
        settling.table_response(table[:-1] + [float("nan")], PERIOD)
    with pytest.raises(MeasurementError):
        settling.table_response(table, 0.0)


def test_planned_cycles_on_the_table_settle_where_zigzag_steps_do_not():
    # The loop bench's parameters at tt (commit c2a211c), whose measured steps zigzag by 2 to 4 ps
    # near the neutral point: on them the model ends in a limit cycle, on the fitted table it settles.
    import json
    from dataclasses import replace
    from siclo import model
    case = json.loads((Path(__file__).parent / "cases" / "loop_plan_tt.json").read_text())
    values = case["parameters"]
    values["response"] = tuple(tuple(point) for point in values["response"])
    raw = model.LoopParameters(**values)
    arguments = (case["trim"], case["band"], case["start_error"], case["vi_offset"])
    with pytest.raises(MeasurementError, match="still moves"):
        settling.planned_cycles(raw, *arguments)
    period = 1 / (raw.f_reference * raw.ratio)
    places = np.array([place for place, _, _ in raw.response])
    steps = np.array([step for _, step, _ in raw.response])
    table = settling.shape_table(places, steps, period, 0.0, raw.beta)
    count, settle = settling.planned_cycles(replace(raw, response=settling.table_response(table, period)), *arguments)
    assert settle < 100 and count == settle + settling.TAIL_CYCLES


# FITTED RING

def ring_deck(parameters, centres, stop, width=270 * PS, vdd=1.8):
    """The fitted ring alone at 800 MHz, started on a stage phase of 0, with pulses at the centres."""
    text = settling.write_parameters((settling.BEHAVIOURAL / "fitted_ring.spice").read_text(), parameters)
    points = ["0 0"]
    for centre in centres:
        for time, level in ((-width / 2 - 10 * PS, 0), (-width / 2 + 10 * PS, vdd),
                            (width / 2 - 10 * PS, vdd), (width / 2 + 10 * PS, 0)):
            points.append(f"{centre + time:.6e} {level}")
    return "\n".join([
        "* fitted ring pulse response", text, "vbp vbp 0 0.8", f"vdd vdd 0 {vdd}",
        f"vinj inj 0 pwl({' '.join(points)})",
        "xring vdd 0 vbp 0 0 0 inj p0 n0 p1 n1 p2 n2 p3 n3 vr ring",
        ".ic v(xring.x)=1 v(xring.y)=0", ".options method=trap", ".control", "set num_threads=1",
        "set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"tran 10p {stop:.6e} 0 10p",
        "wrdata ring.txt v(p1) v(n1)", ".endc", ".end", ""])


def measured_response(parameters, folder):
    """Positions and steps of a sweep every sixteenth of the period and of a walk through the
    neutral point, read from the ring's crossings as the pulse bench reads them."""
    from siclo import ngspice, pulse

    period = PERIOD
    neutral = parameters["neutral"] * period / (2 * np.pi)
    sweep = 10e-9 + np.arange(17) * (5 + 7 / 16) * period
    # the stage-1 crossing rises at a stage phase of pi/4, an eighth of a period after the start
    first = 9 * period + period / 8 + neutral - 1.5 * period / 32
    walk = first + np.arange(12) * (6 * period + 0.2 * period / 32)
    positions, steps = [], []
    for name, centres in (("sweep", sweep), ("walk", walk)):
        stop = centres[-1] + 8 * period
        deck = ring_deck(parameters, centres, stop)
        wave = ngspice.run(deck, name, folder, {"ring": (["v(p1)", "v(n1)"], stop)})["ring"]
        crossings = pulse.rising_differential(wave["time"], wave["v(p1)"], wave["v(n1)"])
        found, moved = pulse.ring_phase(crossings[crossings > 2e-9], centres, period, 2 * period)
        positions.append(found)
        steps.append(moved)
    return np.concatenate(positions), np.concatenate(steps)


@pytest.mark.parametrize("beta, neutral", [(0.25, -20 * PS), (0.18, 35 * PS)])
def test_fitted_ring_takes_its_steps_from_the_table(tmp_path, beta, neutral):
    from siclo import pulse

    fit = make_fit(table=sine_table(beta, neutral), neutral=neutral)
    parameters = settling.first_parameters(fit, 1.8)["ring"]
    positions, steps = measured_response(parameters, tmp_path)
    found_neutral, found_beta = pulse.neutral_point(positions, steps, PERIOD)
    assert found_beta == pytest.approx(beta, abs=0.005)
    assert found_neutral == pytest.approx(neutral, abs=0.5 * PS)
    # away from the neutral point each step follows the sine that the table was made from
    far = np.abs(positions - neutral) > PERIOD / 32
    assert steps[far] == pytest.approx(sine_steps(beta, neutral, positions[far]), abs=1.5 * PS)


def test_planned_cycles_run_the_proportional_pump_cut():
    # The settling run is in injected lock, so its plan takes cp_prop at the cut ratio's current
    cut = settling.planned_cycles(model_parameters(7.5, prop_cut=0.25), 8.0, 4, 150e-12)
    quarter = settling.planned_cycles(model_parameters(7.5, i_prop=5e-6), 8.0, 4, 150e-12)
    uncut = settling.planned_cycles(model_parameters(7.5), 8.0, 4, 150e-12)
    assert cut == quarter
    assert cut == (55, 35) and uncut == (60, 40)


# FREE RUN STARTS

class DivergingBench:
    pfd_is_transistors = True

    def __init__(self, message):
        self.message = message
        self.starts = []

    def session(self, name, body, steps, ic, **options):
        self.starts.append(ic)
        raise ngspice.SimulationError(f"{name}: ngspice failed: {self.message}")


def test_free_run_tries_four_equivalent_starts_when_the_operating_point_diverges():
    bench = DivergingBench("Error: -1.39495e+177, -1.39495e+177 out of range for *")
    with pytest.raises(CalibrationError, match="four equivalent starts"):
        settling.free_run(bench, make_fit())
    assert len(set(bench.starts)) == 4
    # each start is the same stage phase, the state turned a quarter on
    states = [re.findall(r"xring\.x\)=(\S+) v\(xcore\.xring\.y\)=(\S+)", start)[0] for start in bench.starts]
    angles = [math.atan2(float(y), float(x)) for x, y in states]
    assert [16 * angle % (2 * math.pi) for angle in angles] == pytest.approx([math.pi / 4] * 4, abs=1e-4)


def test_free_run_raises_any_other_failure_at_once():
    bench = DivergingBench("Error: timestep too small")
    with pytest.raises(ngspice.SimulationError, match="timestep"):
        settling.free_run(bench, make_fit())
    assert len(bench.starts) == 1
