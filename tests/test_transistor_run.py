import numpy as np
import pytest

from siclo import comparison, core, decks, ngspice, transistor
from siclo.decks import Bench, Step, T_REFERENCE
from siclo.measure import MeasurementError
from siclo.presets import CalibrationError

VDD = 1.8
RING = T_REFERENCE / 16


def pulse(time, fields):
    """ngspice's pulse source on a time grid, for the fields of one pulse() line."""
    low, high, delay, rise, fall, width, period = (float(word) for word in fields.split())
    local = np.where(time < delay, -1.0, (time - delay) % period)
    value = np.full_like(time, low)
    rising = (local >= 0) & (local < rise)
    value[rising] = low + (high - low) * local[rising] / rise
    value[(local >= rise) & (local < rise + width)] = high
    falling = (local >= rise + width) & (local < rise + width + fall)
    value[falling] = high - (high - low) * (local[falling] - rise - width) / fall
    return value


# REFERENCE STEP


@pytest.mark.parametrize("step", [50e-12, 20e-12])
def test_step_sources_move_every_edge_from_the_third_on(step):
    bench = Bench("unused", "h", "n", VDD)
    time = np.arange(0.0, 100e-9, 1e-12)
    delay = 3e-9
    base = pulse(time, bench.reference(delay))
    start = delay + 2 * T_REFERENCE
    summed = (base - pulse(time, decks.step_pulse(VDD, start, step))
              + pulse(time, decks.step_pulse(VDD, start + T_REFERENCE / 2, step)))
    shifted = pulse(time, bench.reference(delay + step))
    moved = time > start
    assert summed[~moved] == pytest.approx(base[~moved], abs=1e-9)
    assert summed[moved] == pytest.approx(shifted[moved], abs=1e-9)
    rising = decks.edges({"time": time, "v": summed}, "v", VDD)
    assert np.diff(rising) == pytest.approx([T_REFERENCE, T_REFERENCE + step, T_REFERENCE, T_REFERENCE], abs=0.01e-12)


def test_step_longer_than_the_edge_or_not_late_fails():
    with pytest.raises(ValueError, match="at most the rise"):
        decks.step_pulse(VDD, 1.0, 150e-12)
    with pytest.raises(ValueError, match="positive"):
        decks.step_pulse(VDD, 1.0, -50e-12)


def test_stepped_deck_puts_the_step_sources_in_series(tmp_path):
    bench = Bench(tmp_path, "header.spice", "blocks.spice", VDD)
    lines = bench.deck("test", "r1 a 0 1k", [Step("run", 10e-9, ["v(a)"], stop_text="$stop_time")],
                       stepped=True).splitlines()
    assert any(line.startswith("vref ref_base 0 pulse(") for line in lines)
    assert any(line.startswith("vstep_rise ref_base ref_rise pulse(0 0.9 1.000000e+00 ") for line in lines)
    assert any(line.startswith("vstep_fall ref_source ref_rise pulse(") for line in lines)
    assert "rref ref_source ref 50" in lines
    assert "tran 2.5000e-11 $stop_time 0 2.5000e-11" in lines
    plain = bench.deck("test", "r1 a 0 1k", [Step("run", 10e-9, ["v(a)"])]).splitlines()
    assert not any(line.startswith("vstep") for line in plain)


def test_primed_deck_puts_one_short_pulse_under_the_reference(tmp_path):
    bench = Bench(tmp_path, "header.spice", "blocks.spice", VDD)
    steps = [Step("run", 10e-9, ["v(a)"])]
    stepped = bench.deck("test", "r1 a 0 1k", steps, stepped=True, primed=True).splitlines()
    assert "vprime ref_prime 0 pulse(0 1.8 3.0000e-10 1.0000e-10 1.0000e-10 8.0000e-10 1)" in stepped
    assert any(line.startswith("vref ref_base ref_prime pulse(") for line in stepped)
    plain = bench.deck("test", "r1 a 0 1k", steps, primed=True).splitlines()
    assert any(line.startswith("vref ref_source ref_prime pulse(") for line in plain)
    unprimed = bench.deck("test", "r1 a 0 1k", steps).splitlines()
    assert not any(line.startswith("vprime") for line in unprimed)
    assert any(line.startswith("vref ref_source 0 pulse(") for line in unprimed)


def test_prime_pulse_is_one_pulse_ending_before_prime_end():
    time = np.arange(0.0, 60e-9, 1e-12)
    wave = {"time": time, "v": pulse(time, decks.prime_pulse(VDD))}
    rising = decks.edges(wave, "v", VDD)
    falling = decks.edges(wave, "v", VDD, "fall")
    assert rising == pytest.approx([0.35e-9], abs=1e-15)
    assert falling == pytest.approx([1.25e-9], abs=1e-15)
    assert falling[0] < decks.PRIME_END < 2e-9
    with pytest.raises(ValueError, match="can't be built"):
        decks.prime_pulse(VDD, width=0.0)
    with pytest.raises(ValueError, match="can't be built"):
        decks.prime_pulse(VDD, start=-1e-9)


def test_first_edge_search_places_no_earlier_than_asked(tmp_path):
    bench = Bench(tmp_path, "header.spice", "blocks.spice", VDD)
    plain = core.first_edge_step("start0", {"band": 3}, -2e-12, 1.76e-9, bench)
    assert "if reference_delay < 1.0000e-09" in plain.after
    late = core.first_edge_step("start0", {"band": 3}, -2e-12, 1.76e-9, bench, earliest=3.3e-9)
    assert "if reference_delay < 3.3000e-09" in late.after
    assert "let reference_delay = first_fb - 1.810000e-09 - -2.000000e-12" in late.after


def test_transistor_step_places_the_step_and_the_end_from_the_reference(tmp_path):
    bench = Bench(tmp_path, "header.spice", "blocks.spice", VDD)
    step = transistor.transistor_step(bench, {"band": 3}, 16)
    assert step.stop == pytest.approx(16 * T_REFERENCE + 3e-9)
    assert step.changes[0] == "let step_start = $reference_delay + 8.000000e-08"
    assert "let stop_time = $reference_delay + 3.230000e-07" in step.changes
    assert step.changes[-2].startswith("alter @vstep_rise[pulse] = [ 0 0.9 $step_start 5.0000e-11 5.0000e-11 5.0000e-11")
    assert step.changes[-1].startswith("alter @vstep_fall[pulse] = [ 0 0.9 $fall_start ")


def test_check_step_wants_the_step_at_the_fifth_edge_only():
    edges = 5e-9 + np.arange(8) * T_REFERENCE
    edges[4:] += 50e-12
    transistor.check_step(edges)
    with pytest.raises(MeasurementError, match="period 3 is"):
        transistor.check_step(edges - np.where(np.arange(8) >= 4, 100e-12, 0))
    unmoved = 5e-9 + np.arange(8) * T_REFERENCE
    with pytest.raises(MeasurementError, match="period 3 is"):
        transistor.check_step(unmoved)
    early = unmoved.copy()
    early[2:] += 50e-12
    with pytest.raises(MeasurementError, match="period 1 is"):
        transistor.check_step(early)
    with pytest.raises(MeasurementError, match="too few"):
        transistor.check_step(edges[:5])


# COUNT


def clock_and_feedback(lag=0.4e-9, periods=16, slips=(), jitter=0.0):
    clock = 0.3e-9 + np.arange(16 * (periods + 2)) * RING
    made = 16 * np.arange(1, periods + 1)
    for index, change in slips:
        made[index:] += change
    rng = np.random.default_rng(1)
    return clock[made] + lag + jitter * rng.uniform(-1, 1, made.size), clock


@pytest.mark.parametrize("lag", [0.4e-9, 1e-12, RING - 1e-12])
def test_count_of_a_correct_divider_is_zero(lag):
    feedback, clock = clock_and_feedback(lag, jitter=2e-12)
    wrong, counts = transistor.count_errors(feedback, clock)
    assert wrong == 0 and np.all(counts == 16) and counts.size == 15


@pytest.mark.parametrize("change, seen", [(1, 17), (-1, 15), (2, 18)])
def test_count_sees_a_period_gained_or_lost(change, seen):
    feedback, clock = clock_and_feedback(slips=[(6, change)])
    wrong, counts = transistor.count_errors(feedback, clock)
    assert wrong == 1 and counts[5] == seen


def test_count_sees_two_slips_both_ways():
    feedback, clock = clock_and_feedback(slips=[(3, 2), (9, -2)])
    wrong, counts = transistor.count_errors(feedback, clock)
    assert wrong == 2 and counts[2] == 18 and counts[8] == 14


def test_count_of_a_broken_record_fails():
    feedback, clock = clock_and_feedback()
    with pytest.raises(MeasurementError, match="at least 2"):
        transistor.count_errors(feedback[:1], clock)
    with pytest.raises(MeasurementError, match="do not increase"):
        transistor.count_errors(feedback[::-1], clock)
    with pytest.raises(MeasurementError, match="before the first ring edge"):
        transistor.count_errors(feedback, clock[clock > feedback[0]])
    with pytest.raises(MeasurementError, match="do not span"):
        transistor.count_errors(feedback, clock[clock < feedback[-1] - 3 * RING])


# FIGURES OF THE TRANSISTOR RUN


def levels(time, rises, falls):
    edge = 50e-12
    points = [(0.0, 0.0)]
    for moment, high in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        before, after = (0.0, VDD) if high else (VDD, 0.0)
        points += [(moment - edge / 2, before), (moment + edge / 2, after)]
    corners, values = zip(*points)
    return np.interp(time, corners, values)


def run_wave(errors, current=-3e-3, step=50e-12, vi=0.95, first_replica=0.7e-9, prime=None):
    cycles = len(errors)
    start = 20e-9
    stop = start + cycles * T_REFERENCE + 3e-9
    time = np.arange(0.0, stop, 5e-12)
    moved = np.where(np.arange(cycles + 1) >= transistor.UNMOVED_CYCLES, step, 0.0)
    source = start - 0.7e-9 + np.arange(cycles + 1) * T_REFERENCE + moved
    reference = source + 0.7e-9
    reference[0] = source[0] + first_replica
    feedback = reference[:cycles] + np.asarray(errors)
    clock = np.concatenate([feedback[0] - 0.4e-9 - RING * np.arange(16, 0, -1)]
                           + [edge - 0.4e-9 + np.arange(16) * (next_edge - edge) / 16
                              for edge, next_edge in zip(feedback, np.append(feedback[1:], feedback[-1] + T_REFERENCE))])
    source_rises, source_falls = source, source + 10e-9
    if prime is not None:
        source_rises = np.insert(source, 0, decks.PRIME_START + 50e-12)
        source_falls = np.insert(source_falls, 0, decks.PRIME_END - 50e-12)
        if prime == "answered":
            reference = np.insert(reference, 0, decks.PRIME_START + 1.8e-9)
    return {"time": time,
            "v(ref_source)": levels(time, source_rises, source_falls),
            "v(xcore.ref_pfd)": levels(time, reference, reference + 10e-9),
            "v(fb)": levels(time, feedback, feedback + 10e-9),
            "v(clk0)": levels(time, clock, clock + RING / 2),
            "v(xcore.vi)": np.full_like(time, vi), "v(xcore.vp)": np.full_like(time, 0.91),
            "v(xcore.vmid)": np.full_like(time, 0.9),
            "i(vsupply)": np.full_like(time, current)}


def test_transistor_figures_take_the_last_six_of_sixteen():
    errors = np.full(16, 4e-12)
    errors[4:] -= 45e-12 * 0.6 ** np.arange(12)
    errors[9] = -30e-12             # outside the window
    errors[11] = 11e-12
    wave = run_wave(errors)
    wave["v(xcore.vi)"] = np.where(wave["time"] < 20e-9 + 3.5 * T_REFERENCE, 0.95, 0.96)
    figures = transistor.transistor_figures(wave, VDD, 16)
    assert figures["errors"] == pytest.approx(errors, abs=0.1e-12)
    assert figures["transistor_error_ps"] == pytest.approx(11.0, abs=0.1)
    assert figures["count_errors"] == 0
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-6)
    assert figures["states"]["fit"]["vi"] == pytest.approx(0.95) and figures["states"]["step"]["vi"] == pytest.approx(0.96)
    assert figures["states"]["step"]["vp"] == pytest.approx(0.91)


@pytest.mark.parametrize("first, second", [(-14e-12, 9e-12), (9e-12, -14e-12)])
def test_transistor_error_takes_the_larger_either_way(first, second):
    errors = np.full(16, 1e-12)
    errors[11], errors[14] = first, second
    figures = transistor.transistor_figures(run_wave(errors), VDD, 16)
    assert figures["transistor_error_ps"] == pytest.approx(14.0, abs=0.1)


def test_transistor_figures_skip_the_prime_pulse_and_read_the_first_replica_delay():
    errors = np.full(16, 2e-12)
    errors[0] = -45e-12
    figures = transistor.transistor_figures(run_wave(errors, first_replica=0.745e-9, prime="quiet"), VDD, 16)
    assert figures["errors"] == pytest.approx(errors, abs=0.1e-12)
    assert figures["replica_delays"].size == 16
    assert figures["replica_delays"][0] * 1e12 == pytest.approx(745.0, abs=0.1)
    assert figures["replica_delays"][1:] * 1e12 == pytest.approx(np.full(15, 700.0), abs=0.1)
    assert figures["first_placed"] * 1e9 == pytest.approx(19.3, abs=1e-3)


def test_transistor_figures_fail_when_the_prime_pulse_reaches_ref_pfd():
    with pytest.raises(MeasurementError, match="before the first reference edge"):
        transistor.transistor_figures(run_wave(np.full(16, 1e-12), prime="answered"), VDD, 16)


def test_transistor_figures_of_a_short_or_unstepped_run_fail():
    errors = np.full(12, 1e-12)
    with pytest.raises(MeasurementError, match="compared 12 cycles, not 16"):
        transistor.transistor_figures(run_wave(errors), VDD, 16)
    with pytest.raises(MeasurementError, match="period 3 is"):
        transistor.transistor_figures(run_wave(np.full(16, 1e-12), step=20e-12), VDD, 16)


# REPLICA DELAY


def test_replica_delays_are_read_edge_by_edge():
    source = 5e-9 + np.arange(4) * T_REFERENCE
    delays = np.array([1801e-12, 1754e-12, 1753.5e-12, 1753e-12])
    found = transistor.replica_delays(source, source + delays)
    assert found * 1e12 == pytest.approx(delays * 1e12, abs=1e-6)
    later = delays[::-1]
    assert transistor.replica_delays(source, source + later) * 1e12 == pytest.approx(later * 1e12, abs=1e-6)


def test_replica_delays_of_a_missing_or_stray_edge_fail():
    source = 5e-9 + np.arange(4) * T_REFERENCE
    pfd = source + 1.75e-9
    with pytest.raises(MeasurementError, match="3 ref_pfd edges for 4"):
        transistor.replica_delays(source, np.delete(pfd, 2))
    with pytest.raises(MeasurementError, match="before the first reference edge"):
        transistor.replica_delays(source, np.concatenate([[2e-9], pfd]))
    with pytest.raises(MeasurementError, match="5 ref_pfd edges for 4"):
        transistor.replica_delays(source, np.sort(np.append(pfd, pfd[1] + 1e-9)))
    with pytest.raises(MeasurementError, match="give no replica delay"):
        transistor.replica_delays(source, [])
    with pytest.raises(MeasurementError, match="give no replica delay"):
        transistor.replica_delays([], pfd)


# EXIT


def test_bench_main_exits_non_zero_on_a_failed_measure_or_a_message(capsys):
    def broken():
        raise MeasurementError("no edges")

    with pytest.raises(SystemExit) as stopped:
        decks.bench_main("loop", broken)
    assert stopped.value.code == 1
    captured = capsys.readouterr()
    assert "cpu_minutes = " in captured.out and "loop: no edges" in captured.err

    with pytest.raises(SystemExit) as stopped:
        decks.bench_main("loop", lambda: "the settling run is not built")
    assert stopped.value.code == 2
    assert "loop: the settling run is not built" in capsys.readouterr().err
    assert decks.bench_main("loop", lambda: None) is None


# HELD-OFF SEARCH

FEEDBACK = {"low": "pulse(0 1.8 7n 100p 100p 9.9n 20n)", "high": "pulse(1.8 0 3n 100p 100p 9.9n 20n)",
            "divided": "pulse(1.8 0 10n 100p 100p 9.9n 20n)",
            "single": "pulse(0 1.8 7n 100p 100p 9.9n 60n)", "short": "pulse(0 1.8 7n 100p 100p 4.9n 10n)"}
CLOCK = "pulse(0 1.8 0.3n 50p 50p 0.575n 1.25n)"


def held_off_session(tmp_path, feedback, offset=0.0, earliest=1e-9):
    """The held-off search on sources that stand in for fb and clk0, then a run from the placed reference."""
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "blocks.spice").write_text(".subckt sky130_fd_sc_hd__conb_1 vgnd vnb vpb vpwr hi lo\n"
                                           "rhi hi vpwr 1\nrlo lo vgnd 1\n.ends\n")
    (tmp_path / "core.spice").write_text("* no core\n")
    bench = Bench(tmp_path, tmp_path / "header.spice", tmp_path / "blocks.spice", VDD, core=tmp_path / "core.spice")
    body = f"vfb fb 0 {FEEDBACK[feedback]}\nvclk clk0 0 {CLOCK}\nrfb fb 0 1k\nrclk clk0 0 1k\n"
    pulse = f"[ 0 {VDD} $reference_delay 100p 100p {T_REFERENCE / 2 - 100e-12:.6e} {T_REFERENCE:.6e} ]"
    steps = [core.first_edge_step("start0", {}, offset, 1.7e-9, bench, earliest),
             Step("placed", 30e-9, ["v(ref_source)"], changes=[f"alter @vref[pulse] = {pulse}"])]
    return bench.session("held", body, steps, tmax=10e-12)


@pytest.mark.parametrize("feedback, first", [("low", 7.05e-9), ("high", 13.05e-9)])
def test_held_off_search_ends_after_the_second_fb_edge_and_places_the_reference(tmp_path, feedback, first):
    waves = held_off_session(tmp_path, feedback, offset=-2e-12)
    assert waves["start0"]["time"][-1] == pytest.approx(first + T_REFERENCE + core.PAST_SECOND, abs=20e-12)
    rising = decks.edges(waves["placed"], "v(ref_source)", VDD)
    # The source's crossing comes half its rise after the delay, so the replica and that half cancel
    assert rising[0] == pytest.approx(first - 1.7e-9 + 2e-12, abs=1e-12)


def test_held_off_search_after_the_divider_start_places_the_reference_clear_of_the_prime(tmp_path):
    # fb starts high, as divn does from its start, and first rises at the ninth 2.5 ns clock
    waves = held_off_session(tmp_path, "divided", offset=-2e-12, earliest=decks.PRIME_END + decks.PRIME_CLEARANCE)
    rising = decks.edges(waves["placed"], "v(ref_source)", VDD)
    assert rising[0] == pytest.approx(20.05e-9 - 1.7e-9 + 2e-12, abs=1e-12)


def test_held_off_search_with_the_first_fb_rise_inside_the_prime_clearance_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=core.EARLY):
        held_off_session(tmp_path, "high", earliest=decks.PRIME_END + decks.PRIME_CLEARANCE)


def test_held_off_search_without_a_second_fb_edge_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=core.NO_SECOND_EDGE):
        held_off_session(tmp_path, "single")


def test_held_off_search_with_a_short_count_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=core.NOT_IN_CYCLE):
        held_off_session(tmp_path, "short")


# COMPARISON WITH THE MODEL

LOOP = {"i_int": 6.3e-6, "boost": 3.9, "i_prop": 20.4e-6, "prop_cut": 0.26, "r_p": 19.1e3, "c_p": 0.6e-12,
        "c_i": 9.9e-12}
PS = 1e-12


def test_step_error_known_answer_over_the_step():
    transistor = np.array([-45, -30, -12, 3]) * PS
    model = np.array([-45, -36, -10, 2]) * PS
    assert comparison.step_error_pct(transistor, model) == pytest.approx(12.0)
    assert comparison.step_error_pct(transistor, model, 25 * PS) == pytest.approx(24.0)


def test_step_error_takes_the_largest_difference_in_either_order():
    transistor = np.array([-40, -25, -10, -5]) * PS
    first = np.array([-40, -17, -10, -8]) * PS
    second = np.array([-40, -28, -2, -5]) * PS
    assert comparison.step_error_pct(transistor, first) == pytest.approx(16.0)
    assert comparison.step_error_pct(transistor, second) == pytest.approx(16.0)
    assert comparison.step_error_pct(first, transistor) == pytest.approx(16.0)


def test_step_error_does_not_follow_the_first_error_and_sees_sign():
    model = np.array([-45, -30, -12]) * PS
    assert comparison.step_error_pct(model * 2, model * 2 + 6 * PS) == pytest.approx(12.0)
    assert comparison.step_error_pct(model / 3, model / 3 + 6 * PS) == pytest.approx(12.0)
    assert comparison.step_error_pct(model, -model) == pytest.approx(180.0)


def test_step_error_refuses_empty_broken_or_unscaled_records():
    with pytest.raises(MeasurementError, match="NaN"):
        comparison.step_error_pct([1e-12, np.nan], [1e-12, 0.0])
    with pytest.raises(MeasurementError, match="non-empty"):
        comparison.step_error_pct([], [1e-12])
    with pytest.raises(MeasurementError, match="one-dimensional"):
        comparison.step_error_pct([[1e-12]], [1e-12])
    for step in (0.0, -50 * PS, np.nan):
        with pytest.raises(MeasurementError, match="no scale"):
            comparison.step_error_pct([1e-12], [1e-12], step)


def test_first_correction_reads_one_cycle_after_the_step_against_the_baseline():
    baseline = np.array([3.0, 3.5, 4.0]) * PS
    errors = np.array([-47.0, -35.5, -20.0]) * PS
    assert comparison.first_correction_pct(errors, baseline) == pytest.approx(22.0)
    assert comparison.first_correction_pct(errors, baseline, 25 * PS) == pytest.approx(-56.0)
    overshoot = np.array([-47.0, 10.5, 0.0]) * PS
    assert comparison.first_correction_pct(overshoot, baseline) == pytest.approx(114.0)
    with pytest.raises(MeasurementError, match="two comparisons"):
        comparison.first_correction_pct(errors[:1], baseline)
    with pytest.raises(MeasurementError, match="NaN"):
        comparison.first_correction_pct([np.nan, 1e-12], baseline)


@pytest.mark.parametrize("beta", [0.25, 0.5])
def test_effective_beta_of_a_known_decay(beta):
    baseline = (4 + 3.0 * np.arange(6)) * PS
    errors = baseline - 50 * PS * (1 - beta) ** np.arange(1, 7)
    assert comparison.effective_beta(errors, baseline) == pytest.approx(beta, abs=1e-9)
    # A decay read against a constant rest, not the baseline, would miss
    assert comparison.effective_beta(errors, np.full(6, 4 * PS)) != pytest.approx(beta, abs=0.01)


def test_effective_beta_of_a_wrong_sign_or_broken_record():
    baseline = np.zeros(6)
    growing = -50 * PS * 1.2 ** np.arange(1, 7)
    assert comparison.effective_beta(growing, baseline) == pytest.approx(-0.2, abs=1e-9)
    flipped = 50 * PS * 0.75 ** np.arange(1, 7)
    assert comparison.effective_beta(flipped, baseline) > 0.9
    with pytest.raises(MeasurementError, match="too few"):
        comparison.effective_beta(growing[:3], baseline)
    with pytest.raises(MeasurementError, match="NaN"):
        comparison.effective_beta(np.append(growing[:5], np.inf), baseline)


def fallback_parameters():
    return comparison.model_parameters(4, {4: 800e6}, 1.0, (400e6,) * 2, (300e6,) * 2, 0.9, 2e-12, LOOP)


def modelled_run(parameters, mode, offset, trim=None, disturbed=40 * PS):
    """A run made by the model itself: a disturbed first comparison, three unmoved, then the step."""
    from siclo import model

    vi_offset, residual = 0.002, 0.004
    unmoved = model.step_from_state(parameters, mode, 3 * PS, vi_offset, residual, 0.0, 4, trim, None, offset)
    after = model.step_from_state(parameters, mode, unmoved[-1], vi_offset, residual, 50 * PS, 12, trim, None, offset)
    state = {"vi_offset": vi_offset, "residual": residual}
    return np.concatenate([[disturbed], unmoved[:3], after]), {"fit": state, "step": state}, after


@pytest.mark.parametrize("offset", [1e-4, -1.5e-4])
def test_model_step_follows_a_run_off_rest_from_its_fitted_state(offset):
    parameters = fallback_parameters()
    errors, starts, after = modelled_run(parameters, "fallback", offset)
    found = comparison.model_step(parameters, "fallback", errors, starts)
    assert found["rest_drift"] == pytest.approx(-offset * T_REFERENCE, rel=1e-3)
    assert found["modelled"] == pytest.approx(after, abs=1e-15)
    assert found["step_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["first_correction_pct"] == pytest.approx(found["model_first_correction_pct"])

    # The disturbed first comparison is not used, and a later miss counts over the step
    again = comparison.model_step(parameters, "fallback", np.concatenate([[-60 * PS], errors[1:]]), starts)
    assert again["step_error_pct"] == pytest.approx(0.0, abs=1e-6)
    errors[7] += 6 * PS
    assert comparison.model_step(parameters, "fallback", errors, starts)["step_error_pct"] == pytest.approx(12.0)


def test_model_step_of_an_injected_run_reads_its_own_beta():
    parameters = comparison.model_parameters(4, {4: 800e6}, 1.0, (400e6,) * 2, (300e6,) * 2, 0.9, 2e-12, LOOP, beta=0.25,
                                             trim_step=30e-12, aligning_code=8.0)
    errors, starts, after = modelled_run(parameters, "inject", 0.5e-4, trim=8)
    found = comparison.model_step(parameters, "inject", errors, starts, trim=8)
    assert found["step_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["effective_beta"] == pytest.approx(found["model_effective_beta"])
    assert 0.2 < found["effective_beta"] < 0.45


def test_model_step_of_a_short_or_broken_run_fails():
    parameters = fallback_parameters()
    errors, starts, _ = modelled_run(parameters, "fallback", 0.0)
    with pytest.raises(MeasurementError, match="too few"):
        comparison.model_step(parameters, "fallback", errors[:8], starts)
    errors[2] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        comparison.model_step(parameters, "fallback", errors, starts)


def test_model_parameters_take_a_gain_at_each_window_end():
    paired = comparison.model_parameters(4, {4: 800e6}, 1.0, (440e6, 360e6), (310e6, 280e6), 0.9, 2e-12, LOOP)
    assert paired.kv_vi == (440e6, 360e6) and paired.kv_vp == (310e6, 280e6)
    with pytest.raises(CalibrationError, match="each window end"):
        comparison.model_parameters(4, {4: 800e6}, 1.0, 400e6, (300e6,) * 2, 0.9, 2e-12, LOOP)
    with pytest.raises(CalibrationError, match="each window end"):
        comparison.model_parameters(4, {4: 800e6}, 1.0, (440e6, 400e6, 360e6), (300e6,) * 2, 0.9, 2e-12, LOOP)