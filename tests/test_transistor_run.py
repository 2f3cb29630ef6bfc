import numpy as np
import pytest

from siclo import core, decks, transistor
from siclo.decks import Bench, Step, T_REFERENCE
from siclo.measure import MeasurementError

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
    assert step.changes[0] == "let step_start = $reference_delay + 4.000000e-08"
    assert "let stop_time = $reference_delay + 3.230000e-07" in step.changes
    assert step.changes[-2].startswith("alter @vstep_rise[pulse] = [ 0 0.9 $step_start 5.0000e-11 5.0000e-11 5.0000e-11")
    assert step.changes[-1].startswith("alter @vstep_fall[pulse] = [ 0 0.9 $fall_start ")


def test_check_step_wants_the_step_at_the_third_edge_only():
    edges = 5e-9 + np.arange(6) * T_REFERENCE
    edges[2:] += 50e-12
    transistor.check_step(edges)
    with pytest.raises(MeasurementError, match="period 1 is"):
        transistor.check_step(edges - np.where(np.arange(6) >= 2, 100e-12, 0))
    unmoved = 5e-9 + np.arange(6) * T_REFERENCE
    with pytest.raises(MeasurementError, match="period 1 is"):
        transistor.check_step(unmoved)
    early = unmoved.copy()
    early[1:] += 50e-12
    with pytest.raises(MeasurementError, match="period 0 is"):
        transistor.check_step(early)
    with pytest.raises(MeasurementError, match="too few"):
        transistor.check_step(edges[:3])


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
    moved = np.where(np.arange(cycles + 1) >= 2, step, 0.0)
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


def test_transistor_figures_take_the_last_eight_of_sixteen():
    errors = np.full(16, 4e-12)
    errors[2:] -= 45e-12 * 0.6 ** np.arange(14)
    errors[7] = -30e-12             # outside the window
    errors[9] = 11e-12
    figures = transistor.transistor_figures(run_wave(errors), VDD, 16)
    assert figures["errors"] == pytest.approx(errors, abs=0.1e-12)
    assert figures["transistor_error_ps"] == pytest.approx(11.0, abs=0.1)
    assert figures["count_errors"] == 0
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-6)
    assert figures["state"]["vi"] == pytest.approx(0.95) and figures["state"]["vp"] == pytest.approx(0.91)


@pytest.mark.parametrize("first, second", [(-14e-12, 9e-12), (9e-12, -14e-12)])
def test_transistor_error_takes_the_larger_either_way(first, second):
    errors = np.full(16, 1e-12)
    errors[10], errors[13] = first, second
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


def test_transistor_figures_fail_when_the_prime_pulse_reaches_ref_pfd():
    with pytest.raises(MeasurementError, match="before the first reference edge"):
        transistor.transistor_figures(run_wave(np.full(16, 1e-12), prime="answered"), VDD, 16)


def test_transistor_figures_of_a_short_or_unstepped_run_fail():
    errors = np.full(12, 1e-12)
    with pytest.raises(MeasurementError, match="compared 12 cycles, not 16"):
        transistor.transistor_figures(run_wave(errors), VDD, 16)
    with pytest.raises(MeasurementError, match="period 1 is"):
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
