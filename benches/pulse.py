#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import measure, ngspice, pulse, session
from siclo.measure import MeasurementError
from siclo.presets import CalibrationError
from siclo.session import Step, cpu_seconds, edges
from siclo.waveform import WaveformError

F_REFERENCE = 50e6
RATIOS = (12, 14, 16)
WINDOW = 0.25                  # half width of the control window, V
MIDDLE_CODE = 8.0
SOURCE_RISE = session.SOURCE_RISE

# The bench's own reference is faster than 50 MHz to save time points. ref stays high for at
# least 3 ns, which the replica's retiming flip-flop needs.
TRIM_PERIOD = 8e-9
TRIM_WARM = 3                  # reference edges at code 0 before the codes are stepped
FREE_STOP = 30e-9
SWEEP_SPACING = 6.4e-9
SWEEP_PULSES = 17
SWEEP_START = 10e-9
SETTLE_PERIODS = 2.0           # ring periods after a pulse before its crossings are read again
RING_TMAX = 10e-12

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

# Ring with its buffers and dividers, and pulsegen on the ring's vr. vp is held at vmid and the
# PFD's and clock buffers' inputs are capacitors, so that the deck stays small.
RING = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
evi vi vi_offset vmid 0 1
vvi_offset vi_offset 0 dc 0
xvtoi vdd 0 vi vmid vmid ibn_vtoi vbp vtoi
xring vdd 0 vbp band0 band1 band2 inj p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xbuf0 vdd 0 p0 n0 clk0 outbuf
xbuf1 vdd 0 p1 n1 clk1 outbuf
xbuf2 vdd 0 p2 n2 clk90 outbuf
xbuf3 vdd 0 p3 n3 spare outbuf
xdiv2 vdd 0 clk1 half div2
xdivn vdd 0 half zero zero fb divn
xpulsegen vdd 0 ref trim0 trim1 trim2 trim3 inj_en ibn_pg vr inj ref_pfd pulsegen
cw_inj inj 0 20f
cw_ref_pfd ref_pfd 0 30f
cw_fb fb 0 30f
cw_vbp vbp 0 20f
cw_clk1 clk1 0 10f
cw_half half 0 10f
cload0 clk0 0 130f
cload90 clk90 0 130f
xdiode_cpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_cpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
"""


def reference_pulse(vdd, delay, period):
    return (f"[ 0 {vdd} {delay:.6e} {SOURCE_RISE:.3e} {SOURCE_RISE:.3e} "
            f"{period / 2 - SOURCE_RISE:.6e} {period:.6e} ]")


# TRIM

def trim_schedule(vdd):
    """PWL sources that step the code once per reference cycle while ref is high, so that no unit
    is switched while tn is high."""
    delay = 5e-9
    sources = []
    for bit in range(4):
        points = [(0.0, 0.0)]
        for code in range(1, session.TRIM_CODES):
            level = vdd * ((code >> bit) & 1)
            at = delay + (TRIM_WARM + code - 1) * TRIM_PERIOD + 2.5e-9
            points += [(at, points[-1][1]), (at + 50e-12, level)]
        sources.append(f"vtrim{bit} t{bit} 0 pwl(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")")
    stop = delay + (TRIM_WARM + session.TRIM_CODES) * TRIM_PERIOD
    return "\n".join(sources), delay, stop


def trim_centres(bench):
    """Reference to pulse centre and pulse width for every code."""
    sources, delay, stop = trim_schedule(bench.vdd)
    step = Step("trim", stop, ["v(ref_source)", "v(inj)"], {},
                [f"alter @vref[pulse] = {reference_pulse(bench.vdd, delay, TRIM_PERIOD)}"])
    wave = bench.session("trim", TRIM + sources, [step], tmax=2 * session.TMAX,
                         options=session.EDGE_OPTIONS)["trim"]
    return trim_timing(wave, bench.vdd)


def trim_timing(wave, vdd):
    source = edges(wave, "v(ref_source)", vdd)
    rise = edges(wave, "v(inj)", vdd, "rise")
    fall = edges(wave, "v(inj)", vdd, "fall")
    if source.size < TRIM_WARM + session.TRIM_CODES:
        raise CalibrationError(f"the trim run has {source.size} reference edges")
    centres, widths = [], []
    for edge in source[TRIM_WARM:TRIM_WARM + session.TRIM_CODES]:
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

def band_frequencies(bench):
    """Free-running frequency of every band at vi = vmid, and vmid."""
    found, vmid = session.frequencies(bench, "bands", [{"band": band} for band in range(8)], [0.0] * 8,
                                      stop=20e-9)
    return found, vmid


def conditions(found):
    """Band and vi offset of each ratio at both ends of the control window: the band nearest the
    ratio's output at vmid, as band search keeps."""
    chosen = []
    for ratio in RATIOS:
        band = int(np.argmin(np.abs(found - ratio * F_REFERENCE)))
        chosen += [(ratio, band, -WINDOW), (ratio, band, WINDOW)]
    return chosen


OUTPUTS = ["v(ref_source)", "v(inj)", "v(ref_pfd)", "v(fb)", "v(clk0)", "v(clk1)", "v(p1)", "v(n1)"]


def ring_steps(bench, chosen, frequencies, sweep_band, sweep_offset):
    steps = []
    for index, (ratio, band, offset) in enumerate(chosen):
        # Long enough for a rising fb edge after the dividers' first count, taken as two counts of
        # 12 at the window's low end, where the ring runs about 20 % slower
        slowest = (1.2 if offset < 0 else 1.0) / frequencies[band]
        stop = max(FREE_STOP, 10e-9 + 24 * slowest)
        steps.append(Step(f"free{index}", stop, OUTPUTS, {"band": band, "trim": 8},
                          [f"alter vvi_offset dc = {offset:.6f}",
                           f"alter @vref[pulse] = {reference_pulse(bench.vdd, 5e-9, TRIM_PERIOD)}"]))
    # Pulses a whole number of ring periods plus 7/16 of one apart land on every sixteenth of the
    # period in turn. Two strides come back within T/8, more than two pulses can pull, so the
    # ring never locks to them as it did with 5/16 (three strides within T/16).
    period = 1 / frequencies[sweep_band]
    cycles = max(1, round(SWEEP_SPACING / period))
    spacing = (cycles + 7 / 16) * period
    stop = SWEEP_START + SWEEP_PULSES * spacing + 3e-9
    steps.append(Step("sweep", stop, OUTPUTS, {"band": sweep_band, "trim": 8, "inj_en": 1},
                      [f"alter vvi_offset dc = {sweep_offset:.6f}",
                       f"alter @vref[pulse] = {reference_pulse(bench.vdd, SWEEP_START, spacing)}"]))
    return steps


def ring_crossings(wave):
    return pulse.rising_differential(wave["time"], wave["v(p1)"], wave["v(n1)"])


def path_delays(wave, vdd):
    """Replica delay at the last reference edge, divider delay, and the ring's period."""
    source = edges(wave, "v(ref_source)", vdd)
    replica = pulse.edge_pairs(source, edges(wave, "v(ref_pfd)", vdd))
    crossings = ring_crossings(wave)
    steady = crossings[crossings > 8e-9]
    divider = pulse.divider_delay(steady, edges(wave, "v(fb)", vdd), edges(wave, "v(clk1)", vdd))
    return float(replica[-1]), divider, 1 / measure.frequency(steady)


def sweep_figures(wave, vdd, ratio=12):
    """Pulse positions and phase steps, the ring's period, beta and the neutral position, and the
    fb periods that did not hold ratio ring periods."""
    crossings = ring_crossings(wave)
    rise = edges(wave, "v(inj)", vdd, "rise")
    fall = edges(wave, "v(inj)", vdd, "fall")
    rise = rise[rise > SWEEP_START]
    fall = np.array([fall[fall > start][0] for start in rise if np.any(fall > start)])
    centres = 0.5 * (rise[:fall.size] + fall)
    clean = crossings[(crossings > 5e-9) & (crossings < SWEEP_START)]
    period = 1 / measure.frequency(clean)
    centres = centres[centres < crossings[-1] - (SETTLE_PERIODS + 2) * period]
    positions, steps = pulse.ring_phase(crossings[crossings > 5e-9], centres, period, SETTLE_PERIODS * period)
    neutral, beta = pulse.neutral_point(positions, steps, period)

    # The dividers' first count after power-up can be short, so counting starts at the second fb edge
    feedback = edges(wave, "v(fb)", vdd)[1:]
    clk0 = edges(wave, "v(clk0)", vdd)
    slips, counts = pulse.divider_slips(feedback, clk0, ratio)
    return positions, steps, period, neutral, beta, slips, counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step-scale", type=float, default=float(os.environ.get("PULSE_STEP_SCALE", "1")),
                        help="factor on every maximum time step (0.5 for the half-step check)")
    parser.add_argument("--no-sensor", action="store_true", help="skip the pump and sensor zeros")
    arguments = parser.parse_args()
    bench = session.open_bench("pulse", step_scale=arguments.step_scale)
    marks = {"start": cpu_seconds()}

    # Trim delays
    centres, widths = trim_centres(bench)
    steps = pulse.trim_steps(centres)
    marks["trim"] = cpu_seconds()

    # Bands, then the ring at each ratio and window end, and the pulse swept at 800 MHz
    found, vmid = band_frequencies(bench)
    chosen = conditions(found)
    nominal = int(np.argmin(np.abs(found - 16 * F_REFERENCE)))
    ring_session = ring_steps(bench, chosen, found, nominal, 0.0)
    waves = bench.session("ring", RING, ring_session, ic=session.ring_start("", bench.vdd), tmax=RING_TMAX)
    marks["ring"] = cpu_seconds()

    positions, phase_steps, period, neutral, beta, slips, counts = sweep_figures(waves["sweep"], bench.vdd)
    codes, margins = [], []
    print(f"note: the neutral pulse position {neutral * 1e12:.1f} ps from the stage-1 crossing is taken "
          "from the sweep at 800 MHz for every ratio and window end")
    for index, (ratio, band, offset) in enumerate(chosen):
        replica, divider, ring_period = path_delays(waves[f"free{index}"], bench.vdd)
        aligned = replica - divider + neutral
        code, margin = pulse.aligning_code(centres, aligned)
        codes.append(code)
        margins.append(margin)
        print(f"note: ratio {ratio} band {band} vi {offset:+.2f} V: ring {1e-6 / ring_period:.1f} MHz, "
              f"replica {replica * 1e12:.1f} ps, divider {divider * 1e12:.1f} ps, aligning delay "
              f"{aligned * 1e12:.1f} ps, code {code:.2f}, margin {margin * 1e12:.1f} ps")

    # Zeros of the integral pump and of the drift sensor
    if not arguments.no_sensor:
        sensor_zero, pump_zero = session.sensor_zeros(bench, vmid)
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
    print(f"divider_slips = {slips}")
    print(f"sweep_pulses = {positions.size}")
    print(f"sweep_gap_pct = {100 * pulse.coverage(positions, period):.1f}")
    print("note: fb periods in ring periods during the sweep: " + " ".join(str(count) for count in counts))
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
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, WaveformError, MeasurementError, CalibrationError) as error:
        print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
        print(f"pulse: {error}", file=sys.stderr)
        sys.exit(1)
