import math
import re
from dataclasses import dataclass, replace

import numpy as np

from siclo import core, decks, injection, measure, ngspice
from siclo.decks import CORE, F_REFERENCE, F_TARGET, Step, T_REFERENCE
from siclo.presets import CalibrationError

FITTED = ["ring", "vtoi", "outbuf", "div2", "divn"]
BEHAVIOURAL = decks.ROOT / "benches" / "behavioural"

SETTLE_TOLERANCE = 5e-12       # about the final error, the mean of the last 16 cycles
DRIFT_LIMIT = 0.1e-12          # a reference cycle, over the last 16; more means vi is still moving
TAIL_CYCLES = 20
DRIFT_CYCLES = 16
MODEL_CYCLES = 400             # the model's horizon when it plans the run
OPERATING_POINT_DIVERGED = "out of range for"   # ngspice, when gmin and source stepping run away
TABLE_POINTS = 33              # the fitted ring's phase steps, T/32 apart over one period
START_ANGLE = math.pi / 4      # the ring starts on a rising crossing of stage 1
# STEP CONTROL
# The transistor pulse generator, PFD, pumps and fb's buffer need the core's 10 ps step around
# each rising reference edge and each fb edge, and nothing else in the deck does. A governor
# node, connected to no block, carries a fast sine only in windows around those edges, so that
# ngspice's truncation-error control takes short steps there and TMAX elsewhere. Breakpoints
# would do it worse, because ngspice cuts the step to a tenth and falls back to first order at
# each one.
TMAX = 50e-12
GOVERNOR_FREQUENCY = 14e9        # steps of 9 to 11 ps at ngspice's default tolerances
GOVERNOR_LEAD = 0.5e-9           # reference window opens this far before the reference edge
GOVERNOR_WIDTH = 4e-9
GOVERNOR_RAMP = 0.2e-9
FB_MARGIN = 0.5e-9               # fb window from this before the stage-1 crossing to this after fb
FB_LAG = 0.2e-9                  # the kit buffer and the window's edge, beyond the divider line

# The whole core without its clk0 and clk90 buffers, which the fitted outbufs drive as ideal sources
BODY = ngspice.substitute(CORE, decks.LOADS, "cwire0 clk0 0 100f\ncwire90 clk90 0 100f\n")


@dataclass
class Fit:
    band: int
    vi_free: float             # vi at which the whole core's free run was read, V
    f_free: float              # the whole core's ring frequency there, Hz
    kv_vi: float               # Hz/V at the operating point, oscillator deck
    kv_vp: float               # Hz/V at the operating point, oscillator deck
    table: tuple               # phase steps in ring periods, from shape_table
    neutral: float             # the measured neutral point, after the stage-1 crossing, s
    period: float              # the ring's period where the steps were measured, s
    divider_delay: float       # stage-1 crossing to fb in the whole core, s
    vr: float                  # the ring's virtual supply in the whole core, V


# PARAMETERS

PARAMETER_LINE = re.compile(r"^(\s*\.param\s+)(.*)$", re.IGNORECASE | re.MULTILINE)


def write_parameters(text, values):
    """The text with the values of its .param lines replaced. Every name given must be on a
    .param line, and every .param name must be given, so that no default survives unseen."""
    found = set()

    def replace(match):
        pairs = re.findall(r"(\w+)\s*=\s*(\S+)", match.group(2))
        if not pairs:
            raise ValueError(f"unreadable .param line: {match.group(0).strip()}")
        for name, _ in pairs:
            if name not in values:
                raise ValueError(f"parameter {name} has no value")
            if not math.isfinite(values[name]):
                raise ValueError(f"parameter {name} is {values[name]}")
        found.update(name for name, _ in pairs)
        return match.group(1) + " ".join(f"{name}={values[name]:.9g}" for name, _ in pairs)

    written = PARAMETER_LINE.sub(replace, text)
    unknown = set(values) - found
    if unknown:
        raise ValueError(f"no .param line holds {sorted(unknown)}")
    return written


def shape_table(positions, steps, period, neutral, beta):
    """The fitted ring's phase steps, in ring periods, at TABLE_POINTS places T/32 apart from half a
    period before the neutral point to half a period after it. Within T/32 of the neutral point the
    steps lie on the measured line through it, so that the fitted ring has the measured beta there.
    Elsewhere they follow the measured steps, read around the period."""
    positions = np.asarray(positions, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if positions.ndim != 1 or positions.shape != steps.shape or positions.size < 8:
        raise measure.MeasurementError(f"{positions.size} positions and {steps.size} phase steps can't make a table")
    values = np.array([period, neutral, beta], dtype=float)
    if not (np.all(np.isfinite(positions)) and np.all(np.isfinite(steps)) and np.all(np.isfinite(values))):
        raise measure.MeasurementError("the phase response holds a value that is not finite")
    if not period > 0 or not 0 < beta < 1 or abs(neutral) >= period / 2:
        raise measure.MeasurementError(f"period {period:.4g} s, neutral point {neutral:.4g} s and beta {beta:.3f} "
                                       "do not describe a phase response")
    reach = period / 32
    places = neutral + reach * (np.arange(TABLE_POINTS) - (TABLE_POINTS - 1) // 2)

    # Around the period, so that the table's ends read the steps on either side of half a period
    wrapped = positions % period
    order = np.argsort(wrapped)
    x = np.concatenate([wrapped[order] - period, wrapped[order], wrapped[order] + period])
    y = np.tile(steps[order], 3)
    if np.max(np.diff(wrapped[order])) > period / 4 or wrapped[order][0] + period - wrapped[order][-1] > period / 4:
        raise measure.MeasurementError("the measured pulse positions leave a gap of more than a quarter period")
    table = np.interp(places % period, x, y)
    near = np.abs(places - neutral) <= reach * (1 + 1e-9)
    table[near] = beta * (places[near] - neutral)
    return tuple(float(value) for value in table / period)


def table_response(table, period):
    """The fitted ring's table as the model's phase response: (place past the neutral point, phase
    step, clock step) in seconds, with the clock step equal to the phase step as in the fitted ring."""
    table = np.asarray(table, dtype=float)
    if table.shape != (TABLE_POINTS,) or not np.all(np.isfinite(table)):
        raise measure.MeasurementError(f"the fitted ring's table needs {TABLE_POINTS} finite steps")
    if not math.isfinite(period) or not period > 0:
        raise measure.MeasurementError(f"period {period} is not a period")
    places = period / 32 * (np.arange(TABLE_POINTS) - (TABLE_POINTS - 1) // 2)
    return tuple((float(place), float(step * period), float(step * period)) for place, step in zip(places, table))


def first_parameters(fit, vdd):
    """Parameters before any correction from the settling deck's own runs."""
    if len(fit.table) != TABLE_POINTS or not all(math.isfinite(value) for value in fit.table):
        raise CalibrationError(f"the fitted ring needs {TABLE_POINTS} finite phase steps")
    if not fit.period > 0 or not abs(fit.neutral) < fit.period / 2:
        raise CalibrationError(f"a neutral point {fit.neutral:.4g} s in a period of {fit.period:.4g} s")
    if fit.f_free <= 0 or fit.kv_vi <= 0 or fit.divider_delay <= 0 or not 0 < fit.vr <= vdd:
        raise CalibrationError("the fit needs a positive frequency, K_V on vi, divider delay and a vr within vdd")
    ring = {"neutral": 2 * math.pi * fit.neutral / fit.period, "vr_level": fit.vr, "inj_level": vdd / 2, "gain": 3, "settle": 2}
    ring.update({f"step{index}": value for index, value in enumerate(fit.table)})
    return {"ring": ring,
            "vtoi": {"f_zero": fit.f_free / 1e9, "kv_vi": fit.kv_vi / 1e9, "kv_vp": fit.kv_vp / 1e9,
                     "vi_free": fit.vi_free},
            "outbuf": {},
            "div2": {},
            "divn": {"delay": fit.divider_delay - 40e-12}}


def corrected(parameters, fit, drift, delay):
    """Frequency and divider delay moved by what the free run of the settling deck missed."""
    frequency = F_TARGET / (1 + drift / T_REFERENCE)
    new = {block: dict(values) for block, values in parameters.items()}
    new["vtoi"]["f_zero"] += (fit.f_free - frequency) / 1e9
    new["divn"]["delay"] += fit.divider_delay - delay
    if new["divn"]["delay"] <= 0:
        raise CalibrationError(f"the divider line would need a delay of {new['divn']['delay'] * 1e12:.1f} ps")
    return new


# DECK

def fitted_bench(bench, parameters, name, governed=True):
    """A second bench on the whole core's netlist with the fitted blocks swapped in. The step
    governor serves the settling deck only."""
    replacements = {block: write_parameters((BEHAVIOURAL / f"fitted_{block}.spice").read_text(), parameters[block])
                    for block in FITTED}
    netlist = bench.folder / f"{name}.spice"
    netlist.write_text(ngspice.compose_netlist(bench.netlist.read_text(), replacements) + "\n"
                       + (governor(parameters, bench.step_scale) if governed else ""))
    return decks.Bench(bench.folder, bench.header, netlist, bench.vdd, pfd_is_transistors=bench.pfd_is_transistors,
                         core=bench.core, step_scale=bench.step_scale)


def governor(parameters, step_scale):
    """Deck lines of the step governor. Its reference window stays closed until the run places it,
    and its fb window follows the fitted ring's state, so that the held-off search is governed too."""
    omega = 2 * math.pi * GOVERNOR_FREQUENCY / step_scale
    # The divider line's input edge is governed as well, because the line delays the samples of it
    lag = parameters["divn"]["delay"] + FB_LAG
    centre = math.pi / 64 + 2 * math.pi * F_REFERENCE * lag / 2
    half = 2 * math.pi * F_REFERENCE * (lag / 2 + FB_MARGIN)
    fb_window = (f"0.5*(1 + tanh(100*(v(ring_c1)*{math.cos(centre):.6f} + v(ring_s1)*{math.sin(centre):.6f} "
                 f"- {math.cos(half):.6f})))")
    # Two phases, because one sine alone lets a long step through near its zeros
    return (f"vgovern_window govern_window 0 pulse(0 1 1 {GOVERNOR_RAMP:.3e} {GOVERNOR_RAMP:.3e} "
            f"{GOVERNOR_WIDTH:.3e} {T_REFERENCE:.6e})\n"
            f"bgovern_sin govern_sin 0 V = (v(govern_window) + {fb_window})*sin({omega:.6e}*time)\n"
            f"bgovern_cos govern_cos 0 V = (v(govern_window) + {fb_window})*cos({omega:.6e}*time)\n"
            "cgovern_sin govern_sin 0 1p\n"
            "cgovern_cos govern_cos 0 1p\n")


def governor_placed():
    """Control lines that open the governor's window around the reference edges placed by the search."""
    return [f"let governor_delay = reference_delay - {GOVERNOR_LEAD - decks.SOURCE_RISE / 2:.6e}",
            "set governor_delay = $&governor_delay",
            f"alter @vgovern_window[pulse] = [ 0 1 $governor_delay {GOVERNOR_RAMP:.3e} {GOVERNOR_RAMP:.3e} "
            f"{GOVERNOR_WIDTH:.3e} {T_REFERENCE:.6e} ]"]


def ring_ic(angle, prefix="xcore."):
    """The fitted ring's state for a stage phase, which is 16 times the state's angle."""
    return f"v({prefix}xring.x)={math.cos(angle / 16):.6f} v({prefix}xring.y)={math.sin(angle / 16):.6f}"


def placed_session(bench, name, codes, vi, vp, replica, offset, stop, outputs, after_reference=None):
    """One run from the codes on tie cells, fb late by offset at the first comparison, placed by the
    whole core's held-off search. A start that fails the search is retried a quarter turn on. A run
    given after_reference ends that long after the placed reference delay, and stop is then the
    least it can last."""
    pulse = f"[ 0 {bench.vdd} $reference_delay 100p 100p {T_REFERENCE / 2 - decks.SOURCE_RISE:.6e} {T_REFERENCE:.6e} ]"
    search = core.first_edge_step("start", codes, offset, replica, bench)
    changes = [f"alter @vref[pulse] = {pulse}"] + governor_placed()
    stop_text = None
    if after_reference is not None:
        changes += [f"let run_stop = reference_delay + {after_reference:.6e}", "set run_stop = $&run_stop"]
        stop_text = "$run_stop"
    run = Step(name, stop, outputs, codes, changes=changes, stop_text=stop_text)
    clear = " v(xcore.xpfd.rstb)=0" if bench.pfd_is_transistors else ""
    held = f" v(xcore.vp)={vp:.6f}" if vp is not None else ""
    for turn in range(4):
        ic = f".ic v(xcore.vi)={vi:.6f}{held}{clear} {ring_ic(START_ANGLE + turn * math.pi / 2)}"
        try:
            return bench.session(name, BODY, [search, run], ic=ic, tmax=TMAX, options=decks.CORE_OPTIONS,
                                 tied=codes)[name]
        except ngspice.SimulationError as error:
            if core.EARLY not in str(error) and core.NOT_IN_CYCLE not in str(error):
                raise
    raise CalibrationError("no start of the fitted ring passed the first-edge search")


def free_run(bench, fit):
    """Injection and pumps off at vi_free: fb's drift a cycle and the stage-1 crossing to fb."""
    stop = 25e-9 + core.FREE_CYCLES * T_REFERENCE + 2e-9
    outputs = ["v(fb)", "v(xcore.p1)", "v(xcore.n1)"]
    clear = " v(xcore.xpfd.rstb)=0" if bench.pfd_is_transistors else ""
    step = Step("fitfree", stop, outputs, {"band": fit.band, "trim": 8})

    # The fitted ring's state turned a quarter on (8 pi of stage phase) gives the same stage phase.
    # At ff (commit 3b2909e) the operating point from the state at START_ANGLE ran away for 11 CPU
    # minutes before it failed, while the state half a turn on converged at tt, ss and ff, so the
    # free run starts there and tries the others after it.
    for turn in range(4):
        ic = f".ic v(xcore.vi)={fit.vi_free:.6f}{clear} {ring_ic(START_ANGLE + (turn + 2) * 8 * math.pi)}"
        try:
            wave = bench.session("fitfree", BODY, [step], ic=ic, tmax=TMAX, options=decks.CORE_OPTIONS,
                                 reference_delay=1e-9)["fitfree"]
        except ngspice.SimulationError as error:
            if OPERATING_POINT_DIVERGED not in str(error):
                raise
            continue
        return core.drift_and_delay(wave, bench.vdd)
    raise CalibrationError("the fitted ring's free run found no operating point from any of four equivalent starts")


def fit_blocks(bench, fit, log=print):
    """The fitted deck, its frequency and divider delay corrected by its own free run."""
    parameters = first_parameters(fit, bench.vdd)
    deck = fitted_bench(bench, parameters, "settling_free")
    drift, delay = free_run(deck, fit)
    log(f"note: fitted deck free run: drift {drift * 1e12:.2f} ps a cycle, divider delay {delay * 1e12:.1f} ps")
    parameters = corrected(parameters, fit, drift, delay)
    return fitted_bench(bench, parameters, "settling"), parameters


def fitted_response(bench, parameters, band, offset, trim, centre):
    """The fitted ring's own phase response, measured as the transistor ring's is, in the pulse
    bench's ring deck with the fitted blocks swapped in."""
    deck = fitted_bench(bench, parameters, "response_fitted", governed=False)
    return injection.phase_response(deck, band, offset, trim, centre, "response_fitted",
                                    ic=".ic " + ring_ic(START_ANGLE, ""))


# SETTLING RUN

def model_settle_cycle(errors, limit=DRIFT_LIMIT):
    """First cycle, counted from 1 at the first comparison, from which the error moves by less than
    limit from each cycle to the next up to the record's end."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 4 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("the model's record is too short or not finite")
    drifts = np.abs(np.diff(errors))
    moving = np.flatnonzero(drifts >= limit)
    if moving.size and moving[-1] >= drifts.size - 2:
        raise measure.MeasurementError(f"the model still moves by {drifts[-1] * 1e12:.3f} ps a cycle after "
                                       f"{errors.size} cycles")
    # The drift into cycle c is errors[c - 1] - errors[c - 2]
    return int(moving[-1] + 3) if moving.size else 2


def planned_cycles(parameters, trim, band, start_error, vi_offset=0.0, horizon=MODEL_CYCLES):
    """The settling run's count of cycles from the model on the bench's own parameters, started as
    the run is: the cycle at which the drift falls under DRIFT_LIMIT for good, plus TAIL_CYCLES.
    Returns the count and that cycle, counted from 1 at the first comparison."""
    from siclo import model

    # The fitted ring has the measured phase steps but no clock step of its own, so the plan reads
    # every comparison from the phase. That is the form whose plans the fitted deck met at tt, ss
    # and ff at commit 5bfa599; with the clock steps the model planned 140 cycles at tt.
    if parameters.response:
        parameters = replace(parameters, response=tuple((place, step, step) for place, step, _ in parameters.response))
    controls = model.step_controls(parameters, "inject", trim, band)
    vi = model.equilibrium_vi(parameters, controls) + vi_offset
    state = model.start_state(parameters, controls, start_error, vi)
    errors = np.empty(horizon)
    for cycle in range(horizon):
        model.advance(parameters, controls, state)
        errors[cycle] = state.error
    settle = model_settle_cycle(errors)
    return max(settle + TAIL_CYCLES, TAIL_CYCLES + DRIFT_CYCLES), settle


def settled(errors, settle_cycle, drift_ps):
    """The bench's settled criterion: within the tolerance of the final error for the last
    TAIL_CYCLES cycles, and no more than DRIFT_LIMIT a cycle over the last DRIFT_CYCLES."""
    if not math.isfinite(drift_ps):
        raise measure.MeasurementError(f"drift {drift_ps} is not a number")
    return (settle_cycle is not None and settle_cycle + TAIL_CYCLES <= len(errors)
            and abs(drift_ps) <= DRIFT_LIMIT * 1e12)


def unsettled_note(cycles):
    return (f"note: unsettled run, so lock_error_ps is not the loop's final figure: the error must stay within "
            f"{SETTLE_TOLERANCE * 1e12:.0f} ps of its final value for the last {TAIL_CYCLES} of {cycles} cycles "
            f"and drift by at most {DRIFT_LIMIT * 1e12:.1f} ps a cycle")


def drift_note(drift_ps):
    way = "later" if drift_ps > 0 else "earlier"
    return (f"note: over the last {DRIFT_CYCLES} cycles fb moved {abs(drift_ps):.3f} ps {way} a cycle "
            f"(signed drift {drift_ps:+.3f} ps)")


def judged(errors):
    """The settling run's figures from its phase errors, over its last cycles. residual_drift_ps is
    the drift's size, and drift_ps keeps its sign."""
    errors = np.asarray(errors, dtype=float)
    final_error = float(np.mean(errors[-DRIFT_CYCLES:]))
    try:
        settle_cycle = measure.settling_cycle(errors - final_error, SETTLE_TOLERANCE)
    except measure.MeasurementError:
        settle_cycle = None
    drift_ps = measure.residual_drift_ps(errors, DRIFT_CYCLES)
    return {"lock_error_ps": measure.lock_error_ps(errors, TAIL_CYCLES),
            "residual_drift_ps": abs(drift_ps),
            "drift_ps": drift_ps,
            "settle_cycle": settle_cycle,
            "final_error": final_error,
            "settled": settled(errors, settle_cycle, drift_ps)}


def settling_run(deck, codes, vi_start, replica, start_error, cycles):
    """The loop on the fitted deck from the preset codes, fb late by start_error at the first
    comparison, for exactly cycles comparisons. The count is fixed before the run starts and the
    run is never continued, because a restart from vi and vp alone loses the pumps' inner nodes and
    the ring's amplitude, and stepped the error by 14 to 15 ps at each join."""
    if cycles < TAIL_CYCLES + DRIFT_CYCLES:
        raise ValueError(f"{cycles} cycles are too few for the settled judgement")
    # The run ends a reference period after the last comparison's reference edge
    length = cycles * T_REFERENCE
    outputs = ["v(xcore.ref_pfd)", "v(fb)", "v(xcore.vi)", "v(xcore.vp)"]
    wave = placed_session(deck, "settling", codes, vi_start, None, replica, start_error, length, outputs,
                          after_reference=length)
    errors = core.injected_errors(wave, deck.vdd, wave["time"][-1])
    if errors.size < cycles:
        raise measure.MeasurementError(f"the settling run gave {errors.size} comparisons, not {cycles}")
    errors = errors[:cycles]
    end = wave["time"] > wave["time"][-1] - T_REFERENCE
    figures = judged(errors)
    figures.update(errors=errors, vi=float(wave["v(xcore.vi)"][-1]), vp=float(np.mean(wave["v(xcore.vp)"][end])),
                   points=len(wave["time"]))
    return figures
