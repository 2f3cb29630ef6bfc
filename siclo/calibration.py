import numpy as np

from siclo import measure, rtl, transistor
from siclo.core import core_session, injected_errors
from siclo.decks import CORE, F_REFERENCE, PRIME_END, SOURCE_RISE, Step, T_REFERENCE, edges
from siclo.presets import CalibrationError


STATES = ("FALLBACK_SETTLE", "CAL_WAIT", "CAL_SENSE", "INJECT_LOCK")
TRIM_PINS = ("trim0", "trim1", "trim2", "trim3")
CHANGE_DELAY = 0.3e-9          # a control leaves its flip-flop this long after the reference edge
FALLBACK_CYCLES = 4            # of fallback lock before CAL_WAIT, the first disturbed by the start
FALLBACK_ERROR = 5e-12         # fallback lock: fb this close to ref_pfd
# A drift d a cycle left when vi is frozen moves the error that the pulse settles to by about
# d (1 - beta) / beta, under 10 ps at this bound, a fraction of the codes' reach.
FALLBACK_DRIFT = 2e-12
LOCK_TAIL = 8                  # cycles of injected lock judged at the long run's end


# DECKS

def sequence(text, trim, fallback_cycles=FALLBACK_CYCLES, lock_cycles=0):
    """The phases of one calibration step as siclo_ctrl runs it, entered from fallback lock at the
    given trim code: (state, first cycle, cycles, control levels), the levels holding the mode
    pins and the trim bits. Fallback runs at the logic's start code, as the walk's first step does."""
    constants = rtl.rtl_constants(text, ("WAIT_CYCLES", "SENSE_CYCLES", "TRIM_START"))
    modes = rtl.mode_words(text, STATES)
    if not 0 <= trim < 1 << len(TRIM_PINS):
        raise CalibrationError(f"trim code {trim} does not fit in {len(TRIM_PINS)} bits")
    if fallback_cycles < 2 or lock_cycles < 0:
        raise CalibrationError(f"{fallback_cycles} fallback and {lock_cycles} lock cycles can't make a step")
    lengths = [("FALLBACK_SETTLE", fallback_cycles, constants["TRIM_START"]),
               ("CAL_WAIT", constants["WAIT_CYCLES"], trim), ("CAL_SENSE", constants["SENSE_CYCLES"], trim)]
    if lock_cycles:
        lengths.append(("INJECT_LOCK", lock_cycles, trim))
    phases, first = [], 0
    for state, cycles, code in lengths:
        levels = dict(modes[state])
        levels.update({pin: (code >> bit) & 1 for bit, pin in enumerate(TRIM_PINS)})
        phases.append((state, first, cycles, levels))
        first += cycles
    return phases


def driven_pins(phases):
    return list(phases[0][3])


def core_body(phases):
    """The whole core with every mode and trim pin from a kit buffer, whose input a bench source
    steps as the phases change."""
    pins = driven_pins(phases)
    lines = CORE.splitlines()
    lines[0:3] = [" ".join(f"{word}_core" if word in pins else word for word in line.split()) for line in lines[0:3]]
    body = []
    for pin in pins:
        level = phases[0][3][pin]
        body += [f"vmode_{pin} {pin}_drive 0 pwl(0 {{vdd}} 1 {{vdd}})" if level else
                 f"vmode_{pin} {pin}_drive 0 pwl(0 0 1 0)",
                 f"xbuffer_{pin} {pin}_drive 0 0 vdd vdd {pin}_core sky130_fd_sc_hd__buf_1",
                 f"cw_{pin} {pin}_core 0 10f"]
    return "\n".join(lines) + "\n" + "\n".join(body) + "\n"


def change_lines(phases, vdd, rise=SOURCE_RISE):
    """Control lines that set each driven pin's source to step at every phase boundary where its
    level changes, CHANGE_DELAY after that reference edge's midpoint, from $reference_delay."""
    lines = []
    for index, (_, first, _, _) in enumerate(phases[1:], start=1):
        offset = rise / 2 + first * T_REFERENCE + CHANGE_DELAY
        lines += [f"let change{index} = $reference_delay + {offset:.6e}",
                  f"let ramp{index} = change{index} + {rise:.4e}",
                  f"set change{index} = $&change{index}", f"set ramp{index} = $&ramp{index}"]
    for pin in driven_pins(phases):
        points = [f"0 {vdd * phases[0][3][pin]:.4g}"]
        for index in range(1, len(phases)):
            before, after = phases[index - 1][3][pin], phases[index][3][pin]
            if before != after:
                points += [f"$change{index} {vdd * before:.4g}", f"$ramp{index} {vdd * after:.4g}"]
        if len(points) > 1:
            lines.append(f"alter @vmode_{pin}[pwl] = [ {' '.join(points)} ]")
    return lines


RECORD = ["v(ref_source)", "v(xcore.ref_pfd)", "v(fb)", "v(clk0)", "v(drift)", "v(xcore.vi)", "v(xcore.vp)",
          "v(xcore.vmid)", "v(xcore.sense)", "v(xcore.xdrift.hold)", "i(vsupply)"]


def calibration_step(bench, phases, stop_after=0.25e-9):
    """The run from the placed reference through every phase, ending stop_after past the midpoint
    of the reference edge that follows the last phase."""
    cycles = phases[-1][1] + phases[-1][2]
    changes = change_lines(phases, bench.vdd)
    changes += [f"let calibration_stop = $reference_delay + {cycles * T_REFERENCE + SOURCE_RISE / 2 + stop_after:.6e}",
                "set calibration_stop = $&calibration_stop"]
    return Step("calibration", cycles * T_REFERENCE, RECORD, changes=changes, stop_text="$calibration_stop")


def calibration_run(bench, band, phases, vi, vp, vrr, replica, start_error):
    """Every block on transistors from fallback lock, vi, vp and the replica's supply vrr by .ic, fb
    placed start_error late of ref_pfd at the first comparison, through the phases."""
    if not 0 < vrr < bench.vdd:
        raise CalibrationError(f"a replica supply of {vrr} V can't start the calibration run")
    if not 0 < replica < T_REFERENCE / 2:
        raise CalibrationError(f"a replica delay of {replica} s can't place the reference")
    codes = {"band": band, "cp_en": 1}
    step = calibration_step(bench, phases)
    step.codes = codes
    state = f" v(xcore.vp)={vp:.6f} v(xcore.xpulsegen.vrr)={vrr:.6f}"
    waves = core_session(bench, "calibration", start_error, replica, [step], vi, tied=codes, extra_ic=state,
                         primed=True, body=core_body(phases))
    return waves["calibration"]


# FIGURES

def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{name} must be finite and one-dimensional")
    return values


def _at(wave, node, moment):
    time = np.asarray(wave["time"], dtype=float)
    if not time[0] <= moment <= time[-1]:
        raise measure.MeasurementError(f"{moment * 1e9:.3f} ns lies outside the record of {node}")
    return float(np.interp(moment, time, np.asarray(wave[node], dtype=float)))


def fallback_lock(errors, error=FALLBACK_ERROR, drift=FALLBACK_DRIFT):
    """The largest |phase error| and the drift a cycle over the fallback cycles after the first,
    which the start disturbs, and whether both lie within fallback lock's bounds."""
    kept = _finite(errors, "fallback phase errors")[1:]
    if kept.size < 2:
        raise measure.MeasurementError(f"{kept.size} fallback cycles after the first are too few for a drift")
    largest = float(np.max(np.abs(kept)))
    slope = float(np.polyfit(np.arange(kept.size), kept, 1)[0])
    return largest, slope, bool(largest <= error and abs(slope) <= drift)


def decision(wave, vdd, moment):
    """The comparator's output at the reference edge that ends the sense window, where the logic
    samples it: 1 or 0, and a level away from the rails fails."""
    level = _at(wave, "v(drift)", moment)
    if not (level <= 0.1 * vdd or level >= 0.9 * vdd):
        raise measure.MeasurementError(f"drift is {level:.3f} V at the sampling edge, not at a rail")
    return int(level > vdd / 2)


def excursion(wave, node, start, end):
    """The value at start, and the farthest that node moves from it between start and end, signed."""
    time = np.asarray(wave["time"], dtype=float)
    if not (time[0] <= start < end <= time[-1]):
        raise measure.MeasurementError(f"the window {start * 1e9:.3f} to {end * 1e9:.3f} ns is not inside the record")
    held = _at(wave, node, start)
    inside = (time >= start) & (time <= end)
    moved = np.asarray(wave[node], dtype=float)[inside] - held
    if moved.size == 0:
        raise measure.MeasurementError(f"no samples of {node} in the window")
    return held, float(moved[np.argmax(np.abs(moved))])


def cycle_frequencies(clock_edges, reference_edges):
    """The clock's mean frequency inside each reference cycle, from its first to its last edge there."""
    clock = _finite(clock_edges, "clock edges")
    reference = _finite(reference_edges, "reference edges")
    found = []
    for start, end in zip(reference[:-1], reference[1:]):
        inside = clock[(clock >= start) & (clock < end)]
        if inside.size < 3:
            raise measure.MeasurementError(f"{inside.size} clock edges in the reference cycle at "
                                           f"{start * 1e9:.3f} ns, too few for a frequency")
        found.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(found)


def step_figures(wave, vdd, phases):
    """Fallback lock before CAL_WAIT, the drift decision, vmid, vi and fb over the step, the sense
    node against the hold node at the decision and the ring's frequency against fallback, with the
    injected lock's error, drift and spur when the phases end in INJECT_LOCK."""
    states = [phase[0] for phase in phases]
    if states[:3] != list(STATES[:3]):
        raise CalibrationError(f"the phases {states} do not start in fallback and go through CAL_WAIT and CAL_SENSE")
    wait, sense = phases[1][1], phases[2][1]
    decided = sense + phases[2][2]
    cycles = phases[-1][1] + phases[-1][2]

    source = edges(wave, "v(ref_source)", vdd)
    placed = source[source > PRIME_END]
    if placed.size < decided + 1:
        raise measure.MeasurementError(f"{placed.size} placed reference edges, the step needs {decided + 1}")
    reference = edges(wave, "v(xcore.ref_pfd)", vdd)
    transistor.replica_delays(placed[:cycles], reference[reference < placed[cycles - 1] + T_REFERENCE / 2])
    errors = injected_errors(wave, vdd, wave["time"][-1])
    if errors.size < cycles:
        raise measure.MeasurementError(f"the calibration run compared {errors.size} cycles, not {cycles}")
    errors = errors[:cycles]

    fallback_error, fallback_drift, locked = fallback_lock(errors[:wait])
    vmid, vmid_moved = excursion(wave, "v(xcore.vmid)", placed[wait], placed[decided])
    vi, vi_moved = excursion(wave, "v(xcore.vi)", placed[wait], placed[decided])
    compare = placed[decided - 1] + T_REFERENCE / 2
    clk0 = edges(wave, "v(clk0)", vdd)
    ring = cycle_frequencies(clk0, placed[:decided + 1])
    ring_moved = ring[wait:decided] / np.mean(ring[1:wait]) - 1
    figures = {"errors": errors, "fallback_error": fallback_error, "fallback_drift": fallback_drift, "locked": locked,
               "drift": decision(wave, vdd, placed[decided]), "vmid": vmid, "vmid_moved": vmid_moved,
               "vi_moved": vi_moved, "fb_moved": float(errors[wait:decided][np.argmax(np.abs(errors[wait:decided]))]),
               "sensed_error": float(errors[decided - 1]),
               "sense_difference": _at(wave, "v(xcore.sense)", compare) - _at(wave, "v(xcore.xdrift.hold)", compare),
               "ring_moved": float(ring_moved[np.argmax(np.abs(ring_moved))])}

    if states[-1] == "INJECT_LOCK":
        if phases[-1][2] < LOCK_TAIL + 1:
            raise CalibrationError(f"{phases[-1][2]} cycles of injected lock are too few to judge its last {LOCK_TAIL}")
        window_end = reference[cycles - 1] + T_REFERENCE
        figures.update(lock_error=measure.lock_error_ps(errors, LOCK_TAIL) * 1e-12,
                       lock_drift=measure.residual_drift_ps(errors, LOCK_TAIL) * 1e-12,
                       spur_dbc=measure.spur_dbc(clk0[clk0 <= window_end], F_REFERENCE, LOCK_TAIL))
    return figures
