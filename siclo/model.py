import json
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq, least_squares

from siclo import registers

RATIOS = {0: 12, 1: 14, 2: 16, 3: 16}
TRIM_CODES = 16
BANDS = 8
VI_SWING = 1.6          # vi stops this many half windows from vmid, where the pumps run out of headroom
COUNT_DELAY = 0.5e-9    # fb reaches the counter this long after the reference edge in lock


class ModelError(Exception):
    pass


# PARAMETERS

@dataclass
class LoopParameters:
    f_reference: float = 50e6
    ratio: int = 16
    band_frequencies: tuple = tuple(800e6 * 1.12 ** (band - 4) for band in range(BANDS))
    kv_vi: tuple = (440e6, 360e6)       # Hz/V at vmid - window and vmid + window
    kv_vp: tuple = (400e6, 400e6)
    vmid: float = 0.9
    window: float = 0.25
    i_int: float = 6.2e-6
    boost: float = 4.0
    i_prop: float = 20e-6
    prop_cut: float = 0.25              # cp_prop's current with prop_cut set, over its current without
    r_p: float = 16e3
    c_p: float = 0.6e-12
    c_i: float = 10e-12
    beta: float = 0.3
    trim_step: float = 25e-12
    aligning_code: float = 8.0
    pump_zero: float = 0.0
    sensor_offset: float = 0.0
    c_sense: float = 0.25e-12
    vtoi_lag: float = 0.0               # s, one pole from vi and vp to the ring's frequency
    # The measured response to a pulse against its place past the neutral point, as (place, step,
    # clock step) triples in seconds with the places rising: the ring's phase step and the step of
    # the clock edge of the crossing under the pulse, which fb carries, both positive later.
    # Empty: the sine of slope beta, with fb's edge moved as the phase.
    response: tuple = ()

    def __post_init__(self):
        self.band_frequencies = tuple(float(value) for value in self.band_frequencies)
        if any(len(point) != 3 for point in self.response):
            raise ModelError("the phase response needs (place, step, clock step) triples")
        self.response = tuple(tuple(float(value) for value in point) for point in self.response)
        self.kv_vi = tuple(float(value) for value in self.kv_vi)
        self.kv_vp = tuple(float(value) for value in self.kv_vp)
        if len(self.band_frequencies) != BANDS:
            raise ModelError(f"{len(self.band_frequencies)} band frequencies, expected {BANDS}")
        if len(self.kv_vi) != 2 or len(self.kv_vp) != 2:
            raise ModelError("kv_vi and kv_vp each need the window's low and high end")
        if self.ratio not in (12, 14, 16):
            raise ModelError(f"ratio {self.ratio} is not 12, 14 or 16")
        positive = ["f_reference", "window", "i_int", "boost", "i_prop", "r_p", "c_p", "c_i", "trim_step", "c_sense"]
        for name in positive:
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} = {value} must be positive")
        if min(self.band_frequencies + self.kv_vi + self.kv_vp) <= 0:
            raise ModelError("band frequencies and K_V must be positive")
        if not np.isfinite(self.prop_cut) or not 0 < self.prop_cut <= 1:
            raise ModelError(f"prop_cut = {self.prop_cut} is outside 0 to 1")
        if not 0 <= self.beta < 1:
            raise ModelError(f"beta = {self.beta} is outside 0 to 1")
        if not np.isfinite(self.vtoi_lag) or not 0 <= self.vtoi_lag < self.t_reference:
            raise ModelError(f"vtoi_lag = {self.vtoi_lag} is outside 0 to a reference period")
        if self.response:
            places = np.array([point[0] for point in self.response])
            if len(self.response) < 4 or not np.all(np.isfinite(self.response)) or np.any(np.diff(places) <= 0):
                raise ModelError("the phase response needs at least 4 finite triples with rising places")

    @property
    def t_reference(self):
        return 1 / self.f_reference

    @property
    def f_target(self):
        return self.ratio * self.f_reference


def load_parameters(path):
    text = Path(path).read_text()
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    known = {item.name for item in fields(LoopParameters)}
    unknown = set(values) - known
    if unknown:
        raise ModelError(f"{path}: unknown parameters {sorted(unknown)}")
    return LoopParameters(**values)


def save_parameters(parameters, path):
    Path(path).write_text(json.dumps(asdict(parameters), indent=2) + "\n")


# CODES

def ratio_of(ratio_code):
    if ratio_code not in RATIOS:
        raise ModelError(f"ratio code {ratio_code} is not 0 to 3")
    return RATIOS[ratio_code]


def pump_scale(code, reset=None):
    # Both pump DACs are seven fixed units plus the code
    if not 0 <= code <= 7:
        raise ModelError(f"pump code {code} is not 0 to 7")
    reset = registers.pump_codes()[0] if reset is None else reset
    return (7 + code) / (7 + reset)


def pulse_offset(parameters, trim):
    return (trim - parameters.aligning_code) * parameters.trim_step


# TUNING

def gain(pair, offset, window):
    low, high = pair
    place = np.clip((offset + window) / (2 * window), 0.0, 1.0)
    return low + (high - low) * place


def tuning(parameters, offset):
    low, high = parameters.kv_vi
    window = parameters.window
    inside = np.clip(offset, -window, window)
    slope = (high - low) / (2 * window)
    change = 0.5 * (low + high) * inside + 0.5 * slope * inside ** 2
    change += gain(parameters.kv_vi, offset, window) * (offset - inside)
    return change / parameters.f_target


def nearest_band(parameters, target=None):
    target = parameters.f_target if target is None else target
    return int(np.argmin([abs(frequency - target) for frequency in parameters.band_frequencies]))


# FALLBACK LOOP IN S

def open_loop(parameters, s, end=0, boost=1.0):
    kv_i, kv_p = parameters.kv_vi[end], parameters.kv_vp[end]
    pumps = kv_p * parameters.r_p * parameters.i_prop + kv_i * boost * parameters.i_int / (s * parameters.c_i)
    return (pumps * np.exp(-s * parameters.t_reference / 2)
            / (parameters.ratio * s * (1 + s * parameters.r_p * parameters.c_p) * (1 + s * parameters.vtoi_lag)))


def closed_loop(parameters, s, end=0):
    gain_open = open_loop(parameters, s, end)
    return gain_open / (1 + gain_open)


def open_loop_phase(parameters, omega, end=0):
    # Summed from its factors so that the phase never wraps
    kv_i, kv_p = parameters.kv_vi[end], parameters.kv_vp[end]
    proportional = kv_p * parameters.r_p * parameters.i_prop
    integral = kv_i * parameters.i_int / parameters.c_i
    radians = (np.arctan2(proportional * omega, integral) - np.pi
               - omega * parameters.t_reference / 2 - np.arctan(omega * parameters.r_p * parameters.c_p)
               - np.arctan(omega * parameters.vtoi_lag))
    return np.degrees(radians)


def crossover(parameters, end=0):
    def log_gain(log_omega):
        return np.log(abs(open_loop(parameters, 1j * np.exp(log_omega), end)))
    return np.exp(brentq(log_gain, np.log(1e3), np.log(1e10), xtol=1e-10)) / (2 * np.pi)


def phase_margin(parameters, end=0):
    return 180.0 + open_loop_phase(parameters, 2 * np.pi * crossover(parameters, end), end)


def bandwidth(parameters, end=0):
    def excess(log_omega):
        return abs(closed_loop(parameters, 1j * np.exp(log_omega), end)) ** 2 - 0.5
    grid = np.linspace(np.log(2 * np.pi * 1e3), np.log(np.pi * parameters.f_reference), 2000)
    above = np.array([excess(point) for point in grid]) > 0
    if above[-1] or not above[0]:
        raise ModelError("the closed loop does not fall through -3 dB below half the reference")
    last = np.flatnonzero(above)[-1]
    return np.exp(brentq(excess, grid[last], grid[last + 1], xtol=1e-12)) / (2 * np.pi)


def fallback_figures(parameters):
    return [{"end": end, "crossover": crossover(parameters, end), "bandwidth": bandwidth(parameters, end),
             "phase_margin": phase_margin(parameters, end)} for end in (0, 1)]


# LOOP IN CYCLES

def cycle_matrix(parameters, mode, end=0, boost=None):
    injected = mode == "inject"
    if mode not in ("inject", "fallback"):
        raise ModelError(f"mode {mode!r} is not inject or fallback")
    boost = (parameters.boost if boost is None else boost) if injected else 1.0
    beta = parameters.beta if injected else 0.0
    period, tau = parameters.t_reference, parameters.r_p * parameters.c_p
    decay = np.exp(-period / tau)
    f_out = parameters.f_target
    g_i = boost * parameters.i_int / parameters.c_i
    g_p = parameters.i_prop * (parameters.prop_cut if injected else 1.0) / parameters.c_p
    a_i = parameters.kv_vi[end] * period / f_out
    a_p = parameters.kv_vp[end] * tau * (1 - decay) / f_out

    # State (e, vi - vi*, vp residual); the pulse acts before the comparison
    keep = 1 - beta
    if parameters.vtoi_lag == 0:
        return np.array([
            [keep * (1 - a_i * g_i - a_p * g_p), -keep * a_i, -keep * a_p],
            [g_i, 1.0, 0.0],
            [decay * g_p, 0.0, decay],
        ])

    # With the V-to-I's pole the ring sees vi and vp late, two states more
    lag = parameters.vtoi_lag
    k_i, k_p = parameters.kv_vi[end] / f_out, parameters.kv_vp[end] / f_out
    flow = np.zeros((5, 5))
    flow[0, 3], flow[0, 4] = -k_i, -k_p
    flow[2, 2] = -1 / tau
    flow[3, 1], flow[3, 3] = 1 / lag, -1 / lag
    flow[4, 2], flow[4, 4] = 1 / lag, -1 / lag
    jump = np.eye(5)
    jump[1, 0], jump[2, 0] = g_i, g_p
    settle = np.diag([keep, 1.0, 1.0, 1.0, 1.0])
    return settle @ expm(flow * period) @ jump


def slowest_pole(parameters, mode="inject", end=0, boost=None):
    return max(abs(np.linalg.eigvals(cycle_matrix(parameters, mode, end, boost))))


def slow_time_constant(parameters, mode="inject", end=0, boost=None):
    pole = slowest_pole(parameters, mode, end, boost)
    return np.inf if pole >= 1 else -1 / np.log(pole)


def boost_range(parameters_list, cycles=10.0, largest_beta=0.35, ends=(0, 1)):
    """Boost that brings the injected slow mode within cycles, worst over the parameters and window
    ends, and the largest boost still stable at the largest beta."""
    needed, stable = [], []
    for parameters in parameters_list:
        for end in ends:
            def excess(boost):
                return slow_time_constant(parameters, "inject", end, boost) - cycles
            # With the V-to-I's lag a large boost rings and then goes unstable, so the slow mode
            # does not fall for ever and the first boost that meets it is searched from below
            grid = np.geomspace(1.0, 200.0, 400)
            meets = np.flatnonzero([excess(boost) <= 0 for boost in grid])
            if meets.size == 0:
                raise ModelError(f"no boost up to 200 brings the slow mode within {cycles} cycles")
            first = meets[0]
            needed.append(1.0 if first == 0 else brentq(excess, grid[first - 1], grid[first], xtol=1e-4))

            strong = replace(parameters, beta=max(largest_beta, parameters.beta))
            def margin(boost):
                return 1 - slowest_pole(strong, "inject", end, boost) - 1e-9
            top = 1.0
            while top < 1e4 and margin(top * 2) > 0:
                top *= 2
            stable.append(brentq(margin, top, top * 2, xtol=1e-3) if top < 1e4 else np.inf)
    return max(needed), min(stable)


# CYCLE-LEVEL LOOP

@dataclass
class LoopState:
    theta: float = 0.0          # fb cycles since start
    count: float = 0.0          # reference edges the PFD has matched, less any slips
    vi: float = 0.0
    residual: float = 0.0       # vp - vmid carried from earlier kicks, V
    sense: float = 0.0          # charge on the sense capacitor over c_sense, V
    step: float = 0.0           # fractional frequency step of the ring
    error: float = 0.0
    counted: float | None = None  # last whole fb cycle that gave an edge
    vi_seen: float | None = None  # vi and vp - vmid as the ring sees them through vtoi_lag, None when
    vp_seen: float | None = None  # they equal vi and the residual


@dataclass
class Controls:
    band: int = 4
    trim: float = 8.0
    ratio: int = 16
    inj_en: bool = False
    cp_en: bool = True
    cpi_hold: bool = False
    vi_rst: bool = False
    drift_rst: bool = False
    prop_cut: bool = False
    copy_track: bool = False          # carried only: K_V on vp follows vi, as the tracking copy does
    scale_int: float = 1.0
    scale_prop: float = 1.0


def ring_frequency(parameters, controls, vi, vp_offset=0.0, step=0.0):
    offset = np.clip(vi - parameters.vmid, -VI_SWING * parameters.window, VI_SWING * parameters.window)
    fraction = tuning(parameters, offset) + gain(parameters.kv_vp, offset, parameters.window) * vp_offset / parameters.f_target
    return parameters.band_frequencies[controls.band] * max(1 + fraction, 0.1) * (1 + step)


def seen(state):
    vi = state.vi if state.vi_seen is None else state.vi_seen
    return vi, state.residual if state.vp_seen is None else state.vp_seen


def ring_now(parameters, controls, state):
    vi, vp_offset = seen(state)
    return ring_frequency(parameters, controls, vi, vp_offset, state.step)


def lagged_period(parameters, state, start):
    """vi's mean over the period as the ring sees it, the area under vp - vmid as it sees it, and
    both seen values at the period's end, from vp's start after the kick."""
    period, tau, lag = parameters.t_reference, parameters.r_p * parameters.c_p, parameters.vtoi_lag
    vi_seen, vp_seen = seen(state)
    fade = np.exp(-period / lag)
    held = lag * -np.expm1(-period / lag)
    if abs(tau - lag) < 1e-6 * tau:
        lag = tau * (1 - 1e-6)
    share = tau / (tau - lag)
    vi_mean = state.vi + (vi_seen - state.vi) * held / period
    area = vp_seen * held + start * share * (tau * -np.expm1(-period / tau) - held)
    vp_end = vp_seen * fade + start * share * (np.exp(-period / tau) - fade)
    return vi_mean, area, state.vi + (vi_seen - state.vi) * fade, vp_end


def proportional_gain(parameters, controls, vi, step=0.0):
    offset = np.clip(vi - parameters.vmid, -VI_SWING * parameters.window, VI_SWING * parameters.window)
    return (parameters.band_frequencies[controls.band] * (1 + step)
            * gain(parameters.kv_vp, offset, parameters.window) / parameters.f_target)


def phase_error(parameters, controls, state):
    # A tri-state PFD forgets a cycle that it has slipped
    while state.count - state.theta > 1:
        state.count -= 1
    while state.count - state.theta < -1:
        state.count += 1
    f_fb = ring_now(parameters, controls, state) / controls.ratio
    return (state.count - state.theta) / f_fb


def inject(parameters, controls, state):
    """Moves the ring's phase by the pulse's step, and returns how much further the pulse moves the
    clock edge of the crossing under it. That edge launches fb, so the comparison of the pulse's own
    cycle reads it, while the cycles after it follow the phase."""
    f_ring = ring_now(parameters, controls, state)
    period = 1 / f_ring
    distance = phase_error(parameters, controls, state) - pulse_offset(parameters, controls.trim)
    if parameters.response:
        # A ring late by distance meets the pulse that far before the neutral point, and its steps
        # there, positive later, add to the error
        places, steps, clock = np.array(parameters.response).T
        place = (-distance + period / 2) % period - period / 2
        step = float(np.interp(place, places, steps))
        pull, edge = -step, float(np.interp(place, places, clock)) - step
    else:
        pull, edge = parameters.beta * period / (2 * np.pi) * np.sin(2 * np.pi * distance / period), 0.0
    state.theta += pull * f_ring / controls.ratio
    return edge


def proportional_current(parameters, controls):
    cut = parameters.prop_cut if controls.prop_cut else 1.0
    return parameters.i_prop * controls.scale_prop * cut


def advance(parameters, controls, state, boost=None):
    if parameters.vtoi_lag > 0 and state.vi_seen is None:
        state.vi_seen, state.vp_seen = state.vi, state.residual
    edge = inject(parameters, controls, state) if controls.inj_en else 0.0
    error = phase_error(parameters, controls, state) + edge
    state.error = error
    period = parameters.t_reference

    # Pump charge, limited to one reference period
    held = np.clip(error, -period, period)
    boost = (parameters.boost if boost is None else boost) if controls.inj_en else 1.0
    current = parameters.i_int * controls.scale_int * boost
    kick = 0.0
    if controls.cp_en:
        if controls.cpi_hold:
            if not controls.drift_rst:
                state.sense += current * (held - parameters.pump_zero - parameters.sensor_offset) / parameters.c_sense
        elif not controls.vi_rst:
            state.vi += current * (held - parameters.pump_zero) / parameters.c_i
        kick = proportional_current(parameters, controls) * held / parameters.c_p
    if controls.drift_rst:
        state.sense = 0.0
    if controls.vi_rst:
        state.vi = parameters.vmid
    swing = VI_SWING * parameters.window
    state.vi = float(np.clip(state.vi, parameters.vmid - swing, parameters.vmid + swing))

    # One period of the ring, vp held within what the proportional pump can drive into R_P
    tau = parameters.r_p * parameters.c_p
    decay = np.exp(-period / tau)
    reach = parameters.r_p * proportional_current(parameters, controls)
    start = float(np.clip(state.residual + kick, -reach, reach))
    if parameters.vtoi_lag > 0:
        vi_mean, area, state.vi_seen, state.vp_seen = lagged_period(parameters, state, start)
    else:
        vi_mean, area = state.vi, start * tau * (1 - decay)
    base = ring_frequency(parameters, controls, vi_mean, 0.0, state.step)
    cycles = base * period + proportional_gain(parameters, controls, vi_mean, state.step) * area
    # In lock fb lands COUNT_DELAY after the reference edge, so its edge falls in the next count.
    # A pulse can pull the crossing back over a count just made, but fb gives that edge once, so
    # the count only moves forward.
    lag = COUNT_DELAY * base / controls.ratio
    if state.counted is None:
        state.counted = float(np.floor(state.theta - lag))
    state.theta += cycles / controls.ratio
    state.residual = start * decay
    state.count += 1
    reached = float(np.floor(state.theta - lag))
    edges = max(0, int(reached - state.counted))
    state.counted = max(state.counted, reached)
    return edges


# EQUILIBRIUM AND STEP RESPONSE

def rest_residual(parameters, controls):
    tau = parameters.r_p * parameters.c_p
    decay = np.exp(-parameters.t_reference / tau)
    return decay * proportional_current(parameters, controls) * parameters.pump_zero / parameters.c_p / (1 - decay)


def start_state(parameters, controls, error, vi, residual=None, frequency_step=0.0):
    rest = rest_residual(parameters, controls) if residual is None else residual
    state = LoopState(vi=vi, residual=rest, step=frequency_step)
    if parameters.vtoi_lag > 0:
        # vp as the ring sees it where the residual repeats each cycle
        tau, lag = parameters.r_p * parameters.c_p, parameters.vtoi_lag
        decay, fade = np.exp(-parameters.t_reference / tau), np.exp(-parameters.t_reference / lag)
        state.vi_seen = vi
        state.vp_seen = rest / decay * tau / (tau - lag) * (decay - fade) / (1 - fade) if abs(tau - lag) > 1e-6 * tau else rest
    f_fb = ring_now(parameters, controls, state) / controls.ratio
    state.theta = -error * f_fb
    if controls.inj_en:
        # Place the ring so that the first comparison reads exactly the error asked for
        wanted = state.theta
        for _ in range(40):
            trial = LoopState(**asdict(state))
            edge = inject(parameters, controls, trial)
            state.theta += wanted + edge * f_fb - trial.theta
    return state


def equilibrium_vi(parameters, controls, boost=None):
    target = parameters.pump_zero

    def miss(vi):
        state = start_state(parameters, controls, target, vi)
        advance(parameters, controls, state, boost)
        edge = inject(parameters, controls, state) if controls.inj_en else 0.0
        return phase_error(parameters, controls, state) + edge - target

    swing = VI_SWING * parameters.window
    low, high = parameters.vmid - swing, parameters.vmid + swing
    if miss(low) * miss(high) > 0:
        raise ModelError(f"no vi within the pumps' swing puts band {controls.band} on "
                         f"{parameters.f_target / 1e6:.0f} MHz")
    return brentq(miss, low, high, xtol=1e-9)


def step_controls(parameters, mode, trim=None, band=None):
    if mode not in ("inject", "fallback"):
        raise ModelError(f"mode {mode!r} is not inject or fallback")
    if band is not None and not 0 <= band < BANDS:
        raise ModelError(f"band {band} is not 0 to {BANDS - 1}")
    icp_i, icp_p = registers.pump_codes()
    return Controls(band=nearest_band(parameters) if band is None else band, ratio=parameters.ratio,
                    trim=parameters.aligning_code if trim is None else trim,
                    inj_en=mode == "inject", cp_en=True, prop_cut=mode == "inject",
                    scale_int=pump_scale(icp_i), scale_prop=pump_scale(icp_p))


def step_response(parameters, mode, start_error, cycles, vi_offset=0.0, trim=None):
    controls = step_controls(parameters, mode, trim)
    vi = equilibrium_vi(parameters, controls) + vi_offset
    state = start_state(parameters, controls, start_error, vi)
    errors = np.empty(cycles)
    for k in range(cycles):
        advance(parameters, controls, state)
        errors[k] = state.error
    return errors


def step_from_state(parameters, mode, error, vi_offset, residual, step, cycles, trim=None, band=None,
                    frequency_step=0.0):
    """Phase errors from the comparison where the reference moves step late on. The loop is placed
    where it would have read error at that comparison with the reference unmoved, vi_offset from the
    model's own equilibrium, with vp's residual and the ring's frequency off by frequency_step, and
    the step is then taken out of the ring's lead."""
    if cycles < 1:
        raise ModelError(f"{cycles} cycles asked for")
    values = np.array([error, vi_offset, residual, step, frequency_step], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError(f"the start state {values} is not finite")
    controls = step_controls(parameters, mode, trim, band)
    vi = equilibrium_vi(parameters, controls) + vi_offset
    state = start_state(parameters, controls, error, vi, residual, frequency_step)
    state.theta += step * ring_now(parameters, controls, state) / controls.ratio
    errors = np.empty(cycles)
    for k in range(cycles):
        advance(parameters, controls, state)
        errors[k] = state.error
    if not np.all(np.isfinite(errors)):
        raise ModelError("the model's phase error is not finite")
    return errors


def fit_rest(parameters, mode, errors, vi_offset, residual, trim=None, band=None):
    """The start error and the ring's fractional frequency offset that make the model's own cycle
    map, with the reference unmoved, read the given errors. Under injection the pulses hold the
    phase, so the offset shows in where the error heads rather than in its slope."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3:
        raise ModelError(f"{errors.size} unmoved comparisons are too few to fit a rest error and an offset")
    if not np.all(np.isfinite(errors)) or not np.isfinite(vi_offset) or not np.isfinite(residual):
        raise ModelError("the unmoved comparisons or the state before them are not finite")

    def miss(guess):
        start, offset = guess[0] * 1e-12, guess[1] * 1e-4
        followed = step_from_state(parameters, mode, start, vi_offset, residual, 0.0, errors.size, trim, band, offset)
        return (followed - errors) * 1e12

    found = least_squares(miss, [errors[0] * 1e12, 0.0], bounds=([-np.inf, -500.0], [np.inf, 500.0]), xtol=1e-12)
    if not found.success:
        raise ModelError(f"the rest fit did not converge: {found.message}")
    return found.x[0] * 1e-12, found.x[1] * 1e-4, float(np.sqrt(np.mean(found.fun ** 2))) * 1e-12


# LOCK SEQUENCE

SEQUENCE = {"settle": 16, "band_search": 144, "fallback_settle": 128, "calibration_step": 24,
            "injected_lock": 64, "lock_window": 32}


def calibration_steps(parameters, start=8):
    return int(np.floor(abs(parameters.aligning_code - start))) + 1


def fallback_lock_cycles(parameters, band_error, limit=400):
    controls = step_controls(parameters, "fallback")
    state = LoopState(vi=parameters.vmid, step=band_error)
    window = SEQUENCE["lock_window"]
    good = 0
    for start in range(0, limit, window):
        edges = sum(advance(parameters, controls, state) for _ in range(window))
        good = good + 1 if edges == window else 0
        if good == 2:
            return start + window
    raise ModelError(f"fallback did not lock within {limit} cycles from a {band_error:+.1%} band error")


def sequence_cycles(parameters, band_error):
    return (SEQUENCE["settle"] + SEQUENCE["band_search"] + fallback_lock_cycles(parameters, band_error)
            + SEQUENCE["fallback_settle"] + SEQUENCE["calibration_step"] * calibration_steps(parameters)
            + SEQUENCE["injected_lock"])


# WORST CASES

def worst_inside(values, low, high):
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)) or min(values) <= 0:
        raise ModelError(f"no positive finite values to judge: {values}")
    return min(values, key=lambda value: min(value / low, high / value))


def worst_low(values):
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ModelError(f"no finite values to judge: {values}")
    return min(values)


def worst_high(values):
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise ModelError(f"no finite values to judge: {values}")
    return max(values)
