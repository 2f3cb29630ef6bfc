#!/usr/bin/env python3
"""Injected SICLO loop on transistors at 800 MHz, from presets measured at this corner.

Run by the sign-off tool as a command bench. It prints figures as `name = number`.
"""
import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import measure, ngspice, presets, registers
from siclo.measure import MeasurementError
from siclo.presets import CalibrationError
from siclo.waveform import WaveformError

BLOCKS = ["bias", "pulsegen", "pfd", "cp_int", "drift", "cp_prop", "vtoi", "ring", "outbuf", "div2", "divn"]

KIT_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_2"]
F_REFERENCE = 50e6
T_REFERENCE = 1 / F_REFERENCE
RATIO = 16
F_TARGET = RATIO * F_REFERENCE
STEPS_PER_CYCLE = 50
TMAX = 1 / (F_TARGET * STEPS_PER_CYCLE)
ICP_I, ICP_P = registers.pump_codes()   # the chip's reset value, the same at every corner
RATIO_CODE = registers.ratio_code()
START_ERROR = 150e-12          # fb late by this much at the first comparison
SETTLE_TOLERANCE = 10e-12
TAIL_CYCLES = 20
TRIM_CODES = 16
FIT_CYCLES = 10


# DECKS

CODE_PINS = ["band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3",
             "icp_i0", "icp_i1", "icp_i2", "icp_p0", "icp_p1", "icp_p2", "ratio0", "ratio1",
             "inj_en", "cp_en", "cpi_hold", "vi_rst", "drift_rst"]

CORE = """xcore vdd 0 ref {band0} {band1} {band2} {trim0} {trim1} {trim2} {trim3}
+ {icp_i0} {icp_i1} {icp_i2} {icp_p0} {icp_p1} {icp_p2} {ratio0} {ratio1}
+ {inj_en} {cp_en} {cpi_hold} {vi_rst} {drift_rst} clk0 clk90 fb drift siclo_core
.ic v(xcore.vi)={vi:.6f}
xload0 clk0 0 0 vdd vdd load0 sky130_fd_sc_hd__clkbuf_16
xload90 clk90 0 0 vdd vdd load90 sky130_fd_sc_hd__clkbuf_16
cwire0 clk0 0 100f
cwire90 clk90 0 100f
"""

# Ring, V-to-I and buffers with their core loads, for free-running frequency
OSCILLATOR = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
vvi vi 0 {vi:.6f}
xvtoi vdd 0 vi vmid vmid ibn_vtoi vbp vtoi
xring vdd 0 vbp {band0} {band1} {band2} zero p0 n0 p1 n1 p2 n2 p3 n3 ring
xbuf0 vdd 0 p0 n0 clk0 outbuf
xbuf1 vdd 0 p1 n1 clk1 outbuf
xbuf2 vdd 0 p2 n2 clk90 outbuf
xbuf3 vdd 0 p3 n3 spare outbuf
xdiv2 vdd 0 clk1 half div2
cw_vbp vbp 0 20f
cw_clk1 clk1 0 10f
cw_half half 0 10f
xload_ibn_pg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xload_ibn_cpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xload_ibn_cpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xload0 clk0 0 0 vdd vdd load0 sky130_fd_sc_hd__clkbuf_16
xload90 clk90 0 0 vdd vdd load90 sky130_fd_sc_hd__clkbuf_16
cwire0 clk0 0 100f
cwire90 clk90 0 100f
"""

# Pulse generator with its loads; the ring's mirror is off, so its switch is a quiet load
PULSE = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
xpulsegen vdd 0 ref {trim0} {trim1} {trim2} {trim3} {inj_en} ibn_pg inj ref_pfd pulsegen
xring vdd 0 vdd zero zero zero inj p0 n0 p1 n1 p2 n2 p3 n3 ring
xpfd vdd 0 ref_pfd zero up upb dn dnb pfd
xdrift vdd 0 vmid vmid one ref_pfd drift drift
cw_inj inj 0 20f
cw_ref_pfd ref_pfd 0 20f
xload_ibn_cpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xload_ibn_cpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xload_ibn_vtoi ibn_vtoi ibn_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
"""

# PFD, integral pump and drift sensor on their own, with fb late by {skew} at the PFD
SENSOR = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
vref_edge ref_edge 0 pulse(0 {{vdd}} 5n 100p 100p 9.9n 20n)
vfb_edge fb_edge 0 pulse(0 {{vdd}} {fb_delay:.6e} 100p 100p 9.9n 20n)
xref_buffer ref_edge 0 0 vdd vdd ref_pfd sky130_fd_sc_hd__buf_2
xfb_buffer fb_edge 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
vclock drift_clk 0 pulse({{vdd}} 0 5n 100p 100p 9.9n 20n)
vreset reset 0 pwl(0 {{vdd}} 24n {{vdd}} 24.1n 0)
xpfd vdd 0 ref_pfd fb up upb dn dnb pfd
xcp_int vdd 0 up upb dn dnb {icp_i0} {icp_i1} {icp_i2} one one {cpi_hold} zero vmid ibn_cpi vi sense cp_int
xdrift vdd 0 sense vmid reset drift_clk drift drift
cw_ref_pfd ref_pfd 0 20f
cw_fb fb 0 20f
cw_vi vi 0 10f
cw_sense sense 0 5f
xload_ibn_pg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xload_ibn_cpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xload_ibn_vtoi ibn_vtoi ibn_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
.ic v(vi)={vi:.6f}
"""


def code_levels(codes):
    fields = {"band": (codes.get("band", 0), 3), "trim": (codes.get("trim", 8), 4),
              "icp_i": (ICP_I, 3), "icp_p": (ICP_P, 3), "ratio": (RATIO_CODE, 2)}
    levels = {}
    for field, (value, width) in fields.items():
        for bit in range(width):
            levels[f"{field}{bit}"] = (value >> bit) & 1
    levels.update(inj_en=codes.get("inj_en", 0), cp_en=codes.get("cp_en", 0),
                  cpi_hold=codes.get("cpi_hold", 0), vi_rst=0, drift_rst=1)
    return {pin: "one" if levels[pin] else "zero" for pin in CODE_PINS}


class Bench:
    def __init__(self, folder, header, netlist, vdd, ring_is_transistors):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.ring_is_transistors = ring_is_transistors
        self.runs = 0
        self.points = 0

    def deck(self, name, body, codes, vi, stop, outputs, reference_delay, ring_prefix, tmax):
        if reference_delay is None:
            reference = "vref ref_source 0 dc 0"
        else:
            reference = (f"vref ref_source 0 pulse(0 {self.vdd} {reference_delay:.6e} 100p 100p "
                         f"{T_REFERENCE / 2 - 100e-12:.6e} {T_REFERENCE:.6e})")

        ring_start = ""
        if self.ring_is_transistors and ring_prefix is not None:
            # A running ring's phases, stage k at sin(-k 45 deg), so that it needs no start-up
            share = {0: 0.55, 1: 0.15, 2: 0.0, 3: 0.15}
            ring_start = ".ic " + " ".join(
                f"v({ring_prefix}p{k})={self.vdd * share[k]:.3f} v({ring_prefix}n{k})={self.vdd * (1 - share[k]):.3f}"
                for k in range(4))

        circuit = body.format(vi=vi, fb_delay=5e-9 + codes.get("skew", 0.0), **code_levels(codes))
        return f"""* siclo loop: {name}
.include {self.header}
.include {self.netlist}
.include {ROOT / 'circuits' / 'siclo_core.spice'}

vsupply vdd 0 {self.vdd}
{reference}
rref ref_source ref 50
xtie 0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1

{circuit}
{ring_start}
.options method=trap
.tran {tmax:.4e} {stop:.6e} 0 {tmax:.4e}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata {name}.txt {" ".join(outputs)}
.endc
.end
"""

    def run(self, name, codes, vi, stop, outputs, reference_delay=None, body=CORE):
        prefix = {CORE: "xcore.", OSCILLATOR: "", PULSE: None, SENSOR: None}[body]
        # No ring runs in the sensor deck, so its step only needs to follow the pump pulses
        tmax = 4 * TMAX if body is SENSOR else TMAX
        deck = self.deck(name, body, codes, vi, stop, outputs, reference_delay, prefix, tmax)
        waves = ngspice.run(deck, name, self.folder, outputs, stop)
        self.runs += 1
        self.points += len(waves["time"])
        return waves


# PRESETS

def edges(waves, node, vdd, edge="rise"):
    return measure.crossings(waves["time"], waves[node], vdd / 2, edge)


def free_frequency(bench, band, vi, name):
    """Ring frequency at a fixed vi, injection and pumps off."""
    stop = 40e-9
    codes = {"band": band, "trim": 8, "inj_en": 0, "cp_en": 0}
    waves = bench.run(name, codes, vi, stop, ["v(clk0)", "v(vmid)"], body=OSCILLATOR)
    rising = edges(waves, "v(clk0)", bench.vdd)
    frequency = measure.frequency(rising[rising > 10e-9])
    return frequency, waves["v(vmid)"][-1]


def choose_band(bench):
    """Band whose frequency at vi = vmid is nearest the target, as band search keeps."""
    _, vmid = free_frequency(bench, 3, 0.9, "vmid")
    found = {}
    band = 3
    while band not in found:
        found[band], _ = free_frequency(bench, band, vmid, f"band{band}")
        if found[band] < F_TARGET and band < 7:
            band += 1
        elif found[band] > F_TARGET and band > 0:
            band -= 1
    nearest = min(found, key=lambda b: abs(found[b] - F_TARGET))
    return nearest, vmid, found


def tune_vi(bench, band, vmid):
    """vi for the target frequency in a band, by the secant method to 0.2 mV."""
    points = []
    vi = vmid
    kv = 0.5 * F_TARGET
    for attempt in range(6):
        frequency, _ = free_frequency(bench, band, vi, f"tune{attempt}")
        points.append((vi, frequency))
        if len(points) >= 2:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            if abs(v1 - v0) > 1e-6:
                kv = (f1 - f0) / (v1 - v0)
        step = (F_TARGET - frequency) / kv
        if len(points) >= 2 and abs(step) < 0.2e-3:
            return vi + step, kv, points
        vi += step
    raise CalibrationError(f"vi did not converge on {F_TARGET / 1e6:.0f} MHz: {points}")


def first_feedback_edge(bench, codes, vi):
    waves = bench.run(f"start_t{codes['trim']}_e{codes['inj_en']}{codes['cp_en']}", codes, vi, 25e-9, ["v(fb)"])
    rising = edges(waves, "v(fb)", bench.vdd)
    if rising.size == 0:
        raise CalibrationError("no fb edge in the first 25 ns")
    return rising[0]


def trim_delays(bench, band, vi):
    """Reference to pulse centre for every code, and reference to ref_pfd."""
    centres = []
    replica = []
    outputs = ["v(ref_source)", "v(inj)", "v(ref_pfd)"]
    for code in range(TRIM_CODES):
        codes = {"band": band, "trim": code, "inj_en": 1, "cp_en": 0}
        waves = bench.run(f"trim{code}", codes, vi, 2 * T_REFERENCE, outputs, reference_delay=5e-9, body=PULSE)
        source = edges(waves, "v(ref_source)", bench.vdd)[1]
        rise = edges(waves, "v(inj)", bench.vdd, "rise")
        fall = edges(waves, "v(inj)", bench.vdd, "fall")
        rise = rise[rise > source][0]
        fall = fall[fall > rise][0]
        centres.append(0.5 * (rise + fall) - source)
        pfd = edges(waves, "v(ref_pfd)", bench.vdd)
        replica.append(pfd[pfd > source][0] - source)
    return np.array(centres), float(np.mean(replica)), np.ptp(replica)


def settled_error(bench, band, code, vi, reference_delay):
    """Pump-off injected run at one code: beta and the error the pulses settle to."""
    codes = {"band": band, "trim": code, "inj_en": 1, "cp_en": 0}
    stop = reference_delay + (FIT_CYCLES + 1) * T_REFERENCE
    waves = bench.run(f"inject{code}", codes, vi, stop, ["v(xcore.ref_pfd)", "v(fb)"], reference_delay)
    errors = measure.phase_errors(edges(waves, "v(xcore.ref_pfd)", bench.vdd),
                                  edges(waves, "v(fb)", bench.vdd), T_REFERENCE)
    return presets.fit_injection(errors)


def sensor_decision(bench, skew, vmid):
    """The comparator's reading after a 16-cycle window with fb late by skew."""
    codes = {"inj_en": 1, "cp_en": 1, "cpi_hold": 1, "skew": skew}
    # reset released at 24 ns, window of 16 reference cycles, read at the falling edge after it
    stop = 24e-9 + 16 * T_REFERENCE + 8e-9
    waves = bench.run(f"sensor{skew * 1e12:+.1f}", codes, vmid, stop, ["v(drift)", "v(sense)"], body=SENSOR)
    return waves["v(drift)"][-1] > bench.vdd / 2


def pump_charge(bench, skew, vmid):
    """Change of vi over 8 cycles with fb late by skew, which is proportional to the pump's net charge."""
    codes = {"inj_en": 1, "cp_en": 1, "cpi_hold": 0, "skew": skew}
    stop = 5e-9 + 8 * T_REFERENCE + 4e-9
    waves = bench.run(f"pump{skew * 1e12:+.1f}", codes, vmid, stop, ["v(vi)"], body=SENSOR)
    settled = waves["time"] > 3e-9
    return waves["v(vi)"][-1] - waves["v(vi)"][settled][0]


def sensor_zeros(bench, vmid):
    """Skews at which the comparator flips and at which the integral pump's net charge is zero."""
    low, high = -150e-12, 150e-12
    if sensor_decision(bench, low, vmid) or not sensor_decision(bench, high, vmid):
        raise CalibrationError("the drift sensor does not flip between -150 and +150 ps")
    while high - low > 2e-12:
        middle = 0.5 * (low + high)
        if sensor_decision(bench, middle, vmid):
            high = middle
        else:
            low = middle
    sensor = 0.5 * (low + high)

    skews = np.array([-60e-12, 0.0, 60e-12])
    charges = np.array([pump_charge(bench, skew, vmid) for skew in skews])
    slope, intercept = np.polyfit(skews, charges, 1)
    if slope <= 0:
        raise CalibrationError("the integral pump's charge does not rise with fb lateness")
    return sensor, -intercept / slope


# MAIN RUN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default=os.environ.get("LOOP_BEHAVIOURAL", ""),
                        help="blocks taken from benches/behavioural: all, or a comma list")
    parser.add_argument("--vi-offset", type=float, default=float(os.environ.get("LOOP_VI_OFFSET", "0")),
                        help="volts added to the vi preset")
    parser.add_argument("--trim-offset", type=int, default=int(os.environ.get("LOOP_TRIM_OFFSET", "0")),
                        help="codes added to the calibrated trim code")
    parser.add_argument("--cycles", type=int, default=60, help="reference cycles of the main run")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop"))
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    leaf_netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if not header or not leaf_netlist or vdd <= 0:
        raise SystemExit("loop: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")

    swapped = BLOCKS if arguments.behavioural == "all" else [
        name for name in arguments.behavioural.split(",") if name]
    unknown = set(swapped) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"loop: unknown blocks {sorted(unknown)}")
    replacements = {name: (ROOT / "benches" / "behavioural" / f"{name}.spice").read_text() for name in swapped}
    netlist = folder / "blocks.spice"
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit.is_file():
        raise SystemExit(f"loop: the kit's cell netlist is missing ({kit})")
    netlist.write_text(ngspice.compose_netlist(Path(leaf_netlist).read_text(), replacements,
                                               kit.read_text(), KIT_CELLS))

    bench = Bench(folder, header, netlist, vdd, ring_is_transistors="ring" not in swapped)

    # Band and vi for 800 MHz
    band, vmid, band_frequencies = choose_band(bench)
    vi_target, kv, tuning = tune_vi(bench, band, vmid)

    # Zeros of the drift sensor and of the integral pump
    sensor_zero, pump_zero = sensor_zeros(bench, vmid)

    # Trim delays and the aligning code
    centres, replica_delay, replica_spread = trim_delays(bench, band, vi_target)
    steps = np.diff(centres)

    codes = {"band": band, "trim": 8, "inj_en": 0, "cp_en": 0}
    first_fb = first_feedback_edge(bench, codes, vi_target)
    aligned_delay = first_fb - replica_delay - 50e-12
    if aligned_delay < 1e-9:
        aligned_delay += T_REFERENCE

    # Start each pump-off run 100 ps away from where the pulse would pin the ring
    beta8, settled8 = settled_error(bench, band, 8, vi_target, aligned_delay + 100e-12)
    estimates = settled8 + (centres - centres[8])
    measured = {8: settled8}
    betas = {8: beta8}
    crossing = np.interp(sensor_zero, estimates, np.arange(TRIM_CODES)) if np.all(steps > 0) else 8.0
    for code in {int(np.floor(crossing)), int(np.ceil(crossing))}:
        code = min(max(code, 0), TRIM_CODES - 1)
        if code not in measured:
            betas[code], measured[code] = settled_error(bench, band, code, vi_target, aligned_delay + 100e-12)

    def drift(code):
        return (measured[code] if code in measured else estimates[code]) > sensor_zero

    trim = presets.calibrated_code(drift)
    if trim not in measured:
        betas[trim], measured[trim] = settled_error(bench, band, trim, vi_target, aligned_delay + 100e-12)
    trim = min(max(trim + arguments.trim_offset, 0), TRIM_CODES - 1)
    beta = betas.get(trim, beta8)
    settled = measured.get(trim, estimates[trim])
    vi_preset = presets.equilibrium_vi(vi_target, kv, beta, settled, F_TARGET, T_REFERENCE, pump_zero)
    vi_start = vi_preset + arguments.vi_offset

    # Injected loop from the presets, fb late by START_ERROR at the first comparison
    codes = {"band": band, "trim": trim, "inj_en": 1, "cp_en": 1}
    first_fb = first_feedback_edge(bench, codes, vi_start)
    reference_delay = first_fb - replica_delay - 50e-12 - START_ERROR
    if reference_delay < 1e-9:
        raise CalibrationError(f"first fb edge at {first_fb * 1e9:.2f} ns leaves no room for the reference")
    stop = reference_delay + arguments.cycles * T_REFERENCE + 2e-9
    outputs = ["v(ref_source)", "v(xcore.ref_pfd)", "v(fb)", "v(clk0)", "v(xcore.vi)", "v(xcore.vp)", "i(vsupply)"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    waves = bench.run("loop", codes, vi_start, stop, outputs, reference_delay)
    loop_seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    loop_points = len(waves["time"])

    reference = edges(waves, "v(xcore.ref_pfd)", vdd)
    reference = reference[reference < stop - T_REFERENCE / 2]
    errors = measure.phase_errors(reference, edges(waves, "v(fb)", vdd), T_REFERENCE)
    np.savetxt(folder / "phase_errors.txt", errors * 1e12, fmt="%.3f", header="phase error per reference cycle, ps")

    window_end = reference[-1]
    window_start = window_end - 16 * T_REFERENCE
    lock_error = measure.lock_error_ps(errors, TAIL_CYCLES)
    drift_ps = measure.residual_drift_ps(errors, 16)
    clk0 = edges(waves, "v(clk0)", vdd)
    spur = measure.spur_dbc(clk0[clk0 <= window_end], F_REFERENCE)
    power = measure.power_mw(waves["time"], waves["i(vsupply)"], vdd, window_start, window_end)

    try:
        settle = measure.settling_cycle(errors, SETTLE_TOLERANCE)
        settled_run = settle + TAIL_CYCLES <= len(errors)
    except MeasurementError:
        settle, settled_run = None, False

    # FIGURES
    print(f"band = {band}")
    print(f"trim_code = {trim}")
    print(f"beta = {beta:.3f}")
    print(f"trim_step_max_ps = {steps.max() * 1e12:.2f}")
    print(f"trim_step_min_ps = {steps.min() * 1e12:.2f}")
    print(f"sensor_zero_ps = {sensor_zero * 1e12:.1f}")
    print(f"pump_zero_ps = {pump_zero * 1e12:.1f}")
    print(f"sensor_offset_ps = {(sensor_zero - pump_zero) * 1e12:.1f}")
    print(f"kv_mhz_per_v = {kv / 1e6:.1f}")
    print(f"vi_target_v = {vi_target:.4f}")
    print(f"vi_preset_v = {vi_preset:.4f}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"lock_error_ps = {lock_error:.2f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power:.3f}")
    print(f"residual_drift_ps = {drift_ps:.3f}")
    if settle is not None:
        print(f"settle_cycle = {settle}")
    if not settled_run:
        print("note: the phase error had not settled within "
              f"{SETTLE_TOLERANCE * 1e12:.0f} ps {TAIL_CYCLES} cycles before the end of the run")
    print(f"simulations = {bench.runs}")
    print(f"time_points = {bench.points}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"loop_run_points = {loop_points}")
    print(f"loop_run_ms_per_point = {1e3 * loop_seconds / loop_points:.2f}")
    for name, frequency in sorted(band_frequencies.items()):
        print(f"note: band {name} at vmid runs at {frequency / 1e6:.1f} MHz")
    print(f"note: ref_pfd replica delay {replica_delay * 1e12:.1f} ps, settled errors "
          + ", ".join(f"code {c}: {e * 1e12:.1f} ps" for c, e in sorted(measured.items())))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, WaveformError, MeasurementError, CalibrationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
