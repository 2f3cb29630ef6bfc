import importlib.util
from dataclasses import replace
from pathlib import Path

import pytest

from siclo.model import LoopParameters

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def cycle_entry(cycle, band=4, vi_rst=1, cp_en=0, seen=1, lock=False, injected=False):
    return {"cycle": cycle, "band": band, "vi_rst": vi_rst, "cp_en": cp_en, "seen": seen,
            "lock": lock, "injected": injected}


def trial(start, band, counted, outside=5):
    """36 trial cycles whose counted cycles (2 to 33) hold `counted` edges in all."""
    entries = []
    for offset in range(36):
        if 2 <= offset < 34:
            seen = counted // 32 + (1 if offset - 2 < counted % 32 else 0)
        else:
            seen = outside
        entries.append(cycle_entry(start + offset, band=band, seen=seen))
    return entries


# TRIAL COUNTS

def test_trial_counts_reads_each_trial_window():
    trace = [cycle_entry(-2, seen=9), cycle_entry(-1, seen=9)]
    trace += [cycle_entry(cycle, seen=3) for cycle in range(16)]       # settle, band 4
    trace += trial(16, 4, 37) + trial(52, 2, 27) + trial(88, 3, 31)
    trace += [cycle_entry(124 + k, band=3, vi_rst=0, cp_en=1) for k in range(5)]
    # The settle cycles join the first trial's band, so that run is not 36 long and is skipped
    assert logic.trial_counts(trace) == [(2, 27), (3, 31)]


def test_trial_counts_after_a_settle_on_another_band():
    trace = [cycle_entry(cycle, band=0, seen=3) for cycle in range(16)]
    trace += trial(16, 4, 40) + trial(52, 6, 29)
    assert logic.trial_counts(trace) == [(4, 40), (6, 29)]


def test_trial_counts_skips_a_trial_with_a_missing_cycle():
    broken = trial(0, 4, 33)
    del broken[20]
    assert logic.trial_counts(broken + trial(100, 5, 30)) == [(5, 30)]


# BANDS AND LOCK

def test_near_bands_keeps_bands_within_one_count():
    parameters = replace(LoopParameters(), band_frequencies=tuple(800e6 * 1.12 ** (band - 4) for band in range(8)))
    assert logic.near_bands(parameters) == {4}
    edge = replace(parameters, band_frequencies=tuple(f * 800e6 / (1.0 * 1.06 * 800e6) for f in
                                                          parameters.band_frequencies))
    assert logic.near_bands(edge) == {4, 5}
    reversed_bands = replace(parameters, band_frequencies=tuple(reversed(parameters.band_frequencies)))
    assert logic.near_bands(reversed_bands) == {3}


def test_lost_lock_cycles_and_lock_cycle():
    trace = [cycle_entry(k, lock=k in range(10, 20) or k >= 30, injected=k in range(15, 20) or k >= 40)
             for k in range(50)]
    assert logic.lost_lock_cycles(trace, 0) == [20]
    assert logic.lost_lock_cycles(trace, 25) == []
    assert logic.lock_cycle(trace) == 15
    assert logic.lock_cycle(trace, 21) == 40
    assert logic.lock_cycle(trace, 60) is None


def test_within_code():
    assert logic.within_code(9, 8.0) and logic.within_code(7, 8.0)
    assert not logic.within_code(10, 8.0) and not logic.within_code(6, 8.4)


# BAND EDGE PHASES

def edge_trace(count, chosen):
    trace = [cycle_entry(cycle, band=0, seen=1) for cycle in range(16)]
    trace += trial(16, logic.EDGE_BAND, count)
    trace += [cycle_entry(52 + k, band=chosen, vi_rst=0, cp_en=1, lock=True, injected=True) for k in range(4)]
    return trace


def test_judge_band_edge_needs_both_phases():
    both = {"a": edge_trace(31, logic.EDGE_BAND), "b": edge_trace(32, logic.EDGE_BAND)}
    assert logic.judge_band_edge(both) == {"band_edge_count_31": [], "band_edge_count_32": []}
    one = {"a": edge_trace(31, logic.EDGE_BAND), "b": edge_trace(31, logic.EDGE_BAND)}
    result = logic.judge_band_edge(one)
    assert result["band_edge_count_31"] == [] and "no seed" in result["band_edge_count_32"][0]


def test_judge_band_edge_sees_a_wrong_band():
    traces = {"a": edge_trace(32, logic.EDGE_BAND - 1), "b": edge_trace(31, logic.EDGE_BAND)}
    result = logic.judge_band_edge(traces)
    assert result["band_edge_count_31"] == []
    assert "band 2, expected 3" in result["band_edge_count_32"][0]


def test_judge_band_edge_refuses_a_missing_trial():
    with pytest.raises(logic.BenchError, match="never tried"):
        logic.judge_band_edge({"a": [cycle_entry(0, band=1)]})


# REGISTERS

def test_judge_registers():
    good = {"registers": {str(address): value for address, value in logic.REGISTER_RESET.items()}}
    assert logic.judge_registers(good) == []
    bad = {"registers": dict(good["registers"], **{"0": 0x0A, "5": 0x34})}
    misses = logic.judge_registers(bad)
    assert len(misses) == 2 and "register 0 reads 10" in misses[0]
    assert logic.judge_registers({"registers": {}})[0].startswith("register 0 reads None")


# FROZEN VI

def test_frozen_vi_motion_reads_the_sixteen_cycles_before_cpi_hold():
    trace = [{"cycle": k, "cpi_hold": k >= 40, "vi": 1.0 + 1e-4 * k} for k in range(60)]
    assert logic.frozen_vi_motion(trace) == pytest.approx(16e-4)
    with pytest.raises(logic.BenchError, match="never started"):
        logic.frozen_vi_motion([{"cycle": 0, "cpi_hold": False, "vi": 1.0}])
    with pytest.raises(logic.BenchError, match="no trace"):
        logic.frozen_vi_motion(trace[30:])


# LOSS OF LOCK

def lock_trace(cycles, falls=(), band=3, steps=None):
    """Injected lock from cycle 100, lock falling for 10 cycles at each of `falls`, and the band
    moving by steps[k] two cycles after fall k."""
    steps = steps or [0] * len(falls)
    trace = []
    for cycle in range(cycles):
        down = any(fall <= cycle < fall + 10 for fall in falls)
        current = band + sum(step for fall, step in zip(falls, steps) if cycle >= fall + 2)
        trace.append(cycle_entry(cycle, band=current, lock=cycle >= 100 and not down,
                                 injected=cycle >= 100 and not down))
    return trace


def test_judge_ring_off_needs_the_loss_between_one_count_and_the_window_limit():
    judge = logic.judge_ring_off(700, -0.01)
    limit = 700 + (logic.LOSS_WINDOWS + 1) * logic.WINDOW
    assert judge(lock_trace(1100, falls=[912])) == []
    assert judge(lock_trace(1100, falls=[limit])) == []
    assert "limit 956" in judge(lock_trace(1100, falls=[limit + 1]))[0]
    assert "held until cycle 1099" in judge(lock_trace(1100))[0]
    assert "before one count of offset" in judge(lock_trace(1100, falls=[799]))[0]
    assert judge(lock_trace(1100, falls=[800])) == []


def test_judge_ring_off_scales_with_the_offset():
    # At 3 % one count takes 33 cycles, so a loss at cycle 740 is not early
    assert logic.judge_ring_off(700, 0.03)(lock_trace(1100, falls=[740])) == []
    assert logic.judge_ring_off(700, 0.01)(lock_trace(1100, falls=[740])) != []


def test_judge_ring_off_needs_injected_lock_first():
    late = [dict(entry, lock=entry["cycle"] >= 800, injected=entry["cycle"] >= 800) for entry in lock_trace(1100)]
    assert "not in injected lock" in logic.judge_ring_off(700, 0.01)(late)[0]


@pytest.mark.parametrize("step", [1, -1, 0])
def test_judge_second_loss_wants_its_own_step(step):
    judge = logic.judge_second_loss(step, 700)
    for moved in (1, -1, 0):
        misses = judge(lock_trace(2000, falls=[784, 1568], steps=[0, moved]))
        if moved == step:
            assert misses == []
        else:
            assert misses == [f"band 3 -> {3 + moved} after the second loss of lock, expected {3 + step}"]


def test_judge_second_loss_ignores_a_step_at_the_first_loss_and_needs_two():
    judge = logic.judge_second_loss(1, 700)
    assert judge(lock_trace(2000, falls=[784, 1568], steps=[-1, 1])) == []
    assert judge(lock_trace(2000, falls=[784], steps=[1])) == ["1 losses of lock, expected two"]
    assert judge(lock_trace(2000, falls=[600, 1568], steps=[0, 1])) == ["1 losses of lock, expected two"]


def test_band_around_refuses_a_gap():
    trace = lock_trace(50)
    with pytest.raises(logic.BenchError, match="cycle 49"):
        logic.band_around(trace, 49)


# CALIBRATION FAILURE

def cal_fail_trace(codes, band=3, moved_band=None, inject_after=False):
    """Fallback lock from cycle 0, one calibration step of 24 cycles at each code, then cal_fail."""
    trace, cycle = [], 0
    for code in codes:
        for _ in range(24):
            trace.append(dict(cycle_entry(cycle, band=band, vi_rst=0, cp_en=1, lock=True), trim=code, cpi_hold=1,
                              inj_en=1, cal_fail=False))
            cycle += 1
    for k in range(40):
        trace.append(dict(cycle_entry(cycle, band=band if moved_band is None or k < 20 else moved_band, vi_rst=0,
                                      cp_en=1, lock=True), trim=8, cpi_hold=0, inj_en=inject_after, cal_fail=True))
        cycle += 1
    return trace


def test_judge_cal_fail_reads_the_last_code_either_way():
    up, down = list(range(8, 16)), list(range(8, -1, -1))
    assert logic.judge_cal_fail(15)(cal_fail_trace(up)) == []
    assert logic.judge_cal_fail(0)(cal_fail_trace(down)) == []
    assert logic.judge_cal_fail(15)(cal_fail_trace(up[:-1])) == ["calibration gave up at code 14, expected 15"]
    assert logic.judge_cal_fail(0)(cal_fail_trace(down[:-1])) == ["calibration gave up at code 1, expected 0"]
    assert logic.judge_cal_fail(0)(cal_fail_trace(up)) == ["calibration gave up at code 15, expected 0"]


def test_judge_cal_fail_sees_a_band_move_and_injection():
    codes = list(range(8, 16))
    assert logic.judge_cal_fail(15)(cal_fail_trace(codes, moved_band=4)) == [
        "band moved from 3 to [4] after calibration began"]
    assert logic.judge_cal_fail(15)(cal_fail_trace(codes, inject_after=True))[0] == "injection on after cal_fail"


def test_judge_cal_fail_needs_a_failure():
    trace = [dict(entry, cal_fail=False) for entry in cal_fail_trace([8, 9])]
    assert logic.judge_cal_fail(15)(trace) == ["cal_fail never set"]


def test_last_calibration_code_refuses_a_run_without_calibration():
    trace = cal_fail_trace([8, 9, 10])
    assert logic.last_calibration_code(trace, 60) == 10
    assert logic.last_calibration_code(trace, 30) == 9
    with pytest.raises(logic.BenchError, match="no calibration"):
        logic.last_calibration_code(trace, 0)


# CLEARED INJECTION

def sequence_trace(cleared=None, off_after=None, end=900):
    """Fallback lock from 320, settle, calibration waits at 448 and 472 and senses at 456 and 480,
    injected lock at 496, injected at 560. With `cleared`, injection stops `off_after` cycles after
    that cycle and the loop stays in fallback."""
    trace = []
    for cycle in range(end):
        entry = cycle_entry(cycle, band=3, vi_rst=0, cp_en=1, lock=cycle >= 320)
        waiting = 448 <= cycle < 456 or 472 <= cycle < 480
        entry.update(cpi_hold=448 <= cycle < 496, inj_en=cycle >= 448, injected=cycle >= 560,
                     drift_rst=cycle < 448 or waiting)
        if cleared is not None and off_after is not None and cycle >= cleared + off_after:
            entry.update(cpi_hold=False, inj_en=False, injected=False, drift_rst=True)
        trace.append(entry)
    return trace


@pytest.mark.parametrize("at, state, label", [(380, logic.in_fallback_settle, "fallback settle"),
                                              (450, logic.in_calibration_wait, "calibration wait"),
                                              (460, logic.in_calibration_sense, "calibration sense"),
                                              (520, logic.in_inject_lock, "injected lock"),
                                              (700, logic.in_injected, "injected mode")])
def test_judge_inject_cleared_in_each_state(at, state, label):
    judge = logic.judge_inject_cleared(at, state, label)
    assert judge(sequence_trace(at, logic.INJECTION_OFF_CYCLES)) == []
    assert "injection on" in judge(sequence_trace())[0]
    if label != "fallback settle":
        late = judge(sequence_trace(at, logic.INJECTION_OFF_CYCLES + 1))
        assert late and late[0].startswith(f"injection on at 1 cycles from cycle {at + logic.INJECTION_OFF_CYCLES}")


def test_judge_inject_cleared_checks_where_the_write_landed():
    trace = sequence_trace(600, 2)
    assert logic.judge_inject_cleared(600, logic.in_calibration_sense, "calibration sense")(trace) == [
        "the write at cycle 600 did not land in calibration sense"]
    # The sequencer acts a cycle after the write, which must still be in the same state
    assert logic.judge_inject_cleared(455, logic.in_calibration_wait, "calibration wait")(trace) == [
        "the write at cycle 455 did not land in calibration wait"]
    assert logic.judge_inject_cleared(454, logic.in_calibration_wait, "calibration wait")(trace) != [
        "the write at cycle 454 did not land in calibration wait"]
    assert logic.judge_inject_cleared(500, logic.in_fallback_settle, "fallback settle")(trace) == [
        "the write at cycle 500 did not land in fallback settle"]
    assert logic.judge_inject_cleared(380, logic.in_injected, "injected mode")(trace) == [
        "the write at cycle 380 did not land in injected mode"]


def test_judge_inject_cleared_needs_fallback_lock_held():
    trace = sequence_trace(700, 2)
    for entry in trace[800:]:
        entry["lock"] = False
    assert logic.judge_inject_cleared(700, logic.in_injected, "injected mode")(trace) == ["loop not held in fallback lock"]


# SEEDED CASES

def test_judge_seeds_names_each_failing_seed():
    cases = [logic.Case(f"run_seed{seed}", None, seed=seed) for seed in (1, 2, 3)]
    check = logic.SeededCheck("run", cases, lambda trace: trace)
    traces = {"run_seed1": [], "run_seed2": ["never reached injected lock"], "run_seed3": ["band 2", "trim 5"]}
    assert logic.judge_seeds(check, traces) == ["seed 2: never reached injected lock", "seed 3: band 2", "seed 3: trim 5"]
    with pytest.raises(KeyError):
        logic.judge_seeds(check, {"run_seed1": []})


def test_fb_edge_check_runs_every_ratio_and_seed():
    checks = logic.fb_edge_check(LoopParameters(), "reference", "fb_on_reference_edge")
    assert [check.name for check in checks] == ["fb_on_reference_edge_n12", "fb_on_reference_edge_n14",
                                                "fb_on_reference_edge_n16"]
    for check, (code, ratio) in zip(checks, logic.RATIOS.items()):
        assert [case.seed for case in check.cases] == list(logic.FB_EDGE_SEEDS)
        assert {(case.ratio_code, case.parameters.ratio, case.fb_edge) for case in check.cases} == {(code, ratio, "reference")}


@pytest.mark.parametrize("arguments", [["--fb-edge", "falling"], ["--fb-edge", "sampling", "--only", "ratio_change"],
                                       ["--fb-edge", "sampling", "--seeds", "0"]])
def test_main_refuses_bad_fb_edge_options(arguments):
    with pytest.raises(SystemExit) as raised:
        logic.main(arguments)
    assert raised.value.code == 2


# WINDOW RESTART

def test_counting_boundary_counts_an_edge_three_cycles_on():
    # Windows from 226 end at 258, 290 and so on, and count the edges of cycles 224 to 255, 256 to 287
    assert logic.counting_boundary(224, 226) == 258
    assert logic.counting_boundary(255, 226) == 258
    assert logic.counting_boundary(256, 226) == 290
    assert logic.counting_boundary(223, 226) == 226


MOVES = ((370, 1), (392, -1), (470, 1), (505, -1))


def restart_trace(moves=MOVES, locked=226, restart=402, injected=466, fall=None, end=700):
    trace = []
    offsets = dict(moves)
    for cycle in range(end):
        on = locked <= cycle and (fall is None or not fall <= cycle < fall + 10)
        entry = cycle_entry(cycle, band=3, vi_rst=0, cp_en=1, lock=on, injected=on and cycle >= injected)
        entry.update(cpi_hold=354 <= cycle < restart, inj_en=cycle >= 354, edges=1, seen=1 + offsets.get(cycle, 0))
        trace.append(entry)
    return trace


def test_judge_window_restart_passes_moves_that_straddle_the_restart():
    assert logic.judge_window_restart(MOVES)(restart_trace()) == []


@pytest.mark.parametrize("moves", [((340, 1), (392, -1), (470, 1), (505, -1)),    # early edge a window too soon
                                   ((370, 1), (400, -1), (470, 1), (505, -1)),    # back after the restart
                                   ((370, 1), (392, -1), (450, 1), (505, -1)),    # before injected mode
                                   ((370, 1), (392, -1), (470, 1), (540, -1))])   # two windows apart
def test_judge_window_restart_refuses_misplaced_moves(moves):
    misses = logic.judge_window_restart(moves)(restart_trace(moves))
    assert len(misses) == 1 and misses[0].startswith("the moved edges do not straddle the restart at cycle 402")


def test_judge_window_restart_refuses_a_restart_on_a_boundary():
    misses = logic.judge_window_restart(MOVES)(restart_trace(restart=386))
    assert misses[0].startswith("the moved edges do not straddle")


def test_judge_window_restart_sees_a_loss_and_an_unmoved_edge():
    misses = logic.judge_window_restart(MOVES)(restart_trace(fall=530))
    assert misses == ["lock fell at cycles [530]"]
    unmoved = restart_trace(moves=MOVES[:3])
    assert logic.judge_window_restart(MOVES)(unmoved) == ["the edge at cycle 505 was not moved by -1"]


def test_window_restart_case_moves_each_edge_for_one_cycle():
    case = logic.window_restart_case(LoopParameters()).case
    assert case.events[:4] == ((370, "count_offset", 1.0), (371, "count_offset", 0.0),
                               (392, "count_offset", -1.0), (393, "count_offset", 0.0))
    assert len(case.events) == 8 and case.fb_edge == "clear"


# RESET RELEASE

def reset_outcome(release_edge=3, asserted_ratio=2, held_band=4):
    """Reset test outputs with the written ratio (0) first showing after `release_edge` edges."""
    held = dict(logic.OUTPUT_RESET, band=held_band)
    reading_ctrl = dict(logic.OUTPUT_RESET, rdata=0x0B)
    release = [dict(reading_ctrl, ratio=0 if edge >= release_edge else 2, rdata=0x03 if edge >= release_edge else 0x0B)
               for edge in range(1, 5)]
    return {"held": held, "release": release, "asserted": dict(logic.OUTPUT_RESET, ratio=asserted_ratio)}


def test_output_reset_follows_the_register_resets():
    assert logic.OUTPUT_RESET["icp_i"] == 3 and logic.OUTPUT_RESET["icp_p"] == 3 and logic.OUTPUT_RESET["ratio"] == 2
    assert logic.OUTPUT_RESET["rdata"] == logic.STATUS_RESET


def test_judge_reset_release_wants_the_write_at_the_third_edge():
    assert logic.judge_reset_release(reset_outcome()) == []
    early = logic.judge_reset_release(reset_outcome(release_edge=1))
    assert early == ["ratio, rdata moved at edge 1 after the release, before the synchronised release",
                     "ratio, rdata moved at edge 2 after the release, before the synchronised release"]
    late = logic.judge_reset_release(reset_outcome(release_edge=4))
    assert late == ["ratio 2 at edge 3 after the release, expected the written 0"]


def test_judge_reset_release_sees_outputs_off_reset():
    assert logic.judge_reset_release(reset_outcome(held_band=3)) == ["band off their reset values in reset"]
    assert logic.judge_reset_release(reset_outcome(asserted_ratio=0)) == [
        "ratio off their reset values just after rst_n fell"]
    unknown = reset_outcome()
    unknown["asserted"]["trim"] = None
    assert logic.judge_reset_release(unknown) == ["trim off their reset values just after rst_n fell"]


def test_judge_reset_release_refuses_a_missing_or_short_record():
    outcome = reset_outcome()
    del outcome["asserted"]
    with pytest.raises(logic.BenchError, match="no 'asserted'"):
        logic.judge_reset_release(outcome)
    short = reset_outcome()
    short["release"] = short["release"][:2]
    with pytest.raises(logic.BenchError, match="read 2 cycles"):
        logic.judge_reset_release(short)


# SEQUENCE STEPS

def cold_trace(searched=162, fallback=226, counting=402, injected=466, end=600):
    trace = []
    for cycle in range(end):
        entry = cycle_entry(cycle, band=3, vi_rst=int(cycle < searched), cp_en=int(cycle >= searched),
                            lock=cycle >= fallback, injected=cycle >= injected)
        entry.update(cpi_hold=354 <= cycle < counting, inj_en=cycle >= 354)
        trace.append(entry)
    return trace


def test_step_misses_reads_fallback_lock_and_the_injected_count():
    assert logic.step_misses(cold_trace(), 466) == []
    assert logic.step_misses(cold_trace(fallback=362), 466) == []
    assert logic.step_misses(cold_trace(fallback=363), 466) == ["fallback lock after 201 cycles, limit 200"]
    assert logic.step_misses(cold_trace(injected=498), 498) == ["injected lock after 96 cycles of counting, expected 64"]
    assert logic.step_misses(cold_trace(injected=465), 465) == ["injected lock after 63 cycles of counting, expected 64"]


def test_step_misses_needs_every_step():
    trace = [dict(entry, cpi_hold=entry["inj_en"]) for entry in cold_trace()]
    assert logic.step_misses(trace, 466) == ["no fallback loop, fallback lock or injected-lock count before injected lock"]


# PROP_CUT

def cut_trace(where=None, end=700):
    """sequence_trace with prop_cut set in injected lock, and also in the cycles that `where` picks."""
    trace = sequence_trace(end=end)
    for entry in trace:
        entry["prop_cut"] = entry["inj_en"] and not entry["cpi_hold"]
        if where is not None and where(entry):
            entry["prop_cut"] = True
    return trace


def test_prop_cut_in_injected_lock_only_passes():
    assert logic.prop_cut_misses(cut_trace()) == []
    assert logic.judge_prop_cut({"a": cut_trace()}) == []


def test_prop_cut_in_calibration_sense_or_wait_is_seen():
    sense = logic.prop_cut_misses(cut_trace(logic.in_calibration_sense))
    assert sense == ["prop_cut set while cpi_hold is set at 32 cycles, first at cycles 456 to 471"]
    wait = logic.prop_cut_misses(cut_trace(logic.in_calibration_wait))
    assert wait == ["prop_cut set while cpi_hold is set at 16 cycles, first at cycles 448 to 455"]


def test_prop_cut_in_fallback_or_missing_in_injected_lock_is_seen():
    fallback = logic.prop_cut_misses(cut_trace(lambda entry: 400 <= entry["cycle"] < 410))
    assert fallback == ["prop_cut set with injection off at 10 cycles, first at cycles 400 to 409"]
    trace = cut_trace()
    for entry in trace[600:603] + trace[650:651]:
        entry["prop_cut"] = False
    assert logic.prop_cut_misses(trace) == ["prop_cut low in injected lock at 4 cycles, first at cycles 600 to 602"]


def test_judge_prop_cut_names_the_case_and_needs_both_states():
    traces = {"good": cut_trace(), "bad": cut_trace(logic.in_calibration_wait)}
    assert logic.judge_prop_cut(traces) == [
        "bad: prop_cut set while cpi_hold is set at 16 cycles, first at cycles 448 to 455"]
    assert logic.judge_prop_cut({"short": cut_trace(end=440)}) == ["no trace reached calibration",
                                                                   "no trace reached injected lock"]
    assert logic.judge_prop_cut({"calibrating": cut_trace(end=490)}) == ["no trace reached injected lock"]
    with pytest.raises(KeyError):
        logic.judge_prop_cut({"old": sequence_trace(end=600)})


# COPY_TRACK

def track_trace(end=700, search=40):
    """sequence_trace after `search` cycles of band search, with copy_track set through band search,
    fallback lock and fallback settle, and cal_fail clear."""
    trace = sequence_trace(end=end)
    for entry in trace:
        if entry["cycle"] < search:
            entry.update(vi_rst=1, cp_en=0)
        entry["cal_fail"] = False
        entry["copy_track"] = not (entry["inj_en"] or entry["cpi_hold"])
    return trace


def relock_trace(end=1100, loss=700):
    """track_trace up to a loss of lock at `loss`, then a band step from 3 to 2, fallback lock again
    from loss + 100, its settle, calibration from loss + 228 and injected lock from loss + 276."""
    trace = track_trace(end=loss)
    for cycle in range(loss, end):
        since = cycle - loss
        stepping = since < logic.VI_RESET_CYCLES
        calibrating = 228 <= since < 276
        entry = cycle_entry(cycle, band=2, vi_rst=int(stepping), cp_en=int(not stepping), lock=since >= 100,
                            injected=since >= 340)
        entry.update(cpi_hold=calibrating, inj_en=since >= 228, drift_rst=since < 228, cal_fail=False,
                     copy_track=since < 228)
        trace.append(entry)
    return trace


def test_copy_track_until_fallback_settle_ends_passes():
    assert logic.copy_track_misses(track_trace()) == []
    assert logic.copy_track_misses(relock_trace()) == []
    assert logic.judge_copy_track({"a": track_trace(), "b": relock_trace()}) == []


def test_copy_track_after_a_band_step_out_of_lock():
    assert logic.band_steps_after_lock(relock_trace()) == [700]
    trace = relock_trace()
    for entry in trace[700:800]:
        entry["copy_track"] = False
    assert logic.copy_track_misses(trace) == [
        "copy_track low while vi_rst is set at 4 cycles, first at cycles 700 to 703",
        "copy_track low in fallback lock at 96 cycles, first at cycles 704 to 799"]
    trace = relock_trace()
    for entry in trace[800:928]:
        entry["copy_track"] = False
    assert logic.copy_track_misses(trace) == ["copy_track low in fallback settle at 128 cycles, first at cycles 800 to 927"]


def test_band_steps_after_lock_skips_band_search_a_held_band_and_a_restart():
    # Band search steps the band before any lock
    assert logic.band_steps_after_lock(track_trace()) == []
    held = relock_trace()
    for entry in held[700:]:
        entry["band"] = 3
    assert logic.band_steps_after_lock(held) == []
    restart = relock_trace()
    for entry in restart[700:716]:
        entry.update(vi_rst=1, cp_en=0)
    assert logic.band_steps_after_lock(restart) == []
    assert logic.band_steps_after_lock(relock_trace(end=703)) == []


def test_copy_track_that_falls_with_vi_rst_is_seen():
    trace = track_trace()
    for entry in trace:
        entry["copy_track"] = entry["vi_rst"]
    assert logic.copy_track_misses(trace) == [
        "copy_track low in fallback lock at 280 cycles, first at cycles 40 to 319",
        "copy_track low in fallback settle at 128 cycles, first at cycles 320 to 447"]


def test_copy_track_low_in_search_or_set_under_injection_is_seen():
    trace = track_trace()
    for entry in trace[10:13]:
        entry["copy_track"] = False
    for entry in trace[450:452] + trace[500:510]:
        entry["copy_track"] = True
    assert logic.copy_track_misses(trace) == [
        "copy_track low while vi_rst is set at 3 cycles, first at cycles 10 to 12",
        "copy_track set with injection or calibration on at 12 cycles, first at cycles 450 to 451"]


def test_copy_track_in_fallback_held_after_a_cleared_inject():
    trace = sequence_trace(380, logic.INJECTION_OFF_CYCLES)
    for entry in trace:
        entry["cal_fail"] = False
        entry["copy_track"] = entry["cycle"] < 382
    assert logic.copy_track_misses(trace) == []
    for entry in trace:
        entry["copy_track"] = True
    assert logic.copy_track_misses(trace) == ["copy_track set in fallback held at 580 cycles, first at cycles 320 to 899"]
    for entry in trace:
        entry["copy_track"] = entry["cycle"] < 320 or entry["cycle"] >= 600
    assert logic.copy_track_misses(trace) == ["copy_track set in fallback held at 300 cycles, first at cycles 600 to 899"]


def test_copy_track_in_fallback_held_before_a_settle_or_after_a_failed_calibration():
    trace = track_trace()
    for entry in trace[300:320]:
        entry["lock"] = True
    assert logic.copy_track_misses(trace) == ["copy_track set in fallback held at 20 cycles, first at cycles 300 to 319"]
    for entry in trace[300:320]:
        entry["copy_track"] = False
    assert logic.copy_track_misses(trace) == []
    failed = sequence_trace(450, 0, end=600)
    for entry in failed:
        entry["cal_fail"] = entry["cycle"] >= 450
        entry["copy_track"] = entry["cycle"] < 448
    assert logic.copy_track_misses(failed) == []
    for entry in failed[450:460]:
        entry["copy_track"] = True
    assert logic.copy_track_misses(failed) == [
        "copy_track set after a failed calibration at 10 cycles, first at cycles 450 to 459"]


def test_judge_copy_track_names_the_case_and_needs_every_state():
    bad = track_trace()
    bad[500]["copy_track"] = True
    assert logic.judge_copy_track({"good": relock_trace(), "bad": bad}) == [
        "bad: copy_track set with injection or calibration on at 1 cycles, first at cycles 500 to 500"]
    assert logic.judge_copy_track({"good": track_trace()}) == ["no trace stepped its band after a loss of lock"]
    assert logic.judge_copy_track({"short": track_trace(end=440)}) == [
        "no trace went from fallback settle into calibration", "no trace reached injected lock",
        "no trace stepped its band after a loss of lock"]
    assert logic.judge_copy_track({"search": track_trace(end=40)}) == [
        "no trace reached fallback lock", "no trace went from fallback settle into calibration",
        "no trace reached injected lock", "no trace stepped its band after a loss of lock"]
    with pytest.raises(KeyError):
        logic.judge_copy_track({"old": sequence_trace(end=600)})


def test_judge_copy_track_of_some_cases_judges_each_trace_only():
    assert logic.judge_copy_track({"search": track_trace(end=40)}, whole=False) == []
    assert logic.judge_copy_track({"good": track_trace()}, whole=False) == []
    bad = track_trace()
    bad[500]["copy_track"] = True
    assert logic.judge_copy_track({"search": track_trace(end=40), "bad": bad}, whole=False) == [
        "bad: copy_track set with injection or calibration on at 1 cycles, first at cycles 500 to 500"]
    with pytest.raises(KeyError):
        logic.judge_copy_track({"old": sequence_trace(end=600)}, whole=False)
