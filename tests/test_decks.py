import importlib.util
import itertools
import os
from pathlib import Path

import numpy as np
import pytest

from siclo import comparison, core, decks, preset_runs, presets, registers, transistor
from siclo.decks import Bench, Step
from siclo.measure import MeasurementError
from siclo.presets import CalibrationError

ROOT = Path(__file__).resolve().parent.parent

VDD = 1.8
EDGE = 50e-12


def levels(time, rises, falls, start_high=False):
    """A logic waveform with straight 50 ps edges whose midpoints are at the given times."""
    points = [(0.0, VDD if start_high else 0.0)]
    for moment, high in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        before, after = (0.0, VDD) if high else (VDD, 0.0)
        points += [(moment - EDGE / 2, before), (moment + EDGE / 2, after)]
    corners, values = zip(*points)
    return np.interp(time, corners, values)


def grid(stop, step=1e-12):
    return np.arange(0.0, stop, step)


# CODES AND DECKS


def test_code_levels_spread_each_field_over_its_pins():
    levels_of = decks.code_levels({"band": 5, "trim": 10, "inj_en": 1})
    assert [levels_of[f"band{bit}"] for bit in range(3)] == [1, 0, 1]
    assert [levels_of[f"trim{bit}"] for bit in range(4)] == [0, 1, 0, 1]
    assert levels_of["inj_en"] == 1 and levels_of["cp_en"] == 0 and levels_of["drift_rst"] == 1
    assert set(levels_of) == set(decks.CODE_PINS)


def test_code_levels_default_to_the_middle_trim_code():
    levels_of = decks.code_levels({})
    assert [levels_of[f"trim{bit}"] for bit in range(4)] == [0, 0, 0, 1]


def test_prop_cut_is_set_in_the_loop_bench_injected_runs_only():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    loop_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop_bench)
    injected = decks.code_levels(loop_bench.injected_codes(4, 9))
    assert injected["prop_cut"] == 1 and injected["inj_en"] == 1 and injected["cp_en"] == 1
    assert injected["cpi_hold"] == 0
    assert [injected[f"trim{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert decks.code_levels({"band": 4, "inj_en": 0, "cp_en": 1})["prop_cut"] == 0
    assert decks.code_levels({"inj_en": 1, "cp_en": 1, "cpi_hold": 1})["prop_cut"] == 0
    assert '"prop_cut": 0' in (ROOT / "benches" / "fallback.py").read_text()


def instance_pins(text, name):
    for line in text.splitlines():
        if line.split() and line.split()[0] == name:
            return line.split()[1:]
    raise AssertionError(f"no instance {name}")


def test_copy_track_is_low_in_every_transistor_run_and_drives_the_copy_bypass_only():
    # Each transistor run starts from its own operating point, where the filtered copy has settled
    for codes in ({}, {"inj_en": 1, "cp_en": 1, "prop_cut": 1}, {"cp_en": 1}, {"copy_track": 1}):
        assert decks.code_levels(codes)["copy_track"] == 0
    vtoi = (ROOT / "circuits" / "vtoi.spice").read_text()
    ports = vtoi.splitlines()[0].split()[2:]
    core_pins = instance_pins((ROOT / "circuits" / "siclo_core.spice").read_text(), "xvtoi")[:-1]
    assert dict(zip(ports, core_pins))["copy_track"] == "copy_track"
    assert dict(zip(ports, core_pins))["vi_rst"] == "vi_rst"
    assert instance_pins(vtoi, "xncopybypass")[:3] == ["ptail", "copy_track", "copygate"]
    assert instance_pins(vtoi, "xnptail")[:2] == ["spair", "copygate"]
    assert instance_pins(vtoi, "xnbypass")[1] == "vi_rst"
    assert [line.split()[0] for line in vtoi.splitlines() if " copy_track " in f" {line} "
            and not line.startswith((".subckt", "*"))] == ["xncopybypass"]


def test_ring_bench_shorts_both_gate_filters_of_the_v_to_i():
    # Its steps of vi take nanoseconds, and a filtered gate would carry each step's kick for tens of us
    vtoi = (ROOT / "circuits" / "vtoi.spice").read_text()
    ports = vtoi.splitlines()[0].split()[2:]
    pins = dict(zip(ports, instance_pins((ROOT / "benches" / "ring.sp").read_text(), "xvtoi")[:-1]))
    assert pins["vi_rst"] == pins["copy_track"] == pins["vdd"] == "vdd"


def test_code_out_of_range_fails():
    with pytest.raises(ValueError, match="trim code 16"):
        decks.code_levels({"trim": 16})
    with pytest.raises(ValueError, match="band code -1"):
        decks.code_levels({"band": -1})


def deck_lines(bench, steps, **settings):
    return bench.deck("test", "r1 a 0 1k", steps, **settings).splitlines()


def test_deck_alters_only_the_pins_that_change(tmp_path):
    bench = Bench(tmp_path, "header.spice", "blocks.spice", VDD)
    steps = [Step("first", 10e-9, ["v(a)"], {"trim": 8}), Step("second", 10e-9, ["v(a)"], {"trim": 9})]
    lines = deck_lines(bench, steps)
    assert "vcode_trim3 trim3 0 dc 1.8" in lines and "vcode_trim0 trim0 0 dc 0.0" in lines
    alters = [line for line in lines if line.startswith("alter vcode")]
    assert alters == ["alter vcode_trim0 dc = 1.8"]
    runs = [index for index, line in enumerate(lines) if line.startswith("tran")]
    assert len(runs) == 2 and runs[0] < lines.index(alters[0]) < runs[1]
    assert lines[runs[0]] == "tran 2.5000e-11 1.000000e-08 0 2.5000e-11"
    assert "wrdata second.txt v(a)" in lines


def test_tied_codes_come_from_the_tie_cell(tmp_path):
    bench = Bench(tmp_path, "header.spice", "blocks.spice", VDD)
    codes = {"band": 1, "inj_en": 1}
    lines = deck_lines(bench, [Step("run", 10e-9, ["v(a)"], codes)], tied=codes)
    assert "vtie_band0 band0 one dc 0" in lines and "vtie_band1 band1 zero dc 0" in lines
    assert not any(line.startswith(("vcode", "alter vcode")) for line in lines)
    with pytest.raises(ValueError, match="other than the tied"):
        deck_lines(bench, [Step("run", 10e-9, ["v(a)"], {"band": 2})], tied=codes)


def test_step_scale_halves_every_step(tmp_path):
    bench = Bench(tmp_path, "header.spice", "blocks.spice", VDD, step_scale=0.5)
    lines = deck_lines(bench, [Step("run", 10e-9, ["v(a)"])], tmax=10e-12)
    assert "tran 5.0000e-12 1.000000e-08 0 5.0000e-12" in lines


def test_session_without_steps_or_supply_fails(tmp_path):
    with pytest.raises(ValueError, match="no steps"):
        Bench(tmp_path, "h", "n", VDD).deck("empty", "", [])
    with pytest.raises(ValueError, match="positive"):
        Bench(tmp_path, "h", "n", 0.0)


def test_ring_start_puts_the_stages_45_degrees_apart():
    line = decks.ring_start("xcore.", VDD)
    values = dict(item.split("=") for item in line[4:].split())
    assert float(values["v(xcore.p0)"]) == pytest.approx(VDD * 0.55, abs=1e-3)     # nudged off the crossing
    assert float(values["v(xcore.p2)"]) == pytest.approx(0.0, abs=1e-3)
    assert float(values["v(xcore.n2)"]) == pytest.approx(VDD, abs=1e-3)


def test_divider_start_sets_every_flip_flop_of_divn_to_one():
    line = decks.divider_start("xcore.xdivn.", 1.71)
    assert line.startswith(".ic ")
    values = dict(item.split("=") for item in line[4:].split())
    assert len(values) == 4 * 6
    for flip_flop in ("xq1", "xq2", "xq3", "xq4", "xq5", "xretime"):
        node = f"v(xcore.xdivn.{flip_flop}."
        assert float(values[node + "a_891_413#)"]) == pytest.approx(1.71)     # slave, drives Q
        assert float(values[node + "a_1059_315#)"]) == pytest.approx(0.0)
        assert float(values[node + "a_634_159#)"]) == pytest.approx(1.71)     # master, as the slave
        assert float(values[node + "a_466_413#)"]) == pytest.approx(0.0)
    with pytest.raises(ValueError, match="can't be set"):
        decks.divider_start("xcore.xdivn.", 0.0)


@pytest.mark.parametrize("vdd, prefix, message", [(float("nan"), "xcore.xdivn.", "can't be set"),
                                                  (-1.8, "xcore.xdivn.", "can't be set"),
                                                  (1.8, "xcore.xdivn", "does not end in a dot")])
def test_divider_start_of_a_garbled_supply_or_prefix_fails(vdd, prefix, message):
    with pytest.raises(ValueError, match=message):
        decks.divider_start(prefix, vdd)


# DIVIDER START

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/missing")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def kit_transistors(cell):
    """(drain, gate, source, model) of every transistor in one of the kit's cells."""
    if not KIT_CELLS.is_file():
        raise AssertionError(f"the kit's cell netlist is missing ({KIT_CELLS})")
    lines = KIT_CELLS.read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell} ")))
    body = lines[start + 1:lines.index(".ends", start)]
    return [(words[1], words[2], words[3], words[5]) for words in (line.split() for line in body)]


def driven_by(transistors, node):
    """The gate of the static inverter that drives node, or None."""
    pulls = {}
    for drain, gate, source, model in transistors:
        for rail, other in ((drain, source), (source, drain)):
            if other == node and rail in ("VPWR", "VGND"):
                pulls.setdefault(gate, set()).add(rail)
    gates = [gate for gate, rails in pulls.items() if rails == {"VPWR", "VGND"}]
    return gates[0] if len(gates) == 1 else None


def test_divider_start_holds_a_consistent_one_in_the_kits_flip_flop():
    flip_flop = kit_transistors("sky130_fd_sc_hd__dfxtp_1")
    one = decks.FLIP_FLOP_ONE
    assert driven_by(flip_flop, "Q") == "a_1059_315#" and one["a_1059_315#"] == 0
    assert driven_by(flip_flop, "a_1059_315#") == "a_891_413#" and one["a_891_413#"] == 1
    assert driven_by(flip_flop, "a_634_159#") == "a_466_413#" and one["a_466_413#"] == 1 - one["a_634_159#"]
    # Master and slave meet through one transmission gate, so they must agree
    joins = {model for drain, gate, source, model in flip_flop if {drain, source} == {"a_634_159#", "a_891_413#"}}
    assert len(joins) == 2 and one["a_634_159#"] == one["a_891_413#"]


DIVN = ROOT / "circuits" / "divn.spice"
GATES = {"sky130_fd_sc_hd__a222oi_1": lambda a1, a2, b1, b2, c1, c2: 1 - ((a1 & a2) | (b1 & b2) | (c1 & c2)),
         "sky130_fd_sc_hd__and2_1": lambda a, b: a & b,
         "sky130_fd_sc_hd__or2b_1": lambda a, b_n: a | (1 - b_n),
         "sky130_fd_sc_hd__nor2_1": lambda a, b: 1 - (a | b),
         "sky130_fd_sc_hd__buf_2": lambda a: a}


def divn_cells():
    """Flip-flops as (clock, d, q) and gates as (function, inputs, output) of divn's netlist."""
    flip_flops, gates = {}, []
    for line in DIVN.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        pins, cell = words[1:-1], words[-1]
        if cell == "sky130_fd_sc_hd__dfxtp_1":
            flip_flops[words[0]] = (pins[0], pins[1], pins[-1])
        elif cell in GATES:
            gates.append((GATES[cell], pins[:-5], pins[-1]))
        else:
            raise AssertionError(f"divn holds a cell the test has no function for: {cell}")
    return flip_flops, gates


def divn_clocks_to_fb_rises(state, ratio, rises=2, limit=40):
    """Clock edges from the given flip-flop outputs to each of fb's first rises, at a ratio code."""
    flip_flops, gates = divn_cells()
    nets = {"vss": 0, "vdd": 1, "ratio0": ratio & 1, "ratio1": ratio >> 1}

    def settle():
        for _ in gates:
            for function, inputs, output in gates:
                nets[output] = function(*(nets[pin] for pin in inputs))

    for name, (_, _, q) in flip_flops.items():
        nets[q] = state[name]
    settle()
    found = []
    for clock in range(1, limit + 1):
        before = nets["fb"]
        captured = {q: nets[d] for _, d, q in flip_flops.values()}
        nets.update(captured)
        settle()
        if nets["fb"] and not before:
            found.append(clock)
            if len(found) == rises:
                return found
    raise AssertionError(f"fb rose {len(found)} times in {limit} clocks")


def divider_start_state():
    values = dict(item.split("=") for item in decks.divider_start("x.", VDD)[4:].split())
    return {flip_flop: round(float(values[f"v(x.{flip_flop}.a_891_413#)"]) / VDD)
            for flip_flop in decks.DIVIDER_FLIP_FLOPS}


def test_divider_start_names_every_flip_flop_of_divn():
    assert sorted(divn_cells()[0]) == sorted(decks.DIVIDER_FLIP_FLOPS)


def test_divider_start_gives_the_first_fb_rise_at_the_ninth_clock():
    ratio = registers.ratio_code()
    assert divn_clocks_to_fb_rises(divider_start_state(), ratio) == [9, 17]
    assert decks.RATIO == 2 * 8


def test_divider_start_gives_the_latest_first_fb_rise_of_every_state():
    ratio = registers.ratio_code()
    flip_flops = sorted(decks.DIVIDER_FLIP_FLOPS)
    firsts = {}
    for bits in itertools.product((0, 1), repeat=len(flip_flops)):
        firsts[bits] = divn_clocks_to_fb_rises(dict(zip(flip_flops, bits)), ratio, rises=1)[0]
    assert max(firsts.values()) == 9
    assert firsts[tuple(divider_start_state()[name] for name in flip_flops)] == 9
    # The state that follows an fb rise in the counting cycle gives a whole count only
    after_rise = dict(divider_start_state(), xq1=0)
    assert divn_clocks_to_fb_rises(after_rise, ratio)[0] == 8


def test_first_fb_rise_from_the_divider_start_places_the_reference_after_the_prime():
    # The ninth clk edge comes at least eight div2 periods after the start
    earliest_fb = 8 * 2 / decks.F_TARGET
    assert earliest_fb == pytest.approx(20e-9)
    assert earliest_fb - 3e-9 > decks.PRIME_END + decks.PRIME_CLEARANCE == pytest.approx(16.3e-9)


class SessionRecorder(Bench):
    """A bench that keeps what a session was asked for instead of running it."""

    def __init__(self):
        super().__init__("unused", "h", "n", VDD)
        self.calls = []

    def session(self, name, body, steps, **settings):
        self.calls.append((steps, settings))
        return {"run": {}}


@pytest.mark.parametrize("primed", [True, False])
def test_core_session_starts_the_dividers_and_guards_the_prime_only_when_primed(primed):
    bench = SessionRecorder()
    core.core_session(bench, "run", 1e-12, 1.76e-9, [Step("run", 1e-9, ["v(fb)"], {"band": 3})], 1.0,
                      primed=primed)
    steps, settings = bench.calls[0]
    assert ("v(xcore.xdivn.xretime.a_891_413#)=1.800" in settings["ic"]) == primed
    assert settings["ic"].count(".ic ") == (3 if primed else 2)
    earliest = decks.PRIME_END + decks.PRIME_CLEARANCE if primed else 1e-9
    assert f"if reference_delay < {earliest:.4e}" in steps[0].after


def test_transistor_run_starts_vrr_at_the_given_supply(monkeypatch):
    asked = {}

    def recorded(bench, name, offset, replica, steps, vi, **settings):
        asked.update(settings, offset=offset, replica=replica, vi=vi)
        return {"transistor": {"time": np.zeros(3)}}

    monkeypatch.setattr(transistor, "core_session", recorded)
    bench = Bench("unused", "h", "n", VDD)
    transistor.transistor_run(bench, {"band": 3}, 1.09, 1.07, 0.9608, 1.76e-9, 2.7e-12)
    assert asked["extra_ic"] == " v(xcore.vp)=1.070000 v(xcore.xpulsegen.vrr)=0.960800"
    assert asked["primed"] and asked["offset"] == 2.7e-12 and asked["replica"] == 1.76e-9 and asked["vi"] == 1.09


class DeckRecorder(Bench):
    """A bench that writes each session's deck text instead of running it."""

    def __init__(self, pfd_is_transistors=True):
        super().__init__("unused", "header.spice", "blocks.spice", VDD, pfd_is_transistors=pfd_is_transistors)
        self.decks = []

    def session(self, name, body, steps, **settings):
        self.decks.append(self.deck(name, body, steps, **settings))
        return {"transistor": {"time": np.zeros(3)}}


def test_transistor_deck_starts_vi_vp_vrr_the_pfd_ring_and_divn():
    bench = DeckRecorder()
    transistor.transistor_run(bench, {"band": 3}, 1.09, 1.07, 0.9608, 1.76e-9, 2.7e-12)
    lines = bench.decks[0].splitlines()
    starts = [line for line in lines if line.startswith(".ic ")]
    assert starts == [".ic v(xcore.vi)=1.090000 v(xcore.vp)=1.070000 v(xcore.xpulsegen.vrr)=0.960800 "
                      "v(xcore.xpfd.rstb)=0",
                      decks.ring_start("xcore.", VDD), decks.divider_start("xcore.xdivn.", VDD)]
    assert lines.index(starts[-1]) < lines.index(".control")
    assert "v(xcore.xdivn.xq1.a_891_413#)=1.800 v(xcore.xdivn.xq1.a_1059_315#)=0.000" in starts[2]
    assert starts[2].count("=1.800") == 12 and starts[2].count("=0.000") == 12
    assert any(line.startswith("vprime ref_prime 0 pulse(") for line in lines)
    assert "if reference_delay < 1.6300e-08" in lines


def test_transistor_deck_without_a_transistor_pfd_leaves_its_reset_free():
    bench = DeckRecorder(pfd_is_transistors=False)
    transistor.transistor_run(bench, {"band": 3}, 1.09, 1.07, 0.9608, 1.76e-9, 2.7e-12)
    starts = [line for line in bench.decks[0].splitlines() if line.startswith(".ic ")]
    assert starts[0] == ".ic v(xcore.vi)=1.090000 v(xcore.vp)=1.070000 v(xcore.xpulsegen.vrr)=0.960800"
    assert starts[2] == decks.divider_start("xcore.xdivn.", VDD)


@pytest.mark.parametrize("vrr, replica, message", [(float("nan"), 1.76e-9, "replica supply"),
                                                   (0.0, 1.76e-9, "replica supply"),
                                                   (1.9, 1.76e-9, "replica supply"),
                                                   (1.76e-9, 0.9608, "replica delay"),
                                                   (0.9608, float("nan"), "replica delay")])
def test_transistor_run_from_a_garbled_supply_or_delay_fails_before_any_session(vrr, replica, message):
    bench = DeckRecorder()
    with pytest.raises(CalibrationError, match=message):
        transistor.transistor_run(bench, {"band": 3}, 1.09, 1.07, vrr, replica, 2.7e-12)
    assert bench.decks == []


# PULSE TIMING


def trim_wave(pulse_rise, pulse_fall, extra_rises=(), extra_falls=()):
    time = grid(30e-9)
    return {"time": time,
            "v(ref_source)": levels(time, [5e-9, 25e-9], [15e-9]),
            "v(inj)": levels(time, [*extra_rises, pulse_rise], [*extra_falls, pulse_fall])}


def test_pulse_timing_reads_the_second_reference_cycle():
    wave = trim_wave(25.75e-9, 26.02e-9, extra_rises=[5.7e-9], extra_falls=[5.9e-9])
    centre, width = preset_runs.pulse_timing(wave, VDD)
    assert centre == pytest.approx(885e-12, abs=0.2e-12)
    assert width == pytest.approx(270e-12, abs=0.2e-12)


def test_pulse_timing_keeps_centre_and_width_apart():
    narrow = preset_runs.pulse_timing(trim_wave(25.8e-9, 25.9e-9), VDD)
    wide = preset_runs.pulse_timing(trim_wave(25.7e-9, 26.0e-9), VDD)
    assert narrow[0] == pytest.approx(wide[0], abs=0.2e-12)
    assert wide[1] == pytest.approx(3 * narrow[1], rel=1e-3)


def test_pulse_timing_without_a_pulse_fails():
    wave = trim_wave(25.75e-9, 26.02e-9)
    wave["v(inj)"] = np.zeros_like(wave["time"])
    with pytest.raises(CalibrationError, match="no injection pulse"):
        preset_runs.pulse_timing(wave, VDD)
    wave = trim_wave(25.75e-9, 26.02e-9)
    wave["v(ref_source)"] = levels(wave["time"], [5e-9], [15e-9])
    with pytest.raises(CalibrationError, match="fewer than two"):
        preset_runs.pulse_timing(wave, VDD)


def replica_wave(delays):
    time = grid(110e-9, 2e-12)
    source = 1.05e-9 + np.arange(5) * decks.T_REFERENCE
    pfd = [edge + delay for edge, delay in zip(source, delays) if delay is not None]
    return {"time": time, "v(ref_source)": levels(time, source, source + 10e-9),
            "v(ref_pfd)": levels(time, pfd, [edge + 10e-9 for edge in pfd])}


def test_replica_delay_skips_the_settling_edges():
    wave = replica_wave([2.5e-9, 1.72e-9, 1.74e-9, 1.72e-9, 1.74e-9])
    assert core.replica_delay(wave, VDD) == pytest.approx(1.73e-9, abs=0.1e-12)


def test_replica_delay_fails_when_ref_pfd_stops():
    wave = replica_wave([1.7e-9, 1.7e-9, None, None, 1.7e-9])
    with pytest.raises(CalibrationError, match="followed 2 of 4"):
        core.replica_delay(wave, VDD)
    wave["v(ref_pfd)"] = np.zeros_like(wave["time"])
    with pytest.raises(CalibrationError, match="no reference or ref_pfd"):
        core.replica_delay(wave, VDD)


def supply_wave(levels_after, dip=0.05):
    """vrr that takes a new level a nanosecond after every reference edge, and dips by dip for the
    nanosecond that follows each edge, as the stage copy draws on it."""
    time = grid(110e-9, 2e-12)
    source = 1.05e-9 + np.arange(5) * decks.T_REFERENCE
    vrr = np.full_like(time, 1.16)
    for edge, level in zip(source, levels_after):
        vrr[time > edge + 1e-9] = level
    for edge in source:
        vrr[(time > edge - 20e-12) & (time < edge + 1e-9)] -= dip
    return {"time": time, "v(ref_source)": levels(time, source, source + 10e-9), "v(vrr)": vrr}


def test_replica_supply_reads_vrr_before_the_edges_after_two_cycles():
    # Before the edges at 41, 61 and 81 ns vrr holds the levels set after 21, 41 and 61 ns
    wave = supply_wave([1.02, 0.970, 0.962, 0.958, 0.95])
    assert core.replica_supply(wave, VDD) == pytest.approx((0.970 + 0.962 + 0.958) / 3, abs=1e-6)
    rising = supply_wave([1.02, 0.958, 0.962, 0.970, 0.95])
    assert core.replica_supply(rising, VDD) == pytest.approx((0.958 + 0.962 + 0.970) / 3, abs=1e-6)
    assert core.replica_supply(wave, VDD, settle=70e-9) == pytest.approx(0.958, abs=1e-6)


def test_replica_supply_of_a_missing_or_broken_record_fails():
    wave = supply_wave([1.02, 0.970, 0.962, 0.958, 0.95])
    with pytest.raises(CalibrationError, match="no reference edge after 90 ns"):
        core.replica_supply(wave, VDD, settle=90e-9)
    flat = dict(wave, **{"v(ref_source)": np.zeros_like(wave["time"])})
    with pytest.raises(CalibrationError, match="no reference edge"):
        core.replica_supply(flat, VDD)
    with pytest.raises(CalibrationError, match="wrote no v\\(vrr\\)"):
        core.replica_supply({key: value for key, value in wave.items() if key != "v(vrr)"}, VDD)
    broken = dict(wave, **{"v(vrr)": np.where(wave["time"] > 50e-9, np.nan, wave["v(vrr)"])})
    with pytest.raises(CalibrationError, match="not finite"):
        core.replica_supply(broken, VDD)


# PUMP AND SENSOR ZEROS


def test_pump_zero_interpolates_between_the_runs():
    assert preset_runs.pump_zero([-40e-12, 40e-12], [-30e-3, 10e-3]) == pytest.approx(20e-12, abs=1e-18)
    assert preset_runs.pump_zero([-40e-12, 40e-12], [-10e-3, 30e-3]) == pytest.approx(-20e-12, abs=1e-18)


def test_pump_zero_refuses_a_falling_charge_or_swapped_skews():
    with pytest.raises(CalibrationError, match="does not rise"):
        preset_runs.pump_zero([-40e-12, 40e-12], [10e-3, -30e-3])
    with pytest.raises(CalibrationError, match="not in order"):
        preset_runs.pump_zero([40e-12, -40e-12], [10e-3, -30e-3])
    for garbled in ([np.nan, 10e-3], [-30e-3, np.inf]):
        with pytest.raises(CalibrationError, match="moved vi"):
            preset_runs.pump_zero([-40e-12, 40e-12], garbled)


def test_sensor_flip_takes_the_midpoint_of_the_first_change():
    tried = np.array([-6, -2, 2, 6]) * 1e-12
    assert preset_runs.sensor_flip(tried, [0, 0, 1, 1]) == pytest.approx(0.0, abs=1e-18)
    assert preset_runs.sensor_flip(tried, [0, 1, 1, 1]) == pytest.approx(-4e-12)
    assert preset_runs.sensor_flip(tried, [0, 0, 0, 1]) == pytest.approx(4e-12)


def test_sensor_flip_without_a_bracket_is_none():
    tried = np.array([-6, -2, 2, 6]) * 1e-12
    assert preset_runs.sensor_flip(tried, [1, 1, 1, 1]) is None
    assert preset_runs.sensor_flip(tried, [0, 0, 0, 0]) is None
    assert preset_runs.sensor_flip(tried, [1, 1, 0, 0]) is None


def test_sensor_flip_refuses_garbled_input():
    with pytest.raises(CalibrationError, match="3 skews and 4 readings"):
        preset_runs.sensor_flip([1e-12, 2e-12, 3e-12], [0, 0, 1, 1])
    with pytest.raises(CalibrationError, match="do not increase"):
        preset_runs.sensor_flip([2e-12, 1e-12], [0, 1])


def comparator(flip):
    """Readings of a comparator that flips at the given lateness, for the offsets asked for."""
    def read(readings):
        while True:
            offsets, found = preset_runs.sensor_search(readings)
            if found is not None:
                return found
            readings.update((float(offset), bool(offset > flip)) for offset in offsets)
    return read


# Three runs between the first skews, seven beside them
@pytest.mark.parametrize("flip, runs", [(10.1e-12, 3), (11.3e-12, 3), (13.9e-12, 3), (6.5e-12, 7), (9.9e-12, 7),
                                        (14.1e-12, 7), (17.2e-12, 7)])
def test_sensor_search_brackets_a_near_flip_to_2_ps(flip, runs):
    readings = {}
    found, reach = comparator(flip)(readings)
    assert len(readings) == runs
    assert reach == pytest.approx(1e-12)
    assert abs(found - flip) <= reach + 1e-18


@pytest.mark.parametrize("flip, reach", [(21.5e-12, 2e-12), (50e-12, 5e-12), (2e-12, 2e-12), (-3e-12, 2e-12),
                                         (-30e-12, 5e-12)])
def test_sensor_search_follows_a_far_flip_either_way_within_eight_runs(flip, reach):
    readings = {}
    found, half = comparator(flip)(readings)
    assert len(readings) == 8
    assert half == pytest.approx(reach)
    assert abs(found - flip) <= half + 1e-18


def test_sensor_search_fails_when_the_readings_never_flip():
    for level in (False, True):
        readings = {}
        offsets, _ = preset_runs.sensor_search(readings)
        readings.update((float(offset), level) for offset in offsets)
        offsets, _ = preset_runs.sensor_search(readings)
        assert np.all(offsets > 14e-12) if not level else np.all(offsets < 10e-12)
        readings.update((float(offset), level) for offset in offsets)
        with pytest.raises(CalibrationError, match="do not flip"):
            preset_runs.sensor_search(readings)


def test_sensor_search_reads_the_same_flip_whatever_the_order_of_the_readings():
    forward = {6e-12: False, 10e-12: False, 14e-12: True, 18e-12: True, 12e-12: True}
    backward = dict(reversed(list(forward.items())))
    assert preset_runs.sensor_search(forward)[1] == pytest.approx((11e-12, 1e-12))
    assert preset_runs.sensor_search(backward)[1] == pytest.approx((11e-12, 1e-12))
    later = {6e-12: False, 10e-12: False, 14e-12: False, 18e-12: True, 16e-12: False}
    assert preset_runs.sensor_search(later)[1] == pytest.approx((17e-12, 1e-12))


def test_sensor_search_refuses_falling_or_garbled_readings():
    with pytest.raises(CalibrationError, match="fall as fb grows later"):
        preset_runs.sensor_search({6e-12: True, 10e-12: False, 14e-12: True, 18e-12: True})
    with pytest.raises(CalibrationError, match="fall as fb grows later"):
        preset_runs.sensor_search({6e-12: True, 10e-12: True, 14e-12: False, 18e-12: False})
    for garbled in (2, 0.5, None):
        with pytest.raises(CalibrationError, match="not 0 or 1"):
            preset_runs.sensor_search({6e-12: False, 10e-12: garbled, 14e-12: True, 18e-12: True})


def test_drift_reading_takes_a_rail_and_refuses_a_level_between():
    assert preset_runs.drift_reading({"v(drift)": np.array([0.0, 1.79])}, VDD) is True
    assert preset_runs.drift_reading({"v(drift)": np.array([1.8, 0.05])}, VDD) is False
    with pytest.raises(CalibrationError, match="not at a rail"):
        preset_runs.drift_reading({"v(drift)": np.array([0.0, 0.9])}, VDD)
    with pytest.raises(CalibrationError, match="no drift output"):
        preset_runs.drift_reading({"v(sense)": np.array([0.9])}, VDD)


def test_sense_swing_takes_the_extremes_of_every_run_in_either_order():
    first = {"v(sense)": np.array([1.08, 1.03, 1.07])}
    second = {"v(sense)": np.array([1.08, 1.10, 1.13])}
    for waves in ([first, second], [second, first]):
        swing = preset_runs.sense_swing(waves, 1.08)
        assert swing["low"] == pytest.approx(1.03) and swing["high"] == pytest.approx(1.13)
        assert swing["below"] == pytest.approx(0.05) and swing["above"] == pytest.approx(0.05)
    with pytest.raises(CalibrationError, match="no sense voltage"):
        preset_runs.sense_swing([first, {"v(drift)": np.array([0.0])}], 1.08)
    with pytest.raises(CalibrationError, match="no sense voltage"):
        preset_runs.sense_swing([], 1.08)
    with pytest.raises(CalibrationError, match="not finite"):
        preset_runs.sense_swing([{"v(sense)": np.array([1.0, np.nan])}], 1.08)


def sensor_bench(monkeypatch, folder, pump, flip, slope=2.8e9, spoil=None):
    """A bench whose pump runs move vi in proportion to fb's lateness from the pump's zero, and whose
    comparator reads sense, which moves by slope a second of lateness from the flip. spoil, when
    given, rewrites the first sense run's wave."""
    asked = []

    def runs(bench, name, skews, vmid, hold, stop):
        asked.append((hold, list(skews), stop))
        time = grid(stop, 1e-9)
        waves = []
        for skew in skews:
            late = time > 4e-9
            vi = vmid + 0.1e9 * (skew - pump) * late * time / stop
            sense = vmid + slope * (skew - flip) * (time > preset_runs.RESET_RELEASE)
            drift = np.full_like(time, VDD if sense[-1] > vmid else 0.0)
            waves.append({"time": time, "v(vi)": vi, "v(sense)": sense, "v(vmid)": np.full_like(time, vmid),
                          "v(drift)": drift})
        if spoil and hold:
            spoil(waves[0])
        return waves

    monkeypatch.setattr(preset_runs, "sensor_runs", runs)
    return Bench(folder, "header.spice", "blocks.spice", VDD), asked


def test_sensor_zeros_reads_both_zeros_and_the_swing(monkeypatch, capsys, tmp_path):
    bench, asked = sensor_bench(monkeypatch, tmp_path, pump=2.7e-12, flip=13.9e-12)
    sensor = preset_runs.sensor_zeros(bench, 1.08)
    assert sensor["pump"] == pytest.approx(2.7e-12, abs=1e-15)
    assert abs(sensor["zero"] - 13.9e-12) <= 1e-12 and sensor["runs"] == 3
    assert [hold for hold, _, _ in asked] == [0, 1, 1]
    assert asked[0][2] == pytest.approx(72e-9) and asked[1][2] == pytest.approx(337e-9)
    assert sensor["swing"]["below"] == pytest.approx(2.8e9 * (13.9e-12 - 12.7e-12))
    assert sensor["swing"]["above"] == pytest.approx(2.8e9 * (16.7e-12 - 13.9e-12))
    preset_runs.print_sensor(sensor, VDD, 0.25)
    printed = capsys.readouterr().out
    assert "sensor_offset_ps = 11." in printed and "stays inside the window" in printed


@pytest.mark.parametrize("pump, flip, offset, reach", [(-4e-12, -9e-12, "-6.0", 2e-12), (3e-12, 33e-12, "30.0", 2e-12),
                                                     (-5e-12, 7.3e-12, "13.0", 1e-12)])
def test_sensor_zeros_reads_an_offset_of_either_sign(monkeypatch, capsys, tmp_path, pump, flip, offset, reach):
    bench, _ = sensor_bench(monkeypatch, tmp_path, pump=pump, flip=flip)
    sensor = preset_runs.sensor_zeros(bench, 1.08)
    assert sensor["pump"] == pytest.approx(pump, abs=1e-15)
    assert sensor["reach"] == pytest.approx(reach)
    assert abs(sensor["zero"] - flip) <= sensor["reach"] + 1e-18
    assert np.sign(sensor["zero"] - sensor["pump"]) == np.sign(flip - pump)
    preset_runs.print_sensor(sensor, VDD, 0.25)
    assert f"sensor_offset_ps = {offset}\n" in capsys.readouterr().out


def test_sensor_zeros_fails_on_a_garbled_sense_run(monkeypatch, tmp_path):
    def between(wave):
        wave["v(drift)"][-1] = 0.9

    def lost(wave):
        wave["v(drift)"][-1] = np.nan

    def missing(wave):
        del wave["v(drift)"]

    def cut(wave):
        wave["v(sense)"] = wave["v(sense)"][:0]

    for spoil, message in ((between, "not at a rail"), (lost, "not at a rail"), (missing, "no drift output"),
                           (cut, "no sense voltage")):
        bench, _ = sensor_bench(monkeypatch, tmp_path, pump=2.7e-12, flip=13.9e-12, spoil=spoil)
        with pytest.raises(CalibrationError, match=message):
            preset_runs.sensor_zeros(bench, 1.08)


def test_sensor_zeros_fails_on_a_garbled_pump_run(monkeypatch, tmp_path):
    def lost(wave):
        wave["v(vi)"][-1] = np.nan

    bench, _ = sensor_bench(monkeypatch, tmp_path, pump=2.7e-12, flip=13.9e-12)
    runs = preset_runs.sensor_runs

    def garbled(bench, name, skews, vmid, hold, stop):
        waves = runs(bench, name, skews, vmid, hold, stop)
        if not hold:
            lost(waves[1])
        return waves

    monkeypatch.setattr(preset_runs, "sensor_runs", garbled)
    with pytest.raises(CalibrationError, match="moved vi"):
        preset_runs.sensor_zeros(bench, 1.08)


def test_sensor_zeros_fails_when_the_comparator_never_flips(monkeypatch, tmp_path):
    bench, asked = sensor_bench(monkeypatch, tmp_path, pump=2.7e-12, flip=500e-12)
    with pytest.raises(CalibrationError, match="do not flip"):
        preset_runs.sensor_zeros(bench, 1.08)
    assert sum(len(skews) for hold, skews, _ in asked if hold) == 5


def test_print_sensor_names_the_clipped_side(capsys):
    swing = {"low": 0.80, "high": 1.35, "below": 0.28, "above": 0.27}
    sensor = {"zero": 14e-12, "pump": 3e-12, "reach": 1e-12, "runs": 5, "vmid": 1.08, "swing": swing,
              "readings": {6e-12: False, 10e-12: True}}
    preset_runs.print_sensor(sensor, VDD, 0.25)
    printed = capsys.readouterr().out
    assert "clips, 30.0 mV past the window's bottom and 20.0 mV past the window's top" in printed


# WHOLE CORE


def core_wave(drift, delay, cycles=6, start=25e-9, offset=0.0):
    time = grid(start + (cycles + 0.5) * decks.T_REFERENCE, 2e-12)
    reference = start + np.arange(cycles) * decks.T_REFERENCE
    feedback = reference + offset + drift * np.arange(cycles)
    crossings = np.concatenate([feedback - delay, feedback - delay + 1.25e-9])
    difference = levels(time, crossings, crossings + 0.625e-9) - VDD / 2
    return {"time": time,
            "v(xcore.ref_pfd)": levels(time, reference, reference + 10e-9),
            "v(fb)": levels(time, feedback, feedback + 10e-9),
            "v(xcore.p1)": difference, "v(xcore.n1)": np.zeros_like(time)}


@pytest.mark.parametrize("drift", [-4e-12, 9e-12])
def test_drift_and_delay_known_answer(drift):
    measured, delay = core.drift_and_delay(core_wave(drift, 800e-12, offset=30e-12), VDD)
    assert measured == pytest.approx(drift, abs=0.05e-12)
    assert delay == pytest.approx(800e-12, abs=0.5e-12)


def test_drift_ignores_a_short_first_count_and_refuses_a_later_one():
    time = grid(150e-9, 2e-12)
    feedback = [9e-9, 16.6e-9, 36.6e-9, 56.6e-9, 76.6e-9, 96.6e-9]
    wave = {"time": time, "v(fb)": levels(time, feedback, [edge + 3e-9 for edge in feedback]),
            "v(xcore.p1)": levels(time, [edge - 0.8e-9 for edge in feedback], [edge - 0.2e-9 for edge in feedback]),
            "v(xcore.n1)": np.full_like(time, VDD / 2)}
    drift, delay = core.drift_and_delay(wave, VDD)
    assert drift == pytest.approx(0.0, abs=0.05e-12)
    assert delay == pytest.approx(800e-12, abs=0.5e-12)
    feedback[3] -= 2.5e-9
    wave["v(fb)"] = levels(time, feedback, [edge + 3e-9 for edge in feedback])
    with pytest.raises(CalibrationError, match="did not count"):
        core.drift_and_delay(wave, VDD)


def test_injected_errors_give_fb_minus_ref_pfd():
    stop = 25e-9 + 6 * decks.T_REFERENCE
    errors = core.injected_errors(core_wave(0.0, 800e-12, offset=-70e-12), VDD, stop)
    assert errors == pytest.approx(np.full(6, -70e-12), abs=0.05e-12)


def test_fb_before_the_first_reference_fails():
    wave = core_wave(0.0, 800e-12)
    time = wave["time"]
    wave["v(fb)"] = levels(time, [5e-9, 25e-9, 45e-9], [15e-9, 35e-9, 55e-9])
    with pytest.raises(CalibrationError, match="before the first reference"):
        core.injected_errors(wave, VDD, 140e-9)


def test_tuning_parabola_root_and_slope():
    offsets = np.array([0.0, 0.05, 0.07])
    found = 780e6 + 400e6 * offsets + 200e6 * offsets ** 2
    offset, slope = preset_runs.vi_for_target(offsets, found, 0.05)
    assert 780e6 + 400e6 * offset + 200e6 * offset ** 2 == pytest.approx(800e6, rel=1e-9)
    assert slope == pytest.approx(400e6 + 400e6 * offset, rel=1e-6)
    with pytest.raises(CalibrationError, match="no vi gives"):
        preset_runs.vi_for_target(offsets, 700e6 - 1e9 * offsets ** 2, 0.05)


# COMPARISON WITH THE MODEL


LOOP = {"i_int": 6.3e-6, "boost": 3.9, "i_prop": 20.4e-6, "prop_cut": 0.26, "r_p": 19.1e3, "c_p": 0.6e-12,
        "c_i": 9.9e-12}


def test_model_parameters_fill_unmeasured_bands_and_keep_the_band():
    parameters = comparison.model_parameters(5, {4: 760e6, 5: 820e6, 6: 930e6}, 0.99, (380e6, 340e6), (260e6, 250e6), 0.9, 2e-12,
                                             LOOP,
                                          beta=0.28, trim_step=30e-12, aligning_code=4.3, sensor_offset=3e-12)
    frequencies = parameters.band_frequencies
    assert frequencies[5] == pytest.approx(0.99 * 820e6)
    assert frequencies[7] == pytest.approx(0.99 * 930e6 * 1.12)
    assert frequencies[0] == pytest.approx(0.99 * 760e6 / 1.12 ** 4)
    assert parameters.kv_vi == (380e6, 340e6) and parameters.kv_vp == (260e6, 250e6)
    assert parameters.beta == 0.28 and parameters.pump_zero == 2e-12
    assert (parameters.i_int, parameters.boost, parameters.i_prop) == (6.3e-6, 3.9, 20.4e-6)
    assert parameters.prop_cut == 0.26
    assert (parameters.r_p, parameters.c_p, parameters.c_i) == (19.1e3, 0.6e-12, 9.9e-12)
    with pytest.raises(KeyError, match="prop_cut"):
        comparison.model_parameters(5, {5: 820e6}, 1.0, (360e6,) * 2, (360e6,) * 2, 0.9, 2e-12,
                                    {key: value for key, value in LOOP.items() if key != "prop_cut"})
    with pytest.raises(CalibrationError, match="nearest band is 6"):
        comparison.model_parameters(5, {5: 700e6, 6: 790e6}, 1.0, (360e6,) * 2, (360e6,) * 2, 0.9, 2e-12, LOOP)
    with pytest.raises(CalibrationError, match="band 3 has no"):
        comparison.model_parameters(3, {5: 800e6}, 1.0, (360e6,) * 2, (360e6,) * 2, 0.9, 2e-12, LOOP)


def test_model_start_takes_vi_and_vp_from_their_rests():
    start = comparison.model_start({"vi": 0.962, "vp": 0.931, "vmid": 0.9}, 0.95, 0.006)
    assert start["vi_offset"] == pytest.approx(0.012, abs=1e-12)
    assert start["residual"] == pytest.approx(0.025, abs=1e-12)
    below = comparison.model_start({"vi": 0.938, "vp": 0.88, "vmid": 0.9}, 0.95, -0.004)
    assert below["vi_offset"] == pytest.approx(-0.012, abs=1e-12)
    assert below["residual"] == pytest.approx(-0.016, abs=1e-12)
    with pytest.raises(MeasurementError, match="not finite"):
        comparison.model_start({"vi": np.nan, "vp": 0.9, "vmid": 0.9}, 0.95, 0.0)
    with pytest.raises(KeyError):
        comparison.model_start({"vi": 0.9, "vp": 0.9}, 0.95, 0.0)


def test_corrected_vi_moves_the_settled_vi_by_the_difference():
    assert core.corrected_vi(0.90, 0.95, 0.93) == pytest.approx(0.92, abs=1e-12)
    assert core.corrected_vi(0.90, 0.93, 0.95) == pytest.approx(0.88, abs=1e-12)
    with pytest.raises(CalibrationError, match="finite"):
        core.corrected_vi(0.9, np.inf, 0.9)


def test_drift_cancelling_vi():
    assert core.drift_cancelling_vi(0.95, 790e6, 400e6) == pytest.approx(0.975, abs=1e-12)
    assert core.drift_cancelling_vi(0.95, 820e6, 400e6) == pytest.approx(0.90, abs=1e-12)
    with pytest.raises(CalibrationError, match="positive"):
        core.drift_cancelling_vi(0.95, 790e6, -400e6)


def test_model_parameters_take_the_bench_band_when_two_are_equally_near():
    loop = {"i_int": 6e-6, "boost": 4.0, "i_prop": 20e-6, "prop_cut": 0.25, "r_p": 16e3, "c_p": 0.6e-12, "c_i": 10e-12}
    frequencies = {4: 770.6e6, 5: 829.4e6}
    for band in (4, 5):
        parameters = comparison.model_parameters(band, frequencies, 1.0, (4e8,) * 2, (4e8,) * 2, 0.9, 0.0, loop)
        assert parameters.band_frequencies[band] == pytest.approx(frequencies[band])
    with pytest.raises(presets.CalibrationError):
        comparison.model_parameters(6, {4: 770.6e6, 5: 829.4e6, 6: 929e6}, 1.0, (4e8,) * 2, (4e8,) * 2, 0.9, 0.0,
                                    loop)
