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

from siclo import core, decks, isf, measure, model, ngspice, noise, preset_runs, pulse, registers
from siclo.isf import IsfError
from siclo.measure import MeasurementError
from siclo.model import LoopParameters, ModelError
from siclo.noise import NoiseError
from siclo.preset_runs import PUMP_STATES, TEST_CURRENT
from siclo.presets import CalibrationError
from siclo.waveform import WaveformError

_spec = importlib.util.spec_from_file_location("isf_bench", ROOT / "benches" / "isf.py")
isf_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(isf_bench)
_spec = importlib.util.spec_from_file_location("pulse_bench", ROOT / "benches" / "pulse.py")
pulse_bench_module = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pulse_bench_module)

F_REFERENCE = 50e6
RATIOS = (12, 14, 16)
WINDOW = 0.25               # half width of the control window, V
GAIN_STEP = 0.05
GAIN_STOP = 14e-9
MEASURED = 8e-9             # the end of each point's run that is read
ICP_I, ICP_P = registers.pump_codes()
PUMP_OFFSETS = (-WINDOW, 0.0, WINDOW)
SWEEP_PULSES = 9            # enough to find the neutral point that the small steps then walk through
TRIM_CODES = (0, 4, 8, 12, 15)   # the pulse bench reads every code; its steps differ by about 10 %
NOISE_GRID = np.logspace(np.log10(noise.BAND[0]), np.log10(noise.BAND[1]), 200)
STEP_MARKS = {}             # CPU minutes of this process and its runs at the end of each step


def mark(step):
    STEP_MARKS[step] = isf_bench.cpu_minutes()


def step_minutes(marks):
    """CPU minutes of each step from the marks at the ends of the steps, the first being the start."""
    names, values = list(marks), np.array(list(marks.values()), dtype=float)
    if len(names) < 2 or not np.all(np.isfinite(values)) or np.any(np.diff(values) < 0):
        raise ModelError(f"the CPU marks {marks} do not rise from a start")
    return dict(zip(names[1:], np.diff(values)))


# GAINS

def gain_points():
    """(vi offset, vp offset) of each point for one band."""
    return [(-WINDOW, 0.0), (-WINDOW + GAIN_STEP, 0.0), (-WINDOW, GAIN_STEP),
            (WINDOW - GAIN_STEP, 0.0), (WINDOW, 0.0), (WINDOW, GAIN_STEP)]


def settling(time, values, rising, start, stop):
    """Frequency from start to stop, the change of the mean period's frequency from the periods
    that end in its first half to those that end in its second, as a fraction of it, and the change
    of vbp's mean between the same halves."""
    whole = measure.frequency(rising[(rising > start) & (rising < stop)])
    middle = 0.5 * (start + stop)
    inside = rising[(rising > start) & (rising < stop)]
    periods, ends = np.diff(inside), inside[1:]
    early, late = periods[ends <= middle], periods[ends > middle]
    if early.size == 0 or late.size == 0:
        raise ModelError(f"no whole ring period ends in one half of the read window at {start * 1e9:.1f} ns")

    def mean_of(begin, end):
        kept = (time >= begin) & (time <= end)
        return np.trapezoid(values[kept], time[kept]) / np.ptp(time[kept])
    change = (1 / late.mean() - 1 / early.mean()) / whole
    return whole, change, float(mean_of(middle, stop) - mean_of(start, middle))


def gain_runs(corner, name, points):
    """The ring's frequency at each (band, (vi offset, vp offset)) point, vmid, and the largest
    change of frequency and of vbp between the two halves of any point's read window.

    Every point is a transient of its own from its own operating point, so that vbp and the
    V-to-I's filtered gates start settled. Read after a step of vi instead, the frequency still
    moved by 300 to 1000 ppm 20 ns after a 0.5 V step at tt, and at ss a gain read 8 ns after the
    step moved the phase margin by 4 degrees."""
    body = ngspice.substitute(isf_bench.RING, "xvtoi vdd 0 vmid vmid vmid ibn_vtoi zero zero vbp vtoi",
                              "xvtoi vdd 0 vi vp vmid ibn_vtoi zero zero vbp vtoi")
    # vi and vp are driven from ground at the operating point's vmid, so that no source floats on vmid
    body += "\n".join([".param vmid_op=0.9",
                       "vvi vi_base 0 dc {vmid_op}", "vvi_step vi vi_base dc 0",
                       "vvp vp_base 0 dc {vmid_op}", "vvp_step vp vp_base dc 0"]
                      + [f"vband{bit} band{bit} 0 dc 0" for bit in range(3)])
    body += "\n" + isf_bench.ring_start(corner.vdd)
    outputs = ["v(p1)", "v(n1)", "v(vbp)"]
    control = ["op", "let vmid_op = v(vmid)", "echo result vmid $&vmid_op", "alterparam vmid_op = $&vmid_op",
               "reset"]
    records = {}
    for index, (band, (vi_offset, vp_offset)) in enumerate(points):
        control += [f"alter vvi_step dc = {vi_offset}", f"alter vvp_step dc = {vp_offset}"]
        control += [f"alter vband{bit} dc = {corner.vdd * (band >> bit & 1)}" for bit in range(3)]
        control += [f"tran 10p {GAIN_STOP:.4e} 0 10p", f"wrdata {name}{index}.txt {' '.join(outputs)}"]
        records[f"{name}{index}"] = (outputs, GAIN_STOP)
    waves = ngspice.run(corner.deck(name, body, control), name, corner.folder, records)
    frequencies, drift, vbp_drift = [], [], []
    for index in range(len(points)):
        wave = waves[f"{name}{index}"]
        rising = measure.crossings(wave["time"], wave["v(p1)"] - wave["v(n1)"], 0.0, "rise")
        whole, change, vbp_change = settling(wave["time"], wave["v(vbp)"], rising, GAIN_STOP - MEASURED, GAIN_STOP)
        frequencies.append(whole)
        drift.append(abs(change))
        vbp_drift.append(abs(vbp_change))
    vmid = log_results(corner.folder / f"{name}.log")["vmid"]
    return frequencies, vmid, {"frequency": max(drift), "vbp": max(vbp_drift)}


def gains(corner, bands):
    """K_V on vi and on vp at both ends of the window, in each of the given bands, and how far the
    points had settled."""
    points = [(band, offsets) for band in bands for offsets in gain_points()]
    frequencies, vmid, settled = gain_runs(corner, "gains", points)
    found = {}
    size = len(gain_points())
    for position, band in enumerate(bands):
        f = frequencies[position * size:(position + 1) * size]
        found[band] = {"kv_vi": ((f[1] - f[0]) / GAIN_STEP, (f[4] - f[3]) / GAIN_STEP),
                       "kv_vp": ((f[2] - f[0]) / GAIN_STEP, (f[5] - f[4]) / GAIN_STEP),
                       "f_low": f[0], "f_high": f[4]}
        if min(found[band]["kv_vi"] + found[band]["kv_vp"]) <= 0:
            raise ModelError(f"band {band}: the ring does not speed up with vi and vp ({f})")
    return found, vmid, settled


def core_vp_gain(corner, band, offset, vmid):
    """K_V on vp of the whole core at vi = vmid + offset in band, pumps and injection off, this
    bench's own deck reading at the same point, and the whole core's lag from the V-to-I's inputs
    to the ring's frequency there. The deck drives vp from an ideal source and leaves out the
    dividers and the pumps, so its gains are scaled by the ratio of the two."""
    frequencies, _, _ = gain_runs(corner, "operating_gain", [(band, (offset, 0.0)), (band, (offset, GAIN_STEP))])
    deck = (frequencies[1] - frequencies[0]) / GAIN_STEP
    if not deck > 0:
        raise ModelError(f"band {band}: the ring does not speed up with vp at vi offset {offset:+.3f} V")
    bench = pulse_bench(corner)
    whole, _ = core.vp_gain(bench, band, vmid + offset)
    # This bench's pump deck keeps no rest of vp, so the lag run holds vp at vmid
    lag = core.vtoi_lag(bench, band, vmid + offset, vmid)
    return whole, deck, lag


def scaled_vp_gains(band_gains, scale):
    """Every band's K_V on vp times scale."""
    if not np.isfinite(scale) or scale <= 0:
        raise ModelError(f"the whole core's K_V on vp is {scale} times the deck's")
    return {band: dict(found, kv_vp=tuple(gain * scale for gain in found["kv_vp"])) for band, found in band_gains.items()}


def loop_gains(corner, bands, deck_gains, vmid):
    """Every band's gains as the loop sees them in lock. The tail copy's filter holds the copy, so
    K_V on vp is the whole core's step on vp at N 16's operating point, which the copy does not
    follow, and every band's deck gain on vp is scaled by its ratio to the deck's own reading there.
    Also returns what was read: the band and offset, the gain runs' reading with the copy following,
    the deck's reading, the step's gain and the V-to-I's lag."""
    top_band, top_offset = operating_point(16, bands, deck_gains)
    kv_vp_followed, kv_vp_deck, lag = core_vp_gain(corner, top_band, top_offset, vmid)
    kv_vp_core = lag["kv"]
    read = {"band": top_band, "offset": top_offset, "followed": kv_vp_followed, "deck": kv_vp_deck,
            "core": kv_vp_core, "lag": lag}
    return scaled_vp_gains(deck_gains, kv_vp_core / kv_vp_deck), read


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
vprop_cut prop_cut 0 dc 0
xcp_int vdd 0 up upb dn dnb {icp_i} cp_en inj_en zero zero vmid ibn_cpi vi sense cp_int
xcp_prop vdd 0 up upb dn dnb {icp_p} cp_en prop_cut vmid ibn_cpp vp cp_prop
evi vi_held vi_offset vmid 0 1
vvi_offset vi_offset 0 dc 0
vmeasure vi_held vi dc 0
csense sense 0 0.25p
itest 0 vp dc 0
xpg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvtoi ibn_vtoi ibn_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def code_pins(code):
    return " ".join("one" if code >> bit & 1 else "zero" for bit in range(3))



def pump_control(vdd):
    """Control lines for the pump deck: at every vi of PUMP_OFFSETS, cp_int up and down with boost off
    and on, vp at rest and with the test current, and cp_prop up and down with prop_cut set."""
    control = []

    def drive(state, inj_en=0, prop_cut=0):
        up, dn = PUMP_STATES[state]
        levels = {"vup": up, "vupb": 1 - up, "vdn": dn, "vdnb": 1 - dn, "vinj_en": inj_en, "vprop_cut": prop_cut}
        return [f"alter {source} dc = {vdd * level}" for source, level in levels.items()]

    for point, offset in enumerate(PUMP_OFFSETS):
        control += [f"alter vvi_offset dc = {offset}", "alter itest dc = 0"]
        for state in ("up", "dn"):
            for boost in (0, 1):
                control += drive(state, inj_en=boost) + [
                    "op", "let current = i(vmeasure)", "let prop = v(vp) - v(vmid)",
                    f"echo result {state}{boost}_i_{point} $&current", f"echo result {state}{boost}_vp_{point} $&prop"]

        # cp_prop cut as in injected lock, where inj_en is high too
        for state in ("up", "dn"):
            control += drive(state, inj_en=1, prop_cut=1) + [
                "op", "let prop = v(vp) - v(vmid)", f"echo result {state}cut_vp_{point} $&prop"]
        control += drive("rest") + ["op", "let rest = v(vp) - v(vmid)", f"echo result rest_vp_{point} $&rest",
                                    f"alter itest dc = {TEST_CURRENT}", "op", "let tested = v(vp) - v(vmid)",
                                    f"echo result test_vp_{point} $&tested"]
    return control


def pump_figures(found):
    """The pump figures of preset_runs.pump_point at every vi of PUMP_OFFSETS."""
    names = ("up0_i", "dn0_i", "up1_i", "dn1_i", "up0_vp", "dn0_vp", "upcut_vp", "dncut_vp", "rest_vp", "test_vp")
    measured = []
    for point, offset in enumerate(PUMP_OFFSETS):
        missing = [f"{name}_{point}" for name in names if f"{name}_{point}" not in found]
        if missing:
            raise ModelError(f"pumps: no result for {missing}")
        try:
            measured.append(preset_runs.pump_point({name: found[f"{name}_{point}"] for name in names}, offset))
        except CalibrationError as error:
            raise ModelError(f"pumps: {error}") from None
    return measured


def loop_capacitors(found):
    """C_I and C_P as the kit's model gives them, from the pump deck's results."""
    values = {name: found.get(name) for name in ("c_i", "c_p")}
    for name, value in values.items():
        if value is None or not np.isfinite(value) or value <= 0:
            raise ModelError(f"pumps: no positive {name} was measured ({value})")
    return values


def pumps(corner):
    """The pump figures of pump_figures at the reset codes, each with C_I and C_P."""
    netlist = Path(corner.netlist).read_text()
    body = (PUMPS.replace("{icp_i}", code_pins(ICP_I)).replace("{icp_p}", code_pins(ICP_P))
            + preset_runs.capacitor_deck(netlist, "c_i", "cp_int", "vi", "vss")
            + preset_runs.capacitor_deck(netlist, "c_p", "cp_prop", "vp", "bottom"))
    control = pump_control(corner.vdd) + [f"ac lin 1 {preset_runs.MEASURE_FREQUENCY} {preset_runs.MEASURE_FREQUENCY}"]
    for name in ("c_i", "c_p"):
        control += [f"let {name} = abs(imag(i(v{name}_measure))) / (2 * pi * {preset_runs.MEASURE_FREQUENCY})",
                    f"echo result {name} $&{name}"]
    ngspice.run(corner.deck("pumps", body, control), "pumps", corner.folder, {})
    found = log_results(corner.folder / "pumps.log")
    capacitors = loop_capacitors(found)
    return [dict(figure, **capacitors) for figure in pump_figures(found)]


# CONTROL NOISE

MIRROR = re.compile(r"^onoise[._]m\.xring\.x(pbase|punit\d|npass\d|ppass\d|poff\d)\.m[a-z0-9_]+$")


def control_noise(corner, band, vmid):
    """Input-referred noise at vi of bias and V-to-I, and of the band mirror's own devices, and the
    proportional filter's noise at vp.

    The mirror's drain noise and the V-to-I's output both reach the ring as current into vr, through
    the same impedance, so the mirror's devices' share of the noise at vr, divided by the gain from vi
    to vr, is their noise referred to vi whatever the ring's load at its operating point."""
    ring = ngspice.substitute(isf_bench.RING, "xvtoi vdd 0 vmid vmid vmid ibn_vtoi zero zero vbp vtoi",
                              "xvtoi vdd 0 vi vmid vmid ibn_vtoi zero zero vbp vtoi")
    ring = "\n".join(line for line in ring.splitlines() if not line.startswith("xcpp "))
    body = ring + "\n" + isf_bench.band_levels(band) + "\n" + "\n".join([
        f"vin vi 0 dc {vmid:.6f} ac 1",
        f"xcp_prop vdd 0 zero one zero one {code_pins(ICP_P)} one zero vmid ibn_cpp vp cp_prop"])
    control = ["noise v(vbp) vin dec 10 1e3 1e8", "setplot noise1", "wrdata vtoi_noise.txt inoise_spectrum",
               "noise v(vp) vin dec 10 1e3 1e8", "setplot noise3", "wrdata prop_noise.txt onoise_spectrum",
               "noise v(vr) vin dec 10 1e3 1e8 1", "setplot noise5", "wrdata mirror_noise.txt all"]
    ngspice.run(corner.deck("control noise", body, control), "control_noise", corner.folder, {})
    frequencies, vtoi = noise.read_spectrum(corner.folder / "vtoi_noise.txt", "inoise_spectrum")
    check, prop = noise.read_spectrum(corner.folder / "prop_noise.txt", "onoise_spectrum")
    if not np.allclose(frequencies, check):
        raise NoiseError("the two control-noise runs have different frequencies")
    mirror_frequencies, columns = noise.read_columns(corner.folder / "mirror_noise.txt")
    if not np.allclose(frequencies, mirror_frequencies):
        raise NoiseError("the mirror's noise run has other frequencies than the control-noise runs")
    devices = sorted(name for name in columns if MIRROR.match(name))
    if not any(".xring.xpbase." in name for name in devices):
        raise NoiseError("the mirror's noise run names no device of the band mirror")
    mirror = noise.referred(columns, devices)
    return frequencies, vtoi ** 2, prop ** 2, mirror, devices


# INJECTION

def pulse_bench(corner):
    """A bench of every block for the pulse bench's decks, on this corner's header."""
    leaf_path = os.environ.get("SIGNOFF_NETLIST")
    if leaf_path:
        leaf = Path(leaf_path).read_text()
    else:
        leaf = "\n".join((ROOT / "circuits" / f"{block}.spice").read_text() for block in decks.BLOCKS)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit.is_file():
        raise ModelError(f"the kit's cell netlist is missing ({kit})")
    netlist = corner.folder / "blocks.spice"
    netlist.write_text(ngspice.compose_netlist(leaf, {}, kit.read_text(), decks.KIT_CELLS))
    core = corner.folder / "siclo_core.spice"
    core.write_text((ROOT / "circuits" / "siclo_core.spice").read_text())
    return decks.Bench(corner.folder, corner.header, netlist, corner.vdd, core=core)


def operating_point(ratio, bands, band_gains):
    """Band that band search keeps for a ratio, and the vi offset that runs it at N f_ref."""
    target = ratio * F_REFERENCE
    band = int(np.argmin(abs(bands - target)))
    measured = band_gains[band]
    curve = pulse.tuning_curve([-WINDOW, 0.0, WINDOW], [measured["f_low"], bands[band], measured["f_high"]])
    offset = pulse.offset_for(curve, bands[band], target, pulse_bench_module.REACH)
    if offset is None:
        raise ModelError(f"band {band} does not reach {target / 1e6:.0f} MHz within the pumps' swing")
    return band, offset


def injection(corner, bands, band_gains):
    """beta and the neutral point from the pulse bench's sweep at 800 MHz, and the aligning code of
    each ratio with the ring at N f_ref in the band that band search keeps, as the pulse bench
    measures them."""
    bench = pulse_bench(corner)
    centres, _ = pulse_bench_module.trim_centres(bench, TRIM_CODES)
    mark("trim")
    chosen = []
    for ratio in RATIOS:
        band, offset = operating_point(ratio, bands, band_gains)
        chosen.append((ratio, band, offset, offset))
    sweep_band, sweep_offset = chosen[RATIOS.index(16)][1:3]
    sweep, rows = pulse_bench_module.alignment(bench, centres, chosen, sweep_band, sweep_offset, name="pulse",
                                               sweep_pulses=SWEEP_PULSES, codes=TRIM_CODES)
    mark("alignment")
    step = (centres[-1] - centres[0]) / (TRIM_CODES[-1] - TRIM_CODES[0])
    return {"beta": sweep["beta"], "neutral": sweep["neutral"], "sweep": sweep, "sweep_band": sweep_band,
            "sweep_offset": sweep_offset, "rows": rows, "trim_step": float(step)}


# MODEL

def parameters_for(ratio, bands, band_gains, pumps_found, vmid, measured, vtoi_lag=0.0):
    """Loop parameters of a ratio with the pumps measured at vmid, and the ratio's band."""
    target = ratio * F_REFERENCE
    band = int(np.argmin(abs(bands - target)))
    gains_found = band_gains[band]
    scale = target / bands[band]       # gains are carried as at the target, the band's own fraction kept
    code = next(row["code"] for row in measured["rows"] if row["ratio"] == ratio)
    return LoopParameters(
        f_reference=F_REFERENCE, ratio=ratio, band_frequencies=tuple(bands),
        kv_vi=tuple(k * scale for k in gains_found["kv_vi"]), kv_vp=tuple(k * scale for k in gains_found["kv_vp"]),
        vmid=vmid, window=WINDOW, i_int=pumps_found["i_int"], boost=pumps_found["boost"],
        i_prop=pumps_found["i_prop"], prop_cut=pumps_found["prop_cut"], r_p=pumps_found["r_p"],
        c_i=pumps_found["c_i"], c_p=pumps_found["c_p"], beta=measured["beta"], trim_step=measured["trim_step"], aligning_code=code, vtoi_lag=vtoi_lag), band


def at_end(parameters, pumps_found):
    """The parameters with the pump currents measured at one end of the window."""
    return replace(parameters, i_int=pumps_found["i_int"], boost=pumps_found["boost"],
                   i_prop=pumps_found["i_prop"], prop_cut=pumps_found["prop_cut"], r_p=pumps_found["r_p"])


def jitter(parameters, mode, end, ring_timing, vtoi_timing, mirror_timing, prop_timing):
    sources = {"ring": ("ring", ring_timing), "band mirror": ("ring", mirror_timing),
               "bias and V-to-I": ("ring", vtoi_timing), "R_P and proportional pump": ("ring", prop_timing)}
    shaped = noise.output_noise(parameters, mode, NOISE_GRID, sources, end)
    total = sum(shaped.values())
    each = {name: noise.jitter_rms(NOISE_GRID, ssb, parameters.f_target) for name, ssb in shaped.items()}
    return noise.jitter_rms(NOISE_GRID, total, parameters.f_target), each, shaped


def noise_inputs(corner, band, vmid, frequency):
    phases, curve, q_max, capacitance, swing, period, bias = isf_bench.measure_isf(corner, band, frequency)
    mark("kicks")
    noise_frequencies, density = isf_bench.ring_noise(corner, band, bias)
    mark("ring noise")
    white, flicker = isf_bench.split_density(noise_frequencies, density)
    bias_phases = np.arange(isf_bench.BIAS_POINTS) * 2 * np.pi / isf_bench.BIAS_POINTS
    ring_ssb = isf.ring_phase_noise(NOISE_GRID, phases, curve, q_max,
                                    np.interp(phases, bias_phases, white, period=2 * np.pi),
                                    np.interp(phases, bias_phases, flicker, period=2 * np.pi),
                                    nodes=len(isf_bench.RING_NODES))
    control_frequencies, vtoi, prop, mirror, devices = control_noise(corner, band, vmid)
    mark("control noise")
    log_grid = np.log(NOISE_GRID)

    def on_grid(density):
        return np.exp(np.interp(log_grid, np.log(control_frequencies), np.log(density)))

    gamma_dc, gamma_rms = isf.terms(phases, curve)
    return {"ring_ssb": ring_ssb, "f_ring": 1 / period, "vtoi": on_grid(vtoi), "prop": on_grid(prop),
            "mirror": on_grid(mirror), "mirror_devices": devices,
            "gamma_dc": gamma_dc, "gamma_rms": gamma_rms, "q_max": q_max}


def estimates(parameters, mode, end, inputs):
    """Jitter estimate of one ratio, mode and window end, and each source's share."""
    ring_timing = noise.ssb_to_timing(inputs["ring_ssb"], inputs["f_ring"])
    gain_vi, gain_vp = parameters.kv_vi[end], parameters.kv_vp[end]
    vtoi_timing = noise.control_to_timing(parameters, NOISE_GRID, inputs["vtoi"], gain_vi)
    mirror_timing = noise.control_to_timing(parameters, NOISE_GRID, inputs["mirror"], gain_vi)
    prop_timing = noise.control_to_timing(parameters, NOISE_GRID, inputs["prop"], gain_vp)
    return jitter(parameters, mode, end, ring_timing, vtoi_timing, mirror_timing, prop_timing)


def lock_times(parameters_list, folder):
    """Reference cycles from reset to injected lock in the logic's own sequence, each ratio at its
    own aligning code at this corner, and any recalibration's length."""
    from siclo import logic_run

    cycles, recalibrations = [], []
    for parameters in parameters_list:
        name = f"sequence_{parameters.ratio}_{parameters.aligning_code:.2f}"
        result = logic_run.run_sequence(parameters, {12: 0, 14: 1, 16: 2}[parameters.ratio], Path(folder) / name)
        if result.cal_fail:
            raise ModelError(f"N {parameters.ratio}, aligning code {parameters.aligning_code:.2f}: calibration failed")
        cycles.append(result.lock_cycle)
        if result.recalibration_cycles is not None:
            recalibrations.append(result.recalibration_cycles)
    return cycles, recalibrations


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model")).resolve()
    corner = isf_bench.Corner(os.environ.get("SIGNOFF_CORNER", "tt"), folder,
                              isf_bench.BLOCKS + ["cp_int", "cp_prop"])
    marks = {"start": isf_bench.cpu_minutes()}
    mark("start")

    # Blocks at this corner
    bands = isf_bench.band_frequencies(corner)
    mark("bands")
    wanted = sorted({int(np.argmin(abs(bands - ratio * F_REFERENCE))) for ratio in RATIOS})
    band_gains, vmid, settled = gains(corner, wanted)
    mark("gains")
    pumps_found = pumps(corner)
    mark("pumps")

    # K_V on vp on the whole core at the 800 MHz operating point, which sets every band's scale
    deck_gains = band_gains
    band_gains, read = loop_gains(corner, bands, deck_gains, vmid)
    top_band, top_offset, lag = read["band"], read["offset"], read["lag"]
    kv_vp_followed, kv_vp_deck, kv_vp_core = read["followed"], read["deck"], read["core"]
    mark("whole-core gain")
    marks["gains"] = isf_bench.cpu_minutes()
    measured = injection(corner, bands, band_gains)
    marks["injection"] = isf_bench.cpu_minutes()
    top = int(np.argmin(abs(bands - 800e6)))
    inputs = noise_inputs(corner, top, vmid, bands[top])
    marks["noise"] = isf_bench.cpu_minutes()

    middle = pumps_found[PUMP_OFFSETS.index(0.0)]
    ends = (pumps_found[PUMP_OFFSETS.index(-WINDOW)], pumps_found[PUMP_OFFSETS.index(WINDOW)])
    print(f"vmid_v = {vmid:.4f}")
    print(f"i_int_ua = {middle['i_int'] * 1e6:.3f}")
    print(f"boost = {middle['boost']:.3f}")
    print(f"rp_ip_v = {middle['rp_ip']:.4f}")
    print(f"r_p_kohm = {middle['r_p'] / 1e3:.3f}")
    print(f"c_i_pf = {middle['c_i'] * 1e12:.3f}")
    print(f"c_p_pf = {middle['c_p'] * 1e12:.3f}")
    print(f"i_prop_ua = {middle['i_prop'] * 1e6:.3f}")
    print(f"prop_cut_ratio = {middle['prop_cut']:.4f}")
    for side, found in zip(("low", "high"), ends):
        print(f"i_int_{side}_ua = {found['i_int'] * 1e6:.3f}")
        print(f"boost_{side} = {found['boost']:.3f}")
        print(f"rp_ip_{side}_v = {found['rp_ip']:.4f}")
        print(f"prop_cut_ratio_{side} = {found['prop_cut']:.4f}")
    print(f"kv_vp_core_mhz_per_v = {kv_vp_core / 1e6:.1f}")
    print(f"kv_vp_mhz_per_v = {kv_vp_deck / 1e6:.1f}")
    print(f"kv_vp_core_scale = {kv_vp_core / kv_vp_deck:.3f}")
    print(f"kv_vp_followed_mhz_per_v = {kv_vp_followed / 1e6:.1f}")
    print(f"vtoi_lag_ns = {lag['lag'] * 1e9:.3f}")
    print(f"note: the V-to-I's lag on the whole core is a pole of {lag['tau'] * 1e9:.3f} ns and a delay of "
          f"{lag['delay'] * 1e9:.3f} ns from a step on vp; kv_vp_core_mhz_per_v is that step's gain, which the tail "
          f"copy does not follow, {kv_vp_core / kv_vp_followed:.3f} times the gain runs' reading with the copy "
          "following (kv_vp_followed_mhz_per_v)")
    print(f"note: K_V on vp at N 16, band {top_band}, vi = vmid {top_offset:+.4f} V, whole core and this bench's "
          "deck; every band's gain on vp at both window ends is the deck's times the ratio")
    for band in sorted(band_gains):
        print(f"note: band {band}, K_V on vi {deck_gains[band]['kv_vi'][0] / 1e6:.0f} and "
              f"{deck_gains[band]['kv_vi'][1] / 1e6:.0f} MHz/V, on vp {deck_gains[band]['kv_vp'][0] / 1e6:.0f} and "
              f"{deck_gains[band]['kv_vp'][1] / 1e6:.0f} on the deck, {band_gains[band]['kv_vp'][0] / 1e6:.0f} and "
              f"{band_gains[band]['kv_vp'][1] / 1e6:.0f} scaled, at the window's low and high ends")
    print(f"beta = {measured['beta']:.3f}")
    print(f"neutral_offset_ps = {measured['neutral'] * 1e12:.1f}")
    print(f"gamma_dc = {inputs['gamma_dc']:.4f}")
    print(f"gamma_rms = {inputs['gamma_rms']:.4f}")
    print("note: band frequencies at vmid, MHz: " + ", ".join(f"{f / 1e6:.1f}" for f in bands))
    print(f"note: each gain point is a run of its own from its operating point, read over its last "
          f"{MEASURED * 1e9:.0f} ns; from the first half of that window to the second the frequency moved by at "
          f"most {settled['frequency'] * 1e6:.0f} ppm and vbp's mean by at most {settled['vbp'] * 1e3:.3f} mV")
    print(pulse_bench_module.sweep_note(measured["sweep"], measured["sweep_band"], measured["sweep_offset"])
          + f"; the mean trim step is {measured['trim_step'] * 1e12:.2f} ps")
    for row in measured["rows"]:
        print(pulse_bench_module.alignment_note(row).replace("window low end, ", "").replace("window high end, ", ""))
    print(f"note: the band mirror's {len(inputs['mirror_devices'])} devices are counted as their own source, "
          "referred to vi through the noise they leave at vr")
    print("note: the pulse, reference buffer and replica paths and the integral pump's own noise are not in the "
          "jitter estimates, and the ring's ISF and noise from the band nearest 800 MHz serve every ratio")

    # Model at each ratio and window end, each end on its own pump currents
    bandwidths, margins, injected, fallback, slow = [], [], [], [], []
    everything, by_end = [], ([], [])
    for ratio in RATIOS:
        parameters, band = parameters_for(ratio, bands, band_gains, middle, vmid, measured, lag["lag"])
        everything.append(parameters)
        for end, side in ((0, "low"), (1, "high")):
            local = at_end(parameters, ends[end])
            by_end[end].append(local)
            figures = model.fallback_figures(local)[end]
            total_inject, each_inject, _ = estimates(local, "inject", end, inputs)
            total_fallback, each_fallback, _ = estimates(local, "fallback", end, inputs)
            tau = model.slow_time_constant(local, "inject", end)
            bandwidths.append(figures["bandwidth"] / 1e6)
            margins.append(figures["phase_margin"])
            injected.append(total_inject * 1e12)
            fallback.append(total_fallback * 1e12)
            slow.append(tau)
            shares = ", ".join(f"{name} {value * 1e12:.2f}" for name, value in each_inject.items())
            shares_fallback = ", ".join(f"{name} {value * 1e12:.2f}" for name, value in each_fallback.items())
            print(f"note: N {ratio}, band {band}, window {side} end: K_V {local.kv_vi[end] / 1e6:.0f} MHz/V "
                  f"on vi and {local.kv_vp[end] / 1e6:.0f} on vp, I_I {local.i_int * 1e6:.2f} uA, boost "
                  f"{local.boost:.2f}, R_P I_P {local.r_p * local.i_prop:.4f} V, bandwidth {bandwidths[-1]:.3f} MHz, "
                  f"phase margin {margins[-1]:.1f} deg, jitter estimate {injected[-1]:.2f} ps injected "
                  f"({shares}) and {fallback[-1]:.2f} ps fallback ({shares_fallback}), slow mode {tau:.1f} cycles")

    needed_low, stable_low = model.boost_range(by_end[0], ends=(0,))
    needed_high, stable_high = model.boost_range(by_end[1], ends=(1,))
    print(f"fallback_bw_mhz = {model.worst_inside(bandwidths, 1.2, 3.0):.3f}")
    print(f"fallback_bw_min_mhz = {min(bandwidths):.3f}")
    print(f"fallback_bw_max_mhz = {max(bandwidths):.3f}")
    print(f"fallback_pm_deg = {model.worst_low(margins):.2f}")
    print(f"jitter_inject_ps = {model.worst_high(injected):.3f}")
    print(f"jitter_fallback_ps = {model.worst_high(fallback):.3f}")
    print(f"slow_mode_cycles = {model.worst_high(slow):.2f}")
    print(f"boost_needed = {max(needed_low, needed_high):.2f}")
    print(f"boost_stable_max = {min(stable_low, stable_high):.1f}")
    print(f"note: jitter is an estimate from the ISF and .noise, band {noise.BAND[0] / 1e3:.0f} kHz to "
          f"{noise.BAND[1] / 1e6:.0f} MHz, every output edge of the reference cycle, {noise.CONVENTION}")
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
    marks["end"] = isf_bench.cpu_minutes()
    mark("model and lock sequence")
    print("note: CPU minutes by step: " + ", ".join(f"{step} {minutes:.2f}"
                                                   for step, minutes in step_minutes(STEP_MARKS).items()))
    stages = list(marks)
    for before, after in zip(stages, stages[1:]):
        print(f"cpu_{after}_minutes = {marks[after] - marks[before]:.2f}")
    print(f"cpu_minutes = {isf_bench.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, WaveformError, MeasurementError, IsfError, NoiseError, ModelError,
            CalibrationError) as error:
        print(f"cpu_minutes = {isf_bench.cpu_minutes():.2f}")
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
