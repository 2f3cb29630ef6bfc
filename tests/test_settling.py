import math
import re

import numpy as np
import pytest

from siclo import settling
from siclo.decks import F_TARGET, T_REFERENCE
from siclo.measure import MeasurementError
from siclo.presets import CalibrationError


def make_fit(**changes):
    values = dict(band=3, vi_free=1.10, f_free=790e6, kv_vi=400e6, kv_vp=250e6, beta=0.28, settled_error=70e-12,
                  trim_fit=6, divider_delay=890e-12, vr=1.25)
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

def test_vi_target_moves_vi_by_the_frequency_shortfall():
    assert settling.vi_target(make_fit()) == pytest.approx(1.10 + 10e6 / 400e6)
    assert settling.vi_target(make_fit(f_free=805e6)) == pytest.approx(1.10 - 5e6 / 400e6)


def test_first_parameters_carry_the_fit():
    parameters = settling.first_parameters(make_fit(), 1.8)
    assert parameters["vtoi"] == {"f_zero": 0.79, "kv_vi": 0.4, "kv_vp": 0.25, "vi_free": 1.10}
    assert parameters["ring"]["vr_level"] == 1.25
    assert 1 - math.exp(-parameters["ring"]["pull"] * 0.18) == pytest.approx(0.28)


def test_first_parameters_refuse_a_broken_fit():
    with pytest.raises(CalibrationError, match="beta"):
        settling.first_parameters(make_fit(beta=1.2), 1.8)
    with pytest.raises(CalibrationError, match="positive"):
        settling.first_parameters(make_fit(kv_vi=-1e6), 1.8)
    with pytest.raises(CalibrationError, match="vr"):
        settling.first_parameters(make_fit(vr=2.0), 1.8)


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


def test_injection_correction_first_round_moves_the_neutral_angle():
    fit = make_fit()
    parameters = settling.first_parameters(fit, 1.8)
    pull = parameters["ring"]["pull"]
    early = settling.injection_corrected(parameters, fit, [(pull, 0.0, 0.22, 20e-12)])
    late = settling.injection_corrected(parameters, fit, [(pull, 0.0, 0.22, 100e-12)])
    radians = 2 * math.pi * F_TARGET * 1e-12
    assert early["ring"]["neutral"] == pytest.approx(-50 * radians)
    assert late["ring"]["neutral"] == pytest.approx(30 * radians)
    assert early["ring"]["pull"] == late["ring"]["pull"] == pytest.approx(pull * math.log(0.72) / math.log(0.78))
    assert parameters["ring"]["neutral"] == 0.0


def test_injection_correction_scales_pull_in_the_first_round():
    fit = make_fit()
    parameters = settling.first_parameters(fit, 1.8)
    pull = parameters["ring"]["pull"]
    weak = settling.injection_corrected(parameters, fit, [(pull, 0.0, 0.14, 75e-12)])
    strong = settling.injection_corrected(parameters, fit, [(pull, 0.0, 0.56, 65e-12)])
    assert weak["ring"]["pull"] / pull == pytest.approx(math.log(0.72) / math.log(0.86))
    assert strong["ring"]["pull"] / pull == pytest.approx(math.log(0.72) / math.log(0.44))
    with pytest.raises(CalibrationError, match="outside"):
        settling.injection_corrected(parameters, fit, [(pull, 0.0, 1.0, 70e-12)])


def coupled_round(pull, neutral):
    """A ring whose log(1 - beta) falls by 0.25 a unit of pull from 0.1, and whose settled error
    falls by 15 ps a unit of pull and by a radian of the target period a radian of neutral angle."""
    beta = 1 - math.exp(0.1 - 0.25 * pull)
    error = 20e-12 - 15e-12 * pull - neutral / (2 * math.pi * F_TARGET)
    return pull, neutral, beta, error


def test_injection_correction_reaches_a_coupled_target_from_two_rounds():
    fit = make_fit(beta=0.28, settled_error=70e-12)
    parameters = settling.first_parameters(fit, 1.8)
    pull = 0.1 / 0.25 - math.log(0.72) / 0.25
    neutral = (20e-12 - 15e-12 * pull - 70e-12) * 2 * math.pi * F_TARGET
    rounds = [coupled_round(1.2, 0.0), coupled_round(1.8, -0.05)]
    for order in (rounds, rounds[::-1]):
        found = settling.injection_corrected(parameters, fit, order)
        assert found["ring"]["pull"] == pytest.approx(pull, rel=1e-9)
        assert found["ring"]["neutral"] == pytest.approx(neutral, rel=1e-9)
    # without the coupling the neutral angle would miss by 15 ps a unit of the pull's move
    uncoupled = neutral + 15e-12 * (pull - 1.8) * 2 * math.pi * F_TARGET
    assert abs(uncoupled - neutral) > 0.005


def test_injection_correction_drops_a_pull_secant_of_the_wrong_sign():
    fit = make_fit(beta=0.28)
    parameters = settling.first_parameters(fit, 1.8)
    rounds = [(1.2, 0.0, 0.25, 60e-12), (1.8, 0.0, 0.20, 60e-12)]
    found = settling.injection_corrected(parameters, fit, rounds)
    assert found["ring"]["pull"] == pytest.approx(1.8 * math.log(0.72) / math.log(0.80))


def test_injection_correction_refuses_a_pull_below_zero():
    fit = make_fit(beta=0.10)
    parameters = settling.first_parameters(fit, 1.8)
    rounds = [(1.0, 0.0, 0.445, 70e-12), (2.0, 0.0, 0.50, 70e-12)]     # a flat secant
    with pytest.raises(CalibrationError, match="pull"):
        settling.injection_corrected(parameters, fit, rounds)


def test_injection_correction_takes_the_secant_of_two_rounds():
    fit = make_fit()
    parameters = settling.first_parameters(fit, 1.8)
    pull = parameters["ring"]["pull"]
    # settled error -5 ps at neutral 0 and 85 ps at -0.2: 70 ps lies at -0.1667
    rounds = [(pull, 0.0, 0.22, -5e-12), (pull, -0.2, 0.18, 85e-12)]
    assert settling.injection_corrected(parameters, fit, rounds)["ring"]["neutral"] == pytest.approx(-0.75 * 0.2 / 0.9)
    swapped = [(pull, -0.2, 0.18, 85e-12), (pull, 0.0, 0.22, -5e-12)]
    assert settling.injection_corrected(parameters, fit, swapped)["ring"]["neutral"] == pytest.approx(-0.75 * 0.2 / 0.9)


def test_injection_correction_drops_a_secant_of_the_wrong_sign_or_size():
    fit = make_fit()
    parameters = settling.first_parameters(fit, 1.8)
    pull = parameters["ring"]["pull"]
    radians = 2 * math.pi * F_TARGET * 1e-12
    wrong_sign = [(pull, 0.0, 0.27, 60e-12), (pull, -0.02, 0.27, 59e-12)]
    too_flat = [(pull, 0.0, 0.27, 60e-12), (pull, -0.02, 0.27, 60.2e-12)]
    for rounds in (wrong_sign, too_flat):
        expected = rounds[-1][1] - (70e-12 - rounds[-1][3]) / 1e-12 * radians
        assert settling.injection_corrected(parameters, fit, rounds)["ring"]["neutral"] == pytest.approx(expected)


def test_fit_within_its_tolerances():
    fit = make_fit()
    assert settling.fit_within(fit, 0.29, 71.5e-12)
    assert not settling.fit_within(fit, 0.31, 70e-12)
    assert not settling.fit_within(fit, 0.25, 70e-12)
    assert not settling.fit_within(fit, 0.28, 72.5e-12)
    assert not settling.fit_within(fit, 0.28, 67.5e-12)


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


def test_judged_sees_a_slow_tail_and_its_sign():
    down = settling.judged(decaying(20e-12, 0.0, 0.97, 60))
    up = settling.judged(decaying(-20e-12, 0.0, 0.97, 60))
    assert not down["settled"] and not up["settled"]
    assert down["residual_drift_ps"] < -0.1 < 0.1 < up["residual_drift_ps"]
    assert down["lock_error_ps"] == pytest.approx(20 * 0.97 ** 40, rel=1e-6)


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


def test_joined_counts_the_shared_comparison_once():
    first = np.array([150e-12, 80e-12, 40e-12])
    later = np.array([40e-12, 20e-12, 10e-12])
    assert settling.joined(first, later) == pytest.approx([150e-12, 80e-12, 40e-12, 20e-12, 10e-12])
    with pytest.raises(MeasurementError):
        settling.joined(first, [40e-12])
    with pytest.raises(MeasurementError):
        settling.joined([], later)
