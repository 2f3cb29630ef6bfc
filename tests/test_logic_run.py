from dataclasses import replace
from pathlib import Path

import pytest

from siclo import logic_run
from siclo.logic_run import LogicRunError, check_events, decode_outputs, sequence_result, status_bits
from siclo.model import load_parameters

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def vector(rdata=0, band=0, trim=0, icp_i=0, icp_p=0, ratio=0, inj_en=0, cp_en=0, cpi_hold=0, vi_rst=0, drift_rst=0,
           prop_cut=0, copy_track=0):
    return (f"{rdata:08b}{band:03b}{trim:04b}{icp_i:03b}{icp_p:03b}{ratio:02b}"
            f"{inj_en}{cp_en}{cpi_hold}{vi_rst}{drift_rst}{prop_cut}{copy_track}")


# DECODING

def test_decode_outputs_reads_every_field_in_place():
    fields = decode_outputs(vector(rdata=0x4B, band=6, trim=9, icp_i=3, icp_p=5, ratio=1, inj_en=1, vi_rst=1))
    assert fields == {"rdata": 0x4B, "band": 6, "trim": 9, "icp_i": 3, "icp_p": 5, "ratio": 1,
                      "inj_en": 1, "cp_en": 0, "cpi_hold": 0, "vi_rst": 1, "drift_rst": 0, "prop_cut": 0,
                      "copy_track": 0}
    assert decode_outputs(vector(drift_rst=1, prop_cut=1))["prop_cut"] == 1
    assert decode_outputs(vector(drift_rst=1))["prop_cut"] == 0
    assert decode_outputs(vector(prop_cut=1, copy_track=1)) == dict(decode_outputs(vector()), prop_cut=1, copy_track=1)
    assert decode_outputs(vector(prop_cut=1))["copy_track"] == 0


def test_decode_outputs_marks_unknown_fields_only():
    bits = list(vector(band=3, trim=12))
    bits[9] = "x"             # a band bit
    bits[-3] = "z"            # drift_rst
    bits[-2] = "x"            # prop_cut
    bits[-1] = "z"            # copy_track
    fields = decode_outputs("".join(bits))
    assert fields["band"] is None and fields["drift_rst"] is None and fields["prop_cut"] is None
    assert fields["copy_track"] is None and fields["trim"] == 12
    assert logic_run.unknown_fields(fields) == ["band", "drift_rst", "prop_cut", "copy_track"]


def test_decode_outputs_refuses_a_wrong_width():
    with pytest.raises(LogicRunError, match="29 bits"):
        decode_outputs(vector()[1:])


def test_status_bits():
    assert status_bits(0x5B) == {"lock": True, "injected": True, "cal_fail": False, "lol_seen": True,
                                 "status_band": 5}
    assert status_bits(0x24) == {"lock": False, "injected": False, "cal_fail": True, "lol_seen": False,
                                 "status_band": 2}


# EVENTS

def test_check_events_sorts_and_refuses_bad_events():
    events = check_events([(50, "write", (0, 0x1B)), (10, "step_frequency", 0.02)])
    assert events == [[10, "step_frequency", 0.02], [50, "write", [0, 0x1B]]]
    with pytest.raises(LogicRunError, match="action"):
        check_events([(10, "kick", 1)])
    with pytest.raises(LogicRunError, match="whole number"):
        check_events([(-3, "reset", 2)])
    with pytest.raises(LogicRunError, match="not \\(cycle"):
        check_events([(10, "reset")])


# RESULTS

def entry(cycle, lock=False, injected=False, cal_fail=False, lol_seen=False, band=3, trim=8):
    return {"cycle": cycle, "lock": lock, "injected": injected, "cal_fail": cal_fail, "lol_seen": lol_seen,
            "band": band, "trim": trim}


def test_sequence_result_takes_the_first_lock_and_the_recalibration():
    trace = [entry(-1), entry(0), entry(10, lock=True), entry(20, lock=True, injected=True, trim=7),
             entry(30, lol_seen=True), entry(45, lock=True, lol_seen=True),
             entry(60, lock=True, injected=True, lol_seen=True, trim=9)]
    result = sequence_result(trace)
    assert (result.lock_cycle, result.band, result.trim, result.cal_fail) == (20, 3, 7, False)
    assert result.recalibration_cycles == 30
    assert sequence_result(trace, after=25).lock_cycle == 60


def test_sequence_result_accepts_cal_fail_in_fallback_lock():
    trace = [entry(0), entry(5, cal_fail=True), entry(9, lock=True, cal_fail=True)]
    result = sequence_result(trace)
    assert result.lock_cycle == 9 and result.cal_fail and result.recalibration_cycles is None


def test_sequence_result_refuses_a_run_that_never_locked():
    with pytest.raises(LogicRunError, match="never locked"):
        sequence_result([entry(0), entry(1, lock=True)])


# ICARUS RUNS

@pytest.fixture(scope="module")
def tt():
    return load_parameters(CASES / "plant_tt.json")


def test_run_sequence_locks_on_the_aligning_code(tt, tmp_path):
    parameters = replace(tt, aligning_code=6.0)
    result = logic_run.run_sequence(parameters, 2, tmp_path / "first", max_cycles=1200)
    assert 400 < result.lock_cycle <= 768
    assert abs(result.trim - 6) <= 1
    assert not result.cal_fail
    again = logic_run.run_sequence(parameters, 2, tmp_path / "again", max_cycles=1200)
    assert (again.lock_cycle, again.band, again.trim) == (result.lock_cycle, result.band, result.trim)


def test_run_sequence_raises_when_the_cycles_run_out(tt, tmp_path):
    with pytest.raises(LogicRunError, match="no lock within 200 cycles"):
        logic_run.run_sequence(tt, 2, tmp_path, max_cycles=200)


# COUNT OFFSET

def run_offset(fraction, edges):
    seen, carried = [], 0.0
    for count in edges:
        shown, carried = logic_run.offset_edges(count, fraction, carried)
        seen.append(shown)
    return seen


@pytest.mark.parametrize("fraction, change", [(0.01, 1), (-0.01, -1)])
def test_offset_edges_moves_one_edge_per_hundred_either_way(fraction, change):
    seen = run_offset(fraction, [1] * 300)
    moved = [cycle for cycle, count in enumerate(seen) if count != 1]
    assert moved == [99, 199, 299]
    assert all(seen[cycle] == 1 + change for cycle in moved)


def test_offset_edges_scales_with_the_fraction():
    assert sum(run_offset(-0.03, [1] * 100)) == 97
    assert sum(run_offset(0.03, [2] * 100)) == 206


def test_offset_edges_never_goes_below_zero_and_carries_what_it_owes():
    carried, seen = 0.0, []
    for _ in range(4):
        shown, carried = logic_run.offset_edges(1, -1.5, carried)
        seen.append(shown)
    assert seen == [0, 0, 0, 0]
    assert carried == pytest.approx(-2.0)
    assert logic_run.offset_edges(0, -0.5, -0.75) == (0, -0.75)


@pytest.mark.parametrize("edges, fraction, carried", [(-1, 0.01, 0.0), (1.5, 0.01, 0.0), (None, 0.01, 0.0),
                                                      (1, float("nan"), 0.0), (1, 0.01, float("inf"))])
def test_offset_edges_refuses_bad_input(edges, fraction, carried):
    with pytest.raises(LogicRunError):
        logic_run.offset_edges(edges, fraction, carried)


def test_run_cases_refuses_an_unknown_fb_edge(tmp_path):
    case = logic_run.Case("bad", load_parameters(CASES / "plant_tt.json"), fb_edge="falling")
    with pytest.raises(LogicRunError, match="fb_edge 'falling'"):
        logic_run.run_cases([case], tmp_path)
    assert not (tmp_path / "sim_build").exists()
