import numpy as np

from siclo import lag, measure, ngspice, preset_runs
from siclo.decks import (CORE, CORE_OPTIONS, CORE_TMAX, F_TARGET, PRIME_CLEARANCE, PRIME_END, RATIO, SOURCE_RISE,
                         Step, T_REFERENCE, divider_start, edges, ring_start)
from siclo.presets import CalibrationError


# Three cycles after the first 25 ns read the drift within 0.16 ps a cycle of five cycles' reading,
# and the delays and vrr within 0.2 ps and 0.1 mV, at tt, ss and ff
FREE_CYCLES = 3


# WHOLE CORE

def injected_errors(waves, vdd, stop):
    reference = edges(waves, "v(xcore.ref_pfd)", vdd)
    feedback = edges(waves, "v(fb)", vdd)
    reference = reference[reference < stop - T_REFERENCE / 2]
    if feedback.size == 0 or reference.size == 0 or feedback[0] < reference[0] - T_REFERENCE / 2:
        raise CalibrationError("an fb edge came before the first reference edge")
    return measure.phase_errors(reference, feedback, T_REFERENCE)


EARLY = "first fb edge too early"
NOT_IN_CYCLE = "dividers not in their counting cycle"
NO_SECOND_EDGE = "no second fb edge"
# The dividers power up in whatever state the operating point gives and enter their counting
# cycle within a few clocks, so the count that follows the first fb edge can be short: at ss the
# first two edges came 7.6 ns apart. The held-off run lasts until the second edge and counts the
# clk0 edges between the two, which the pumps' pull on the ring can't change. divn counts div2's
# periods, so a wrong count is off by two ring periods or more, and one either way is the margin.
HELD_OFF = 50e-9               # longest held-off run, reached only when the second edge is missing
PAST_SECOND = 2.5e-9           # two ring periods, so that the count's closing clk0 edge is in the record


def held_off_stops(level, limit):
    """Control lines that pause the held-off run at fb below level, at its first rise, below level
    again and at its second rise, then run it PAST_SECOND further. A resume after the run has
    reached its end would start it again, so each one is guarded by the run's last time point."""
    lines = []
    for condition in (">", "<", ">"):
        lines += ["delete all", f"stop when v(fb) {condition} {level}",
                  f"if vecmax(time) < {limit * (1 - 1e-6):.6e}", "  resume", "end"]
    lines += ["delete all",
              f"let held_end = vecmax(time) + {PAST_SECOND:.4e}",
              "set held_end = $&held_end",
              "stop when time > $held_end",
              f"if vecmax(time) < {limit * (1 - 1e-6):.6e}", "  resume", "end",
              "delete all"]
    return lines


def first_edge_step(stem, codes, offset, replica, bench, earliest=1e-9):
    """A run with the reference held off that ends just after the second fb edge, to find the first
    fb edge and check that the dividers count RATIO ring periods, within one, to the next, then the
    reference placed so that fb is late by offset at the first comparison, and no earlier than
    earliest. A failed measure keeps the -1, and a run that reaches HELD_OFF without a second fb
    edge fails."""
    level = f"{bench.vdd / 2:.4f}"
    outputs = ["v(fb)", "v(clk0)"]
    place = held_off_stops(level, HELD_OFF) + [
        f"wrdata {stem}.txt {' '.join(outputs)}",
        "let first_fb = -1",
        "let next_fb = -1",
        f"meas tran first_fb when v(fb)={level} rise=1",
        f"meas tran next_fb when v(fb)={level} rise=2",
        "if next_fb < 0",
        f"  echo error: {NO_SECOND_EDGE} within {HELD_OFF * 1e9:.0f} ns",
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
        f"if reference_delay < {earliest:.4e}",
        f"  echo error: {EARLY}",
        "  quit 3",
        "end"]
    held_off = f"alter @vref[pulse] = [ {bench.reference(1.0)} ]"
    # The record only has to reach the first pause; the second edge is checked by its measure
    return Step(stem, 0.0, outputs, codes, changes=[held_off, f"stop when v(fb) < {level}"], after=place,
                stop_text=f"{HELD_OFF:.6e}")


def core_session(bench, name, offset, replica, steps, vi, tied=None, extra_ic="", stepped=False, primed=False,
                 body=CORE):
    """A session of the whole core whose runs start with the reference placed against the first
    fb edge. The dividers power up in whatever state the operating point gives, which changes
    with the codes, so every change of codes gets its own search for the first edge. When that
    edge comes too early, or the dividers are not yet in their counting cycle, the ring starts
    from the next phase instead. A primed session has the prime pulse in its search and its runs
    alike, so the search still finds the edge that the runs meet, and starts divn a whole count
    before its first fb edge, so that the placed reference meets a settled replica."""
    # A variable, unlike a vector, outlives the plot of the run that set it
    pulse = f"[ 0 {bench.vdd} $reference_delay 100p 100p {T_REFERENCE / 2 - SOURCE_RISE:.6e} {T_REFERENCE:.6e} ]"
    runs = []
    for step in steps:
        if not runs or step.codes != runs[-1].codes:
            earliest = PRIME_END + PRIME_CLEARANCE if primed else 1e-9
            runs.append(first_edge_step(f"start{len(runs)}", step.codes, offset, replica, bench, earliest))
        step.changes.insert(0, f"alter @vref[pulse] = {pulse}")
        runs.append(step)
    for rotation in range(8):
        # The PFD starts with both flip-flops cleared
        clear = " v(xcore.xpfd.rstb)=0" if bench.pfd_is_transistors else ""
        ic = f".ic v(xcore.vi)={vi:.6f}{extra_ic}{clear}\n" + ring_start("xcore.", bench.vdd, rotation)
        if primed:
            ic += "\n" + divider_start("xcore.xdivn.", bench.vdd)
        try:
            return bench.session(name, body, runs, ic=ic, tmax=CORE_TMAX, options=CORE_OPTIONS, tied=tied,
                                 stepped=stepped, primed=primed)
        except ngspice.SimulationError as error:
            if EARLY not in str(error) and NOT_IN_CYCLE not in str(error):
                raise
    raise CalibrationError("the first fb edge came too early, or the dividers were not in their "
                           "counting cycle, from every starting phase of the ring")


REPLICA_SETTLE = 20e-9         # the replica's follower settles from the operating point
# At the operating point the ring stands still and vr sits 85 to 290 mV above its running value,
# which the ring reaches within a nanosecond. vrr follows on its own 3 pF and needs some 30 ns,
# so it is read only before the reference edges of the free run's later cycles.
SUPPLY_SETTLE = 2 * T_REFERENCE
SUPPLY_LEAD = 100e-12          # before the reference edge, ahead of the stage copy's draw on vrr


def replica_delay(wave, vdd):
    """Mean delay from the reference source to ref_pfd, over the reference edges after REPLICA_SETTLE."""
    source = edges(wave, "v(ref_source)", vdd)
    pfd = edges(wave, "v(ref_pfd)", vdd)
    source = source[source > REPLICA_SETTLE]
    if source.size == 0 or pfd.size == 0:
        raise CalibrationError("no reference or ref_pfd edge to read the replica from")
    delays = []
    for edge in source:
        later = pfd[pfd > edge]
        if later.size and later[0] - edge < T_REFERENCE / 2:
            delays.append(later[0] - edge)
    if len(delays) < source.size - 1 or not delays:
        raise CalibrationError(f"ref_pfd followed {len(delays)} of {source.size} reference edges")
    return float(np.mean(delays))


def replica_supply(wave, vdd, settle=SUPPLY_SETTLE):
    """Mean of vrr, the replica's copy of the ring supply, just before the reference edges after settle."""
    missing = [node for node in ("time", "v(ref_source)", "v(vrr)") if node not in wave]
    if missing:
        raise CalibrationError(f"the free run wrote no {', '.join(missing)}")
    source = edges(wave, "v(ref_source)", vdd)
    source = source[source > settle]
    if source.size == 0:
        raise CalibrationError(f"no reference edge after {settle * 1e9:.0f} ns to read vrr before")
    values = np.interp(source - SUPPLY_LEAD, wave["time"], wave["v(vrr)"])
    if not np.all(np.isfinite(values)):
        raise CalibrationError("vrr is not finite before the reference edges")
    return float(np.mean(values))


def drift_and_delay(wave, vdd):
    """fb's drift against the reference period a cycle, and the median delay from the stage-1
    crossing to fb."""
    feedback = edges(wave, "v(fb)", vdd)
    # The dividers' first count after power-up can be short, so the first fb period is dropped
    periods = np.diff(feedback)[1:]
    if periods.size < 2:
        raise CalibrationError(f"{feedback.size} fb edges are too few for a drift")
    wrong = np.flatnonzero(abs(periods - T_REFERENCE) > T_REFERENCE / (2 * RATIO))
    if wrong.size:
        raise CalibrationError(f"fb period {wrong[0] + 1} is {periods[wrong[0]] * 1e9:.3f} ns, "
                               "so the dividers did not count the ring's periods")
    drift = np.polyfit(np.arange(periods.size + 1), feedback[1:], 1)[0] - T_REFERENCE
    crossings = measure.crossings(wave["time"], wave["v(xcore.p1)"] - wave["v(xcore.n1)"], 0.0, "rise")
    delays = [edge - crossings[crossings < edge][-1] for edge in feedback if np.any(crossings < edge)]
    if not delays:
        raise CalibrationError("no stage-1 crossing before any fb edge")
    return float(drift), float(np.median(delays))


def free_drift(bench, band, vi):
    """The whole core with injection and pumps off at the given vi: fb's drift against the reference
    a cycle, the delay from the stage-1 crossing to fb, the replica's delay, the ring's virtual
    supply and the replica's copy of it before a reference edge. The reference runs, so that its
    paths load the bias as they do in the loop, but nothing is placed against it."""
    stop = 25e-9 + FREE_CYCLES * T_REFERENCE + 2e-9
    outputs = ["v(ref_source)", "v(xcore.ref_pfd)", "v(fb)", "v(xcore.p1)", "v(xcore.n1)", "v(xcore.vr)",
               "v(xcore.xpulsegen.vrr)"]
    step = Step("free", stop, outputs, {"band": band, "trim": 8})
    clear = " v(xcore.xpfd.rstb)=0" if bench.pfd_is_transistors else ""
    ic = f".ic v(xcore.vi)={vi:.6f}{clear}\n" + ring_start("xcore.", bench.vdd)
    wave = bench.session("free", CORE, [step], ic=ic, tmax=CORE_TMAX, options=CORE_OPTIONS,
                         reference_delay=1e-9)["free"]
    drift, divider = drift_and_delay(wave, bench.vdd)
    replica = replica_delay({"time": wave["time"], "v(ref_source)": wave["v(ref_source)"],
                             "v(ref_pfd)": wave["v(xcore.ref_pfd)"]}, bench.vdd)
    vrr = replica_supply({"time": wave["time"], "v(ref_source)": wave["v(ref_source)"],
                          "v(vrr)": wave["v(xcore.xpulsegen.vrr)"]}, bench.vdd)
    return {"drift": drift, "divider_delay": divider, "replica": replica, "vi": vi,
            "frequency": F_TARGET / (1 + drift / T_REFERENCE),
            "vr": float(np.mean(wave["v(xcore.vr)"][wave["time"] > REPLICA_SETTLE])), "vrr": vrr}


# K_V ON VP

GAIN_SETTLE = 4e-9             # vbp settles within about 4 ns at ss
GAIN_STOP = 12e-9


def ring_crossings(wave):
    """Rising crossings of stage 1's differential output."""
    missing = [node for node in ("time", "v(xcore.p1)", "v(xcore.n1)") if node not in wave]
    if missing:
        raise CalibrationError(f"the ring's run wrote no {', '.join(missing)}")
    return measure.crossings(wave["time"], wave["v(xcore.p1)"] - wave["v(xcore.n1)"], 0.0, "rise")


def ring_frequency(wave, start):
    """The ring's frequency from its stage-1 crossings after start."""
    crossings = ring_crossings(wave)
    return measure.frequency(crossings[crossings > start])


def gain_from_runs(waves, start=GAIN_SETTLE):
    """K_V on vp from two whole-core runs alike but for a test current into vp, read over the same
    window after start, and the ring's frequency in the first."""
    if len(waves) != 2:
        raise CalibrationError(f"{len(waves)} gain runs, not two")
    found = np.array([ring_frequency(wave, start) for wave in waves])
    vp = []
    for wave in waves:
        if "v(xcore.vp)" not in wave:
            raise CalibrationError("the gain run wrote no v(xcore.vp)")
        kept = np.asarray(wave["v(xcore.vp)"])[np.asarray(wave["time"]) > start]
        if kept.size == 0 or not np.all(np.isfinite(kept)):
            raise CalibrationError("the gain run has no finite vp after its settling time")
        vp.append(float(np.mean(kept)))
    return preset_runs.vp_gain(found, np.array(vp)), float(found[0])


def vp_gain(bench, band, vi, current=preset_runs.VP_TEST):
    """K_V on vp of the whole core at vi, injection and pumps off, and the ring's frequency there.
    Two short runs differ only by a test current into vp. The ring's own crossings give the
    frequency, because fb's drift needs a hundred nanoseconds where the ring's period needs ten,
    and the change between the runs cancels what the start leaves unsettled in both."""
    outputs = ["v(xcore.p1)", "v(xcore.n1)", "v(xcore.vp)"]
    steps = [Step(f"vp_gain{index}", GAIN_STOP, outputs, {"band": band, "trim": 8},
                  [f"alter ivp_test dc = {test:.4e}"]) for index, test in enumerate((0.0, current))]
    clear = " v(xcore.xpfd.rstb)=0" if bench.pfd_is_transistors else ""
    ic = f".ic v(xcore.vi)={vi:.6f}{clear}\n" + ring_start("xcore.", bench.vdd)
    body = CORE + "ivp_test 0 xcore.vp dc 0\n"
    waves = bench.session("vp_gain", body, steps, ic=ic, tmax=CORE_TMAX, options=CORE_OPTIONS, reference_delay=1e-9)
    return gain_from_runs([waves[step.stem] for step in steps])


# V-TO-I LAG

# The step comes after the ring's start has settled, as in the gain runs, and the record runs
# on for some ten times the lag of 1 to 2 ns read at tt, ss and ff.
LAG_STEP_TIME = 6e-9
LAG_STOP = 20e-9
LAG_STEP = 40e-3               # on vp, inside the V-to-I's linear range
LAG_RISE = 20e-12
LAG_MISFIT = 0.01              # of the last edge's shift
# A pole much longer than the record after the step reads as a lower gain at the fit's bound, so
# one beyond half of that record fails.
LAG_LONGEST = (LAG_STOP - LAG_STEP_TIME) / 2


def lag_pulse(size):
    """The vp step source's pulse, the same breakpoints whatever its size."""
    return f"0 {size:.6e} {LAG_STEP_TIME:.6e} {LAG_RISE:.3e} {LAG_RISE:.3e} 1 2"


def lag_from_runs(waves, step=LAG_STEP, step_time=LAG_STEP_TIME + LAG_RISE / 2):
    """The lag from vp to the ring's frequency, read from two runs alike but for a step on vp at
    step_time: the pole, the delay, the step's fractional change of frequency, the fit's misfit and
    K_V on vp that the step gives."""
    if len(waves) != 2:
        raise CalibrationError(f"{len(waves)} lag runs, not two")
    if not (np.isfinite(step) and step != 0):
        raise CalibrationError(f"a vp step of {step} V moves nothing")
    base, moved = waves
    for wave in waves:
        if "v(xcore.vp)" not in wave:
            raise CalibrationError("the lag run wrote no v(xcore.vp)")

    # vp as the ring's input saw it
    held = []
    for wave in waves:
        time, vp = np.asarray(wave["time"]), np.asarray(wave["v(xcore.vp)"])
        kept = vp[time > step_time + 1e-9]
        if kept.size == 0 or not np.all(np.isfinite(kept)):
            raise CalibrationError("the lag run has no finite vp after its step")
        held.append(float(np.mean(kept)))
    moved_by = held[1] - held[0]
    if abs(moved_by - step) > 0.05 * abs(step):
        raise CalibrationError(f"vp moved by {moved_by * 1e3:.2f} mV, not the step's {step * 1e3:.2f} mV")

    # Edge shifts and their fit
    base_edges, moved_edges = ring_crossings(base), ring_crossings(moved)
    times, shifts = lag.edge_shift(base_edges, moved_edges, step_time)
    later = base_edges[base_edges > step_time]
    if later.size < 2:
        raise CalibrationError("the baseline has no ring period after the step")
    period = float(np.median(np.diff(later)))
    found = lag.fit_edge_lag(times, shifts, step_time, period, delay=True, pole=True)
    if found["misfit"] > LAG_MISFIT * abs(shifts[-1]):
        raise CalibrationError(f"the lag fit misses the edges by {found['misfit'] * 1e12:.2f} ps rms, against a "
                               f"last shift of {shifts[-1] * 1e12:.1f} ps")
    if not 0 <= found["tau"] <= LAG_LONGEST:
        raise CalibrationError(f"the V-to-I's pole reads {found['tau'] * 1e9:.2f} ns, outside 0 to "
                               f"{LAG_LONGEST * 1e9:.0f} ns")
    gain = found["fraction"] / (period * moved_by)
    if gain <= 0:
        raise CalibrationError(f"the ring does not speed up with vp in the lag run ({gain / 1e6:.1f} MHz/V)")

    # vbp's own settling
    # Each run's vbp is averaged over its own ring periods, which carry the ripple of its own
    # edges, and the periods are paired by their count from the start.
    count = min(base_edges.size, moved_edges.size)
    means = []
    for wave, crossings in ((base, base_edges), (moved, moved_edges)):
        if "v(xcore.vbp)" not in wave:
            raise CalibrationError("the lag run wrote no v(xcore.vbp)")
        crossings = crossings[:count]
        means.append(lag.cycle_means(wave["time"], wave["v(xcore.vbp)"], crossings[crossings > GAIN_SETTLE]))
    starts, ends = means[1][0], means[1][1]
    vbp = lag.fit_window_settling(starts, ends, means[1][2] - means[0][2], step_time)
    return {**found, "lag": found["tau"] + found["delay"], "kv": gain, "frequency": 1 / period,
            "vbp_tau": vbp["tau"], "vbp_step": vbp["size"]}


def vtoi_lag(bench, band, vi, vp, step=LAG_STEP):
    """The lag from the V-to-I's inputs to the ring's frequency on the whole core at vi, injection
    and pumps off, from a step on vp. A bench source holds vp at vp in both runs, so that the two
    take the same time steps up to the step and vp's own filter takes no part."""
    outputs = ["v(xcore.p1)", "v(xcore.n1)", "v(xcore.vp)", "v(xcore.vbp)"]
    steps = [Step(f"vtoi_lag{index}", LAG_STOP, outputs, {"band": band, "trim": 8},
                  [f"alter @vlag_step[pulse] = [ {lag_pulse(size)} ]"]) for index, size in enumerate((0.0, step))]
    clear = " v(xcore.xpfd.rstb)=0" if bench.pfd_is_transistors else ""
    ic = f".ic v(xcore.vi)={vi:.6f}{clear}\n" + ring_start("xcore.", bench.vdd)
    body = CORE + f"vlag_rest lag_rest 0 dc {vp:.6f}\nvlag_step xcore.vp lag_rest pulse({lag_pulse(0.0)})\n"
    waves = bench.session("vtoi_lag", body, steps, ic=ic, tmax=CORE_TMAX, options=CORE_OPTIONS, reference_delay=1e-9)
    return lag_from_runs([waves[run.stem] for run in steps], step)


def corrected_vi(settled_vi, core_vi, fitted_vi):
    """The settling run's vi moved by the difference between the vi that cancels the whole core's
    free drift and the vi that cancels the fitted ring's."""
    values = np.array([settled_vi, core_vi, fitted_vi], dtype=float)
    if not np.all(np.isfinite(values)):
        raise CalibrationError(f"vi values {values} are not all finite")
    return float(settled_vi + core_vi - fitted_vi)


def drift_cancelling_vi(vi, frequency, kv):
    """vi that brings a ring running at frequency when at vi onto the target, at gain kv."""
    if not kv > 0 or not frequency > 0:
        raise CalibrationError(f"frequency {frequency:.4g} Hz and K_V {kv:.4g} Hz/V must be positive")
    return float(vi + (F_TARGET - frequency) / kv)
