#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from siclo import logic_run, registers
from siclo.logic_run import Case, LogicRunError
from siclo.model import load_parameters

CASES = ROOT / "tests" / "cases" / "logic"
RATIOS = {0: 12, 1: 14, 2: 16}
SEQUENCE_LIMIT = 768           # cycles from reset release to injected lock
FALLBACK_LOCK_LIMIT = 200      # cycles from the end of band search to fallback lock
INJECT_LOCK_CYCLES = 64        # the injected-lock count, which a locked loop passes at once
SETTLE_CYCLES = 128            # fallback settle
VI_RESET_CYCLES = 4            # vi_rst after a band step out of fallback lock
WINDOW = 32
LOSS_WINDOWS = 7               # a 1 % error sums to two counts in 6.25 windows
LOSS_COUNTS = 2
FROZEN_VI_MOTION = 0.1e-3     # V in 16 cycles, about 1 ps a cycle of drift at 800 MHz
EDGE_BAND = 3
EDGE_SEEDS = range(1, 7)
FB_EDGE_SEEDS = range(1, 7)
SAMPLING_SEEDS = range(1, 13)
INJECTION_OFF_CYCLES = 2       # from the write to inj_en low: register, then sequencer
COUNT_DELAY = 3                # an edge in cycle k is first counted at the boundary that ends cycle k + 2
CTRL_RUN_INJECT = 0x03
RECAL = 0x10
MANUAL = 0x20
STATUS_RESET = 0x40            # band 4, nothing locked

# REGISTERS
REGISTER_RESET = {0: registers.CTRL_RESET, 1: registers.MANUAL_RESET, 10: STATUS_RESET, 11: 0x08}
REGISTER_RESET.update({address: registers.PUMP_RESET for address in range(2, 10)})
PUMP_I, PUMP_P = registers.pump_codes()
OUTPUT_RESET = {"rdata": STATUS_RESET, "band": 4, "trim": 8, "icp_i": PUMP_I, "icp_p": PUMP_P,
                "ratio": registers.ratio_code(), "inj_en": 0, "cp_en": 0, "cpi_hold": 0, "vi_rst": 1,
                "drift_rst": 1, "prop_cut": 0, "copy_track": 1}


class BenchError(Exception):
    pass


# TRACE MEASUREMENTS

def first(trace, test, after=None):
    """First entry at or after cycle `after` that passes `test`, or None."""
    for entry in trace:
        if (after is None or entry["cycle"] >= after) and test(entry):
            return entry
    return None


def injected_lock(entry):
    return entry["lock"] and entry["injected"]


def lock_cycle(trace, after=0):
    entry = first(trace, injected_lock, after)
    return None if entry is None else entry["cycle"]


def trial_counts(trace):
    """(band, count) of each band-search trial, from the edges the logic saw.

    A trial is a run of 36 successive vi_rst cycles on one band after reset release. Its window
    counts the edges of its cycles 2 to 33, because the synchroniser delays the count by two cycles.
    """
    counts = []
    searching = [entry for entry in trace if entry["cycle"] >= 0 and entry["vi_rst"] and not entry["cp_en"]]
    runs, current = [], []
    for entry in searching:
        if current and (entry["band"] != current[-1]["band"] or entry["cycle"] != current[-1]["cycle"] + 1):
            runs.append(current)
            current = []
        current.append(entry)
    if current:
        runs.append(current)
    for run in runs:
        if len(run) == 36:
            counts.append((run[0]["band"], sum(entry["seen"] for entry in run[2:34])))
    return counts


def near_bands(parameters, resolution=1 / WINDOW):
    """Bands that band search may keep: the nearest to the target and any within one count of it."""
    target = parameters.f_target
    errors = [abs(frequency / target - 1) for frequency in parameters.band_frequencies]
    best = min(errors)
    return {band for band, error in enumerate(errors) if error <= best + resolution}


def lost_lock_cycles(trace, after):
    """Cycles after `after` at which status.lock fell."""
    falls, previous = [], None
    for entry in trace:
        if entry["cycle"] > after and previous is not None and previous["lock"] and not entry["lock"]:
            falls.append(entry["cycle"])
        previous = entry
    return falls


def within_code(trim, code):
    return abs(trim - code) <= 1


# CASES

@dataclass
class Check:
    case: Case
    judge: object                  # judge(trace) -> list of misses


@dataclass
class SeededCheck:
    name: str
    cases: list
    judge: object                  # judge(trace) -> list of misses, for every seed


def judge_seeds(check, traces):
    misses = []
    for case in check.cases:
        misses += [f"seed {case.seed}: {miss}" for miss in check.judge(traces[case.name])]
    return misses


def with_ratio(parameters, ratio_code):
    return replace(parameters, ratio=RATIOS[ratio_code])


def judge_cold(parameters, extra=None):
    def judge(trace):
        misses = []
        locked = lock_cycle(trace)
        if locked is None:
            return ["never reached injected lock"]
        if locked > SEQUENCE_LIMIT:
            misses.append(f"injected lock at cycle {locked}, limit {SEQUENCE_LIMIT}")
        entry = first(trace, lambda entry: entry["cycle"] == locked)
        if entry["band"] not in near_bands(parameters):
            misses.append(f"band {entry['band']}, expected one of {sorted(near_bands(parameters))}")
        if not within_code(entry["trim"], parameters.aligning_code + parameters.sensor_offset / parameters.trim_step):
            misses.append(f"trim {entry['trim']} for an aligning code of {parameters.aligning_code}")
        if lost_lock_cycles(trace, 0):
            misses.append(f"lock fell at cycles {lost_lock_cycles(trace, 0)}")
        misses += step_misses(trace, locked)
        if extra:
            misses += extra(trace)
        return misses
    return judge


def step_misses(trace, locked):
    """Fallback lock within its limit from the end of band search, and an injected-lock count that
    passes at its first 64 cycles, in a cold start that reached injected lock at cycle `locked`."""
    searched = first(trace, lambda entry: entry["cp_en"], 0)
    fallback = first(trace, lambda entry: entry["lock"], 0)
    counting = first(trace, in_inject_lock, 0)
    if searched is None or fallback is None or counting is None:
        return ["no fallback loop, fallback lock or injected-lock count before injected lock"]
    misses = []
    if fallback["cycle"] - searched["cycle"] > FALLBACK_LOCK_LIMIT:
        misses.append(f"fallback lock after {fallback['cycle'] - searched['cycle']} cycles, limit {FALLBACK_LOCK_LIMIT}")
    if locked - counting["cycle"] != INJECT_LOCK_CYCLES:
        misses.append(f"injected lock after {locked - counting['cycle']} cycles of counting, "
                      f"expected {INJECT_LOCK_CYCLES}")
    return misses


def cold_cases(tt):
    checks = []
    for code, ratio in RATIOS.items():
        parameters = with_ratio(tt, code)
        checks.append(Check(Case(f"cold_start_n{ratio}", parameters, code, cycles=1000), judge_cold(parameters)))
    for code in (5.0, 11.0):
        parameters = replace(tt, aligning_code=code)
        checks.append(Check(Case(f"aligning_code_{code:.0f}", parameters, cycles=1000), judge_cold(parameters)))
    parameters = replace(tt, sensor_offset=10e-12)
    checks.append(Check(Case("sensor_offset_10ps", parameters, cycles=1000), judge_cold(parameters)))
    return checks


def last_calibration_code(trace, before):
    """Trim code of the last calibration cycle before cycle `before`."""
    sensing = [entry for entry in trace if entry["cpi_hold"] and entry["cycle"] < before]
    if not sensing:
        raise BenchError(f"no calibration before cycle {before}")
    return sensing[-1]["trim"]


def judge_cal_fail(end_code):
    def judge(trace):
        failed = first(trace, lambda entry: entry["cal_fail"], 0)
        if failed is None:
            return ["cal_fail never set"]
        misses = []
        tail = [entry for entry in trace if entry["cycle"] > failed["cycle"] + 2]
        if not tail:
            return ["run ended at the failure"]
        if any(entry["inj_en"] or entry["injected"] for entry in tail):
            misses.append("injection on after cal_fail")
        if not all(entry["lock"] and entry["cp_en"] and entry["cal_fail"] for entry in tail):
            misses.append("loop not held in fallback lock after cal_fail")
        code = last_calibration_code(trace, failed["cycle"])
        if code != end_code:
            misses.append(f"calibration gave up at code {code}, expected {end_code}")
        start = first(trace, lambda entry: entry["cpi_hold"], 0)
        bands = {entry["band"] for entry in trace if entry["cycle"] >= start["cycle"]}
        if bands != {start["band"]}:
            misses.append(f"band moved from {start['band']} to {sorted(bands - {start['band']})} after calibration began")
        return misses
    return judge


def cal_fail_cases(tt):
    # Aligning codes past either end, so that drift never changes and the walk runs to the end
    return [Check(Case("calibration_fails", replace(tt, aligning_code=19.0), cycles=1200), judge_cal_fail(15)),
            Check(Case("calibration_fails_low", replace(tt, aligning_code=-3.0), cycles=1200), judge_cal_fail(0))]


def frequency_step_case(tt, step, name, at=700):
    def judge(trace):
        falls = lost_lock_cycles(trace, at)
        if not falls:
            return [f"no loss of lock after a {step:+.0%} step"]
        relock = lock_cycle(trace, falls[0])
        if relock is None:
            return ["no injected lock after the loss of lock"]
        misses = []
        if not first(trace, lambda entry: entry["cpi_hold"], falls[0]):
            misses.append("no recalibration after the loss of lock")
        injecting = first(trace, lambda entry: entry["inj_en"], falls[0])
        if injecting["cycle"] < first(trace, lambda entry: entry["lock"], falls[0])["cycle"]:
            misses.append("injection back on before fallback lock")
        return misses
    return Check(Case(name, tt, cycles=2400, events=((at, "step_frequency", step),)), judge)


def judge_ring_off(at, fraction):
    def judge(trace):
        start = lock_cycle(trace)
        if start is None or start >= at:
            return [f"not in injected lock before cycle {at}"]
        falls = lost_lock_cycles(trace, at)
        # A loop locked on the count boundary can already hold one count of the sum, so the
        # earliest loss comes after one count of offset (fb gives one edge a cycle in lock)
        earliest = at + round((LOSS_COUNTS - 1) / abs(fraction))
        limit = at + (LOSS_WINDOWS + 1) * WINDOW
        if not falls or falls[0] > limit:
            return [f"lock held until cycle {falls[0] if falls else trace[-1]['cycle']}, limit {limit}"]
        if falls[0] < earliest:
            return [f"lock lost at cycle {falls[0]}, before one count of offset had built up at cycle {earliest}"]
        return []
    return judge


def ring_off_cases(tt, at=700):
    return [Check(Case(name, tt, cycles=at + 400, events=((at, "count_offset", fraction),)), judge_ring_off(at, fraction))
            for name, fraction in (("ring_1pct_off", 0.01), ("ring_1pct_slow", -0.01))]


def band_around(trace, cycle):
    """Bands just before and just after `cycle`."""
    before = first(trace, lambda entry: entry["cycle"] == cycle - 1)
    after = first(trace, lambda entry: entry["cycle"] == cycle + 2)
    if before is None or after is None:
        raise BenchError(f"no trace around cycle {cycle}")
    return before["band"], after["band"]


def judge_second_loss(step, at):
    def judge(trace):
        falls = lost_lock_cycles(trace, at)
        if len(falls) < 2:
            return [f"{len(falls)} losses of lock, expected two"]
        before, after = band_around(trace, falls[1])
        if after != before + step:
            return [f"band {before} -> {after} after the second loss of lock, expected {before + step}"]
        return []
    return judge


def second_loss_cases(tt, first_at=700, second_at=1500, length=80, fraction=0.03):
    """Two losses of lock from a 3 % count error held for 80 cycles, each direction first."""
    checks = []
    for name, signs, step in (("second_loss_steps_band", (1, 1), -1), ("second_slow_loss_steps_band_up", (-1, -1), 1),
                              ("fast_then_slow_loss", (1, -1), 0), ("slow_then_fast_loss", (-1, 1), 0)):
        events = ((first_at, "count_offset", signs[0] * fraction), (first_at + length, "count_offset", 0.0),
                  (second_at, "count_offset", signs[1] * fraction), (second_at + length, "count_offset", 0.0))
        checks.append(Check(Case(name, tt, cycles=2000, events=events), judge_second_loss(step, first_at)))
    return checks


def band_edge_cases(tt):
    target = tt.f_target
    scale = target / (1.005 * tt.band_frequencies[EDGE_BAND])
    parameters = replace(tt, band_frequencies=tuple(frequency * scale for frequency in tt.band_frequencies))
    return [Case(f"band_edge_seed{seed}", parameters, cycles=900, seed=seed) for seed in EDGE_SEEDS]


def judge_band_edge(traces):
    """Cases band_edge_count_31 and band_edge_count_32: the band's trial at each count phase."""
    phases = {31: [], 32: []}
    for name, trace in traces.items():
        counts = [count for band, count in trial_counts(trace) if band == EDGE_BAND]
        if not counts:
            raise BenchError(f"{name}: band {EDGE_BAND} was never tried")
        phases.setdefault(counts[0], []).append(name)
    results = {}
    for phase in (31, 32):
        names = phases[phase]
        if not names:
            results[f"band_edge_count_{phase}"] = [f"no seed gave a count of {phase}"]
            continue
        misses = []
        for name in names:
            trace = traces[name]
            locked = lock_cycle(trace)
            entry = first(trace, lambda entry: entry["cycle"] == locked) if locked is not None else None
            if entry is None:
                misses.append(f"{name}: no injected lock")
            elif entry["band"] != EDGE_BAND:
                misses.append(f"{name}: band {entry['band']}, expected {EDGE_BAND}")
        results[f"band_edge_count_{phase}"] = misses
    other = [count for count in phases if count not in (31, 32) and phases[count]]
    if other:
        results["band_edge_count_31"].append(f"counts {other} for a band 0.5 % below the target")
    return results


def fb_edge_check(tt, mode, name, seeds=FB_EDGE_SEEDS):
    """Cold starts at every ratio with a cycle's first fb edge on the given clock edge."""
    checks = []
    for code, ratio in RATIOS.items():
        parameters = with_ratio(tt, code)
        cases = [Case(f"{name}_n{ratio}_seed{seed}", parameters, code, cycles=1000, seed=seed, fb_edge=mode)
                 for seed in seeds]
        checks.append(SeededCheck(f"{name}_n{ratio}", cases, judge_cold(parameters)))
    return checks


def in_fallback_settle(entry):
    return entry["lock"] and entry["cp_en"] and not (entry["inj_en"] or entry["cpi_hold"] or entry["vi_rst"])


def in_calibration_wait(entry):
    return entry["cpi_hold"] and entry["inj_en"] and entry["drift_rst"]


def in_calibration_sense(entry):
    return entry["cpi_hold"] and entry["inj_en"] and not entry["drift_rst"]


def in_inject_lock(entry):
    return entry["inj_en"] and not entry["cpi_hold"] and not entry["injected"]


def in_injected(entry):
    return entry["injected"]


def cycle_runs(cycles):
    """Runs of successive cycles as (first, last) pairs."""
    runs = []
    for cycle in cycles:
        if runs and cycle == runs[-1][1] + 1:
            runs[-1][1] = cycle
        else:
            runs.append([cycle, cycle])
    return [tuple(run) for run in runs]


def prop_cut_misses(trace):
    """Cycles where prop_cut is not exactly injected lock, injection on with vi free."""
    kinds = {"set while cpi_hold is set": [], "set with injection off": [], "low in injected lock": []}
    for entry in trace:
        if entry["prop_cut"] and entry["cpi_hold"]:
            kinds["set while cpi_hold is set"].append(entry["cycle"])
        elif entry["prop_cut"] and not entry["inj_en"]:
            kinds["set with injection off"].append(entry["cycle"])
        elif not entry["prop_cut"] and entry["inj_en"] and not entry["cpi_hold"]:
            kinds["low in injected lock"].append(entry["cycle"])
    misses = []
    for kind, cycles in kinds.items():
        if cycles:
            first_run = cycle_runs(cycles)[0]
            misses.append(f"prop_cut {kind} at {len(cycles)} cycles, first at cycles {first_run[0]} to {first_run[1]}")
    return misses


def judge_prop_cut(traces):
    """Case prop_cut_injected_only, over every trace of the run. The traces together must pass
    through calibration and injected lock, so that both sides of the rule are seen."""
    misses = []
    for name, trace in traces.items():
        misses += [f"{name}: {miss}" for miss in prop_cut_misses(trace)]
    entries = [entry for trace in traces.values() for entry in trace]
    if not any(entry["cpi_hold"] for entry in entries):
        misses.append("no trace reached calibration")
    if not any(entry["inj_en"] and not entry["cpi_hold"] for entry in entries):
        misses.append("no trace reached injected lock")
    return misses


def in_fallback(entry):
    return entry["cp_en"] and not (entry["inj_en"] or entry["cpi_hold"] or entry["vi_rst"])


def copy_track_misses(trace):
    """Cycles where copy_track breaks its rule: set with vi_rst, through fallback lock and through
    the fallback settle that leads into calibration, low with injection or calibration on and in
    fallback held. Fallback held and fallback settle give the same outputs, so a locked fallback
    stretch that does not end in calibration may only fall once, after at most a settle's length,
    and must be low where cal_fail is set. Manual mode without injection would read as fallback."""
    kinds = {"low while vi_rst is set": [], "set with injection or calibration on": [],
             "low in fallback lock": [], "low in fallback settle": [], "set in fallback held": [],
             "set after a failed calibration": []}
    for entry in trace:
        if entry["vi_rst"] and not entry["copy_track"]:
            kinds["low while vi_rst is set"].append(entry["cycle"])
        elif entry["copy_track"] and (entry["inj_en"] or entry["cpi_hold"]):
            kinds["set with injection or calibration on"].append(entry["cycle"])
        elif in_fallback(entry) and not entry["lock"] and not entry["copy_track"]:
            kinds["low in fallback lock"].append(entry["cycle"])

    # Locked fallback stretches
    locked = [index for index, entry in enumerate(trace) if in_fallback(entry) and entry["lock"]]
    for first_index, last_index in cycle_runs(locked):
        stretch = trace[first_index:last_index + 1]
        following = trace[last_index + 1] if last_index + 1 < len(trace) else None
        if following is not None and following["cpi_hold"]:
            settle = stretch[-SETTLE_CYCLES:]
            kinds["low in fallback settle"] += [entry["cycle"] for entry in settle if not entry["copy_track"]]
            kinds["set in fallback held"] += [entry["cycle"] for entry in stretch[:-SETTLE_CYCLES]
                                              if entry["copy_track"]]
            continue
        falls = sum(1 for before, after in zip(stretch, stretch[1:]) if before["copy_track"] and not after["copy_track"])
        rises = [after["cycle"] for before, after in zip(stretch, stretch[1:])
                 if after["copy_track"] and not before["copy_track"]]
        tracking = [entry["cycle"] for entry in stretch if entry["copy_track"]]
        if rises or falls > 1 or len(tracking) > SETTLE_CYCLES:
            kinds["set in fallback held"] += tracking
        kinds["set after a failed calibration"] += [entry["cycle"] for entry in stretch
                                                    if entry["copy_track"] and entry["cal_fail"]]
    misses = []
    for kind, cycles in kinds.items():
        if cycles:
            first_run = cycle_runs(sorted(cycles))[0]
            misses.append(f"copy_track {kind} at {len(cycles)} cycles, first at cycles {first_run[0]} to {first_run[1]}")
    return misses


def judge_copy_track(traces, whole=True):
    """Case copy_track_until_settle, over every trace of the run. Each trace must keep the rule,
    and where the run holds the whole case set (whole), the traces together must pass through
    fallback lock, a fallback settle that ends in calibration, injected lock and a band step after
    a loss of lock. A run of some cases only (--only, --fb-edge) holds no such set, so it judges
    each trace's rule alone."""
    misses = []
    for name, trace in traces.items():
        misses += [f"{name}: {miss}" for miss in copy_track_misses(trace)]
    if not whole:
        return misses
    entries = [entry for trace in traces.values() for entry in trace]
    if not any(in_fallback(entry) and not entry["lock"] for entry in entries):
        misses.append("no trace reached fallback lock")
    if not any(in_fallback(before) and before["lock"] and after["cpi_hold"]
               for trace in traces.values() for before, after in zip(trace, trace[1:])):
        misses.append("no trace went from fallback settle into calibration")
    if not any(entry["inj_en"] and not entry["cpi_hold"] for entry in entries):
        misses.append("no trace reached injected lock")
    if not any(band_steps_after_lock(trace) for trace in traces.values()):
        misses.append("no trace stepped its band after a loss of lock")
    return misses


def band_steps_after_lock(trace):
    """Cycles at which a band step out of fallback lock begins, after the trace has once been locked:
    vi_rst set for VI_RESET_CYCLES on a new band, then fallback."""
    steps, locked = [], False
    for index, entry in enumerate(trace):
        locked = locked or entry["lock"]
        if not locked or index == 0 or not entry["vi_rst"] or trace[index - 1]["vi_rst"]:
            continue
        run = trace[index:index + VI_RESET_CYCLES + 1]
        if (len(run) == VI_RESET_CYCLES + 1 and all(step["vi_rst"] for step in run[:-1])
                and in_fallback(run[-1]) and entry["band"] != trace[index - 1]["band"]):
            steps.append(entry["cycle"])
    return steps


def judge_inject_cleared(at, state, label):
    def judge(trace):
        # The register takes the write at the end of its cycle and the sequencer acts on it a
        # cycle later, so both cycles must be in the state under test.
        written = [entry for entry in trace if at <= entry["cycle"] <= at + 1]
        if len(written) != 2 or not all(state(entry) for entry in written):
            return [f"the write at cycle {at} did not land in {label}"]
        calibrated = first(trace, lambda entry: entry["cpi_hold"], 0)
        if label == "fallback settle" and calibrated is not None and calibrated["cycle"] < at:
            return [f"calibration ran before cycle {at}"]
        misses = []
        tail = [entry for entry in trace if entry["cycle"] >= at + INJECTION_OFF_CYCLES]
        if not tail:
            return ["run ended at the write"]
        injecting = [entry["cycle"] for entry in tail if entry["inj_en"] or entry["injected"]]
        if injecting:
            misses.append(f"injection on at {len(injecting)} cycles from cycle {injecting[0]}, "
                          f"ctrl.inject cleared at cycle {at}")
        if not all(entry["lock"] and entry["cp_en"] and not entry["cpi_hold"] for entry in tail):
            misses.append("loop not held in fallback lock")
        return misses
    return judge


def inject_cleared_cases(tt):
    # Writes placed by the cold start at N = 16, seed 1: fallback settle from cycle 226, the first
    # calibration wait from 354 and its sensing from 362, injected lock from 402, injected from 466.
    # Each judge checks that its write landed.
    off = registers.CTRL_RESET & ~0x02
    checks = []
    for name, at, state, label in (("inject_cleared_settle", 300, in_fallback_settle, "fallback settle"),
                                   ("inject_cleared_calibration_wait", 356, in_calibration_wait, "calibration wait"),
                                   ("inject_cleared_calibration", 370, in_calibration_sense, "calibration sense"),
                                   ("inject_cleared_inject_lock", 430, in_inject_lock, "injected lock"),
                                   ("inject_cleared_injected", 700, in_injected, "injected mode")):
        case = Case(name, tt, cycles=at + 600, events=((at, "write", (0, off)),))
        checks.append(Check(case, judge_inject_cleared(at, state, label)))
    return checks


def counting_boundary(cycle, start):
    """Window boundary, counted from `start` in steps of a window, at which an fb edge of `cycle` is first counted."""
    return start + WINDOW * -(-(cycle + COUNT_DELAY - start) // WINDOW)


def judge_window_restart(moves):
    """Case edge_across_window_restart. moves holds four (cycle, offset) pairs: an edge early in the
    last whole fallback window before injected lock restarts the window, back in the partial
    window, and the same again in two successive windows of injected mode."""
    def judge(trace):
        locked = first(trace, lambda entry: entry["lock"], 0)
        restart = first(trace, in_inject_lock, 0)
        injected = first(trace, in_injected, 0)
        if locked is None or restart is None or injected is None:
            return ["no fallback lock, injected-lock count or injected mode"]
        last = locked["cycle"] + WINDOW * ((restart["cycle"] - 1 - locked["cycle"]) // WINDOW)
        (early, _), (back, _), (again, _), (back_again, _) = moves
        placed = counting_boundary(early, locked["cycle"]) == last and last < counting_boundary(back, last) \
            and back + COUNT_DELAY <= restart["cycle"] and restart["cycle"] - last < WINDOW \
            and counting_boundary(again, restart["cycle"]) > injected["cycle"] \
            and counting_boundary(back_again, restart["cycle"]) == counting_boundary(again, restart["cycle"]) + WINDOW
        if not placed:
            return [f"the moved edges do not straddle the restart at cycle {restart['cycle']} "
                    f"(fallback lock at {locked['cycle']}, injected at {injected['cycle']})"]
        misses = []
        for cycle, offset in moves:
            entry = first(trace, lambda entry: entry["cycle"] == cycle)
            if entry is None or entry["seen"] - entry["edges"] != offset:
                misses.append(f"the edge at cycle {cycle} was not moved by {offset}")
        if lost_lock_cycles(trace, 0):
            misses.append(f"lock fell at cycles {lost_lock_cycles(trace, 0)}")
        if not trace[-1]["injected"]:
            misses.append("injected mode not held to the end")
        return misses
    return judge


def window_restart_case(tt, moves=((370, 1), (392, -1), (470, 1), (505, -1))):
    # Cycles placed by the cold start at N = 16, seed 1, as for the cleared-inject cases. A loop on
    # the count boundary shows its edges this way, and the lock sum must come back to zero.
    events = []
    for cycle, offset in moves:
        events += [(cycle, "count_offset", float(offset)), (cycle + 1, "count_offset", 0.0)]
    return Check(Case("edge_across_window_restart", tt, cycles=700, events=tuple(events)), judge_window_restart(moves))


def frozen_vi_motion(trace, cycles=16):
    """vi's change over the cycles before calibration first freezes it, V."""
    frozen = first(trace, lambda entry: entry["cpi_hold"], 0)
    if frozen is None:
        raise BenchError("calibration never started")
    earlier = first(trace, lambda entry: entry["cycle"] == frozen["cycle"] - cycles)
    if earlier is None:
        raise BenchError(f"no trace {cycles} cycles before calibration")
    return frozen["vi"] - earlier["vi"]


def unsettled_case(ss):
    # Target half way between bands 6 and 7, so that vi has the longest way to go from vmid
    middle = (ss.band_frequencies[6] * ss.band_frequencies[7]) ** 0.5
    parameters = replace(ss, band_frequencies=tuple(f * ss.f_target / middle for f in ss.band_frequencies))

    def settled(trace):
        motion = frozen_vi_motion(trace)
        if abs(motion) > FROZEN_VI_MOTION:
            return [f"vi moved {motion * 1e3:.2f} mV in the 16 cycles before calibration froze it"]
        return []
    return Check(Case("unsettled_vi_ss", parameters, cycles=1000), judge_cold(parameters, settled))


def ratio_change_case(tt, at=700):
    parameters = with_ratio(tt, 0)

    def judge(trace):
        if lock_cycle(trace) is None or lock_cycle(trace) >= at:
            return [f"not in injected lock before cycle {at}"]
        misses = []
        restart = first(trace, lambda entry: entry["vi_rst"], at)
        if restart is None or restart["cycle"] > at + 3:
            misses.append("the ratio write did not restart the sequence")
        if first(trace, lambda entry: entry["ratio"] == 0, at) is None:
            misses.append("ratio output did not change")
        relock = lock_cycle(trace, restart["cycle"]) if restart is not None else None
        if relock is None or relock - at > SEQUENCE_LIMIT + 2:
            misses.append(f"injected lock at N = 12 at cycle {relock}")
        else:
            entry = first(trace, lambda entry: entry["cycle"] == relock)
            if entry["band"] not in near_bands(parameters):
                misses.append(f"band {entry['band']} at N = 12, expected one of {sorted(near_bands(parameters))}")
        return misses
    events = ((at, "write", (0, CTRL_RUN_INJECT)),)
    return Check(Case("ratio_change", tt, cycles=at + 900, events=events), judge)


def reset_case(tt, at=430, held=3):
    def judge(trace):
        release = at + held
        entry = first(trace, lambda entry: entry["cycle"] == release)
        misses = []
        if entry is None or entry["lock"] or not entry["vi_rst"] or entry["band"] != 4 or entry["trim"] != 8:
            misses.append("outputs not at their reset values after the reset")
        relock = lock_cycle(trace, release)
        if relock is None or relock - release > SEQUENCE_LIMIT:
            misses.append(f"injected lock after the reset at cycle {relock}")
        return misses
    return Check(Case("reset_mid_sequence", tt, cycles=at + held + 900, events=((at, "reset", held),)), judge)


def recal_case(tt, at=700):
    def judge(trace):
        if lock_cycle(trace) is None or lock_cycle(trace) >= at:
            return [f"not in injected lock before cycle {at}"]
        misses = []
        dropped = first(trace, lambda entry: not entry["injected"], at)
        if dropped is None or dropped["cycle"] > at + 3:
            misses.append("ctrl.recal did not drop injection")
        if first(trace, lambda entry: entry["cpi_hold"], at) is None:
            misses.append("no calibration after ctrl.recal")
        if lock_cycle(trace, at + 3) is None:
            misses.append("no injected lock after ctrl.recal")
        if lost_lock_cycles(trace, 0):
            misses.append("lock fell during recalibration")
        return misses
    events = ((at, "write", (0, registers.CTRL_RESET | RECAL)),)
    return Check(Case("recalibrate", tt, cycles=at + 600, events=events), judge)


def manual_case(tt, at=100, leave=400):
    def judge(trace):
        misses = []
        held = [entry for entry in trace if at + 3 <= entry["cycle"] < leave]
        if not held or not all(entry["band"] == 2 and entry["trim"] == 5 and entry["inj_en"] and entry["cp_en"]
                               and not entry["vi_rst"] for entry in held):
            misses.append("manual band 2, trim 5, injected not held")
        restart = first(trace, lambda entry: entry["vi_rst"], leave)
        if restart is None or restart["cycle"] > leave + 3:
            misses.append("leaving manual mode did not restart the sequence")
        return misses
    events = ((at - 1, "write", (1, 0x52)), (at, "write", (0, registers.CTRL_RESET | MANUAL)),
              (leave, "write", (0, registers.CTRL_RESET)))
    return Check(Case("manual_mode", tt, cycles=leave + 100, events=events), judge)


def differing_outputs(fields, expected):
    return sorted(name for name, value in expected.items() if fields.get(name) != value)


def judge_reset_release(reset):
    """Case reset_release: outputs at their reset values while rst_n is low, through the
    synchroniser's cycles after its release, and again at once when it is asserted in mid-cycle.
    A write of ctrl.ratio at every edge after the release marks the edge at which the logic leaves reset."""
    try:
        held, release, asserted = reset["held"], reset["release"], reset["asserted"]
    except KeyError as missing:
        raise BenchError(f"the reset test left no {missing} outputs") from None
    if len(release) != logic_run.RELEASE_CYCLES + 2:
        raise BenchError(f"the reset test read {len(release)} cycles after the release, "
                         f"expected {logic_run.RELEASE_CYCLES + 2}")
    misses = []
    if differing_outputs(held, OUTPUT_RESET):
        misses.append(f"{', '.join(differing_outputs(held, OUTPUT_RESET))} off their reset values in reset")
    reading_ctrl = dict(OUTPUT_RESET, rdata=registers.CTRL_RESET)
    for edge, fields in enumerate(release[:logic_run.RELEASE_CYCLES], start=1):
        if differing_outputs(fields, reading_ctrl):
            misses.append(f"{', '.join(differing_outputs(fields, reading_ctrl))} moved at edge {edge} "
                          f"after the release, before the synchronised release")
    landed = release[logic_run.RELEASE_CYCLES]
    if landed.get("ratio") != logic_run.RELEASE_RATIO:
        misses.append(f"ratio {landed.get('ratio')} at edge {logic_run.RELEASE_CYCLES + 1} after the release, "
                      f"expected the written {logic_run.RELEASE_RATIO}")
    if differing_outputs(asserted, OUTPUT_RESET):
        misses.append(f"{', '.join(differing_outputs(asserted, OUTPUT_RESET))} off their reset values "
                      f"just after rst_n fell")
    return misses


def judge_registers(reset):
    misses = []
    for address, value in REGISTER_RESET.items():
        read = reset["registers"].get(str(address), reset["registers"].get(address))
        if read != value:
            misses.append(f"register {address} reads {read}, reset value {value:#04x}")
    return misses


# RUN

def build_checks():
    tt = load_parameters(CASES / "plant_tt.json")
    ss = load_parameters(CASES / "plant_ss.json")
    checks = cold_cases(tt)
    checks += cal_fail_cases(tt)
    checks += [frequency_step_case(tt, 0.30, "frequency_step"), frequency_step_case(tt, -0.20, "frequency_step_down")]
    checks += ring_off_cases(tt) + second_loss_cases(tt) + inject_cleared_cases(tt)
    checks += [window_restart_case(tt)]
    checks += [unsettled_case(ss), ratio_change_case(tt), reset_case(tt), recal_case(tt), manual_case(tt)]
    # fb where it sits in lock, and on the sampling edge, where it can sit before lock
    checks += fb_edge_check(tt, "reference", "fb_on_reference_edge")
    checks += fb_edge_check(tt, "sampling", "fb_on_sampling_edge", SAMPLING_SEEDS)
    return checks, band_edge_cases(tt)


def check_name(check):
    return check.name if isinstance(check, SeededCheck) else check.case.name


def check_cases(check):
    return check.cases if isinstance(check, SeededCheck) else [check.case]


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(arguments=None):
    parser = argparse.ArgumentParser(description="siclo_ctrl in Icarus, its loop closed by the cycle-level plant")
    parser.add_argument("--only", help="run the named cases only (comma separated); band_edge runs both phases, "
                                       "the reset cases always run, and prop_cut_injected_only and "
                                       "copy_track_until_settle judge every case that runs")
    parser.add_argument("--check", action="store_true", help="exit 1 when a case fails")
    parser.add_argument("--fb-edge", choices=sorted(logic_run.FB_MODES),
                        help="run only cold starts at every ratio with fb in this place, one for each seed")
    parser.add_argument("--seeds", type=int, default=len(SAMPLING_SEEDS), help="seeds from 1 for --fb-edge")
    options = parser.parse_args(arguments)
    if options.fb_edge and options.only:
        parser.error("--fb-edge and --only do not go together")
    if options.seeds < 1:
        parser.error("--seeds must be at least 1")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()

    checks, edge_runs = build_checks()
    if options.fb_edge:
        tt = load_parameters(CASES / "plant_tt.json")
        checks = fb_edge_check(tt, options.fb_edge, f"fb_{options.fb_edge}", range(1, options.seeds + 1))
        edge_runs = []
    if options.only:
        wanted = set(options.only.split(","))
        unknown = wanted - {check_name(check) for check in checks} - {"band_edge", "reset_release", "register_reset"}
        if unknown:
            print(f"logic: no case named {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        checks = [check for check in checks if check_name(check) in wanted]
        edge_runs = [case for case in edge_runs if "band_edge" in wanted]
    cases = [case for check in checks for case in check_cases(check)] + edge_runs
    try:
        outcome = logic_run.run_cases(cases, folder / "logic", reset_test=True)
    except LogicRunError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    results = {}
    try:
        for check in checks:
            if isinstance(check, SeededCheck):
                results[check.name] = judge_seeds(check, outcome["cases"])
            else:
                results[check.case.name] = check.judge(outcome["cases"][check.case.name])
        if edge_runs:
            results.update(judge_band_edge({case.name: outcome["cases"][case.name] for case in edge_runs}))
        if cases:
            results["prop_cut_injected_only"] = judge_prop_cut({case.name: outcome["cases"][case.name]
                                                                for case in cases})
            whole = not (options.only or options.fb_edge)
            results["copy_track_until_settle"] = judge_copy_track({case.name: outcome["cases"][case.name]
                                                                   for case in cases}, whole)
            if not whole:
                print("note: copy_track_until_settle judged each trace's rule only; that the traces together "
                      "reach fallback lock, calibration, injected lock and a band step out of lock is judged "
                      "on the whole case set, which this run does not hold")
        reset = outcome["reset"]
        results["reset_release"] = judge_reset_release(reset)
        results["register_reset"] = judge_registers(reset)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name, misses in results.items():
        print(f"case {name}: {'pass' if not misses else 'FAIL, ' + '; '.join(misses)}")
    failing = [name for name, misses in results.items() if misses]
    if failing:
        print(f"failing cases: {', '.join(failing)}")
    if reset["unknown_outputs"]:
        print(f"unknown after reset: {', '.join(reset['unknown_outputs'])}")
    print(f"cases = {len(results)}")
    print(f"failures = {len(failing)}")
    print(f"unknown_outputs = {len(reset['unknown_outputs'])}")
    print(f"cpu_minutes = {cpu_minutes():.3f}")
    return 1 if options.check and failing else 0


if __name__ == "__main__":
    sys.exit(main())
