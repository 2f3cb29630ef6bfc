#!/usr/bin/env python3
import argparse
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import comparison, core, decks, injection, preset_runs, presets, settling, transistor
from siclo.decks import F_TARGET, TRIM_CODES, T_REFERENCE
from siclo.presets import CalibrationError


START_ERROR = 150e-12          # fb late by this much at the settling run's first comparison
WINDOW = 0.25
TRANSISTOR_CYCLES = 16


def injected_codes(band, trim):
    """Codes of the settling and transistor runs. Both are in injected lock, so cp_prop runs cut."""
    return {"band": band, "trim": trim, "inj_en": 1, "cp_en": 1, "prop_cut": 1}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="", help="blocks taken from benches/behavioural: all, or a comma list")
    parser.add_argument("--vi-offset", type=float, default=0.0, help="volts added to the vi preset")
    parser.add_argument("--trim-offset", type=int, default=0, help="codes added to the calibrated trim code")
    parser.add_argument("--step-scale", type=float, default=1.0, help="factor on every maximum time step")
    arguments = parser.parse_args()
    bench = decks.open_bench("loop", arguments.behavioural, arguments.step_scale)
    marks = {"start": decks.cpu_seconds()}

    # PRESETS
    band, vmid, band_frequencies = preset_runs.choose_band(bench)
    offset, kv_vi, kv_vp = preset_runs.tune_vi(bench, band, band_frequencies[band])
    ends_vi, deck_ends_vp = preset_runs.window_gains(bench, band, WINDOW)
    marks["oscillator"] = decks.cpu_seconds()

    pump_figures, c_i, c_p = preset_runs.pumps(bench, [-WINDOW, offset, WINDOW])
    loop_filter = preset_runs.operating_pumps(pump_figures, offset, c_i, c_p)
    sensor = preset_runs.sensor_zeros(bench, vmid)
    sensor_zero, pump_zero = sensor["zero"], sensor["pump"]
    marks["pumps"] = decks.cpu_seconds()

    # The whole core free-running at the transistor run's step: the vi that cancels its drift
    free = core.free_drift(bench, band, vmid + offset)
    vi_target = core.drift_cancelling_vi(free["vi"], free["frequency"], kv_vi)
    marks["free_run"] = decks.cpu_seconds()

    # K_V on vp on the whole core at the same vi, which scales the deck's window ends
    kv_vp_core, core_frequency = core.vp_gain(bench, band, vi_target)
    ends_vp = preset_runs.core_scaled(deck_ends_vp, kv_vp_core, kv_vp)
    marks["core_gain"] = decks.cpu_seconds()

    # The code that calibration reaches. The pulse's phase response is measured at the code that a
    # typical neutral point predicts, and its own neutral point then gives the settled error at every
    # code. The response is measured again if calibration ends on another code.
    centres, predicted = preset_runs.trim_centres(bench, preset_runs.aligned_delay(free, sensor_zero))
    marks["trim"] = decks.cpu_seconds()

    # fb against ref_pfd when the pulses hold the ring at the neutral point with the pumps off
    def settled_at(centres, neutral):
        return {code: centre - neutral + free["divider_delay"] - free["replica"] for code, centre in centres.items()}

    # Calibration can walk past the codes around the prediction, and so can a trim offset
    def trim_for(neutral):
        while True:
            try:
                calibrated = presets.calibrated_code(presets.drift_from_codes(settled_at(centres, neutral),
                                                                              sensor_zero))
                break
            except presets.UnmeasuredCode as missing:
                more = presets.codes_to_reach(centres, missing.code)
                centres.update(zip(more, preset_runs.trim_delays(bench, more)[0]))
        trim = min(max(calibrated + arguments.trim_offset, 0), TRIM_CODES - 1)
        if trim not in centres:
            more = presets.codes_to_reach(centres, trim)
            centres.update(zip(more, preset_runs.trim_delays(bench, more)[0]))
        return calibrated, trim

    calibrated, trim = trim_for(preset_runs.NEUTRAL_GUESS)
    response = injection.phase_response(bench, band, offset, trim, centres[trim], far=True)
    first_response = response
    calibrated, trim = trim_for(response["neutral"])
    if trim != response["trim"]:
        response = injection.phase_response(bench, band, offset, trim, centres[trim], far=True)
        calibrated, trim = trim_for(response["neutral"])
    beta = response["beta"]
    centres = dict(sorted(centres.items()))
    settled = settled_at(centres, response["neutral"])
    nearest_code = response["trim"]
    settled_nearest = settled[nearest_code]
    vi_preset = presets.equilibrium_vi(vi_target, kv_vi, beta, settled[trim], F_TARGET, T_REFERENCE, pump_zero)
    vi_start = vi_preset + arguments.vi_offset
    steps = np.diff([centres[code] for code in sorted(centres)])
    marks["response"] = decks.cpu_seconds()

    print("note: the figures below come from the presets (oscillator, pump, sensor and pulse decks, "
          "the whole-core free and gain runs and the pulse bench's ring deck)")
    print(f"band = {band}")
    print("note: band frequencies at vmid, MHz: "
          + ", ".join(f"band {b} {f / 1e6:.1f}" for b, f in sorted(band_frequencies.items())))
    print(f"vmid_v = {vmid:.4f}")
    preset_runs.print_gains(kv_vi, kv_vp, kv_vp_core, ends_vi, ends_vp, deck_ends_vp, WINDOW, core_frequency)
    preset_runs.print_pumps(pump_figures, c_i, c_p)
    preset_runs.print_sensor(sensor, bench.vdd, WINDOW)
    print(f"free_drift_ps = {free['drift'] * 1e12:.2f}")
    print(f"divider_delay_ps = {free['divider_delay'] * 1e12:.1f}")
    print(f"replica_delay_ps = {free['replica'] * 1e12:.1f}")
    print(f"vr_v = {free['vr']:.4f}")
    print(f"replica_supply_v = {free['vrr']:.4f}")
    print(f"vi_target_v = {vi_target:.4f}")
    print(f"predicted_code = {predicted:.2f}")
    print("note: trim codes measured " + ", ".join(str(code) for code in sorted(centres)))
    print(f"trim_step_max_ps = {steps.max() * 1e12:.2f}")
    print(f"trim_step_min_ps = {steps.min() * 1e12:.2f}")
    if response is not first_response:
        print(f"note: at code {first_response['trim']} the phase response gave beta {first_response['beta']:.3f} "
              f"and a neutral point {first_response['neutral'] * 1e12:.1f} ps from the stage-1 crossing")
    print(f"beta = {beta:.3f}")
    print("note: the model takes the pulse's measured phase steps and the steps of the clk1 edge of the "
          "crossing under it, which fb carries, the far walk's included, and beta serves only the slow mode's "
          "figure; far walk (place past the neutral point/phase step/clock step, ps): "
          + ", ".join(f"{(x - response['neutral']) * 1e12:+.1f}/{y * 1e12:+.1f}/{z * 1e12:+.1f}"
                      for x, y, z in zip(response["far_positions"], response["far_steps"],
                                         response["far_launches"])))
    print(f"beta_code = {nearest_code}")
    print(f"neutral_offset_ps = {response['neutral'] * 1e12:.1f}")
    print(f"settled_error_ps = {settled_nearest * 1e12:.1f}")
    print(f"calibrated_code = {calibrated}")
    print(f"trim_code = {trim}")
    print(f"vi_preset_v = {vi_preset:.4f}")
    if arguments.vi_offset:
        print(f"note: the settling run starts {arguments.vi_offset * 1e3:+.1f} mV off the vi preset")

    # SETTLING RUN
    # The model on this corner's parameters plans the run's length from the same start. The
    # oscillator deck runs at the target at vmid + offset, where the free run ran.
    parameters = comparison.model_parameters(band, band_frequencies, free["frequency"] / F_TARGET, ends_vi, ends_vp,
                                             vmid, pump_zero, loop_filter, beta=beta, trim_step=steps.mean(),
                                             aligning_code=nearest_code - settled_nearest / steps.mean(),
                                             sensor_offset=sensor_zero - pump_zero,
                                             response=injection.relative_response(response))
    # The plan runs on the fitted ring's own table, because the raw steps zigzag by a few ps near the
    # neutral point and the model then finds limit cycles of about 0.1 ps that the fitted ring cannot have.
    table = settling.shape_table(response["positions"], response["steps"], response["period"], response["neutral"],
                                 beta)
    planned = replace(parameters, response=settling.table_response(table, response["period"]))
    cycles, model_settle = settling.planned_cycles(planned, trim, band, START_ERROR, arguments.vi_offset)
    print(f"model_settle_cycle = {model_settle}")
    print(f"settling_cycles_planned = {cycles}")

    codes = injected_codes(band, trim)
    fit = settling.Fit(band=band, vi_free=free["vi"], f_free=free["frequency"], kv_vi=kv_vi, kv_vp=kv_vp_core,
                       table=table, neutral=response["neutral"], period=response["period"],
                       divider_delay=free["divider_delay"], vr=free["vr"])
    deck, fitted = settling.fit_blocks(bench, fit)
    marks["fit"] = decks.cpu_seconds()
    own = settling.fitted_response(bench, fitted, band, offset, trim, centres[trim])
    print(f"beta_fitted = {own['beta']:.3f}")
    print(f"neutral_offset_fitted_ps = {own['neutral'] * 1e12:.1f}")
    marks["fitted_response"] = decks.cpu_seconds()

    settle = settling.settling_run(deck, codes, vi_start, free["replica"], START_ERROR, cycles)
    marks["settling"] = decks.cpu_seconds()
    print("note: the figures below come from the settling run (ring, outbufs and dividers behavioural, "
          "fitted at this corner, every other block on transistors)")
    print(f"lock_error_ps = {settle['lock_error_ps']:.2f}")
    print(f"residual_drift_ps = {settle['residual_drift_ps']:.3f}")
    print(settling.drift_note(settle["drift_ps"]))
    if settle["settle_cycle"] is not None:
        print(f"settle_cycle = {settle['settle_cycle']}")
    if not settle["settled"]:
        print(settling.unsettled_note(len(settle["errors"])))
    print(f"settling_cycles = {len(settle['errors'])}")
    print(f"settling_final_error_ps = {settle['final_error'] * 1e12:.2f}")
    np.savetxt(bench.folder / "settling_errors.txt", np.asarray(settle["errors"]) * 1e12, fmt="%.3f",
               header="phase error per reference cycle of the settling run, ps")
    np.savetxt(bench.folder / "phase_response.txt",
               np.column_stack([np.concatenate([response["positions"], response["far_positions"]]) * 1e12,
                                np.concatenate([response["steps"], response["far_steps"]]) * 1e12,
                                np.concatenate([response["launches"], response["far_launches"]]) * 1e12]),
               fmt="%.3f", header=f"pulse position from the stage-1 crossing, phase step and step of the clk1 edge "
                                  f"of the crossing under the pulse, ps, at code {nearest_code}, the far walk's last")
    fitted_vi = core.drift_cancelling_vi(fit.vi_free, fit.f_free, fit.kv_vi)
    vi_transistor = core.corrected_vi(settle["vi"], vi_target, fitted_vi)
    vp_transistor, start_error = settle["vp"], settle["final_error"]

    # TRANSISTOR RUN
    wave, seconds = transistor.transistor_run(bench, codes, vi_transistor, vp_transistor, free["vrr"], free["replica"],
                                           start_error, TRANSISTOR_CYCLES)
    marks["transistor"] = decks.cpu_seconds()
    figures = transistor.transistor_figures(wave, bench.vdd, TRANSISTOR_CYCLES)
    errors = figures["errors"]
    np.savetxt(bench.folder / "transistor_errors.txt", errors * 1e12, fmt="%.3f",
               header="phase error per reference cycle of the transistor run, ps")
    print("note: the figures below come from the transistor run (every block on transistors, "
          f"{transistor.UNMOVED_CYCLES} unmoved cycles, then the reference {decks.STEP * 1e12:.0f} ps late)")
    print(f"transistor_start_vi_v = {vi_transistor:.4f}")
    print(f"transistor_start_error_ps = {errors[0] * 1e12:.2f}")
    delays = figures["replica_delays"]
    print(f"first_replica_excess_ps = {(delays[0] - np.mean(delays[-transistor.TAIL:])) * 1e12:.2f}")
    print(f"first_placed_edge_ns = {figures['first_placed'] * 1e9:.2f}")
    print(f"transistor_error_ps = {figures['transistor_error_ps']:.2f}")
    print(f"count_errors = {figures['count_errors']}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"transistor_final_error_ps = {errors[-1] * 1e12:.2f}")
    print(f"transistor_run_ms_per_point = {1e3 * seconds / len(wave['time']):.2f}")

    print("note: the figures below compare the model with the transistor run from the step on, the model "
          "started from the run's rest fitted over the unmoved cycles after the first")
    starts = {key: comparison.model_start(state, vi_transistor, loop_filter["vp_rest"])
              for key, state in figures["states"].items()}
    compared = comparison.report_comparison(bench, parameters, "inject", errors, starts, trim, band=band)
    print(f"model_aligning_code = {parameters.aligning_code:.2f}")
    if compared is not None:
        print(f"note: beta from the decay over the {comparison.DECAY_CYCLES} cycles after the step, "
              f"beside the bench's {beta:.3f}")
        print(f"effective_beta = {compared['effective_beta']:.3f}")
        print(f"model_effective_beta = {compared['model_effective_beta']:.3f}")

    print(f"simulations = {bench.runs}")
    print(f"time_points = {bench.points}")
    if arguments.step_scale != 1:
        print(f"note: every maximum time step scaled by {arguments.step_scale:g}")
    decks.report_cpu(marks, {"presets": ["oscillator", "pumps", "free_run", "core_gain", "trim"],
                             "settling_step": ["response", "fit", "fitted_response", "settling"]})


if __name__ == "__main__":
    decks.bench_main("loop", main)
