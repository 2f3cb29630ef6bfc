import importlib.util
from pathlib import Path

import numpy as np
import pytest

from siclo import comparison, core, decks, preset_runs, presets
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


@pytest.mark.parametrize("flip", [6.5e-12, 9.9e-12, 11.3e-12, 13.9e-12, 17.2e-12])
def test_sensor_search_brackets_a_near_flip_to_2_ps_in_five_runs(flip):
    readings = {}
    found, reach = comparator(flip)(readings)
    assert len(readings) == 5
    assert reach == pytest.approx(1e-12)
    assert abs(found - flip) <= reach + 1e-18


@pytest.mark.parametrize("flip, reach", [(21.5e-12, 1.5e-12), (50e-12, 10e-12), (2e-12, 1.5e-12), (-3e-12, 4e-12),
                                         (-30e-12, 10e-12)])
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
        assert np.all(offsets > 18e-12) if not level else np.all(offsets < 6e-12)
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
    assert abs(sensor["zero"] - 13.9e-12) <= 1e-12 and sensor["runs"] == 5
    assert [hold for hold, _, _ in asked] == [0, 1, 1]
    assert asked[0][2] == pytest.approx(72e-9) and asked[1][2] == pytest.approx(337e-9)
    assert sensor["swing"]["below"] == pytest.approx(2.8e9 * (13.9e-12 - 8.7e-12))
    assert sensor["swing"]["above"] == pytest.approx(2.8e9 * (20.7e-12 - 13.9e-12))
    preset_runs.print_sensor(sensor, VDD, 0.25)
    printed = capsys.readouterr().out
    assert "sensor_offset_ps = 11." in printed and "stays inside the window" in printed


@pytest.mark.parametrize("pump, flip, offset, reach", [(-4e-12, -9e-12, "-4.0", 4e-12), (3e-12, 33e-12, "28.0", 4e-12),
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
    assert sum(len(skews) for hold, skews, _ in asked if hold) == 7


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
