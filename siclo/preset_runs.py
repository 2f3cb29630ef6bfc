import re
from pathlib import Path

import numpy as np

from siclo import measure, ngspice, presets
from siclo.decks import (EDGE_OPTIONS, F_TARGET, ICP_I, ICP_P, OSCILLATOR, PULSE, SENSOR, Step, TMAX,
                         TRIM_CODES, T_REFERENCE, edges, ring_start)
from siclo.presets import CalibrationError


# PRESETS

def frequencies(bench, name, codes, offsets, stop=30e-9, vp_currents=None, with_vp=False):
    """Free-running frequency at vi = vmid + each offset, injection and pumps off, and vmid. A
    current into vp for each run moves vp, and with_vp also returns vp's mean in each run."""
    vp_currents = [0.0] * len(offsets) if vp_currents is None else vp_currents
    steps = [Step(f"{name}{index}", stop, ["v(clk0)", "v(vmid)", "v(vp)"], codes_for,
                  [f"alter vvi_offset dc = {offset:.6f}", f"alter ivp_test dc = {current:.4e}"])
             for index, (codes_for, offset, current) in enumerate(zip(codes, offsets, vp_currents))]
    waves = bench.session(name, OSCILLATOR, steps, ic=ring_start("", bench.vdd))
    found, vp = [], []
    for step in steps:
        wave = waves[step.stem]
        rising = edges(wave, "v(clk0)", bench.vdd)
        found.append(measure.frequency(rising[rising > 10e-9]))
        vp.append(float(np.mean(wave["v(vp)"][wave["time"] > 10e-9])))
    vmid = waves[steps[0].stem]["v(vmid)"][-1]
    if with_vp:
        return np.array(found), vmid, np.array(vp)
    return np.array(found), vmid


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


VP_TEST = 3e-6                 # into vp, about 50 mV across R_P


def tune_vi(bench, band, frequency_at_vmid):
    """Offset of vi from vmid for the target frequency in the oscillator deck, and K_V on vi and
    on vp there. vp's gain is read from a test current into vp at the first guess of the offset."""
    guess = (F_TARGET - frequency_at_vmid) / (0.5 * F_TARGET)
    offsets = np.array([guess - 0.01, guess + 0.01, guess, guess])
    found, _, vp = frequencies(bench, "tune", [{"band": band}] * 4, offsets, vp_currents=[0, 0, 0, VP_TEST],
                               with_vp=True)
    offset, kv_vi = vi_for_target(np.concatenate([[0.0], offsets[:3]]),
                                  np.concatenate([[frequency_at_vmid], found[:3]]), guess)
    return offset, kv_vi, vp_gain(found[2:], vp[2:])


def vp_gain(found, vp):
    """K_V on vp from two runs at the same vi, the second with vp moved by the test current."""
    (before, after), (vp_before, vp_after) = found, vp
    moved = vp_after - vp_before
    if not 5e-3 < moved < 0.3:
        raise CalibrationError(f"the test current moved vp by {moved * 1e3:.1f} mV, not 5 to 300 mV")
    gain = (after - before) / moved
    if gain <= 0:
        raise CalibrationError(f"the ring does not speed up with vp ({gain / 1e6:.1f} MHz/V)")
    return gain


GAIN_STEP = 0.05               # vi's gain is the slope over this much inside each end


def end_points(window):
    """(vi offset, test current into vp) of each run for the gains at both window ends."""
    return [(-window, 0.0), (-window + GAIN_STEP, 0.0), (-window, VP_TEST),
            (window - GAIN_STEP, 0.0), (window, 0.0), (window, VP_TEST)]


def end_gains(found, vp):
    """K_V on vi and on vp at the low and high window ends from the runs of end_points."""
    found, vp = np.asarray(found, dtype=float), np.asarray(vp, dtype=float)
    if found.shape != (6,) or vp.shape != (6,) or not np.all(np.isfinite(np.concatenate([found, vp]))):
        raise CalibrationError(f"the window end runs gave {found.size} frequencies and {vp.size} vp values, not six finite ones")
    kv_vi = ((found[1] - found[0]) / GAIN_STEP, (found[4] - found[3]) / GAIN_STEP)
    if min(kv_vi) <= 0:
        raise CalibrationError(f"the ring does not speed up with vi at a window end ({kv_vi[0] / 1e6:.1f} and "
                               f"{kv_vi[1] / 1e6:.1f} MHz/V)")
    kv_vp = (vp_gain(found[[0, 2]], vp[[0, 2]]), vp_gain(found[[4, 5]], vp[[4, 5]]))
    return kv_vi, kv_vp


def window_gains(bench, band, window):
    """K_V on vi and on vp at vi = vmid - window and vmid + window in the oscillator deck, in one
    session, as the model bench reads them."""
    points = end_points(window)
    found, _, vp = frequencies(bench, "ends", [{"band": band}] * len(points), [offset for offset, _ in points],
                               stop=20e-9, vp_currents=[current for _, current in points], with_vp=True)
    return end_gains(found, vp)


def core_scaled(pair, whole_core, deck):
    """Gains at both window ends from the oscillator deck, scaled to the whole core by the ratio of
    the two readings at the operating point."""
    values = np.array(list(pair) + [whole_core, deck], dtype=float)
    if values.size != 4 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise CalibrationError(f"gains {values} must be a positive pair and two positive readings")
    return tuple(float(gain * whole_core / deck) for gain in pair)


def vi_for_target(offsets, found, guess):
    """Root of a parabola through three (offset, frequency) points at the target, nearest the guess,
    and the slope there."""
    curve = np.polyfit(offsets, found, 2)
    roots = np.roots(curve - np.array([0, 0, F_TARGET]))
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise CalibrationError(f"no vi gives {F_TARGET / 1e6:.0f} MHz")
    offset = roots[np.argmin(abs(roots - guess))]
    return offset, np.polyval(np.polyder(curve), offset)


def pulse_timing(wave, vdd):
    """Reference to pulse centre and pulse width, after the second reference edge, when the code
    has settled."""
    source = edges(wave, "v(ref_source)", vdd)
    if source.size < 2:
        raise CalibrationError("the trim run has fewer than two reference edges")
    source = source[1]
    rise = edges(wave, "v(inj)", vdd, "rise")
    fall = edges(wave, "v(inj)", vdd, "fall")
    rise = rise[rise > source]
    if rise.size == 0:
        raise CalibrationError("no injection pulse after the second reference edge")
    fall = fall[fall > rise[0]]
    if fall.size == 0:
        raise CalibrationError("the injection pulse does not end")
    return 0.5 * (rise[0] + fall[0]) - source, fall[0] - rise[0]


def trim_delays(bench, codes=range(TRIM_CODES)):
    """Reference to pulse centre and pulse width for every code. The ring's mirror is off in this
    deck, so the replica, which runs from the ring's virtual supply, is read in the whole core."""
    delay = 5e-9
    steps = [Step(f"trim{code}", delay + T_REFERENCE + 4e-9, ["v(ref_source)", "v(inj)"],
                  {"trim": code, "inj_en": 1}) for code in codes]
    waves = bench.session("trim", PULSE, steps, reference_delay=delay, tmax=2 * TMAX, options=EDGE_OPTIONS)
    timing = np.array([pulse_timing(waves[step.stem], bench.vdd) for step in steps])
    return timing[:, 0], timing[:, 1]


# ALIGNING CODE
COARSE_CODES = (4, 8, 12)
NEUTRAL_GUESS = -15e-12        # the transistor ring's neutral point lay 8 to 20 ps before the crossing


def aligned_delay(free, sensor_zero, neutral=NEUTRAL_GUESS):
    """Reference to pulse centre at which calibration's sensor reads its zero, from the whole core's
    free run (replica and divider delays) and a neutral point of the pulse against the crossing."""
    return free["replica"] - free["divider_delay"] + sensor_zero + neutral


def aligned_crossing(centres, aligned):
    """The fractional trim code whose pulse centre is aligned, from the centres of a run of codes,
    one code past either end when aligned lies beyond them."""
    codes = sorted(centres)
    values = [centres[code] for code in codes]
    if np.any(np.diff(values) <= 0):
        raise CalibrationError(f"the pulse centres {np.round(np.array(values) * 1e12, 1)} ps do not rise with the code")
    return float(np.interp(aligned, values, codes, left=codes[0] - 1, right=codes[-1] + 1))


def trim_centres(bench, aligned):
    """Pulse centres at three spread codes, then at the codes around the crossing that they predict,
    and that prediction."""
    centres = dict(zip(COARSE_CODES, trim_delays(bench, COARSE_CODES)[0]))
    predicted = aligned_crossing(centres, aligned)
    wanted = presets.codes_around(predicted, reach=2)
    more = [code for code in wanted if code not in centres]
    if more:
        centres.update(zip(more, trim_delays(bench, more)[0]))
    return {code: centres[code] for code in wanted}, predicted


RESET_RELEASE = 24e-9
SENSE_CYCLES = 16              # the sensor reads over calibration's own 16 cycles
# The comparator decides on the reference's falling edge, 15 ns into each cycle, and its latch then
# holds the reading, so a sense run ends 2 ns after the 16th decision after the reset's release.
SENSE_STOP = 15e-9 + SENSE_CYCLES * T_REFERENCE + 2e-9
PUMP_STOP = RESET_RELEASE + 2 * T_REFERENCE + 8e-9     # the integral pump's charge is the same each cycle

# SENSOR SEARCH
# Skews late of the pump's zero. At tt, ss and ff sense ended at vmid 10 to 14 ps late of the
# pump's zero, so the first two skews bracket the flip to 4 ps and one more run halves that.
SENSE_FIRST = (10e-12, 14e-12)
SENSE_FAR = (6e-12, 22e-12, 62e-12)    # beyond the first skews, on the side that has not flipped
SENSE_RESOLUTION = 2e-12
SENSE_RUNS = 8                 # the most runs of one search


def sensor_runs(bench, name, skews, vmid, hold, stop):
    steps = []
    for index, skew in enumerate(skews):
        pulse = f"[ 0 {bench.vdd} {5e-9 + skew:.6e} 100p 100p 9.9n 20n ]"
        steps.append(Step(f"{name}{index}", stop, ["v(drift)", "v(sense)", "v(vmid)", "v(vi)"],
                          {"inj_en": 1, "cp_en": 1, "cpi_hold": hold},
                          [f"alter @vfb_edge[pulse] = {pulse}"]))
    # The sense capacitor is small, so the pump's charge must be integrated to a tighter tolerance
    waves = bench.session(name, SENSOR, steps, ic=f".ic v(vi)={vmid:.6f}", tmax=4 * TMAX, options=EDGE_OPTIONS)
    return [waves[step.stem] for step in steps]


def pump_zero(skews, moves):
    """fb lateness at which vi would not move, from two runs on either side."""
    (early, late), (early_move, late_move) = skews, moves
    if not late > early:
        raise CalibrationError(f"the pump runs' skews {early:.3g} and {late:.3g} s are not in order")
    if not (np.isfinite(early_move) and np.isfinite(late_move)):
        raise CalibrationError(f"the pump runs moved vi by {early_move} and {late_move} V")
    if late_move <= early_move:
        raise CalibrationError("the integral pump's charge does not rise with fb lateness")
    return early - early_move * (late - early) / (late_move - early_move)


def sensor_flip(tried, readings):
    """Midpoint of the first two skews whose readings change from 0 to 1, or None when the
    readings do not start at 0 and end at 1."""
    tried = np.asarray(tried, dtype=float)
    readings = np.asarray(readings, dtype=bool)
    if tried.size != readings.size or tried.size < 2:
        raise CalibrationError(f"{tried.size} skews and {readings.size} readings")
    if np.any(np.diff(tried) <= 0):
        raise CalibrationError("the sensor runs' skews do not increase")
    if readings[0] or not readings[-1]:
        return None
    first = np.flatnonzero(readings)[0]
    return 0.5 * (tried[first - 1] + tried[first])


def drift_reading(wave, vdd):
    """The comparator's reading at the end of a sense run."""
    if "v(drift)" not in wave or len(wave["v(drift)"]) == 0:
        raise CalibrationError("a sense run has no drift output")
    level = float(wave["v(drift)"][-1])
    if not (level <= 0.1 * vdd or level >= 0.9 * vdd):
        raise CalibrationError(f"the drift output ends at {level:.3f} V, not at a rail")
    return level > vdd / 2


def shown_readings(readings):
    return " ".join(f"{int(readings[offset])}@{offset * 1e12:+.1f}" for offset in sorted(readings))


def sensor_search(readings, first=SENSE_FIRST, far=SENSE_FAR, resolution=SENSE_RESOLUTION, most=SENSE_RUNS):
    """Next skews to read, as offsets from the pump's zero, or the flip once it is bracketed to the
    resolution. readings maps every offset read so far to the comparator's reading. The first skews
    are read first. A bracket wider than the resolution is split by runs spread evenly inside it, and
    readings that never flip are followed once to the far skews. Returns (offsets, None) or
    (None, (flip, half width of its bracket))."""
    if not readings:
        return np.array(first, dtype=float), None
    tried = np.array(sorted(readings), dtype=float)
    values = [readings[offset] for offset in tried]
    if any(isinstance(value, float) or value not in (0, 1) for value in values):
        raise CalibrationError(f"drift readings {values} are not 0 or 1")
    levels = np.array(values, dtype=bool)
    if np.any(np.diff(levels.astype(int)) < 0):
        raise CalibrationError(f"drift readings {shown_readings(readings)} ps fall as fb grows later")
    flip = sensor_flip(tried, levels)

    if flip is not None:
        high = int(np.flatnonzero(levels)[0])
        low_skew, high_skew = tried[high - 1], tried[high]
        width = high_skew - low_skew
        left = most - tried.size
        if width <= resolution * (1 + 1e-6) or left <= 0:
            return None, (flip, 0.5 * width)
        count = min(int(np.ceil(width / resolution - 1e-6)) - 1, left)
        return low_skew + width * np.arange(1, count + 1) / (count + 1), None

    if tried.size > len(first):
        raise CalibrationError(f"drift readings {shown_readings(readings)} ps from the pump's zero do not flip")
    if levels[-1]:
        return np.sort(tried[0] - np.array(far, dtype=float)), None
    return tried[-1] + np.array(far, dtype=float), None


def integral_zero(bench, vmid):
    """fb lateness at which the integral pump's net charge is zero."""
    skews = np.array([-40e-12, 40e-12])
    waves = sensor_runs(bench, "pump", skews, vmid, 0, PUMP_STOP)
    moves = [wave["v(vi)"][-1] - np.interp(4e-9, wave["time"], wave["v(vi)"]) for wave in waves]
    return pump_zero(skews, moves)


def sense_swing(waves, vmid):
    """Lowest and highest sense voltage over the sense runs, and their distance from vmid."""
    if not waves or any("v(sense)" not in wave or len(wave["v(sense)"]) == 0 for wave in waves):
        raise CalibrationError("a sense run has no sense voltage")
    values = np.concatenate([np.asarray(wave["v(sense)"], dtype=float) for wave in waves])
    if not np.all(np.isfinite(values)) or not np.isfinite(vmid):
        raise CalibrationError("the sense voltage is not finite")
    return {"low": float(values.min()), "high": float(values.max()), "below": float(vmid - values.min()),
            "above": float(values.max() - vmid)}


def sensor_zeros(bench, vmid):
    """fb lateness at which the comparator's reading flips, and at which the integral pump's net
    charge is zero, with the readings and the sense node's swing over the sense runs."""
    pump = integral_zero(bench, vmid)

    readings, waves = {}, []
    for attempt in range(SENSE_RUNS):
        offsets, found = sensor_search(readings)
        if found is not None:
            flip, reach = found
            vmid_sensed = float(np.mean([wave["v(vmid)"][-1] for wave in waves]))
            return {"zero": pump + flip, "pump": pump, "reach": reach, "readings": readings, "runs": len(readings),
                    "vmid": vmid_sensed, "swing": sense_swing(waves, vmid_sensed)}
        sensed = sensor_runs(bench, f"sense{attempt}", pump + offsets, vmid, 1, SENSE_STOP)
        readings.update((float(offset), drift_reading(wave, bench.vdd)) for offset, wave in zip(offsets, sensed))
        waves += sensed
    raise CalibrationError(f"the sensor search did not end, drift readings {shown_readings(readings)} ps")


def print_sensor(sensor, vdd, window):
    """The sensor's and pump's zeros, the readings behind them, and the sense node's swing against
    the control window and the rails."""
    zero, pump, swing = sensor["zero"], sensor["pump"], sensor["swing"]
    print(f"sensor_zero_ps = {zero * 1e12:.1f}")
    print(f"pump_zero_ps = {pump * 1e12:.1f}")
    print(f"sensor_offset_ps = {(zero - pump) * 1e12:.1f}")
    print(f"note: drift readings (reading@fb lateness from the pump's zero, ps) {shown_readings(sensor['readings'])} "
          f"in {sensor['runs']} sense runs, so the flip is read to within {sensor['reach'] * 1e12:.1f} ps")
    bottom, top = window - swing["below"], window - swing["above"]
    clipped = [f"{-margin * 1e3:.1f} mV past the window's {end}" for margin, end in ((bottom, "bottom"), (top, "top"))
               if margin < 0]
    print(f"note: sense over the sense runs (cpi_hold and inj_en set, boost on) from {swing['low']:.4f} to "
          f"{swing['high']:.4f} V, {swing['below'] * 1e3:.1f} mV below and {swing['above'] * 1e3:.1f} mV above vmid "
          f"{sensor['vmid']:.4f} V; headroom {bottom * 1e3:.1f} mV to the control window's bottom (vmid - {window:.2f} V) "
          f"and {top * 1e3:.1f} mV to its top, {swing['low']:.3f} V to vss and {vdd - swing['high']:.3f} V to vdd"
          + (f"; it clips, {' and '.join(clipped)}" if clipped else "; it stays inside the window"))


# PUMPS AND LOOP FILTER

PUMPS = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
vup up 0 dc 0
vupb upb 0 dc {vdd}
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}
vcp_en cp_en 0 dc {vdd}
vinj_en inj_en 0 dc 0
vprop_cut prop_cut 0 dc 0
xcp_int vdd 0 up upb dn dnb {icp_i} cp_en inj_en zero zero vmid ibn_cpi vi sense cp_int
xcp_prop vdd 0 up upb dn dnb {icp_p} cp_en prop_cut vmid ibn_cpp vp cp_prop
evi vi_held vi_offset vmid 0 1
vvi_offset vi_offset 0 dc 0
vmeasure vi_held vi dc 0
csense sense 0 0.25p
itest 0 vp dc 0
xdiode_pg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_vtoi ibn_vtoi ibn_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
"""
PUMP_STATES = {"up": (1, 0), "dn": (0, 1), "rest": (0, 0)}
TEST_CURRENT = 10e-6
MEASURE_FREQUENCY = 1e6
RESULT = re.compile(r"^result (\S+) (\S+)\s*$", re.MULTILINE)


def log_results(text):
    found = {}
    for name, value in RESULT.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise CalibrationError(f"result {name} is '{value}', not a number") from None
    return found


def capacitors(netlist, cell, first, second):
    """Instance lines of the capacitors between two nodes of one subcircuit, kit devices or plain
    elements, with their nodes left for the caller."""
    blocks = ngspice.subcircuits(netlist)
    if cell not in blocks:
        raise CalibrationError(f"the netlist has no subcircuit {cell}")
    found = []
    for line in blocks[cell].splitlines()[1:]:
        words = line.split("$")[0].split()
        if len(words) < 4 or words[0][0].lower() not in "xc" or set(map(str.lower, words[1:3])) != {first, second}:
            continue
        if words[0][0].lower() == "c" or "cap" in words[3].lower():
            found.append((words[0][0].lower(), " ".join(words[3:])))
    if not found:
        raise CalibrationError(f"{cell} has no capacitor between {first} and {second}")
    return found


def capacitor_deck(netlist, name, cell, first, second):
    """The capacitors between two nodes of a cell, copied onto a node of their own that an AC source
    drives, so that the kit's model gives their value."""
    lines = [f"v{name}_measure {name}_node 0 dc 0 ac 1"]
    for index, (kind, rest) in enumerate(capacitors(netlist, cell, first, second)):
        lines.append(f"{kind}{name}{index} {name}_node 0 {rest}")
    return "\n".join(lines) + "\n"


def pump_control(vdd, offsets):
    control = []
    for index, offset in enumerate(offsets):
        control.append(f"alter vvi_offset dc = {offset:.6f}")
        for state, (up, dn) in PUMP_STATES.items():
            for boost in (0, 1):
                levels = {"vup": up, "vupb": 1 - up, "vdn": dn, "vdnb": 1 - dn, "vinj_en": boost}
                control += [f"alter {source} dc = {vdd * level}" for source, level in levels.items()]
                control += ["op", "let current = i(vmeasure)", "let prop = v(vp) - v(vmid)",
                            f"echo result {state}{boost}_{index}_i $&current",
                            f"echo result {state}{boost}_{index}_vp $&prop"]
        control += [f"alter itest dc = {TEST_CURRENT}", "op", "let tested = v(vp) - v(vmid)",
                    f"echo result test_{index}_vp $&tested", "alter itest dc = 0"]

        # cp_prop with its current cut, as in injected lock
        for state in ("up", "dn", "rest"):
            up, dn = PUMP_STATES[state]
            cut = int(state != "rest")
            levels = {"vup": up, "vupb": 1 - up, "vdn": dn, "vdnb": 1 - dn, "vinj_en": cut, "vprop_cut": cut}
            control += [f"alter {source} dc = {vdd * level}" for source, level in levels.items()]
            if cut:
                control += ["op", "let prop = v(vp) - v(vmid)", f"echo result {state}cut_{index}_vp $&prop"]
    control += [f"ac lin 1 {MEASURE_FREQUENCY} {MEASURE_FREQUENCY}"]
    for name in ("c_i", "c_p"):
        control += [f"let {name} = abs(imag(i(v{name}_measure))) / (2 * pi * {MEASURE_FREQUENCY})",
                    f"echo result {name} $&{name}"]
    return control


def pump_point(value, offset):
    """I_I with boost off, the boost ratio, R_P, R_P I_P, I_P and the ratio of cp_prop's R_P I_P with
    prop_cut set to that without, at one vi offset. value holds the currents drawn from the held vi
    with each pump on (up0_i, dn0_i, and up1_i, dn1_i with the boost), vp against vmid with cp_prop on
    (up0_vp, dn0_vp, and upcut_vp, dncut_vp cut), at rest (rest_vp) and with the test current (test_vp)."""
    if not all(np.isfinite(list(value.values()))):
        raise CalibrationError(f"the pumps at vi offset {offset:+.3f} V: a result is not finite ({value})")

    # vmeasure carries the current from the held vi into the pump, so up shows as a negative one
    i_int = 0.5 * (value["dn0_i"] - value["up0_i"])
    boosted = 0.5 * (value["dn1_i"] - value["up1_i"])
    r_p = (value["test_vp"] - value["rest_vp"]) / TEST_CURRENT
    rp_ip = 0.5 * (value["up0_vp"] - value["dn0_vp"])
    rp_ip_cut = 0.5 * (value["upcut_vp"] - value["dncut_vp"])
    if min(i_int, boosted, r_p, rp_ip, rp_ip_cut) <= 0:
        raise CalibrationError(f"the pumps at vi offset {offset:+.3f} V give a wrong sign or no current: "
                               f"I_I {i_int:.3g} A, boosted {boosted:.3g} A, R_P {r_p:.3g}, R_P I_P {rp_ip:.3g} V, "
                               f"cut {rp_ip_cut:.3g} V")
    if rp_ip_cut > rp_ip:
        raise CalibrationError(f"prop_cut raises R_P I_P at vi offset {offset:+.3f} V, from {rp_ip:.4f} to "
                               f"{rp_ip_cut:.4f} V")
    return {"offset": offset, "i_int": i_int, "boost": boosted / i_int, "r_p": r_p, "rp_ip": rp_ip,
            "i_prop": rp_ip / r_p, "prop_cut": rp_ip_cut / rp_ip}


def pump_figures(found, offsets):
    """The figures of pump_point and vp's rest against vmid at every vi offset, and C_I and C_P."""
    figures = []
    for index, offset in enumerate(offsets):
        names = {"up0_i": f"up0_{index}_i", "dn0_i": f"dn0_{index}_i", "up1_i": f"up1_{index}_i",
                 "dn1_i": f"dn1_{index}_i", "up0_vp": f"up0_{index}_vp", "dn0_vp": f"dn0_{index}_vp",
                 "upcut_vp": f"upcut_{index}_vp", "dncut_vp": f"dncut_{index}_vp",
                 "rest_vp": f"rest0_{index}_vp", "test_vp": f"test_{index}_vp"}
        missing = [name for name in names.values() if name not in found]
        if missing:
            raise CalibrationError(f"no pump result for {missing}")
        figure = pump_point({key: found[name] for key, name in names.items()}, offset)
        figures.append({**figure, "vp_rest": found[names["rest_vp"]]})
    for name in ("c_i", "c_p"):
        if not found.get(name, 0) > 0:
            raise CalibrationError(f"no positive {name} was measured")
    return figures, found["c_i"], found["c_p"]


def pumps(bench, offsets):
    """The pumps at the reset codes with vi held at vmid plus each offset, and the loop filter's
    capacitors from the kit's model."""
    netlist = Path(bench.netlist).read_text()
    icp_i, icp_p = (" ".join("one" if code >> bit & 1 else "zero" for bit in range(3)) for code in (ICP_I, ICP_P))
    body = (PUMPS.replace("{icp_i}", icp_i).replace("{icp_p}", icp_p)
            + capacitor_deck(netlist, "c_i", "cp_int", "vi", "vss")
            + capacitor_deck(netlist, "c_p", "cp_prop", "vp", "bottom"))
    ngspice.run(bench.control_deck("pumps", body, pump_control(bench.vdd, offsets)), "pumps", bench.folder, {})
    found = log_results((bench.folder / "pumps.log").read_text(errors="replace"))
    bench.runs += 1
    return pump_figures(found, offsets)


def operating_pumps(figures, offset, c_i, c_p):
    """The pump figures at the operating point's vi offset, with the loop filter's capacitors."""
    found = [figure for figure in figures if abs(figure["offset"] - offset) < 1e-9]
    if len(found) != 1:
        raise CalibrationError(f"no pump figures at the vi offset {offset:+.4f} V")
    return dict(found[0], c_i=c_i, c_p=c_p)


# REPORT

def print_gains(kv_vi, kv_vp, kv_vp_core, ends_vi, ends_vp, deck_ends_vp, window, core_frequency):
    """Prints K_V on vi and vp at the operating point and at both window ends, as the model takes them."""
    print(f"kv_vi_mhz_per_v = {kv_vi / 1e6:.1f}")
    print(f"kv_vp_mhz_per_v = {kv_vp / 1e6:.1f}")
    print(f"kv_vp_core_mhz_per_v = {kv_vp_core / 1e6:.1f}")
    print(f"kv_vi_low_mhz_per_v = {ends_vi[0] / 1e6:.1f}")
    print(f"kv_vi_high_mhz_per_v = {ends_vi[1] / 1e6:.1f}")
    print(f"kv_vp_low_mhz_per_v = {ends_vp[0] / 1e6:.1f}")
    print(f"kv_vp_high_mhz_per_v = {ends_vp[1] / 1e6:.1f}")
    print(f"note: the model takes K_V at vi = vmid - {window:.2f} V and vmid + {window:.2f} V from the oscillator "
          f"deck, on vp scaled by the whole core's reading over the deck's at the operating point "
          f"({kv_vp_core / kv_vp:.3f}), from {deck_ends_vp[0] / 1e6:.1f} and {deck_ends_vp[1] / 1e6:.1f} MHz/V")
    print(f"note: at vi_target_v the whole core's ring ran at {core_frequency / 1e6:.2f} MHz in the gain run")


def print_pumps(figures, c_i, c_p, places=("low", "operating", "high")):
    """The pump figures at each vi of the window, named by place."""
    if len(places) != len(figures):
        raise CalibrationError(f"{len(figures)} pump figures for the places {places}")
    for place, figure in zip(places, figures):
        print(f"note: pumps at vi = vmid {figure['offset']:+.4f} V ({place})")
        print(f"i_int_{place}_ua = {figure['i_int'] * 1e6:.3f}")
        print(f"i_int_boosted_{place}_ua = {figure['i_int'] * figure['boost'] * 1e6:.3f}")
        print(f"rp_ip_{place}_v = {figure['rp_ip']:.4f}")
        print(f"prop_cut_ratio_{place} = {figure['prop_cut']:.4f}")
        print(f"r_p_{place}_kohm = {figure['r_p'] / 1e3:.2f}")
    print(f"c_i_pf = {c_i * 1e12:.3f}")
    print(f"c_p_pf = {c_p * 1e12:.3f}")
