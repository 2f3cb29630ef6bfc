import math
import re
from dataclasses import dataclass

import numpy as np

from siclo import core, decks, measure, ngspice, presets
from siclo.decks import CORE, F_REFERENCE, F_TARGET, Step, T_REFERENCE
from siclo.presets import CalibrationError

FITTED = ["ring", "vtoi", "outbuf", "div2", "divn"]
BEHAVIOURAL = decks.ROOT / "benches" / "behavioural"

# Fit tolerances against the whole core's pump-off injected run
BETA_TOLERANCE = 0.02
ERROR_TOLERANCE = 2e-12
FIT_ROUNDS = 6
# At tt the pump-off rounds gave beta = 1 - exp(-pull w) with w 0.17 to 0.19 ns, well short of
# the 0.27 ns pulse, because the switch turns on and off through its lag and threshold.
PULSE_WEIGHT = 0.18              # ns
PULL_MOVED = 0.02                # relative change of pull between rounds that a secant may use

SETTLE_TOLERANCE = 5e-12       # about the final error, the mean of the last 16 cycles
DRIFT_LIMIT = 0.1e-12          # a reference cycle, over the last 16; more means vi is still moving
TAIL_CYCLES = 20
FIRST_CYCLES = 60              # the slow mode settles within about 60 cycles
MORE_CYCLES = 15               # each continuation when the first run has not settled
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
BODY = CORE.replace(decks.LOADS, "cwire0 clk0 0 100f\ncwire90 clk90 0 100f\n")


@dataclass
class Fit:
    band: int
    vi_free: float             # vi at which the whole core's free run was read, V
    f_free: float              # the whole core's ring frequency there, Hz
    kv_vi: float               # Hz/V at the operating point, oscillator deck
    kv_vp: float               # Hz/V at the operating point, oscillator deck
    beta: float                # from the whole core's pump-off injected run
    settled_error: float       # its settled error at trim code trim_fit, s
    trim_fit: int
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


def vi_target(fit):
    """vi at which the fitted ring runs at the target frequency."""
    return fit.vi_free + (F_TARGET - fit.f_free) / fit.kv_vi


def first_parameters(fit, vdd):
    """Parameters before any correction from the settling deck's own runs."""
    if not 0 < fit.beta < 1:
        raise CalibrationError(f"beta {fit.beta} is outside 0 to 1")
    if fit.f_free <= 0 or fit.kv_vi <= 0 or fit.divider_delay <= 0 or not 0 < fit.vr <= vdd:
        raise CalibrationError("the fit needs a positive frequency, K_V on vi, divider delay and a vr within vdd")
    return {"ring": {"pull": -math.log(1 - fit.beta) / PULSE_WEIGHT, "neutral": 0.0, "vr_level": fit.vr,
                     "inj_level": vdd / 2, "gain": 3, "settle": 2},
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


def injection_corrected(parameters, fit, rounds):
    """Pull and neutral angle for the next pump-off run, from the rounds so far as (pull, neutral,
    beta, settled error), both corrected at once.

    The pull follows log(1 - beta), through the origin after one round and along the secant of the
    last two once their pulls differ. A neutral angle later by one radian puts the crossing, and so
    fb, earlier by a radian of the target period. A stronger pull moves the settled error as well
    (about -14 ps a unit at tt), so when the last two rounds differ in pull that coupling is read
    from them and taken off the neutral angle's correction. When they differ in the neutral angle
    only, its slope comes from their secant instead, because the 5-cycle fit extrapolates over a
    response that is far from linear 100 ps from the neutral point. A secant more than four times
    off the expected one, or of the other sign, is taken as the step's own scatter and not used."""
    pull, neutral, beta, settled_error = rounds[-1]
    if not 0 < beta < 1:
        raise CalibrationError(f"beta {beta} is outside 0 to 1")
    new = {block: dict(values) for block, values in parameters.items()}
    slope = -1 / (2 * math.pi * F_TARGET)     # seconds of settled error a radian
    decay = math.log(1 - beta) / pull         # log(1 - beta) a unit of pull
    coupling = 0.0                            # seconds of settled error a unit of pull
    if len(rounds) >= 2:
        last_pull, last_neutral, last_beta, last_error = rounds[-2]
        if abs(pull - last_pull) > PULL_MOVED * pull:
            secant = (math.log(1 - beta) - math.log(1 - last_beta)) / (pull - last_pull)
            if 0.25 <= secant / decay <= 4:
                decay = secant
            coupling = (settled_error - last_error - slope * (neutral - last_neutral)) / (pull - last_pull)
        elif last_neutral != neutral:
            secant = (settled_error - last_error) / (neutral - last_neutral)
            if 0.25 <= secant / slope <= 4:
                slope = secant

    next_pull = pull + (math.log(1 - fit.beta) - math.log(1 - beta)) / decay
    if next_pull <= 0:
        raise CalibrationError(f"the fit asks for a pull of {next_pull:.3f}")
    miss = fit.settled_error - settled_error - coupling * (next_pull - pull)
    new["ring"]["pull"] = next_pull
    new["ring"]["neutral"] = neutral + miss / slope
    return new


# DECK

def fitted_bench(bench, parameters, name):
    """A second bench on the whole core's netlist with the fitted blocks swapped in."""
    replacements = {block: write_parameters((BEHAVIOURAL / f"fitted_{block}.spice").read_text(), parameters[block])
                    for block in FITTED}
    netlist = bench.folder / f"{name}.spice"
    netlist.write_text(ngspice.compose_netlist(bench.netlist.read_text(), replacements) + "\n"
                       + governor(parameters, bench.step_scale))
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


def ring_ic(angle):
    """The fitted ring's state for a stage phase, which is 16 times the state's angle."""
    return f"v(xcore.xring.x)={math.cos(angle / 16):.6f} v(xcore.xring.y)={math.sin(angle / 16):.6f}"


def placed_session(bench, name, codes, vi, vp, replica, offset, stop, outputs):
    """One run from the codes on tie cells, fb late by offset at the first comparison, placed by the
    whole core's held-off search. A start that fails the search is retried a quarter turn on."""
    pulse = f"[ 0 {bench.vdd} $reference_delay 100p 100p {T_REFERENCE / 2 - decks.SOURCE_RISE:.6e} {T_REFERENCE:.6e} ]"
    search = core.first_edge_step("start", codes, offset, replica, bench)
    run = Step(name, stop, outputs, codes, changes=[f"alter @vref[pulse] = {pulse}"] + governor_placed())
    clear = " v(xcore.xpfd.rstb)=0" if bench.pfd_is_transistors else ""
    held = f" v(xcore.vp)={vp:.6f}" if vp is not None else ""
    for turn in range(4):
        ic = f".ic v(xcore.vi)={vi:.6f}{held}{clear} {ring_ic(START_ANGLE + turn * math.pi / 2)}"
        try:
            return bench.session(name, BODY, [search, run], ic=ic, tmax=TMAX, tied=codes)[name]
        except ngspice.SimulationError as error:
            if core.EARLY not in str(error) and core.NOT_IN_CYCLE not in str(error):
                raise
    raise CalibrationError("no start of the fitted ring passed the first-edge search")


def free_run(bench, fit):
    """Injection and pumps off at vi_free: fb's drift a cycle and the stage-1 crossing to fb."""
    stop = 25e-9 + core.FREE_CYCLES * T_REFERENCE + 2e-9
    outputs = ["v(fb)", "v(xcore.p1)", "v(xcore.n1)"]
    clear = " v(xcore.xpfd.rstb)=0" if bench.pfd_is_transistors else ""
    ic = f".ic v(xcore.vi)={fit.vi_free:.6f}{clear} {ring_ic(START_ANGLE)}"
    step = Step("fitfree", stop, outputs, {"band": fit.band, "trim": 8})
    wave = bench.session("fitfree", BODY, [step], ic=ic, tmax=TMAX, reference_delay=1e-9)["fitfree"]
    return core.drift_and_delay(wave, bench.vdd)


def injected_run(bench, fit, replica):
    """The pump-off injected run of the whole core's fit, on the fitted deck: beta and the settled error."""
    stop = 25e-9 + (core.FIT_CYCLES + 1) * T_REFERENCE
    codes = {"band": fit.band, "trim": fit.trim_fit, "inj_en": 1}
    wave = placed_session(bench, "fitinject", codes, vi_target(fit), None, replica, -core.FIT_OFFSET, stop,
                          ["v(xcore.ref_pfd)", "v(fb)"])
    return presets.fit_injection(core.injected_errors(wave, bench.vdd, stop)[1:])


def fit_within(fit, beta, settled_error):
    return abs(beta - fit.beta) <= BETA_TOLERANCE and abs(settled_error - fit.settled_error) <= ERROR_TOLERANCE


def fit_blocks(bench, fit, replica, log=print):
    """The fitted deck's parameters, corrected by its own free run and pump-off injected runs until
    beta and the settled error agree with the whole core's. Returns the bench, the parameters and
    the fit rounds as (pull, neutral, beta, settled error)."""
    parameters = first_parameters(fit, bench.vdd)
    deck = fitted_bench(bench, parameters, "settling_free")
    drift, delay = free_run(deck, fit)
    log(f"note: fitted deck free run: drift {drift * 1e12:.2f} ps a cycle, divider delay {delay * 1e12:.1f} ps")
    parameters = corrected(parameters, fit, drift, delay)

    rounds = []
    for attempt in range(FIT_ROUNDS):
        deck = fitted_bench(bench, parameters, f"settling_fit{attempt}")
        beta, settled_error = injected_run(deck, fit, replica)
        rounds.append((parameters["ring"]["pull"], parameters["ring"]["neutral"], beta, settled_error))
        log(f"note: fitted deck round {attempt}: pull {parameters['ring']['pull']:.3f}, neutral "
            f"{parameters['ring']['neutral']:.4f}, beta {beta:.3f}, settled error {settled_error * 1e12:.1f} ps")
        if fit_within(fit, beta, settled_error):
            return deck, parameters, rounds
        parameters = injection_corrected(parameters, fit, rounds)
    raise CalibrationError(f"the fitted ring gives beta {beta:.3f} and settled error {settled_error * 1e12:.1f} ps "
                           f"against {fit.beta:.3f} and {fit.settled_error * 1e12:.1f} ps after {FIT_ROUNDS} rounds")


# SETTLING RUN

def settled(errors, settle_cycle, drift_ps):
    """The bench's settled criterion: within the tolerance of the final error for the last
    TAIL_CYCLES cycles, and no more than DRIFT_LIMIT a cycle over the last 16."""
    if not math.isfinite(drift_ps):
        raise measure.MeasurementError(f"drift {drift_ps} is not a number")
    return (settle_cycle is not None and settle_cycle + TAIL_CYCLES <= len(errors)
            and abs(drift_ps) <= DRIFT_LIMIT * 1e12)


def unsettled_note(cycles):
    return (f"note: unsettled run, so lock_error_ps is not the loop's final figure: the error must stay within "
            f"{SETTLE_TOLERANCE * 1e12:.0f} ps of its final value for the last {TAIL_CYCLES} of {cycles} cycles "
            f"and drift by at most {DRIFT_LIMIT * 1e12:.1f} ps a cycle")


def judged(errors):
    """The settling run's figures from its phase errors, over its last cycles."""
    errors = np.asarray(errors, dtype=float)
    final_error = float(np.mean(errors[-16:]))
    try:
        settle_cycle = measure.settling_cycle(errors - final_error, SETTLE_TOLERANCE)
    except measure.MeasurementError:
        settle_cycle = None
    drift_ps = measure.residual_drift_ps(errors, 16)
    return {"lock_error_ps": measure.lock_error_ps(errors, TAIL_CYCLES),
            "residual_drift_ps": drift_ps,
            "settle_cycle": settle_cycle,
            "final_error": final_error,
            "settled": settled(errors, settle_cycle, drift_ps)}


def joined(first, later):
    """One error record from a run and its continuation, which starts at the first run's last
    comparison, so that comparison is counted once."""
    first = np.asarray(first, dtype=float)
    later = np.asarray(later, dtype=float)
    if first.size == 0 or later.size < 2:
        raise measure.MeasurementError(f"records of {first.size} and {later.size} cycles can't be joined")
    return np.concatenate([first, later[1:]])


def loop_chunk(deck, name, codes, vi, vp, replica, start_error, cycles):
    stop = 25e-9 + cycles * T_REFERENCE + 2e-9
    outputs = ["v(xcore.ref_pfd)", "v(fb)", "v(xcore.vi)", "v(xcore.vp)"]
    wave = placed_session(deck, name, codes, vi, vp, replica, start_error, stop, outputs)
    errors = core.injected_errors(wave, deck.vdd, stop)
    end = wave["time"] > wave["time"][-1] - T_REFERENCE
    return errors, float(wave["v(xcore.vi)"][-1]), float(np.mean(wave["v(xcore.vp)"][end])), len(wave["time"])


def settling_run(bench, fit, codes, vi_start, replica, start_error, most_cycles=90, log=print):
    """The loop from the preset codes with the ring, outbufs and dividers fitted at this corner,
    fb late by start_error at the first comparison, until settled plus TAIL_CYCLES or most_cycles.

    A run that has not settled is continued by a new session from its vi and vp, placed at its
    last error. ngspice could resume the transient in the same session, but the judgement is made
    here and not in its control script. The restart loses the pumps' internal state and the ring's
    amplitude, and at ss each join stepped the error by 14 to 15 ps, which took about eight cycles
    to decay, so the judgement after a join reads the joins as much as the loop."""
    if most_cycles < TAIL_CYCLES + 16:
        raise ValueError(f"most_cycles {most_cycles} is too few for the settled judgement")
    before = decks.cpu_seconds()
    deck, parameters, rounds = fit_blocks(bench, fit, replica, log)
    fitted = decks.cpu_seconds()

    cycles = min(FIRST_CYCLES, most_cycles)
    errors, vi, vp, points = loop_chunk(deck, "settling", codes, vi_start, None, replica, start_error, cycles)
    chunks = 1
    figures = judged(errors)
    while not figures["settled"] and len(errors) < most_cycles:
        more = min(MORE_CYCLES, most_cycles - len(errors) + 1)
        if more < 2:
            break
        later, vi, vp, count = loop_chunk(deck, f"settling{chunks}", codes, vi, vp, replica, errors[-1], more)
        errors = joined(errors, later)
        points += count
        chunks += 1
        figures = judged(errors)

    done = decks.cpu_seconds()
    figures.update(errors=errors, vi=vi, vp=vp, cycles=len(errors), chunks=chunks, parameters=parameters,
                   fit_rounds=rounds, points=points, cpu_seconds=done - before, fit_cpu_seconds=fitted - before,
                   run_cpu_seconds=done - fitted)
    return figures
