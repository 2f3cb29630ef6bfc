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
