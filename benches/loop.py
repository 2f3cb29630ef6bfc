#!/usr/bin/env python3
"""Injected SICLO loop on transistors at 800 MHz, from presets measured at this corner.

Run by the sign-off tool as a command bench, with every block in its cell list. It
prints its figures as `name = number` lines.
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
KIT_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__inv_2",
             "sky130_fd_sc_hd__buf_2"]

F_REFERENCE = 50e6
T_REFERENCE = 1 / F_REFERENCE
RATIO = 16
F_TARGET = RATIO * F_REFERENCE
STEPS_PER_CYCLE = 50
TMAX = 1 / (F_TARGET * STEPS_PER_CYCLE)
# The whole core needs a finer step than the ring's frequency does, because the pulse, PFD and
# divider edges set the loop's charge and timing. At 25 ps the injection pulse came out 5 ps
# narrow and fb 10 to 20 ps a cycle off a 5 ps run, at 10 ps within 1.5 ps.
CORE_TMAX = 10e-12
ICP_I, ICP_P = registers.pump_codes()   # the chip's reset value, the same at every corner
RATIO_CODE = registers.ratio_code()
START_ERROR = 150e-12          # fb late by this much at the first comparison
FIT_OFFSET = 100e-12           # pump-off runs start this far from alignment
FIT_CYCLES = 6
FREE_CYCLES = 5
SETTLE_TOLERANCE = 5e-12       # about the final error, the mean of the last 16 cycles
DRIFT_LIMIT = 0.1e-12          # a reference cycle, over the last 16; more means vi is still moving
TAIL_CYCLES = 20
LOOP_CYCLES = 32
TRIM_CODES = 16
SOURCE_RISE = 100e-12          # reference edge, 50 % point is half of it after the pulse delay

# At ngspice's default tolerances a 50 ps step misplaced pulse edges by up to 57 ps. These
# options keep edge times within 1 ps of a 5 ps step run, at about twice the default cost.
EDGE_OPTIONS = "reltol=1e-4 trtol=1"

# CIRCUITS

CODE_PINS = ["band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3",
             "icp_i0", "icp_i1", "icp_i2", "icp_p0", "icp_p1", "icp_p2", "ratio0", "ratio1",
             "inj_en", "cp_en", "cpi_hold", "vi_rst", "drift_rst"]

LOADS = """xload0 clk0 0 0 vdd vdd load0 sky130_fd_sc_hd__clkbuf_16
xload90 clk90 0 0 vdd vdd load90 sky130_fd_sc_hd__clkbuf_16
cwire0 clk0 0 100f
cwire90 clk90 0 100f
"""

CORE = """xcore vdd 0 ref band0 band1 band2 trim0 trim1 trim2 trim3
+ icp_i0 icp_i1 icp_i2 icp_p0 icp_p1 icp_p2 ratio0 ratio1
+ inj_en cp_en cpi_hold vi_rst drift_rst clk0 clk90 fb drift siclo_core
""" + LOADS

# Ring with its V-to-I, buffers, divider load and proportional pump (off, so vp sits at its rest)
OSCILLATOR = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
evi vi vi_offset vmid 0 1
vvi_offset vi_offset 0 dc 0
xcp_prop vdd 0 zero one zero one icp_p0 icp_p1 icp_p2 cp_en vmid ibn_cpp vp cp_prop
xvtoi vdd 0 vi vp vmid ibn_vtoi vbp vtoi
xring vdd 0 vbp band0 band1 band2 zero p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xbuf0 vdd 0 p0 n0 clk0 outbuf
xbuf1 vdd 0 p1 n1 clk1 outbuf
xbuf2 vdd 0 p2 n2 clk90 outbuf
xbuf3 vdd 0 p3 n3 spare outbuf
xdiv2 vdd 0 clk1 half div2
cw_vbp vbp 0 20f
cw_vp vp 0 10f
cw_clk1 clk1 0 10f
cw_half half 0 10f
xdiode_pg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_cpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
""" + LOADS

# Pulse generator with its loads; the ring's mirror is off, so its switch is a quiet load
PULSE = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
xpulsegen vdd 0 ref trim0 trim1 trim2 trim3 inj_en ibn_pg vr inj ref_pfd pulsegen
xring vdd 0 vdd zero zero zero inj p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xpfd vdd 0 ref_pfd zero up upb dn dnb pfd
xdrift vdd 0 vmid vmid one ref_pfd drift drift
cw_inj inj 0 20f
cw_ref_pfd ref_pfd 0 20f
xdiode_cpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_cpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_vtoi ibn_vtoi ibn_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
"""

# PFD, integral pump and drift sensor, with fb late by the skew at the PFD inputs
SENSOR = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
vref_edge ref_edge 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vfb_edge fb_edge 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xref_buffer ref_edge 0 0 vdd vdd ref_pfd sky130_fd_sc_hd__buf_2
xfb_buffer fb_edge 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
vclock drift_clk 0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)
vreset sensor_reset 0 pwl(0 {vdd} 24n {vdd} 24.1n 0)
xpfd vdd 0 ref_pfd fb up upb dn dnb pfd
xcp_int vdd 0 up upb dn dnb icp_i0 icp_i1 icp_i2 one one cpi_hold zero vmid ibn_cpi vi sense cp_int
xdrift vdd 0 sense vmid sensor_reset drift_clk drift drift
cw_ref_pfd ref_pfd 0 20f
cw_fb fb 0 20f
cw_vi vi 0 10f
cw_sense sense 0 5f
xdiode_pg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_cpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_vtoi ibn_vtoi ibn_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
"""


def cpu_seconds():
    """CPU time of this script and of every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def code_levels(codes):
    fields = {"band": (codes.get("band", 0), 3), "trim": (codes.get("trim", 8), 4),
              "icp_i": (ICP_I, 3), "icp_p": (ICP_P, 3), "ratio": (RATIO_CODE, 2)}
    levels = {}
    for field, (value, width) in fields.items():
        for bit in range(width):
            levels[f"{field}{bit}"] = (value >> bit) & 1
    levels.update(inj_en=codes.get("inj_en", 0), cp_en=codes.get("cp_en", 0),
                  cpi_hold=codes.get("cpi_hold", 0), vi_rst=0, drift_rst=1)
    return levels


# SESSIONS

class Step:
    """One transient of a session: source changes, the run, and what it writes."""

    def __init__(self, stem, stop, outputs, codes=None, changes=(), after=()):
        self.stem = stem
        self.stop = stop
        self.outputs = outputs
        self.codes = codes or {}
        self.changes = list(changes)
        self.after = list(after)


class Bench:
    def __init__(self, folder, header, netlist, vdd, pfd_is_transistors=True):
        self.pfd_is_transistors = pfd_is_transistors
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.runs = 0
        self.points = 0

    def reference(self, delay):
        return (f"0 {self.vdd} {delay:.6e} {SOURCE_RISE:.3e} {SOURCE_RISE:.3e} "
                f"{T_REFERENCE / 2 - SOURCE_RISE:.6e} {T_REFERENCE:.6e}")

    def session(self, name, body, steps, ic="", tmax=TMAX, tied=None, reference_delay=1.0, options=""):
        """Run every step in one ngspice process, so that the netlist is expanded once."""
        lines = [f"* siclo loop: {name}",
                 f".include {self.header}", f".include {self.netlist}",
                 f".include {ROOT / 'circuits' / 'siclo_core.spice'}", "",
                 f"vsupply vdd 0 {self.vdd}",
                 f"vref ref_source 0 pulse({self.reference(reference_delay)})",
                 "rref ref_source ref 50",
                 "xtie 0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1"]
        if tied is not None:
            # Static codes from the kit's tie cells, as the logic would hold them
            level = code_levels(tied)
            lines += [f"vtie_{pin} {pin} {'one' if level[pin] else 'zero'} dc 0" for pin in CODE_PINS]
        else:
            first = code_levels(steps[0].codes)
            lines += [f"vcode_{pin} {pin} 0 dc {self.vdd * first[pin]}" for pin in CODE_PINS]
        lines += ["", body.replace("{vdd}", f"{self.vdd}"), ic, f".options method=trap {options}", "",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]

        current = code_levels(steps[0].codes) if tied is None else None
        for step in steps:
            if tied is None:
                wanted = code_levels(step.codes)
                lines += [f"alter vcode_{pin} dc = {self.vdd * wanted[pin]}"
                          for pin in CODE_PINS if wanted[pin] != current[pin]]
                current = wanted
            lines += step.changes
            lines += [f"tran {tmax:.4e} {step.stop:.6e} 0 {tmax:.4e}",
                      f"wrdata {step.stem}.txt {' '.join(step.outputs)}"]
            lines += step.after
        lines += [".endc", ".end", ""]

        records = {step.stem: (step.outputs, step.stop) for step in steps}
        waves = ngspice.run("\n".join(lines), name, self.folder, records)
        self.runs += len(steps)
        self.points += sum(len(wave["time"]) for wave in waves.values())
        return waves


def ring_start(prefix, vdd, rotation=0):
    """A running ring's phases, stage k at sin(angle - k 45 deg), so that it needs no start-up."""
    angle = rotation * np.pi / 4
    shares = [0.5 + 0.5 * np.sin(angle - k * np.pi / 4) for k in range(4)]
    shares[rotation % 4] += 0.05     # off the zero crossing, so it starts one way
    return ".ic " + " ".join(f"v({prefix}p{k})={vdd * share:.3f} v({prefix}n{k})={vdd * (1 - share):.3f}"
                             for k, share in enumerate(shares))


def edges(waves, node, vdd, edge="rise"):
    return measure.crossings(waves["time"], waves[node], vdd / 2, edge)


# PRESETS

def frequencies(bench, name, codes, offsets, stop=30e-9):
    """Free-running frequency at vi = vmid + each offset, injection and pumps off, and vmid."""
    steps = [Step(f"{name}{index}", stop, ["v(clk0)", "v(vmid)"], codes_for,
                  [f"alter vvi_offset dc = {offset:.6f}"])
             for index, (codes_for, offset) in enumerate(zip(codes, offsets))]
    waves = bench.session(name, OSCILLATOR, steps, ring_start("", bench.vdd))
    found = []
    for step in steps:
        rising = edges(waves[step.stem], "v(clk0)", bench.vdd)
        found.append(measure.frequency(rising[rising > 10e-9]))
    return np.array(found), waves[steps[0].stem]["v(vmid)"][-1]


def choose_band(bench):
    """Band whose frequency at vi = vmid is nearest the target, as band search keeps."""
    found = {}
    tried = [2, 3, 4, 5]
    while tried:
        values, vmid = frequencies(bench, f"bands{tried[0]}", [{"band": band} for band in tried], [0.0] * len(tried))
        found.update(zip(tried, values))
        nearest = min(found, key=lambda band: abs(found[band] - F_TARGET))
        tried = [band for band in (nearest - 1, nearest + 1) if 0 <= band <= 7 and band not in found]
    return nearest, vmid, found


def tune_vi(bench, band, frequency_at_vmid):
    """Offset of vi from vmid for the target frequency in the oscillator deck, and K_V there."""
    guess = (F_TARGET - frequency_at_vmid) / (0.5 * F_TARGET)
    offsets = np.array([0.0, guess - 0.01, guess + 0.01])
    found, _ = frequencies(bench, "tune", [{"band": band}] * 2, offsets[1:])
    found = np.concatenate([[frequency_at_vmid], found])
    curve = np.polyfit(offsets, found, 2)
    roots = np.roots(curve - np.array([0, 0, F_TARGET]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise CalibrationError(f"no vi gives {F_TARGET / 1e6:.0f} MHz in band {band}")
    offset = roots[np.argmin(abs(roots - guess))]
    return offset, np.polyval(np.polyder(curve), offset)


def trim_delays(bench):
    """Reference to pulse centre for every code, and reference to ref_pfd."""
    delay = 5e-9
    steps = [Step(f"trim{code}", delay + T_REFERENCE + 4e-9, ["v(ref_source)", "v(inj)", "v(ref_pfd)"],
                  {"trim": code, "inj_en": 1}) for code in range(TRIM_CODES)]
    waves = bench.session("trim", PULSE, steps, reference_delay=delay, tmax=2 * TMAX, options=EDGE_OPTIONS)
    centres, widths, replica = [], [], []
    for step in steps:
        wave = waves[step.stem]
        source = edges(wave, "v(ref_source)", bench.vdd)[1]       # second edge, after the code has settled
        rise = edges(wave, "v(inj)", bench.vdd, "rise")
        fall = edges(wave, "v(inj)", bench.vdd, "fall")
        rise = rise[rise > source][0]
        fall = fall[fall > rise][0]
        centres.append(0.5 * (rise + fall) - source)
        widths.append(fall - rise)
        pfd = edges(wave, "v(ref_pfd)", bench.vdd)
        replica.append(pfd[pfd > source][0] - source)
    return np.array(centres), np.array(widths), float(np.mean(replica))


def sensor_runs(bench, name, skews, vmid, hold):
    window = 24e-9 + 16 * T_REFERENCE + 8e-9    # reset released at 24 ns, read after 16 cycles
    steps = []
    for index, skew in enumerate(skews):
        pulse = f"[ 0 {bench.vdd} {5e-9 + skew:.6e} 100p 100p 9.9n 20n ]"
        steps.append(Step(f"{name}{index}", window, ["v(drift)", "v(sense)", "v(vmid)", "v(vi)"],
                          {"inj_en": 1, "cp_en": 1, "cpi_hold": hold},
                          [f"alter @vfb_edge[pulse] = {pulse}"]))
    # The sense capacitor is small, so the pump's charge must be integrated to a tighter tolerance
    waves = bench.session(name, SENSOR, steps, f".ic v(vi)={vmid:.6f}", tmax=4 * TMAX, options=EDGE_OPTIONS)
    return [waves[step.stem] for step in steps]


def sensor_zeros(bench, vmid):
    """fb lateness at which the integral pump's net charge is zero, and at which the comparator's reading flips."""
    skews = np.array([-40e-12, 40e-12])
    waves = sensor_runs(bench, "pump", skews, vmid, 0)
    moves = np.array([wave["v(vi)"][-1] - np.interp(4e-9, wave["time"], wave["v(vi)"]) for wave in waves])
    if moves[1] <= moves[0]:
        raise CalibrationError("the integral pump's charge does not rise with fb lateness")
    pump = skews[0] - moves[0] * (skews[1] - skews[0]) / (moves[1] - moves[0])

    offsets = np.array([-6e-12, -2e-12, 2e-12, 6e-12])
    for attempt in range(2):
        tried = pump + offsets
        readings = np.array([wave["v(drift)"][-1] > bench.vdd / 2
                             for wave in sensor_runs(bench, f"sense{attempt}", tried, vmid, 1)])
        if readings[0] or not readings[-1]:
            if attempt == 0:
                offsets = np.array([10e-12, 20e-12, 40e-12, 80e-12]) * (1 if not readings[-1] else -1)
                offsets.sort()
                continue
            raise CalibrationError(f"drift readings {readings.astype(int)} at {np.round(tried * 1e12, 1)} ps "
                                   "do not flip")
        first = np.flatnonzero(readings)[0]
        return 0.5 * (tried[first - 1] + tried[first]), pump
    raise CalibrationError("drift readings do not flip")


def injected_errors(waves, vdd, stop):
    reference = edges(waves, "v(xcore.ref_pfd)", vdd)
    feedback = edges(waves, "v(fb)", vdd)
    reference = reference[reference < stop - T_REFERENCE / 2]
    if feedback.size == 0 or reference.size == 0 or feedback[0] < reference[0] - T_REFERENCE / 2:
        raise CalibrationError("an fb edge came before the first reference edge")
    return measure.phase_errors(reference, feedback, T_REFERENCE)


EARLY = "first fb edge too early"
NOT_IN_CYCLE = "dividers not in their counting cycle"
# The dividers power up in whatever state the operating point gives and enter their counting
# cycle within a few clocks, so the count that follows the first fb edge can be short: at ss the
# first two edges came 7.6 ns apart. The held-off run lasts until the second edge and counts the
# clk0 edges between the two, which the pumps' pull on the ring can't change. divn counts div2's
# periods, so a wrong count is off by two ring periods or more, and one either way is the margin.
HELD_OFF = 50e-9


def first_edge_step(stem, codes, offset, replica, bench):
    """A run with the reference held off to find the first fb edge and check that the dividers
    count RATIO ring periods, within one, to the next one, then the reference placed so that fb
    is late by offset at the first comparison. A failed measure keeps the -1."""
    level = f"{bench.vdd / 2:.4f}"
    place = ["let first_fb = -1",
             "let next_fb = -1",
             f"meas tran first_fb when v(fb)={level} rise=1",
             f"meas tran next_fb when v(fb)={level} rise=2",
             "if next_fb < 0",
             f"  echo error: no second fb edge within {HELD_OFF * 1e9:.0f} ns",
             "  quit 3",
             "end",
             "set first_time = $&first_fb",
             "let short = -1",
             "let long = -1",
             f"meas tran short when v(clk0)={level} rise={RATIO - 1} td=$first_time",
             f"meas tran long when v(clk0)={level} rise={RATIO + 1} td=$first_time",
             "print first_fb next_fb short long",
             "if short < 0 or long < 0 or next_fb < short or next_fb > long",
             f"  echo error: {NOT_IN_CYCLE}",
             "  quit 3",
             "end",
             f"let reference_delay = first_fb - {replica + SOURCE_RISE / 2:.6e} - {offset:.6e}",
             "print reference_delay",
             "set reference_delay = $&reference_delay",
             "if reference_delay < 1e-9",
             f"  echo error: {EARLY}",
             "  quit 3",
             "end"]
    held_off = f"alter @vref[pulse] = [ {bench.reference(1.0)} ]"
    return Step(stem, HELD_OFF, ["v(fb)", "v(clk0)"], codes, changes=[held_off], after=place)


def core_session(bench, name, offset, replica, steps, vi, tied=None):
    """A session of the whole core whose runs start with the reference placed against the first
    fb edge. The dividers power up in whatever state the operating point gives, which changes
    with the codes, so every change of codes gets its own search for the first edge. When that
    edge comes too early, or the dividers are not yet in their counting cycle, the ring starts
    from the next phase instead."""
    # A variable, unlike a vector, outlives the plot of the run that set it
    pulse = f"[ 0 {bench.vdd} $reference_delay 100p 100p {T_REFERENCE / 2 - SOURCE_RISE:.6e} {T_REFERENCE:.6e} ]"
    runs = []
    for step in steps:
        if not runs or step.codes != runs[-1].codes:
            runs.append(first_edge_step(f"start{len(runs)}", step.codes, offset, replica, bench))
        step.changes.insert(0, f"alter @vref[pulse] = {pulse}")
        runs.append(step)
    for rotation in range(8):
        # The PFD starts with both flip-flops cleared
        clear = " v(xcore.xpfd.rstb)=0" if bench.pfd_is_transistors else ""
        ic = f".ic v(xcore.vi)={vi:.6f}{clear}\n" + ring_start("xcore.", bench.vdd, rotation)
        try:
            return bench.session(name, CORE, runs, ic, tmax=CORE_TMAX, tied=tied)
        except ngspice.SimulationError as error:
            if EARLY not in str(error) and NOT_IN_CYCLE not in str(error):
                raise
    raise CalibrationError("the first fb edge came too early, or the dividers were not in their "
                           "counting cycle, from every starting phase of the ring")


def free_drift(bench, band, vi, replica):
    """The whole core with injection and pumps off: fb's drift against ref_pfd a cycle, and the
    delay from the stage-1 crossing to fb."""
    stop = 25e-9 + FREE_CYCLES * T_REFERENCE + 2e-9
    codes = {"band": band, "trim": 8}
    steps = [Step("free", stop, ["v(xcore.ref_pfd)", "v(fb)", "v(xcore.p1)", "v(xcore.n1)"], codes)]
    wave = core_session(bench, "free", 0.0, replica, steps, vi)["free"]

    # The first cycle still carries the ring's start from its initial condition
    errors = injected_errors(wave, bench.vdd, stop)[1:]
    drift = np.polyfit(np.arange(errors.size), errors, 1)[0]
    crossings = measure.crossings(wave["time"], wave["v(xcore.p1)"] - wave["v(xcore.n1)"], 0.0, "rise")
    feedback = edges(wave, "v(fb)", bench.vdd)
    delays = [edge - crossings[crossings < edge][-1] for edge in feedback if np.any(crossings < edge)]
    return drift, float(np.median(delays))


def settled_error(bench, band, code, vi, replica):
    """A pump-off injected run at one code, at the vi that cancels the free drift: beta and the
    error that the pulses settle to. It starts with fb FIT_OFFSET early."""
    stop = 25e-9 + (FIT_CYCLES + 1) * T_REFERENCE
    steps = [Step("inject", stop, ["v(xcore.ref_pfd)", "v(fb)"], {"band": band, "trim": code, "inj_en": 1})]
    wave = core_session(bench, "inject", -FIT_OFFSET, replica, steps, vi)["inject"]
    return presets.fit_injection(injected_errors(wave, bench.vdd, stop)[1:])


# MAIN RUN

def loop_run(bench, codes, vi, replica, cycles):
    stop = 25e-9 + cycles * T_REFERENCE + 2e-9
    outputs = ["v(xcore.ref_pfd)", "v(fb)", "v(clk0)", "v(xcore.vi)", "v(xcore.vp)", "i(vsupply)"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    waves = core_session(bench, "loop", START_ERROR, replica, [Step("loop", stop, outputs, codes)], vi,
                         tied=codes)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return waves["loop"], stop, seconds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default=os.environ.get("LOOP_BEHAVIOURAL", ""),
                        help="blocks taken from benches/behavioural: all, or a comma list")
    parser.add_argument("--vi-offset", type=float, default=float(os.environ.get("LOOP_VI_OFFSET", "0")),
                        help="volts added to the vi preset")
    parser.add_argument("--trim-offset", type=int, default=int(os.environ.get("LOOP_TRIM_OFFSET", "0")),
                        help="codes added to the calibrated trim code")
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
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit.is_file():
        raise SystemExit(f"loop: the kit's cell netlist is missing ({kit})")
    netlist = folder / "blocks.spice"
    netlist.write_text(ngspice.compose_netlist(Path(leaf_netlist).read_text(), replacements,
                                               kit.read_text(), KIT_CELLS))
    bench = Bench(folder, header, netlist, vdd, pfd_is_transistors="pfd" not in swapped)

    # Band, and vi for 800 MHz in the oscillator deck
    marks = {"start": cpu_seconds()}
    band, vmid, band_frequencies = choose_band(bench)
    offset, kv = tune_vi(bench, band, band_frequencies[band])
    marks["oscillator"] = cpu_seconds()

    # Trim delays and the replica
    centres, widths, replica = trim_delays(bench)
    steps = np.diff(centres)
    marks["trim"] = cpu_seconds()

    # Zeros of the integral pump and of the drift sensor
    sensor_zero, pump_zero = sensor_zeros(bench, vmid)
    marks["sensor"] = cpu_seconds()

    # The whole core free-running: correct vi for its own drift, as fallback lock would
    drift_free, divider_delay = free_drift(bench, band, vmid + offset, replica)
    frequency_free = F_TARGET / (1 + drift_free / T_REFERENCE)
    vi_target = vmid + offset + (F_TARGET - frequency_free) / kv

    # The code that calibration reaches: predicted with the pulse centre on the stage-1 crossing
    # when fb meets ref_pfd, then a pump-off run at the nearest code. The settled error moves with
    # the pulse centre, so the trim delays give it at the codes around.
    aligned = replica - divider_delay + sensor_zero
    crossing = float(np.interp(aligned, centres, np.arange(TRIM_CODES))) if np.all(steps > 0) else 8.0
    nearest_code = min(max(int(round(crossing)), 0), TRIM_CODES - 1)
    beta, settled_nearest = settled_error(bench, band, nearest_code, vi_target, replica)
    marks["core"] = cpu_seconds()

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
    waves, stop, seconds = loop_run(bench, codes, vi_start, replica, LOOP_CYCLES)
    marks["loop"] = cpu_seconds()
    errors = injected_errors(waves, vdd, stop)
    final_error = float(np.mean(errors[-16:]))
    try:
        settle = measure.settling_cycle(errors - final_error, SETTLE_TOLERANCE)
    except MeasurementError:
        settle = None
    drift_ps = measure.residual_drift_ps(errors, 16)
    settled_run = (settle is not None and settle + TAIL_CYCLES <= len(errors)
                   and abs(drift_ps) <= DRIFT_LIMIT * 1e12)
    np.savetxt(folder / "phase_errors.txt", errors * 1e12, fmt="%.3f", header="phase error per reference cycle, ps")

    reference = edges(waves, "v(xcore.ref_pfd)", vdd)
    window_end = reference[reference < stop - T_REFERENCE / 2][-1]
    window_start = window_end - 16 * T_REFERENCE
    clk0 = edges(waves, "v(clk0)", vdd)

    # FIGURES OF THE LOOP RUN
    print(f"trim_code = {trim}")
    print(f"calibrated_code = {calibrated}")
    print(f"vi_preset_v = {vi_preset:.4f}")
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_error_ps = {measure.lock_error_ps(errors, TAIL_CYCLES):.2f}")
    print(f"spur_dbc = {measure.spur_dbc(clk0[clk0 <= window_end], F_REFERENCE):.2f}")
    print(f"power_mw = {measure.power_mw(waves['time'], waves['i(vsupply)'], vdd, window_start, window_end):.3f}")
    print(f"final_error_ps = {final_error * 1e12:.2f}")
    print(f"residual_drift_ps = {drift_ps:.3f}")
    if settle is not None:
        print(f"settle_cycle = {settle}")
    if not settled_run:
        print(f"note: unsettled run, so lock_error_ps is not the loop's final figure: the error must stay within "
              f"{SETTLE_TOLERANCE * 1e12:.0f} ps of its final value for the last {TAIL_CYCLES} of {len(errors)} cycles "
              f"and drift by at most {DRIFT_LIMIT * 1e12:.1f} ps a cycle")
    print(f"loop_cycles = {len(errors)}")
    print(f"simulations = {bench.runs}")
    print(f"time_points = {bench.points}")
    stages = list(marks)
    for before, after in zip(stages, stages[1:]):
        print(f"cpu_{after}_minutes = {(marks[after] - marks[before]) / 60:.2f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    print(f"loop_run_points = {len(waves['time'])}")
    print(f"loop_run_ms_per_point = {1e3 * seconds / len(waves['time']):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, WaveformError, MeasurementError, CalibrationError) as error:
        print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
