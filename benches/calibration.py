#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import calibration, core, decks, preset_runs, rtl
from siclo.decks import TRIM_CODES

# The two codes lie this far either side of the code at which the presets predict that the pulse
# holds fb at the integral pump's zero. That leaves room for the prediction's own error, 1.3 codes
# at ff, and for the sensor's zero, which lay 10 to 14 ps later in the sensor deck.
REACH = 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("side", choices=["low", "high"], help="the code below or above the aligning code")
    parser.add_argument("--lock-cycles", type=int, default=0,
                        help="reference cycles of injected lock after the sense window, in siclo_ctrl's order")
    arguments = parser.parse_args()
    name = "calibration_lock" if arguments.lock_cycles else f"calibration_{arguments.side}"
    bench = decks.open_bench(name)
    marks = {"start": decks.cpu_seconds()}

    # PRESETS
    band, vmid, band_frequencies = preset_runs.choose_band(bench)
    offset, kv_vi, kv_vp = preset_runs.tune_vi(bench, band, band_frequencies[band])
    marks["oscillator"] = decks.cpu_seconds()

    pump_figures, c_i, c_p = preset_runs.pumps(bench, [offset])
    vp_rest = preset_runs.operating_pumps(pump_figures, offset, c_i, c_p)["vp_rest"]
    pump_zero = preset_runs.integral_zero(bench, vmid)
    marks["pumps"] = decks.cpu_seconds()

    free = core.free_drift(bench, band, vmid + offset)
    vi_target = core.drift_cancelling_vi(free["vi"], free["frequency"], kv_vi)
    marks["free_run"] = decks.cpu_seconds()

    centres, predicted = preset_runs.trim_centres(bench, preset_runs.aligned_delay(free, pump_zero))
    nearest = int(round(predicted))
    trim = nearest - REACH if arguments.side == "low" else nearest + REACH
    if not 0 <= trim < TRIM_CODES:
        raise SystemExit(f"{name}: the {arguments.side} code {trim} lies outside the trim, "
                         f"with the aligning code predicted at {predicted:.2f}")
    marks["trim"] = decks.cpu_seconds()

    print("note: the figures below come from the presets (oscillator, pump and pulse decks and the whole-core "
          "free run)")
    print(f"band = {band}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"kv_vi_mhz_per_v = {kv_vi / 1e6:.1f}")
    print(f"vp_rest_mv = {vp_rest * 1e3:.2f}")
    print(f"pump_zero_ps = {pump_zero * 1e12:.1f}")
    print(f"replica_delay_ps = {free['replica'] * 1e12:.1f}")
    print(f"replica_supply_v = {free['vrr']:.4f}")
    print(f"vi_target_v = {vi_target:.4f}")
    print(f"predicted_code = {predicted:.2f}")
    print(f"trim_code = {trim}")

    # CALIBRATION RUN
    # Fallback rests where the integral pump's charge is zero, so fb starts at the pump's zero
    phases = calibration.sequence(rtl.RTL.read_text(), trim, lock_cycles=arguments.lock_cycles)
    wave = calibration.calibration_run(bench, band, phases, vi_target, vmid + vp_rest, free["vrr"], free["replica"],
                                       pump_zero)
    marks["calibration"] = decks.cpu_seconds()
    figures = calibration.step_figures(wave, bench.vdd, phases)
    np.savetxt(bench.folder / "calibration_errors.txt", figures["errors"] * 1e12, fmt="%.3f",
               header="phase error per reference cycle of the calibration run, ps, from fallback lock on")

    print("note: the figures below come from the calibration run (every block on transistors, every mode and "
          "trim pin from a kit buffer with siclo_ctrl's mode words: "
          + ", ".join(f"{state} {cycles} cycles" for state, _, cycles, _ in phases) + ")")
    print(f"fallback_error_ps = {figures['fallback_error'] * 1e12:.2f}")
    print(f"fallback_drift_ps = {figures['fallback_drift'] * 1e12:.3f}")
    print(f"vmid_start_v = {figures['vmid']:.4f}")
    print(f"vmid_excursion_mv = {figures['vmid_moved'] * 1e3:.2f}")
    print(f"vi_excursion_mv = {figures['vi_moved'] * 1e3:.2f}")
    print(f"fb_excursion_ps = {figures['fb_moved'] * 1e12:.1f}")
    print(f"ring_excursion_pct = {figures['ring_moved'] * 100:.2f}")
    print(f"sensed_error_ps = {figures['sensed_error'] * 1e12:.2f}")
    print(f"sense_difference_mv = {figures['sense_difference'] * 1e3:.2f}")
    print(f"drift = {figures['drift']}")
    if arguments.lock_cycles:
        print(f"note: over the last {calibration.LOCK_TAIL} of {arguments.lock_cycles} cycles of injected lock")
        print(f"lock_error_ps = {figures['lock_error'] * 1e12:.2f}")
        print(f"lock_drift_ps = {figures['lock_drift'] * 1e12:.3f}")
        print(f"spur_dbc = {figures['spur_dbc']:.2f}")

    print(f"simulations = {bench.runs}")
    print(f"time_points = {bench.points}")
    decks.report_cpu(marks)
    if not figures["locked"]:
        return (f"the run was not in fallback lock before CAL_WAIT (fb within {calibration.FALLBACK_ERROR * 1e12:g} ps "
                f"of ref_pfd, drifting at most {calibration.FALLBACK_DRIFT * 1e12:g} ps a cycle), so the step is not judged")


if __name__ == "__main__":
    decks.bench_main("calibration", main)
