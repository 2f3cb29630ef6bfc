import resource

import numpy as np

from siclo import measure
from siclo.core import core_session, injected_errors
from siclo.decks import F_REFERENCE, PRIME_END, RATIO, STEP, Step, T_REFERENCE, edges, step_pulse
from siclo.presets import CalibrationError


UNMOVED_CYCLES = 4             # the first is disturbed and not compared


# TRANSISTOR RUN

TAIL = 8                       # reference cycles at the run's end for the spur and the power
ERROR_TAIL = 6                 # and for transistor_error_ps


def transistor_step(bench, codes, cycles, unmoved=UNMOVED_CYCLES, step=STEP):
    """The run from the placed reference: unmoved reference cycles, then every later edge step late.
    The run ends a little after the reference edge that follows the last compared one."""
    outputs = ["v(ref_source)", "v(xcore.ref_pfd)", "v(fb)", "v(clk0)", "v(xcore.vi)", "v(xcore.vp)",
               "v(xcore.vmid)", "i(vsupply)"]
    changes = [f"let step_start = $reference_delay + {unmoved * T_REFERENCE:.6e}",
               f"let fall_start = step_start + {T_REFERENCE / 2:.6e}",
               f"let stop_time = $reference_delay + {cycles * T_REFERENCE + 3e-9:.6e}",
               "set step_start = $&step_start", "set fall_start = $&fall_start", "set stop_time = $&stop_time",
               f"alter @vstep_rise[pulse] = [ {step_pulse(bench.vdd, '$step_start', step)} ]",
               f"alter @vstep_fall[pulse] = [ {step_pulse(bench.vdd, '$fall_start', step)} ]"]
    return Step("transistor", cycles * T_REFERENCE + 3e-9, outputs, codes, changes=changes, stop_text="$stop_time")


def transistor_run(bench, codes, vi, vp, vrr, replica, start_error, cycles=16):
    """Every block on transistors from a given state: vi, vp and the replica's supply vrr by .ic, and
    the reference placed so that fb meets ref_pfd start_error late at the first comparison."""
    if not 0 < vrr < bench.vdd:
        raise CalibrationError(f"a replica supply of {vrr} V can't start the transistor run")
    if not 0 < replica < T_REFERENCE / 2:
        raise CalibrationError(f"a replica delay of {replica} s can't place the reference")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    state = f" v(xcore.vp)={vp:.6f} v(xcore.xpulsegen.vrr)={vrr:.6f}"
    waves = core_session(bench, "transistor", start_error, replica, [transistor_step(bench, codes, cycles)], vi,
                         tied=codes, extra_ic=state, stepped=True, primed=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return waves["transistor"], seconds


def check_step(source_edges, unmoved=UNMOVED_CYCLES, step=STEP, tolerance=1e-12):
    """The reference's rising edges must come a period apart, except the first moved one, which
    comes a period and the step after the one before."""
    source = np.asarray(source_edges, dtype=float)
    if source.ndim != 1 or source.size < unmoved + 2:
        raise measure.MeasurementError(f"{source.size} reference edges are too few to see the step")
    wanted = np.full(source.size - 1, T_REFERENCE)
    wanted[unmoved - 1] += step
    miss = np.flatnonzero(abs(np.diff(source) - wanted) > tolerance)
    if miss.size:
        raise measure.MeasurementError(f"reference period {miss[0]} is {np.diff(source)[miss[0]] * 1e9:.4f} ns, "
                                       f"expected {wanted[miss[0]] * 1e9:.4f} ns")


def count_errors(feedback_edges, clock_edges, ratio=RATIO):
    """fb periods that do not hold ratio clock periods, counted as the pulse bench counts them."""
    from siclo import pulse

    return pulse.divider_slips(feedback_edges, clock_edges, ratio)


def state_before(wave, reference, feedback, index):
    """vi, vp and vmid just before the comparison at reference edge index, before either PFD input
    has moved."""
    nearest = feedback[np.argmin(abs(feedback - reference[index]))]
    moment = min(reference[index], nearest) - 50e-12
    return {name: float(np.interp(moment, wave["time"], wave[f"v(xcore.{name})"])) for name in ("vi", "vp", "vmid")}


def replica_delays(source_edges, pfd_edges):
    """Delay from every rising edge of the reference source to the ref_pfd edge that follows it.
    Every ref_pfd edge must answer a source edge within half a reference period."""
    source = np.asarray(source_edges, dtype=float)
    pfd = np.asarray(pfd_edges, dtype=float)
    if source.ndim != 1 or pfd.ndim != 1 or source.size == 0 or pfd.size == 0:
        raise measure.MeasurementError(f"{source.size} reference and {pfd.size} ref_pfd edges give no replica delay")
    if pfd[0] < source[0]:
        raise measure.MeasurementError(f"a ref_pfd edge at {pfd[0] * 1e9:.3f} ns came before the first reference edge")
    answered = pfd[pfd < source[-1] + T_REFERENCE / 2]
    if answered.size != source.size:
        raise measure.MeasurementError(f"{answered.size} ref_pfd edges for {source.size} reference edges")
    delays = answered - source
    if np.any(delays <= 0) or np.any(delays >= T_REFERENCE / 2):
        raise measure.MeasurementError("a ref_pfd edge does not follow its reference edge within half a period")
    return delays


def transistor_figures(wave, vdd, cycles=16, unmoved=UNMOVED_CYCLES, step=STEP):
    """Phase errors of the first cycles comparisons, the largest over the last ERROR_TAIL of them,
    the spur and the power over the last TAIL, vi, vp and vmid before the first compared comparison
    and before the step, the first placed reference edge and the replica's delay at every placed
    one. The prime pulse's edge is left out, and a ref_pfd edge that answers it fails the run."""
    source = edges(wave, "v(ref_source)", vdd)
    source = source[source > PRIME_END]
    check_step(source, unmoved, step)
    reference = edges(wave, "v(xcore.ref_pfd)", vdd)
    placed = source[:cycles]
    delays = replica_delays(placed, reference[reference < placed[-1] + T_REFERENCE / 2])
    errors = injected_errors(wave, vdd, wave["time"][-1])
    if errors.size < cycles:
        raise measure.MeasurementError(f"the transistor run compared {errors.size} cycles, not {cycles}")
    errors = errors[:cycles]
    feedback = edges(wave, "v(fb)", vdd)
    clk0 = edges(wave, "v(clk0)", vdd)
    window_start, window_end = reference[cycles - TAIL], reference[cycles - 1] + T_REFERENCE
    wrong, counts = count_errors(feedback[feedback < window_end], clk0)
    return {"errors": errors,
            "transistor_error_ps": measure.lock_error_ps(errors, ERROR_TAIL),
            "count_errors": wrong, "counts": counts,
            "spur_dbc": measure.spur_dbc(clk0[clk0 <= window_end], F_REFERENCE, TAIL),
            "power_mw": measure.power_mw(wave["time"], wave["i(vsupply)"], vdd, window_start, window_end),
            "states": {"fit": state_before(wave, reference, feedback, 1),
                       "step": state_before(wave, reference, feedback, unmoved)},
            "first_placed": float(placed[0]), "replica_delays": delays}
