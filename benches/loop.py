#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import model, ngspice, presets, session
from siclo.measure import MeasurementError
from siclo.presets import CalibrationError
from siclo.session import F_TARGET, T_REFERENCE, TRIM_CODES
from siclo.waveform import WaveformError

START_ERROR = 150e-12          # fb late by this much at the first comparison
LOOP_CYCLES = 32


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default=os.environ.get("LOOP_BEHAVIOURAL", ""),
                        help="blocks taken from benches/behavioural: all, or a comma list")
    parser.add_argument("--vi-offset", type=float, default=float(os.environ.get("LOOP_VI_OFFSET", "0")),
                        help="volts added to the vi preset")
    parser.add_argument("--trim-offset", type=int, default=int(os.environ.get("LOOP_TRIM_OFFSET", "0")),
                        help="codes added to the calibrated trim code")
    parser.add_argument("--step-scale", type=float, default=float(os.environ.get("LOOP_STEP_SCALE", "1")),
                        help="factor on every maximum time step")
    arguments = parser.parse_args()
    bench = session.open_bench("loop", arguments.behavioural, arguments.step_scale)
    vdd = bench.vdd

    # Band, and vi for 800 MHz in the oscillator deck
    marks = {"start": session.cpu_seconds()}
    band, vmid, band_frequencies = session.choose_band(bench)
    offset, kv = session.tune_vi(bench, band, band_frequencies[band])
    marks["oscillator"] = session.cpu_seconds()

    # Trim delays
    centres, widths = session.trim_delays(bench)
    steps = np.diff(centres)
    marks["trim"] = session.cpu_seconds()

    # Zeros of the integral pump and of the drift sensor
    sensor_zero, pump_zero = session.sensor_zeros(bench, vmid)
    marks["sensor"] = session.cpu_seconds()

    # The whole core free-running: correct vi for its own drift, as fallback lock would, and read
    # the divider and replica delays
    drift_free, divider_delay, replica = session.free_drift(bench, band, vmid + offset)
    frequency_free = F_TARGET / (1 + drift_free / T_REFERENCE)
    vi_target = vmid + offset + (F_TARGET - frequency_free) / kv

    # The code that calibration reaches: predicted with the pulse centre on the stage-1 crossing
    # when fb meets ref_pfd, then a pump-off run at the nearest code. The settled error moves with
    # the pulse centre, so the trim delays give it at the codes around.
    aligned = replica - divider_delay + sensor_zero
    crossing = float(np.interp(aligned, centres, np.arange(TRIM_CODES))) if np.all(steps > 0) else 8.0
    nearest_code = min(max(int(round(crossing)), 0), TRIM_CODES - 1)
    beta, settled_nearest = session.settled_error(bench, band, nearest_code, vi_target, replica)
    marks["core"] = session.cpu_seconds()

    # The presets' figures, printed before calibration so that a run which stops there keeps them
    print(f"band = {band}")
    print(f"beta = {beta:.3f}")
    print(f"trim_step_max_ps = {steps.max() * 1e12:.2f}")
    print(f"trim_step_min_ps = {steps.min() * 1e12:.2f}")
    print(f"pulse_width_ps = {widths.mean() * 1e12:.1f}")
    print(f"sensor_zero_ps = {sensor_zero * 1e12:.1f}")
    print(f"pump_zero_ps = {pump_zero * 1e12:.1f}")
    print(f"sensor_offset_ps = {(sensor_zero - pump_zero) * 1e12:.1f}")
    print(f"predicted_code = {crossing:.2f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")
    print(f"free_drift_ps = {drift_free * 1e12:.2f}")
    print(f"divider_delay_ps = {divider_delay * 1e12:.1f}")
    print(f"replica_delay_ps = {replica * 1e12:.1f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"vi_target_v = {vi_target:.4f}")
    print("note: band frequencies at vmid, MHz: "
          + ", ".join(f"band {b} {f / 1e6:.1f}" for b, f in sorted(band_frequencies.items())))
    print(f"settled_error_ps = {settled_nearest * 1e12:.1f}")
    print(f"settled_code = {nearest_code}")

    def settled_at(code):
        return settled_nearest + centres[code] - centres[nearest_code]

    calibrated = presets.calibrated_code(lambda code: settled_at(code) > sensor_zero)
    trim = min(max(calibrated + arguments.trim_offset, 0), TRIM_CODES - 1)
    vi_preset = presets.equilibrium_vi(vi_target, kv, beta, settled_at(trim), F_TARGET, T_REFERENCE, pump_zero)
    vi_start = vi_preset + arguments.vi_offset

    # Injected loop from the presets, fb late by START_ERROR at the first comparison
    codes = {"band": band, "trim": trim, "inj_en": 1, "cp_en": 1}
    waves, stop, seconds = session.closed_loop(bench, codes, vi_start, replica, LOOP_CYCLES, START_ERROR)
    marks["loop"] = session.cpu_seconds()
    figures = session.loop_figures(waves, stop, vdd)
    errors = figures["errors"]
    np.savetxt(bench.folder / "phase_errors.txt", errors * 1e12, fmt="%.3f",
               header="phase error per reference cycle, ps")

    # FIGURES OF THE LOOP RUN
    print(f"trim_code = {trim}")
    print(f"calibrated_code = {calibrated}")
    print(f"vi_preset_v = {vi_preset:.4f}")
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_error_ps = {figures['lock_error_ps']:.2f}")
    print(f"spur_dbc = {figures['spur_dbc']:.2f}")
    print(f"power_mw = {figures['power_mw']:.3f}")
    print(f"final_error_ps = {figures['final_error'] * 1e12:.2f}")
    print(f"residual_drift_ps = {figures['residual_drift_ps']:.3f}")
    if figures["settle_cycle"] is not None:
        print(f"settle_cycle = {figures['settle_cycle']}")
    if not figures["settled"]:
        print(session.unsettled_note(len(errors)))
    print(f"loop_cycles = {len(errors)}")

    # The model from the same presets, codes, vi offset and start error
    parameters = session.model_parameters(band, band_frequencies, frequency_free / F_TARGET, kv, vmid, pump_zero,
                                          beta=beta, trim_step=steps.mean(),
                                          aligning_code=nearest_code - settled_nearest / steps.mean(),
                                          sensor_offset=sensor_zero - pump_zero)
    modelled, step_error = session.model_comparison(parameters, "inject", errors, arguments.vi_offset, trim)
    compared = np.column_stack([errors[session.MODEL_START:], modelled]) * 1e12
    np.savetxt(bench.folder / "step_response.txt", compared, fmt="%.3f",
               header=f"phase error per reference cycle from cycle {session.MODEL_START}, transistors and model, ps")
    print(f"step_error_pct = {step_error:.1f}")
    print(f"model_aligning_code = {parameters.aligning_code:.2f}")
    print(f"model_slow_mode_cycles = {model.slow_time_constant(parameters):.1f}")
    print(f"simulations = {bench.runs}")
    print(f"time_points = {bench.points}")
    if arguments.step_scale != 1:
        print(f"note: every maximum time step scaled by {arguments.step_scale:g}")
    stages = list(marks)
    for before, after in zip(stages, stages[1:]):
        print(f"cpu_{after}_minutes = {(marks[after] - marks[before]) / 60:.2f}")
    print(f"cpu_minutes = {session.cpu_seconds() / 60:.2f}")
    print(f"loop_run_points = {len(waves['time'])}")
    print(f"loop_run_ms_per_point = {1e3 * seconds / len(waves['time']):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, WaveformError, MeasurementError, CalibrationError,
            model.ModelError) as error:
        print(f"cpu_minutes = {session.cpu_seconds() / 60:.2f}")
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
