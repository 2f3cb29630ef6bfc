#!/usr/bin/env python3
import importlib.util
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import isf, measure, model, ngspice, noise, registers
from siclo.isf import IsfError
from siclo.measure import MeasurementError
from siclo.model import LoopParameters, ModelError
from siclo.noise import NoiseError
from siclo.waveform import WaveformError

_spec = importlib.util.spec_from_file_location("isf_bench", ROOT / "benches" / "isf.py")
isf_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(isf_bench)

F_REFERENCE = 50e6
RATIOS = (12, 14, 16)
WINDOW = 0.25               # half width of the control window, V
GAIN_STEP = 0.05
SEGMENT = 15e-9
MEASURED = 7e-9             # the end of each segment that is measured
ICP_I, ICP_P = registers.pump_codes()
TEST_CURRENT = 10e-6
# The pulse bench measures beta; the model takes the low end of the range that it must hold,
# where the pulse removes the least of the ring's noise.
BETA = 0.25
ALIGNING_CODES = (4.5, 11.5)
NOISE_GRID = np.logspace(np.log10(noise.BAND[0]), np.log10(noise.BAND[1]), 200)


# GAINS

def gain_segments():
    """(vi offset, vp offset) of each segment for one band."""
    return [(-WINDOW, 0.0), (-WINDOW + GAIN_STEP, 0.0), (WINDOW - GAIN_STEP, 0.0), (WINDOW, 0.0),
            (-WINDOW, GAIN_STEP), (WINDOW, GAIN_STEP)]


def pwl(levels, segment=SEGMENT):
    points = ["0 0"]
    for index, level in enumerate(levels):
        start = index * segment
        points += [f"{start + 200e-12:.6e} {level:.6f}", f"{start + segment:.6e} {level:.6f}"]
    return f"pwl({' '.join(points)})"


def gains(corner, bands):
    """K_V on vi and on vp at both ends of the window, in each of the given bands."""
    segments = gain_segments()
    plan = [(band, offsets) for band in bands for offsets in segments]
    vi_levels = [offsets[0] for _, offsets in plan]
    vp_levels = [offsets[1] for _, offsets in plan]
    codes = [[corner.vdd * (band >> bit & 1) for band, _ in plan] for bit in range(3)]
    body = isf_bench.RING.replace("xvtoi vdd 0 vmid vmid vmid ibn_vtoi vbp vtoi",
                                  "xvtoi vdd 0 vi vp vmid ibn_vtoi vbp vtoi")
    # vi and vp are driven from ground at the operating point's vmid, so that no source floats on vmid
    body += "\n".join([".param vmid_op=0.9",
                       "vvi vi_base 0 dc {vmid_op}", f"vvi_step vi vi_base {pwl(vi_levels)}",
                       "vvp vp_base 0 dc {vmid_op}", f"vvp_step vp vp_base {pwl(vp_levels)}"]
                      + [f"vband{bit} band{bit} 0 {pwl(codes[bit])}" for bit in range(3)])
    body += "\n" + isf_bench.ring_start(corner.vdd)
    stop = len(plan) * SEGMENT
    control = ["op", "let vmid_op = v(vmid)", "echo result vmid $&vmid_op", "alterparam vmid_op = $&vmid_op",
               "reset", f"tran 10p {stop:.4e} 0 10p", "wrdata gains.txt v(p1) v(n1)"]
    waves = ngspice.run(corner.deck("gains", body, control), "gains", corner.folder,
                        {"gains": (["v(p1)", "v(n1)"], stop)})["gains"]
    rising = measure.crossings(waves["time"], waves["v(p1)"] - waves["v(n1)"], 0.0, "rise")
    frequencies = []
    for index in range(len(plan)):
        end = (index + 1) * SEGMENT
        frequencies.append(measure.frequency(rising[(rising > end - MEASURED) & (rising < end)]))
    vmid = log_results(corner.folder / "gains.log")["vmid"]

    found = {}
    for position, band in enumerate(bands):
        f = frequencies[position * len(segments):(position + 1) * len(segments)]
        found[band] = {"kv_vi": ((f[1] - f[0]) / GAIN_STEP, (f[3] - f[2]) / GAIN_STEP),
                       "kv_vp": ((f[4] - f[0]) / GAIN_STEP, (f[5] - f[3]) / GAIN_STEP),
                       "f_low": f[0], "f_high": f[3]}
        if min(found[band]["kv_vi"] + found[band]["kv_vp"]) <= 0:
            raise ModelError(f"band {band}: the ring does not speed up with vi and vp ({f})")
    return found, vmid


RESULT = re.compile(r"^result (\S+) (\S+)\s*$", re.MULTILINE)


def log_results(path):
    text = Path(path).read_text(errors="replace")
    found = {}
    for name, value in RESULT.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}: result {name} is '{value}', not a number") from None
    if not found:
        raise ModelError(f"{path}: no results were echoed")
    return found


# PUMPS

PUMPS = """vsupply vdd 0 {vdd}
xtie 0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1
xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
vup up 0 dc 0
vupb upb 0 dc {vdd}
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}
vcp_en cp_en 0 dc {vdd}
vinj_en inj_en 0 dc 0
xcp_int vdd 0 up upb dn dnb {icp_i} cp_en inj_en zero zero vmid ibn_cpi vi sense cp_int
xcp_prop vdd 0 up upb dn dnb {icp_p} cp_en vmid ibn_cpp vp cp_prop
evi vi_held 0 vmid 0 1
vmeasure vi_held vi dc 0
csense sense 0 0.25p
itest 0 vp dc 0
xpg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvtoi ibn_vtoi ibn_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def code_pins(code):
    return " ".join("one" if code >> bit & 1 else "zero" for bit in range(3))


def pumps(corner):
    """Integral pump current with boost off and on, R_P I_P and R_P, at the reset codes."""
    vdd = corner.vdd
    body = PUMPS.replace("{icp_i}", code_pins(ICP_I)).replace("{icp_p}", code_pins(ICP_P))
    states = {"up": {"vup": vdd, "vupb": 0, "vdn": 0, "vdnb": vdd},
              "dn": {"vup": 0, "vupb": vdd, "vdn": vdd, "vdnb": 0}}
    control = []
    for name, levels in states.items():
        for boost in (0, 1):
            control += [f"alter {source} dc = {level}" for source, level in levels.items()]
            control += [f"alter vinj_en dc = {vdd * boost}", "op",
                        "let current = i(vmeasure)", "let prop = v(vp) - v(vmid)",
                        f"echo result {name}{boost}_i $&current", f"echo result {name}{boost}_vp $&prop"]
    control += [f"alter {source} dc = {level}" for source, level in
                {"vup": 0, "vupb": vdd, "vdn": 0, "vdnb": vdd}.items()]
    control += ["op", "let rest = v(vp) - v(vmid)", "echo result rest_vp $&rest",
                f"alter itest dc = {TEST_CURRENT}", "op", "let tested = v(vp) - v(vmid)",
                "echo result test_vp $&tested"]
    ngspice.run(corner.deck("pumps", body, control), "pumps", corner.folder, {})
    found = log_results(corner.folder / "pumps.log")
    needed = [f"{state}{boost}_{kind}" for state in states for boost in (0, 1) for kind in ("i", "vp")]
    missing = [name for name in needed + ["rest_vp", "test_vp"] if name not in found]
    if missing:
        raise ModelError(f"pumps: no result for {missing}")

    # vmeasure carries the current from the held vi into the pump, so up shows as a negative one
    i_int = 0.5 * (-found["up0_i"] + found["dn0_i"])
    boosted = 0.5 * (-found["up1_i"] + found["dn1_i"])
    r_p = (found["test_vp"] - found["rest_vp"]) / TEST_CURRENT
    rp_ip = 0.5 * (found["up0_vp"] - found["dn0_vp"])
    if i_int <= 0 or boosted <= 0 or r_p <= 0 or rp_ip <= 0:
        raise ModelError(f"pumps: wrong sign or no current ({found})")
    return {"i_int": i_int, "boost": boosted / i_int, "r_p": r_p, "rp_ip": rp_ip, "i_prop": rp_ip / r_p}


# CONTROL NOISE

def control_noise(corner, band, vmid):
    """Input-referred noise of bias, V-to-I and band mirror at vi, and the proportional filter's noise at vp."""
    ring = isf_bench.RING.replace("xvtoi vdd 0 vmid vmid vmid ibn_vtoi vbp vtoi",
                                  "xvtoi vdd 0 vi vmid vmid ibn_vtoi vbp vtoi")
    ring = "\n".join(line for line in ring.splitlines() if not line.startswith("xcpp "))
    body = ring + "\n" + isf_bench.band_levels(band) + "\n" + "\n".join([
        f"vin vi 0 dc {vmid:.6f} ac 1",
        f"xcp_prop vdd 0 zero one zero one {code_pins(ICP_P)} one vmid ibn_cpp vp cp_prop"])
    control = ["noise v(vbp) vin dec 10 1e3 1e8", "setplot noise1", "wrdata vtoi_noise.txt inoise_spectrum",
               "noise v(vp) vin dec 10 1e3 1e8", "setplot noise3", "wrdata prop_noise.txt onoise_spectrum"]
    ngspice.run(corner.deck("control noise", body, control), "control_noise", corner.folder, {})
    frequencies, vtoi = noise.read_spectrum(corner.folder / "vtoi_noise.txt", "inoise_spectrum")
    check, prop = noise.read_spectrum(corner.folder / "prop_noise.txt", "onoise_spectrum")
    if not np.allclose(frequencies, check):
        raise NoiseError("the two control-noise runs have different frequencies")
    return frequencies, vtoi ** 2, prop ** 2


# MODEL

def parameters_for(ratio, bands, band_gains, pumps_found, vmid):
    target = ratio * F_REFERENCE
    band = int(np.argmin(abs(bands - target)))
    measured = band_gains[band]
    scale = target / bands[band]       # gains are carried as at the target, the band's own fraction kept
    return LoopParameters(
        f_reference=F_REFERENCE, ratio=ratio, band_frequencies=tuple(bands),
        kv_vi=tuple(k * scale for k in measured["kv_vi"]), kv_vp=tuple(k * scale for k in measured["kv_vp"]),
        vmid=vmid, window=WINDOW, i_int=pumps_found["i_int"], boost=pumps_found["boost"],
        i_prop=pumps_found["i_prop"], r_p=pumps_found["r_p"], beta=BETA), band


def jitter(parameters, mode, end, ring_timing, vtoi_timing, prop_timing):
    sources = {"ring": ("ring", ring_timing), "bias, V-to-I and band mirror": ("ring", vtoi_timing),
               "R_P and proportional pump": ("ring", prop_timing)}
    shaped = noise.output_noise(parameters, mode, NOISE_GRID, sources, end)
    total = sum(shaped.values())
    each = {name: noise.jitter_rms(NOISE_GRID, ssb, parameters.f_target) for name, ssb in shaped.items()}
    return noise.jitter_rms(NOISE_GRID, total, parameters.f_target), each, shaped


def noise_inputs(corner, band, vmid, frequency):
    phases, curve, q_max, capacitance, swing, period, bias = isf_bench.measure_isf(corner, band, frequency)
    noise_frequencies, density = isf_bench.ring_noise(corner, band, bias)
    white, flicker = isf_bench.split_density(noise_frequencies, density)
    bias_phases = np.arange(isf_bench.BIAS_POINTS) * 2 * np.pi / isf_bench.BIAS_POINTS
    ring_ssb = isf.ring_phase_noise(NOISE_GRID, phases, curve, q_max,
                                    np.interp(phases, bias_phases, white, period=2 * np.pi),
                                    np.interp(phases, bias_phases, flicker, period=2 * np.pi),
                                    nodes=len(isf_bench.RING_NODES))
    control_frequencies, vtoi, prop = control_noise(corner, band, vmid)
    log_grid = np.log(NOISE_GRID)
    vtoi = np.exp(np.interp(log_grid, np.log(control_frequencies), np.log(vtoi)))
    prop = np.exp(np.interp(log_grid, np.log(control_frequencies), np.log(prop)))
    gamma_dc, gamma_rms = isf.terms(phases, curve)
    return {"ring_ssb": ring_ssb, "f_ring": 1 / period, "vtoi": vtoi, "prop": prop,
            "gamma_dc": gamma_dc, "gamma_rms": gamma_rms, "q_max": q_max}


def lock_times(parameters_list, folder):
    """Reference cycles from reset to injected lock in the logic's own sequence, worst over the
    aligning codes that the trim must allow (8 - 4 and 8 + 4), and any recalibration's length."""
    from siclo import logic_run

    cycles, recalibrations = [], []
    for parameters in parameters_list:
        for aligning in ALIGNING_CODES:
            trial = replace(parameters, aligning_code=aligning)
            name = f"sequence_{parameters.ratio}_{aligning:.1f}"
            result = logic_run.run_sequence(trial, {12: 0, 14: 1, 16: 2}[parameters.ratio], Path(folder) / name)
            if result.cal_fail:
                raise ModelError(f"N {parameters.ratio}, aligning code {aligning}: calibration failed")
            cycles.append(result.lock_cycle)
            if result.recalibration_cycles is not None:
                recalibrations.append(result.recalibration_cycles)
    return cycles, recalibrations


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")).resolve()
    corner = isf_bench.Corner(os.environ.get("SIGNOFF_CORNER", "tt"), folder,
                              isf_bench.BLOCKS + ["cp_int", "cp_prop"])

    # Blocks at this corner
    bands = isf_bench.band_frequencies(corner)
    wanted = sorted({int(np.argmin(abs(bands - ratio * F_REFERENCE))) for ratio in RATIOS})
    band_gains, vmid = gains(corner, wanted)
    pumps_found = pumps(corner)
    top = int(np.argmin(abs(bands - 800e6)))
    inputs = noise_inputs(corner, top, vmid, bands[top])

    print(f"vmid_v = {vmid:.4f}")
    print(f"i_int_ua = {pumps_found['i_int'] * 1e6:.3f}")
    print(f"boost = {pumps_found['boost']:.3f}")
    print(f"rp_ip_v = {pumps_found['rp_ip']:.4f}")
    print(f"r_p_kohm = {pumps_found['r_p'] / 1e3:.3f}")
    print(f"i_prop_ua = {pumps_found['i_prop'] * 1e6:.3f}")
    print(f"gamma_dc = {inputs['gamma_dc']:.4f}")
    print(f"gamma_rms = {inputs['gamma_rms']:.4f}")
    print("note: band frequencies at vmid, MHz: " + ", ".join(f"{f / 1e6:.1f}" for f in bands))
    print(f"note: beta is taken as {BETA}, the low end of its held range, since the pulse bench measures it; "
          "the pulse, reference buffer and replica paths and the integral pump's own noise are not in the "
          "jitter estimates, and the ring's ISF and noise from the band nearest 800 MHz serve every ratio")

    # Model at each ratio and window end
    bandwidths, margins, injected, fallback, slow = [], [], [], [], []
    for ratio in RATIOS:
        parameters, band = parameters_for(ratio, bands, band_gains, pumps_found, vmid)
        ring_timing = noise.ssb_to_timing(inputs["ring_ssb"], inputs["f_ring"])
        for end, side in ((0, "low"), (1, "high")):
            figures = model.fallback_figures(parameters)[end]
            vtoi_timing = noise.control_to_timing(parameters, NOISE_GRID, inputs["vtoi"], parameters.kv_vi[end])
            prop_timing = noise.control_to_timing(parameters, NOISE_GRID, inputs["prop"], parameters.kv_vp[end])
            total_inject, _, _ = jitter(parameters, "inject", end, ring_timing, vtoi_timing, prop_timing)
            total_fallback, _, _ = jitter(parameters, "fallback", end, ring_timing, vtoi_timing, prop_timing)
            tau = model.slow_time_constant(parameters, "inject", end)
            bandwidths.append(figures["bandwidth"] / 1e6)
            margins.append(figures["phase_margin"])
            injected.append(total_inject * 1e12)
            fallback.append(total_fallback * 1e12)
            slow.append(tau)
            print(f"note: N {ratio}, band {band}, window {side} end: K_V {parameters.kv_vi[end] / 1e6:.0f} MHz/V "
                  f"on vi and {parameters.kv_vp[end] / 1e6:.0f} on vp, bandwidth {bandwidths[-1]:.3f} MHz, "
                  f"phase margin {margins[-1]:.1f} deg, jitter estimate {injected[-1]:.2f} ps injected and "
                  f"{fallback[-1]:.2f} ps fallback, slow mode {tau:.1f} cycles")

    needed, stable = model.boost_range([parameters_for(ratio, bands, band_gains, pumps_found, vmid)[0]
                                        for ratio in RATIOS])
    print(f"fallback_bw_mhz = {model.worst_inside(bandwidths, 1.2, 3.0):.3f}")
    print(f"fallback_bw_min_mhz = {min(bandwidths):.3f}")
    print(f"fallback_bw_max_mhz = {max(bandwidths):.3f}")
    print(f"fallback_pm_deg = {model.worst_low(margins):.2f}")
    print(f"jitter_inject_ps = {model.worst_high(injected):.3f}")
    print(f"jitter_fallback_ps = {model.worst_high(fallback):.3f}")
    print(f"slow_mode_cycles = {model.worst_high(slow):.2f}")
    print(f"boost_needed = {needed:.2f}")
    print(f"boost_stable_max = {stable:.1f}")
    print(f"note: jitter is an estimate from the ISF and .noise, band {noise.BAND[0] / 1e3:.0f} kHz to "
          f"{noise.BAND[1] / 1e6:.0f} MHz, {noise.CONVENTION}")
    everything = [parameters_for(ratio, bands, band_gains, pumps_found, vmid)[0] for ratio in RATIOS]
    try:
        cycles, recalibrations = lock_times(everything, folder)
    except Exception as error:
        # The logic's runner is its own product; a failure there leaves the row unmeasured, not passed
        print(f"note: no lock_time_us, the logic's sequence run failed: {error}")
    else:
        print(f"lock_time_us = {model.worst_high(cycles) / F_REFERENCE * 1e6:.2f}")
        print(f"lock_cycles = {int(model.worst_high(cycles))}")
        if recalibrations:
            print(f"recalibration_us = {model.worst_high(recalibrations) / F_REFERENCE * 1e6:.2f}")
        else:
            print("note: no recalibration's length, since the sequence run stops at its first lock")
    print(f"cpu_minutes = {isf_bench.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, WaveformError, MeasurementError, IsfError, NoiseError, ModelError) as error:
        print(f"cpu_minutes = {isf_bench.cpu_minutes():.2f}")
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
