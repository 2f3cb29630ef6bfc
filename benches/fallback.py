#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import comparison, core, decks, preset_runs, transistor
from siclo.decks import F_TARGET

WINDOW = 0.25
MIDDLE_CODE = 8
STEP_CYCLES = 16               # compared cycles from the step on


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks taken from benches/behavioural: all, or a comma list")
    parser.add_argument("--step-scale", type=float, default=1.0, help="factor on every maximum time step")
    arguments = parser.parse_args()
    bench = decks.open_bench("fallback", arguments.behavioural, arguments.step_scale)
    marks = {"start": decks.cpu_seconds()}

    # PRESETS
    band, vmid, band_frequencies = preset_runs.choose_band(bench)
    offset, kv_vi, kv_vp = preset_runs.tune_vi(bench, band, band_frequencies[band])
    ends_vi, deck_ends_vp = preset_runs.window_gains(bench, band, WINDOW)
    marks["oscillator"] = decks.cpu_seconds()

    pump_figures, c_i, c_p = preset_runs.pumps(bench, [-WINDOW, offset, WINDOW])
    loop_filter = preset_runs.operating_pumps(pump_figures, offset, c_i, c_p)
    pump_zero = preset_runs.integral_zero(bench, vmid)
    marks["pumps"] = decks.cpu_seconds()

    free = core.free_drift(bench, band, vmid + offset)
    vi_target = core.drift_cancelling_vi(free["vi"], free["frequency"], kv_vi)
    marks["free_run"] = decks.cpu_seconds()

    kv_vp_held, core_frequency = core.vp_gain(bench, band, vi_target)
    marks["core_gain"] = decks.cpu_seconds()

    # The gain runs hold their test current from the operating point on, so the vp pair's tail copy
    # follows it there. In lock the copy's filter holds it for tens of microseconds, so the model
    # takes K_V on vp from the lag run's step, which the copy does not follow.
    lag = core.vtoi_lag(bench, band, vi_target, vmid + loop_filter["vp_rest"])
    kv_vp_core = lag["kv"]
    ends_vp = preset_runs.core_scaled(deck_ends_vp, kv_vp_core, kv_vp)
    marks["core_lag"] = decks.cpu_seconds()

    print("note: the figures below come from the presets (oscillator, pump and sensor decks and the "
          "whole-core free and gain runs)")
    print(f"band = {band}")
    print(f"vmid_v = {vmid:.4f}")
    preset_runs.print_gains(kv_vi, kv_vp, kv_vp_core, ends_vi, ends_vp, deck_ends_vp, WINDOW, core_frequency)
    preset_runs.print_pumps(pump_figures, c_i, c_p)
    print(f"pump_zero_ps = {pump_zero * 1e12:.1f}")
    print(f"free_drift_ps = {free['drift'] * 1e12:.2f}")
    print(f"replica_delay_ps = {free['replica'] * 1e12:.1f}")
    print(f"replica_supply_v = {free['vrr']:.4f}")
    print(f"vi_target_v = {vi_target:.4f}")
    print(f"vtoi_pole_ns = {lag['tau'] * 1e9:.3f}")
    print(f"vtoi_delay_ns = {lag['delay'] * 1e9:.3f}")
    print(f"vtoi_lag_ns = {lag['lag'] * 1e9:.3f}")
    print(f"vtoi_lag_misfit_ps = {lag['misfit'] * 1e12:.3f}")
    print(f"kv_vp_followed_mhz_per_v = {kv_vp_held / 1e6:.1f}")
    print(f"vtoi_lag_gain_ratio = {lag['kv'] / kv_vp_held:.3f}")
    print(f"vbp_pole_ns = {lag['vbp_tau'] * 1e9:.3f}")
    print(f"note: the V-to-I's lag comes from a {core.LAG_STEP * 1e3:.0f} mV step on vp held by a bench source, set "
          f"against a run without it, and the step moved vbp's mean over a ring period by "
          f"{lag['vbp_step'] * 1e3:.2f} mV")
    print("note: kv_vp_core_mhz_per_v is the lag run's step, which the tail copy does not follow, and the model "
          "takes it; kv_vp_followed_mhz_per_v is the gain runs' reading, with the copy following the test current "
          "from the operating point on")

    # TRANSISTOR RUN
    # Fallback rests where the integral pump's charge is zero, so fb starts at the pump's zero
    cycles = transistor.UNMOVED_CYCLES + STEP_CYCLES
    codes = {"band": band, "trim": MIDDLE_CODE, "inj_en": 0, "cp_en": 1, "prop_cut": 0}
    wave, seconds = transistor.transistor_run(bench, codes, vi_target, vmid + loop_filter["vp_rest"], free["vrr"],
                                           free["replica"], pump_zero, cycles)
    marks["transistor"] = decks.cpu_seconds()
    figures = transistor.transistor_figures(wave, bench.vdd, cycles)
    errors = figures["errors"]
    np.savetxt(bench.folder / "transistor_errors.txt", errors * 1e12, fmt="%.3f",
               header="phase error per reference cycle of the fallback transistor run, ps")
    print("note: the figures below come from the transistor run in fallback (every block on transistors, "
          f"{transistor.UNMOVED_CYCLES} unmoved cycles, then the reference {decks.STEP * 1e12:.0f} ps late); "
          f"lock_error_ps covers its last {transistor.ERROR_TAIL} cycles, spur_dbc and power_mw its last "
          f"{transistor.TAIL}")
    print(f"transistor_start_error_ps = {errors[0] * 1e12:.2f}")
    delays = figures["replica_delays"]
    print(f"first_replica_excess_ps = {(delays[0] - np.mean(delays[-transistor.TAIL:])) * 1e12:.2f}")
    print(f"first_placed_edge_ns = {figures['first_placed'] * 1e9:.2f}")
    print(f"lock_error_ps = {figures['transistor_error_ps']:.2f}")
    print(f"count_errors = {figures['count_errors']}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"transistor_final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"transistor_run_ms_per_point = {1e3 * seconds / len(wave['time']):.2f}")

    print("note: the figures below compare the model with the transistor run from the step on, the model "
          "started from the run's rest fitted over the unmoved cycles after the first")
    parameters = comparison.model_parameters(band, band_frequencies, free["frequency"] / F_TARGET, ends_vi, ends_vp,
                                          vmid, pump_zero, loop_filter, vtoi_lag=lag["lag"])
    starts = {key: comparison.model_start(state, vi_target, loop_filter["vp_rest"])
              for key, state in figures["states"].items()}
    comparison.report_comparison(bench, parameters, "fallback", errors, starts, band=band)

    print(f"simulations = {bench.runs}")
    print(f"time_points = {bench.points}")
    if arguments.step_scale != 1:
        print(f"note: every maximum time step scaled by {arguments.step_scale:g}")
    decks.report_cpu(marks, {"presets": ["oscillator", "pumps"]})


if __name__ == "__main__":
    decks.bench_main("fallback", main)
