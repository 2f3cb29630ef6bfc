import numpy as np
import pytest

from siclo import calibration, rtl
from siclo.decks import SOURCE_RISE, T_REFERENCE
from siclo.measure import MeasurementError
from siclo.presets import CalibrationError

VDD = 1.8
PS = 1e-12
NS = 1e-9
RTL_TEXT = rtl.RTL.read_text()


# MODE WORDS FROM THE RTL

def test_the_rtl_gives_the_calibration_words():
    modes = rtl.mode_words(RTL_TEXT, calibration.STATES)
    order = ["inj_en", "cp_en", "cpi_hold", "vi_rst", "drift_rst", "prop_cut", "copy_track"]
    words = {state: "".join(str(modes[state][pin]) for pin in order) for state in calibration.STATES}
    assert words == {"FALLBACK_SETTLE": "0100101", "CAL_WAIT": "1110100", "CAL_SENSE": "1110000",
                     "INJECT_LOCK": "1100110"}


SMALL_RTL = """
  function automatic logic [2:0] mode_of(state_t s);
    case (s)
      IDLE, WAIT: mode_of = 3'b100;
      RUN:        mode_of = 3'b011;
    endcase
  endfunction
  assign {{{order}}} = mode;
"""


def test_the_pins_take_the_assign_order():
    forward = rtl.mode_words(SMALL_RTL.format(order="a, b, c"), ["WAIT", "RUN"])
    reverse = rtl.mode_words(SMALL_RTL.format(order="c, b, a"), ["WAIT", "RUN"])
    assert forward == {"WAIT": {"a": 1, "b": 0, "c": 0}, "RUN": {"a": 0, "b": 1, "c": 1}}
    assert reverse == {"WAIT": {"c": 1, "b": 0, "a": 0}, "RUN": {"c": 0, "b": 1, "a": 1}}


def test_a_state_with_no_word_fails():
    with pytest.raises(MeasurementError, match="SENSE"):
        rtl.mode_words(SMALL_RTL.format(order="a, b, c"), ["RUN", "SENSE"])


@pytest.mark.parametrize("word", ["3'b10", "3'h4", "4'b0100", "3'b1x0"])
def test_a_garbled_word_fails(word):
    text = SMALL_RTL.format(order="a, b, c").replace("3'b011", word)
    with pytest.raises(MeasurementError, match="RUN"):
        rtl.mode_words(text, ["RUN"])


def test_rtl_without_the_assign_fails():
    with pytest.raises(MeasurementError, match="assign"):
        rtl.mode_words(SMALL_RTL.format(order="a, b, c").replace("= mode;", "= other;"), ["RUN"])


# SEQUENCE

def test_a_step_at_code_6_carried_into_lock():
    phases = calibration.sequence(RTL_TEXT, 6, fallback_cycles=4, lock_cycles=40)
    assert [(state, first, cycles) for state, first, cycles, _ in phases] == [
        ("FALLBACK_SETTLE", 0, 4), ("CAL_WAIT", 4, 8), ("CAL_SENSE", 12, 16), ("INJECT_LOCK", 28, 40)]
    trims = [sum(levels[f"trim{bit}"] << bit for bit in range(4)) for *_, levels in phases]
    assert trims == [8, 6, 6, 6]
    assert [phases[index][3]["drift_rst"] for index in range(4)] == [1, 1, 0, 1]
    assert [phases[index][3]["inj_en"] for index in range(4)] == [0, 1, 1, 1]


def test_a_step_alone_ends_with_the_sense_window():
    phases = calibration.sequence(RTL_TEXT, 11)
    assert [state for state, *_ in phases] == ["FALLBACK_SETTLE", "CAL_WAIT", "CAL_SENSE"]
    assert phases[-1][1] + phases[-1][2] == calibration.FALLBACK_CYCLES + 24


@pytest.mark.parametrize("trim, fallback, lock", [(16, 4, 0), (-1, 4, 0), (8, 1, 0), (8, 4, -1)])
def test_a_step_that_cannot_be_built_fails(trim, fallback, lock):
    with pytest.raises(CalibrationError):
        calibration.sequence(RTL_TEXT, trim, fallback_cycles=fallback, lock_cycles=lock)


# DECK TEXT

PHASES = [("FALLBACK_SETTLE", 0, 3, {"inj_en": 0, "drift_rst": 1, "trim0": 0}),
          ("CAL_WAIT", 3, 2, {"inj_en": 1, "drift_rst": 1, "trim0": 0}),
          ("CAL_SENSE", 5, 4, {"inj_en": 1, "drift_rst": 0, "trim0": 0}),
          ("INJECT_LOCK", 9, 10, {"inj_en": 1, "drift_rst": 1, "trim0": 0})]


def test_each_boundary_lies_a_change_delay_after_its_edge():
    lines = calibration.change_lines(PHASES, VDD)
    offsets = {line.split()[1]: float(line.split()[-1]) for line in lines if line.startswith("let change")}
    assert offsets == pytest.approx({f"change{index}": SOURCE_RISE / 2 + first * T_REFERENCE + 0.3 * NS
                                     for index, first in ((1, 3), (2, 5), (3, 9))}, abs=1e-15)


def test_only_changing_pins_step_and_in_order():
    alters = [line for line in calibration.change_lines(PHASES, VDD) if line.startswith("alter")]
    assert alters == ["alter @vmode_inj_en[pwl] = [ 0 0 $change1 0 $ramp1 1.8 ]",
                      "alter @vmode_drift_rst[pwl] = [ 0 1.8 $change2 1.8 $ramp2 0 $change3 0 $ramp3 1.8 ]"]


def test_the_body_drives_the_mode_pins_from_buffers():
    phases = calibration.sequence(RTL_TEXT, 6)
    body = calibration.core_body(phases)
    first = body.splitlines()[0].split()
    assert first[3:11] == ["ref", "band0", "band1", "band2", "trim0_core", "trim1_core", "trim2_core", "trim3_core"]
    assert "+ inj_en_core cp_en_core cpi_hold_core vi_rst_core drift_rst_core prop_cut_core copy_track_core " \
           "clk0 clk90 fb drift siclo_core" in body
    assert body.count("sky130_fd_sc_hd__buf_1") == 11
    assert "vmode_drift_rst drift_rst_drive 0 pwl(0 {vdd} 1 {vdd})" in body
    assert "vmode_inj_en inj_en_drive 0 pwl(0 0 1 0)" in body


# FIGURES

def test_fallback_lock_leaves_out_the_first_cycle():
    largest, slope, locked = calibration.fallback_lock(np.array([90, -1.0, -1.2, -1.4]) * PS)
    assert largest == pytest.approx(1.4 * PS, abs=1e-16)
    assert slope == pytest.approx(-0.2 * PS, abs=1e-16)
    assert locked


def test_fallback_lock_allows_a_drift_within_its_bound():
    largest, slope, locked = calibration.fallback_lock(np.array([-3, 1.0, 2.5, 4.0]) * PS)
    assert (largest, slope) == pytest.approx((4.0 * PS, 1.5 * PS), abs=1e-16)
    assert locked


@pytest.mark.parametrize("errors", [[0, 2.5, 5, 7.5], [0, 4.9, 2.4, -0.1], [0, 6, 6, 6], [0, -6, -6, -6]])
def test_a_drifting_or_distant_fb_is_not_fallback_lock(errors):
    assert not calibration.fallback_lock(np.array(errors, dtype=float) * PS)[2]


@pytest.mark.parametrize("errors", [[0, 1e-12], [0, np.nan, 1e-12, 1e-12]])
def test_too_few_or_garbled_fallback_cycles_fail(errors):
    with pytest.raises(MeasurementError):
        calibration.fallback_lock(np.array(errors))


def level_wave(levels, times):
    return {"time": np.asarray(times, dtype=float), "v(drift)": np.asarray(levels, dtype=float)}


def test_the_decision_reads_the_rail_at_the_edge():
    wave = level_wave([0, 0, VDD, VDD], [0, 10 * NS, 10.1 * NS, 20 * NS])
    assert calibration.decision(wave, VDD, 9 * NS) == 0
    assert calibration.decision(wave, VDD, 15 * NS) == 1


@pytest.mark.parametrize("moment", [10.05 * NS, 25 * NS])
def test_a_decision_off_the_rails_or_the_record_fails(moment):
    wave = level_wave([0, 0, VDD, VDD], [0, 10 * NS, 10.1 * NS, 20 * NS])
    with pytest.raises(MeasurementError):
        calibration.decision(wave, VDD, moment)


@pytest.mark.parametrize("low, high", [(-0.05, 0.02), (-0.02, 0.05)])
def test_the_excursion_is_the_farther_of_two_unequal_peaks(low, high):
    time = np.linspace(0, 100 * NS, 1001)
    value = 1.08 + low * np.exp(-((time - 30 * NS) / (5 * NS)) ** 2) + high * np.exp(-((time - 70 * NS) / (5 * NS)) ** 2)
    held, moved = calibration.excursion({"time": time, "v(x)": value}, "v(x)", 0.0, 100 * NS)
    assert held == pytest.approx(1.08, abs=1e-9)
    assert moved == pytest.approx(low if abs(low) > abs(high) else high, abs=1e-6)


def test_an_excursion_outside_the_record_fails():
    time = np.linspace(0, 100 * NS, 11)
    with pytest.raises(MeasurementError):
        calibration.excursion({"time": time, "v(x)": np.ones(11)}, "v(x)", 50 * NS, 150 * NS)


def test_cycle_frequencies_of_a_clock_that_speeds_up():
    clock = np.concatenate([np.arange(0.1, 20, 1.25), 20.1 + np.arange(0, 19.9, 1.0)]) * NS
    found = calibration.cycle_frequencies(clock, np.array([0, 20, 40]) * NS)
    assert found == pytest.approx([800e6, 1e9], rel=1e-9)


def test_a_reference_cycle_without_clock_edges_fails():
    with pytest.raises(MeasurementError, match="too few"):
        calibration.cycle_frequencies(np.array([1, 2, 3]) * NS, np.array([0, 20, 40]) * NS)


# A WHOLE STEP ON SYNTHETIC WAVES

REPLICA = 2 * NS
ORIGIN = 20 * NS               # first placed reference edge, after the prime pulse


def square(time, edges, width, rise=SOURCE_RISE):
    value = np.zeros_like(time)
    for edge in edges:
        value = np.maximum(value, np.clip((time - edge) / rise + 0.5, 0, 1) * np.clip((edge + width - time) / rise + 0.5, 0, 1))
    return VDD * value


def synthetic_step(phases, errors, decided_early, vmid_dip=-0.03, step=10e-12):
    """Waves of a calibration run whose fb meets ref_pfd errors late each cycle, whose comparator
    turns to 1 before (or just after) the sampling edge, and whose vmid dips during calibration."""
    cycles = phases[-1][1] + phases[-1][2]
    time = np.arange(0, ORIGIN + cycles * T_REFERENCE + 1 * NS, step)
    placed = ORIGIN + np.arange(cycles + 1) * T_REFERENCE
    sampling = placed[phases[2][1] + phases[2][2]] + SOURCE_RISE / 2
    turn = sampling - 5 * NS if decided_early else sampling + 0.2 * NS
    clock = np.arange(0.05 * NS, time[-1], 1.25 * NS)
    wait, decided = placed[phases[1][1]], placed[phases[2][1] + phases[2][2]]
    vmid = 1.08 + vmid_dip * np.clip((time - wait) / (decided - wait), 0, 1) * (time <= decided)
    return {"time": time,
            "v(ref_source)": square(time, placed, T_REFERENCE / 2),
            "v(xcore.ref_pfd)": square(time, placed[:cycles] + REPLICA, 3 * NS),
            "v(fb)": square(time, placed[:cycles] + REPLICA + np.asarray(errors), 3 * NS),
            "v(clk0)": square(time, clock, 0.6 * NS, rise=20e-12),
            "v(drift)": VDD * (time > turn),
            "v(xcore.vi)": np.full_like(time, 1.09), "v(xcore.vmid)": vmid,
            "v(xcore.sense)": 1.08 + 0.04 * (time > wait), "v(xcore.xdrift.hold)": np.full_like(time, 1.08)}


STEP_PHASES = [("FALLBACK_SETTLE", 0, 4, {}), ("CAL_WAIT", 4, 8, {}), ("CAL_SENSE", 12, 16, {})]


def test_a_synthetic_step_reads_its_known_figures():
    errors = np.concatenate([[3, -2, -2.2, -2.4], np.linspace(10, 40, 24)]) * PS
    figures = calibration.step_figures(synthetic_step(STEP_PHASES, errors, True), VDD, STEP_PHASES)
    assert figures["errors"] == pytest.approx(errors, abs=0.1 * PS)
    assert figures["locked"]
    assert figures["fallback_error"] == pytest.approx(2.4 * PS, abs=0.1 * PS)
    assert figures["drift"] == 1
    assert figures["vmid"] == pytest.approx(1.08, abs=1e-6)
    assert figures["vmid_moved"] == pytest.approx(-0.03, abs=1e-4)
    assert figures["sensed_error"] == pytest.approx(40 * PS, abs=0.1 * PS)
    assert figures["fb_moved"] == pytest.approx(40 * PS, abs=0.1 * PS)
    assert figures["sense_difference"] == pytest.approx(0.04, abs=1e-9)
    assert figures["ring_moved"] == pytest.approx(0, abs=1e-6)


def test_a_comparator_that_turns_after_the_sampling_edge_reads_0():
    errors = np.concatenate([[3, -2, -2.2, -2.4], np.linspace(10, 40, 24)]) * PS
    figures = calibration.step_figures(synthetic_step(STEP_PHASES, errors, False), VDD, STEP_PHASES)
    assert figures["drift"] == 0


def test_a_run_cut_before_the_sampling_edge_fails():
    errors = np.zeros(28)
    wave = synthetic_step(STEP_PHASES, errors, True)
    kept = wave["time"] < ORIGIN + 27.5 * T_REFERENCE
    with pytest.raises(MeasurementError):
        calibration.step_figures({name: values[kept] for name, values in wave.items()}, VDD, STEP_PHASES)


def test_phases_that_skip_the_sense_window_fail():
    with pytest.raises(CalibrationError):
        calibration.step_figures({}, VDD, STEP_PHASES[:2] + [("INJECT_LOCK", 12, 16, {})])


LOCK_PHASES = STEP_PHASES + [("INJECT_LOCK", 28, 10, {})]


def test_injected_lock_is_judged_over_its_last_cycles():
    tail = np.array([-30, 20, 5, -4, 3, -2, 1, 0.5, -7, 2])
    errors = np.concatenate([[3, -2, -2.2, -2.4], np.linspace(10, 40, 24), tail]) * PS
    figures = calibration.step_figures(synthetic_step(LOCK_PHASES, errors, True), VDD, LOCK_PHASES)
    assert figures["drift"] == 1
    assert figures["lock_error"] == pytest.approx(7 * PS, abs=0.1 * PS)
    assert figures["spur_dbc"] < -100


def test_too_short_a_lock_fails():
    phases = STEP_PHASES + [("INJECT_LOCK", 28, 8, {})]
    errors = np.zeros(36)
    with pytest.raises(CalibrationError, match="too few"):
        calibration.step_figures(synthetic_step(phases, errors, True), VDD, phases)
