#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import model, ngspice, session
from siclo.measure import MeasurementError
from siclo.presets import CalibrationError
from siclo.session import F_TARGET, T_REFERENCE
from siclo.waveform import WaveformError

START_ERROR = 150e-12          # fb late by this much at the first comparison
LOOP_CYCLES = 30
MIDDLE_CODE = 8


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default=os.environ.get("LOOP_BEHAVIOURAL", ""),
                        help="blocks taken from benches/behavioural: all, or a comma list")
    parser.add_argument("--step-scale", type=float, default=float(os.environ.get("LOOP_STEP_SCALE", "1")),
                        help="factor on every maximum time step")
    arguments = parser.parse_args()
    bench = session.open_bench("fallback", arguments.behavioural, arguments.step_scale)
    vdd = bench.vdd

    # Band, and vi for 800 MHz in the oscillator deck
    marks = {"start": session.cpu_seconds()}
    band, vmid, band_frequencies = session.choose_band(bench)
    offset, kv = session.tune_vi(bench, band, band_frequencies[band])
    marks["oscillator"] = session.cpu_seconds()

    # The integral pump's zero
    pump_zero = session.integral_zero(bench, vmid)
    marks["pump"] = session.cpu_seconds()

    # The whole core free-running: correct vi for its own drift, and read the replica
    drift_free, _, replica = session.free_drift(bench, band, vmid + offset)
    frequency_free = F_TARGET / (1 + drift_free / T_REFERENCE)
    vi_target = vmid + offset + (F_TARGET - frequency_free) / kv
    marks["core"] = session.cpu_seconds()

    print(f"band = {band}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")
    print(f"pump_zero_ps = {pump_zero * 1e12:.1f}")
    print(f"free_drift_ps = {drift_free * 1e12:.2f}")
    print(f"replica_delay_ps = {replica * 1e12:.1f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"vi_target_v = {vi_target:.4f}")

    # Fallback loop from the presets, fb late by START_ERROR at the first comparison
    codes = {"band": band, "trim": MIDDLE_CODE, "inj_en": 0, "cp_en": 1}
    waves, stop, seconds = session.closed_loop(bench, codes, vi_target, replica, LOOP_CYCLES, START_ERROR)
    marks["loop"] = session.cpu_seconds()
    figures = session.loop_figures(waves, stop, vdd)
    errors = figures["errors"]

    # FIGURES OF THE LOOP RUN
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

    # The model from the same presets and start error
    parameters = session.model_parameters(band, band_frequencies, frequency_free / F_TARGET, kv, vmid, pump_zero)
    modelled, step_error = session.model_comparison(parameters, "fallback", errors)
    compared = np.column_stack([errors[session.MODEL_START:], modelled]) * 1e12
    np.savetxt(bench.folder / "step_response.txt", compared, fmt="%.3f",
               header=f"phase error per reference cycle from cycle {session.MODEL_START}, transistors and model, ps")
    print(f"step_error_pct = {step_error:.1f}")
    print(f"simulations = {bench.runs}")
    print(f"time_points = {bench.points}")
    if arguments.step_scale != 1:
        print(f"note: every maximum time step scaled by {arguments.step_scale:g}")
    stages = list(marks)
    for before, after in zip(stages, stages[1:]):
        print(f"cpu_{after}_minutes = {(marks[after] - marks[before]) / 60:.2f}")
    print(f"cpu_minutes = {session.cpu_seconds() / 60:.2f}")
    print(f"loop_run_ms_per_point = {1e3 * seconds / len(waves['time']):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, WaveformError, MeasurementError, CalibrationError,
            model.ModelError) as error:
        print(f"cpu_minutes = {session.cpu_seconds() / 60:.2f}")
        print(f"fallback: {error}", file=sys.stderr)
        sys.exit(1)
