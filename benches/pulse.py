#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import decks, measure, ngspice, preset_runs, pulse
from siclo.injection import (OUTPUTS, RING, RING_TMAX, SWEEP_PULSES, SWEEP_START, WALK, fine_step, pulse_steps,
                             reference_pulse, ring_crossings, sweep_step)
from siclo.decks import Step, cpu_seconds, edges
from siclo.measure import MeasurementError
from siclo.presets import CalibrationError
from siclo.waveform import WaveformError

F_REFERENCE = 50e6
RATIOS = (12, 14, 16)
WINDOW = 0.25                  # half width of the control window, V
REACH = 1.6 * WINDOW           # vi stops here, where the pumps run out of headroom
MIDDLE_CODE = 8.0
SOURCE_RISE = decks.SOURCE_RISE

# The bench's own reference is faster than 50 MHz to save time points. ref stays high for at
# least 3 ns, which the replica's retiming flip-flop needs.
TRIM_PERIOD = 8e-9
TRIM_WARM = 3                  # reference edges at code 0 before the codes are stepped
FREE_DELAY = 1e-9              # first reference edge of a free run
FREE_EDGES = 4                 # reference edges of a free run; the replica is read at the last
SUPPLY_STOP = 5e-9
SUPPLY_SETTLE = 2e-9
SUPPLY_SPREAD = 10e-3          # free runs whose vr lie within this share a session
# The last two replica delays of a free run must agree within this. The delay still moved by a third
# of its last step each 8 ns at ss, so the last one then lies within 0.7 ps of its final value.
REPLICA_SETTLED = 1.5e-12

# CIRCUITS

TRIM = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
xpulsegen vdd 0 ref t0 t1 t2 t3 one ibn_pg vdd inj ref_pfd pulsegen
xring vdd 0 vdd zero zero zero inj p0 n0 p1 n1 p2 n2 p3 n3 vr ring
cw_inj inj 0 20f
cw_ref_pfd ref_pfd 0 30f
xdiode_cpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_cpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_vtoi ibn_vtoi ibn_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
"""

# RING without pulsegen and divn, for the ring's virtual supply only
SUPPLY = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
evi vi vi_offset vmid 0 1
vvi_offset vi_offset 0 dc 0
* copy_track low as in lock. Every run starts from its own operating point, so the copy is settled
xvtoi vdd 0 vi vmid vmid ibn_vtoi zero zero vbp vtoi
xring vdd 0 vbp band0 band1 band2 zero p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xbuf0 vdd 0 p0 n0 clk0 outbuf
xbuf1 vdd 0 p1 n1 clk1 outbuf
xbuf2 vdd 0 p2 n2 clk90 outbuf
xbuf3 vdd 0 p3 n3 spare outbuf
xdiv2 vdd 0 clk1 half div2
cw_vbp vbp 0 20f
cw_clk1 clk1 0 10f
cw_half half 0 30f
cload0 clk0 0 130f
cload90 clk90 0 130f
xdiode_pg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_cpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_cpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
"""

# divn's state q1 to q5 and its retiming flop: three clocks from the rising edge of fb
DIVIDER_STATE = (("xq1", "q1", 1), ("xq2", "q2", 1), ("xq3", "q3", 0), ("xq4", "q4", 0), ("xq5", "q5", 0),
                 ("xretime", "fbq", 0))


def divider_preset(vdd):
    """Initial conditions on divn's flip-flops (their slave latch and output) that put the counter
    three clocks before fb rises, so that a free run sees fb within about six ring periods instead
    of the two counts that the power-up state needs."""
    levels = []
    for cell, output, bit in DIVIDER_STATE:
        high = vdd * bit
        levels += [f"v(xdivn.{cell}.a_891_413#)={high:.3f}", f"v(xdivn.{cell}.a_1059_315#)={vdd - high:.3f}",
                   f"v(xdivn.{output})={high:.3f}"]
    return ".ic " + " ".join(levels)


# CPU of each step of the bench, by the sessions it ran
STEP_SECONDS = {}


def timed_session(bench, step, name, body, steps, **settings):
    before = cpu_seconds()
    waves = bench.session(name, body, steps, **settings)
    STEP_SECONDS[step] = STEP_SECONDS.get(step, 0.0) + cpu_seconds() - before
    return waves


def step_note():
    return "note: CPU minutes by step: " + ", ".join(f"{step} {seconds / 60:.2f}" for step, seconds in STEP_SECONDS.items())


# TRIM

def trim_schedule(vdd, codes):
    """PWL sources that step through the codes once per reference cycle while ref is high, so that
    no unit is switched while tn is high. The warm cycles run at the first code."""
    delay = 5e-9
    sources = []
    for bit in range(4):
        points = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for index, code in enumerate(codes[1:], start=1):
            level = vdd * ((code >> bit) & 1)
            at = delay + (TRIM_WARM + index - 1) * TRIM_PERIOD + 2.5e-9
            points += [(at, points[-1][1]), (at + 50e-12, level)]
        sources.append(f"vtrim{bit} t{bit} 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")")
    stop = delay + (TRIM_WARM + len(codes)) * TRIM_PERIOD
    return "\n".join(sources), delay, stop


def trim_centres(bench, codes=tuple(range(decks.TRIM_CODES))):
    """Reference to pulse centre and pulse width for each code."""
    sources, delay, stop = trim_schedule(bench.vdd, list(codes))
    step = Step("trim", stop, ["v(ref_source)", "v(inj)"], {},
                [f"alter @vref[pulse] = {reference_pulse(bench.vdd, delay, TRIM_PERIOD)}"])
    wave = timed_session(bench, "trim", "trim", TRIM + sources, [step], tmax=2 * decks.TMAX,
                         options=decks.EDGE_OPTIONS)["trim"]
    return trim_timing(wave, bench.vdd, len(codes))


def trim_timing(wave, vdd, count=decks.TRIM_CODES):
    source = edges(wave, "v(ref_source)", vdd)
    rise = edges(wave, "v(inj)", vdd, "rise")
    fall = edges(wave, "v(inj)", vdd, "fall")
    if source.size < TRIM_WARM + count:
        raise CalibrationError(f"the trim run has {source.size} reference edges")
    centres, widths = [], []
    for edge in source[TRIM_WARM:TRIM_WARM + count]:
        start = rise[(rise > edge) & (rise < edge + TRIM_PERIOD / 2)]
        if start.size != 1:
            raise CalibrationError(f"{start.size} injection pulses after the reference edge at {edge * 1e9:.2f} ns")
        end = fall[fall > start[0]]
        if end.size == 0:
            raise CalibrationError("an injection pulse does not end")
        centres.append(0.5 * (start[0] + end[0]) - edge)
        widths.append(end[0] - start[0])
    return np.array(centres), np.array(widths)


# RING

CURVE_BAND = 4                 # the band whose tuning curve stands for every band's
# vp and the bias settle from the operating point over the first few ns. A count from 6 ns to 16 ns
# read every band within 80 ppm of one from 10 ns to 20 ns at tt.
BAND_STOP = 16e-9
BAND_SETTLE = 6e-9


def band_frequencies(bench):
    """Free-running frequency of every band at vi = vmid, the tuning curve of one band over the
    control window, and vmid, from the oscillator deck."""
    codes = [{"band": band} for band in range(8)] + [{"band": CURVE_BAND}] * 2
    offsets = [0.0] * 8 + [-WINDOW, WINDOW]
    steps = [Step(f"bands{index}", BAND_STOP, ["v(clk0)", "v(vmid)"], codes_for, [f"alter vvi_offset dc = {offset:.6f}"])
             for index, (codes_for, offset) in enumerate(zip(codes, offsets))]
    waves = timed_session(bench, "bands", "bands", decks.OSCILLATOR, steps, ic=decks.ring_start("", bench.vdd))
    found = []
    for step in steps:
        rising = edges(waves[step.stem], "v(clk0)", bench.vdd)
        found.append(measure.frequency(rising[rising > BAND_SETTLE]))
    curve = pulse.tuning_curve([-WINDOW, 0.0, WINDOW], [found[8], found[CURVE_BAND], found[9]])
    return np.array(found[:8]), curve, waves["bands0"]["v(vmid)"][-1]


def conditions(found, curve):
    """Band and vi offset of each ratio at both ends of the control window: the band that runs N
    times the reference with vi nearest that end, and that vi. In lock the ring runs at N f_ref,
    so a window end is the band that puts the target there, not the window's edge in any band."""
    chosen = []
    for ratio in RATIOS:
        for end in (-WINDOW, WINDOW):
            band, offset = pulse.band_at_end(found, curve, ratio * F_REFERENCE, end, REACH)
            chosen.append((ratio, band, offset, end))
    return chosen


def ring_supplies(bench, name, points):
    """Mean of the ring's virtual supply vr at each band and vi offset."""
    steps = [Step(f"supply{index}", SUPPLY_STOP, ["v(vr)"], {"band": band}, [f"alter vvi_offset dc = {offset:.6f}"])
             for index, (band, offset) in enumerate(points)]
    waves = timed_session(bench, "supplies", name, SUPPLY, steps, ic=decks.ring_start("", bench.vdd))
    return [pulse.mean_level(waves[step.stem]["time"], waves[step.stem]["v(vr)"], SUPPLY_SETTLE) for step in steps]


def free_delays(bench, name, points):
    """Replica delay, divider delay and ring period at each band and vi offset, from free runs.

    The replica's copy of the ring stage runs from a follower of vr with 3 pF on its output,
    which starts at the operating point of a ring that is not yet running and took over 30 ns to
    settle. Its output therefore starts at vr as a short run of the ring alone reads it, and runs
    whose vr lie close share a session, since the initial conditions hold for a whole session.
    The first reference edge still follows the operating point and the delay then settles over a
    few more (at ss it moved by 3.2, 1.1 and 0.3 ps from edge to edge), so it is read at the last
    of four. divn starts three clocks before fb rises."""
    supplies = ring_supplies(bench, f"{name}_supplies", points)
    found = {}
    for group in pulse.supply_groups(supplies, SUPPLY_SPREAD):
        level = float(np.mean([supplies[index] for index in group]))
        steps = []
        for index in group:
            band, offset = points[index]
            steps.append(Step(f"free{index}", FREE_DELAY + (FREE_EDGES - 1) * TRIM_PERIOD + 4.5e-9, OUTPUTS,
                              {"band": band, "trim": 8},
                              [f"alter vvi_offset dc = {offset:.6f}",
                               f"alter @vref[pulse] = {reference_pulse(bench.vdd, FREE_DELAY, TRIM_PERIOD)}"]))
        ic = "\n".join([decks.ring_start("", bench.vdd), divider_preset(bench.vdd),
                        f".ic v(xpulsegen.vrr)={level:.4f}"])
        waves = timed_session(bench, "free", f"{name}{len(found)}", RING, steps, ic=ic, tmax=RING_TMAX)
        for index, step in zip(group, steps):
            found[points[index]] = path_delays(waves[step.stem], bench.vdd)
    return found


def path_delays(wave, vdd):
    """Replica delay at the last reference edge, divider delay, and the ring's period."""
    source = edges(wave, "v(ref_source)", vdd)
    replica = pulse.edge_pairs(source, edges(wave, "v(ref_pfd)", vdd))
    if source.size != FREE_EDGES or replica.size != FREE_EDGES:
        raise MeasurementError(f"a free run has {source.size} reference edges and {replica.size} replica "
                               f"edges after them, not {FREE_EDGES}")
    crossings = ring_crossings(wave)
    running = crossings[crossings > 2e-9]
    divider = pulse.divider_delay(running, edges(wave, "v(fb)", vdd), edges(wave, "v(clk1)", vdd))
    steady = crossings[crossings > 8e-9]
    return pulse.settled_delay(replica, REPLICA_SETTLED), divider, 1 / measure.frequency(steady)


def sweep_figures(wave, vdd, ratio=12):
    """Pulse positions and phase steps of the sweep, the ring's period and clean crossings before it,
    and the fb periods that did not hold ratio ring periods."""
    positions, steps, period, clean = pulse_steps(wave, vdd, SWEEP_START)

    # The dividers' first count after power-up can be short, so counting starts at the second fb edge
    feedback = edges(wave, "v(fb)", vdd)[1:]
    clk0 = edges(wave, "v(clk0)", vdd)
    slips, counts = pulse.divider_slips(feedback, clk0, ratio)
    return positions, steps, period, clean, slips, counts


# FINE SWEEP

def sweep_point(found, curve, target=16 * F_REFERENCE):
    """Band nearest the target at vmid, as band search keeps, and the vi that runs it there."""
    band = int(np.argmin(np.abs(found - target)))
    offset = pulse.offset_for(curve, found[band], target, REACH)
    if offset is None:
        raise MeasurementError(f"band {band} does not reach {target / 1e6:.0f} MHz within {REACH:.2f} V")
    return band, offset


def alignment(bench, centres, chosen, sweep_band, sweep_offset, name="ring", sweep_pulses=SWEEP_PULSES,
              codes=tuple(range(decks.TRIM_CODES))):
    """The ring at each chosen condition, then the pulse swept at 800 MHz at the ring's own period
    there, then walked through the neutral point in small steps: the neutral point and beta, and the
    aligning code and trim margin of each condition."""
    points = list(dict.fromkeys([(band, offset) for _, band, offset, _ in chosen] + [(sweep_band, sweep_offset)]))
    delays = free_delays(bench, name, points)
    sweep_period = delays[(sweep_band, sweep_offset)][2]

    step = sweep_step(bench, sweep_band, sweep_offset, sweep_period, sweep_pulses)
    wave = timed_session(bench, "sweep", f"{name}_sweep", RING, [step], ic=decks.ring_start("", bench.vdd),
                         tmax=RING_TMAX)["sweep"]
    positions, phase_steps, period, clean, slips, counts = sweep_figures(wave, bench.vdd)
    guess = pulse.rising_zero(positions, phase_steps)

    fine, start = fine_step(bench, sweep_band, sweep_offset, clean, period, guess, centres[list(codes).index(8)])
    wave = timed_session(bench, "walk", f"{name}_fine", WALK, [fine], ic=decks.ring_start("", bench.vdd),
                         tmax=RING_TMAX)["fine"]
    fine_positions, fine_steps, _, _ = pulse_steps(wave, bench.vdd, start)
    neutral, beta = pulse.neutral_point(np.concatenate([positions, fine_positions]),
                                        np.concatenate([phase_steps, fine_steps]), period)
    sweep = {"positions": positions, "steps": phase_steps, "period": period, "neutral": neutral, "beta": beta,
             "slips": slips, "counts": counts, "guess": guess, "fine_positions": fine_positions,
             "fine_steps": fine_steps}

    rows = []
    for ratio, band, offset, end in chosen:
        replica, divider, ring_period = delays[(band, offset)]
        aligned = replica - divider + neutral
        code, margin = pulse.aligning_code(centres, aligned, codes)
        rows.append({"ratio": ratio, "band": band, "offset": offset, "end": end, "ring": 1 / ring_period,
                     "replica": replica, "divider": divider, "aligned": aligned, "code": code, "margin": margin})
    return sweep, rows


def sweep_note(sweep, band, offset):
    fine = ", ".join(f"{x * 1e12:+.1f}/{y * 1e12:+.1f}" for x, y in zip(sweep["fine_positions"], sweep["fine_steps"]))
    return (f"note: the sweep ran band {band} at vi {offset:+.3f} V, {1e-6 / sweep['period']:.1f} MHz; its rising "
            f"zero at {sweep['guess'] * 1e12:.1f} ps led the small steps (position/phase step, ps: {fine}); the neutral "
            f"point {sweep['neutral'] * 1e12:.1f} ps from the stage-1 crossing serves every ratio and window end, and beta "
            f"is the slope within T/32 of it")


def alignment_note(row):
    side = "low" if row["end"] < 0 else "high"
    return (f"note: ratio {row['ratio']}, window {side} end, band {row['band']}, vi {row['offset']:+.3f} V: "
            f"ring {row['ring'] / 1e6:.1f} MHz for {row['ratio'] * F_REFERENCE / 1e6:.0f}, replica "
            f"{row['replica'] * 1e12:.1f} ps, divider {row['divider'] * 1e12:.1f} ps, aligning delay "
            f"{row['aligned'] * 1e12:.1f} ps, code {row['code']:.2f}, margin {row['margin'] * 1e12:.1f} ps")


# SENSOR

PUMP_CYCLES = 2                # the integral pump's charge is the same each cycle
SENSE_CYCLES = 16              # the sensor reads over calibration's own 16 cycles
SENSE_STEPS = (2e-12, 6e-12, 10e-12, 20e-12, 40e-12, 80e-12)
RESET_RELEASE = 24e-9
# The comparator decides on the reference's falling edge at 15 ns in each cycle, the first after
# the reset's release at 35 ns, and its latch then holds the reading. A sense run ends 2 ns after
# the 16th decision instead of running on to the next reference edge.
SENSE_STOP = 15e-9 + SENSE_CYCLES * decks.T_REFERENCE + 2e-9


def sensor_runs(bench, name, skews, vmid, hold, stop):
    steps = []
    for index, skew in enumerate(skews):
        edge = f"[ 0 {bench.vdd} {5e-9 + skew:.6e} 100p 100p 9.9n 20n ]"
        steps.append(Step(f"{name}{index}", stop, ["v(drift)", "v(sense)", "v(vmid)", "v(vi)"],
                          {"inj_en": 1, "cp_en": 1, "cpi_hold": hold}, [f"alter @vfb_edge[pulse] = {edge}"]))
    # The sense capacitor is small, so the pump's charge must be integrated to a tighter tolerance
    waves = timed_session(bench, "sense" if hold else "pump", name, decks.SENSOR, steps,
                          ic=f".ic v(vi)={vmid:.6f}", tmax=4 * decks.TMAX, options=decks.EDGE_OPTIONS)
    return [waves[step.stem] for step in steps]


def drift_reading(wave, vdd):
    level = wave["v(drift)"][-1]
    if 0.1 * vdd < level < 0.9 * vdd:
        raise CalibrationError(f"the drift output ends at {level:.3f} V, between the rails")
    return bool(level > vdd / 2)


def sensor_zeros(bench, vmid):
    """fb lateness at which the drift comparator's reading flips after 16 cycles, and at which the
    integral pump's net charge is zero.

    The readings are taken one skew at a time, first 2 ps late of the pump's zero and then outwards
    on the side that has not yet flipped. The sensor's zero lay 4 ps late of the pump's at tt and ss,
    so this finds it in two runs where a first pair at 2 ps either side needed three."""
    skews = np.array([-40e-12, 40e-12])
    stop = RESET_RELEASE + PUMP_CYCLES * decks.T_REFERENCE + 8e-9
    waves = sensor_runs(bench, "pump", skews, vmid, 0, stop)
    moves = [wave["v(vi)"][-1] - np.interp(4e-9, wave["time"], wave["v(vi)"]) for wave in waves]
    pump = preset_runs.pump_zero(skews, moves)

    readings = {}
    for attempt in range(2 * len(SENSE_STEPS)):
        offset, flip = pulse.sensor_search(readings, SENSE_STEPS)
        if flip is not None:
            return pump + flip, pump
        wave, = sensor_runs(bench, f"sense{attempt}", [pump + offset], vmid, 1, SENSE_STOP)
        readings[offset] = drift_reading(wave, bench.vdd)
    raise CalibrationError("the sensor search did not end")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="factor on every maximum time step (0.5 for the half-step check)")
    parser.add_argument("--no-sensor", action="store_true", help="skip the pump and sensor zeros")
    arguments = parser.parse_args()
    bench = decks.open_bench("pulse", step_scale=arguments.step_scale)
    marks = {"start": cpu_seconds()}

    # Trim delays
    centres, widths = trim_centres(bench)
    steps = pulse.trim_steps(centres)
    marks["trim"] = cpu_seconds()

    # Bands, then the ring at N f_ref at each ratio and window end, and the pulse swept at 800 MHz
    found, curve, vmid = band_frequencies(bench)
    chosen = conditions(found, curve)
    sweep_band, sweep_offset = sweep_point(found, curve)
    sweep, rows = alignment(bench, centres, chosen, sweep_band, sweep_offset)
    positions, period, neutral, beta = sweep["positions"], sweep["period"], sweep["neutral"], sweep["beta"]
    marks["ring"] = cpu_seconds()

    print("note: band frequencies at vmid, MHz: " + ", ".join(f"{f / 1e6:.1f}" for f in found))
    print(sweep_note(sweep, sweep_band, sweep_offset))
    for row in rows:
        print(alignment_note(row))
    codes = [row["code"] for row in rows]
    margins = [row["margin"] for row in rows]

    # Zeros of the integral pump and of the drift sensor
    if not arguments.no_sensor:
        sensor_zero, pump_zero = sensor_zeros(bench, vmid)
        marks["sensor"] = cpu_seconds()

    # FIGURES
    distance = pulse.worst_code_distance(codes, MIDDLE_CODE)
    print(f"trim_step_max_ps = {steps.max() * 1e12:.2f}")
    print(f"trim_step_min_ps = {steps.min() * 1e12:.2f}")
    print(f"trim_margin_ps = {pulse.worst_margin(margins) * 1e12:.1f}")
    print(f"aligning_code = {MIDDLE_CODE + distance:.2f}")
    print(f"aligning_code_distance = {abs(distance):.2f}")
    print(f"beta = {beta:.3f}")
    print(f"neutral_offset_ps = {neutral * 1e12:.1f}")
    print(f"pulse_width_ps = {widths.mean() * 1e12:.1f}")
    print(f"pulse_width_spread_ps = {np.ptp(widths) * 1e12:.1f}")
    print(f"divider_slips = {sweep['slips']}")
    print(f"sweep_pulses = {positions.size}")
    print(f"sweep_gap_pct = {100 * pulse.coverage(positions, period):.1f}")
    print("note: fb periods in ring periods during the sweep: " + " ".join(str(count) for count in sweep["counts"]))
    if not arguments.no_sensor:
        print(f"pump_zero_ps = {pump_zero * 1e12:.1f}")
        print(f"pump_zero_abs_ps = {abs(pump_zero) * 1e12:.1f}")
        print(f"sensor_zero_ps = {sensor_zero * 1e12:.1f}")
        print(f"sensor_offset_ps = {(sensor_zero - pump_zero) * 1e12:.1f}")
    print(f"simulations = {bench.runs}")
    print(f"time_points = {bench.points}")
    stages = list(marks)
    for before, after in zip(stages, stages[1:]):
        print(f"cpu_{after}_minutes = {(marks[after] - marks[before]) / 60:.2f}")
    print(step_note())
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, WaveformError, MeasurementError, CalibrationError) as error:
        print(step_note())
        print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
        print(f"pulse: {error}", file=sys.stderr)
        sys.exit(1)
