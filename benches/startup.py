#!/usr/bin/env python3
import argparse
import importlib.util
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import decks, measure, ngspice, rtl
from siclo.measure import MeasurementError

_spec = importlib.util.spec_from_file_location("isf_bench", ROOT / "benches" / "isf.py")
isf_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(isf_bench)

RTL = rtl.RTL
T_REFERENCE = 20e-9
RAMP = 1e-6
SEARCH_TRIALS = 4              # SEARCH_COUNT's trials 0 to 3 in siclo_ctrl
RATIOS = (12, 14, 16)
RELEASE_FALL = 0.2e-9
AFTER_RELEASE = 0.5e-6
TAIL = 1.5e-6                  # from vi_rst's fall to the end of the run
TOLERANCE = 1e-3
WINDOW = 100e-9                # ring edges counted before each reading
STEP = 20e-12

# The ring starts from its symmetric state, so p0 gets one 20 fC kick 0.1 us after the ramp in
# place of the noise that starts a real ring.
KICK = "ikick 0 p0 pulse(0 20u 1.1u 0.1n 0.1n 1n 1)"

OUTPUTS = ["v(vbp)", "v(xvtoi.tailgate)", "v(xvtoi.copygate)", "v(p1)", "v(n1)"]
SETTLED = {"vbp": "v(vbp)", "tailgate": "v(xvtoi.tailgate)", "copygate": "v(xvtoi.copygate)"}
RESULT = re.compile(r"^result (\S+) (\S+)\s*$", re.MULTILINE)


# SEQUENCE

def rtl_constants(text, names=("SETTLE_CYCLES", "TRIAL_CYCLES", "WINDOW_CYCLES", "TARGET_COUNT", "BAND_START")):
    return rtl.rtl_constants(text, names)


def search_times(constants, ramp=RAMP, period=T_REFERENCE):
    """Band search's start, the first trial's count window and the search's end, with reset
    released as the ramp ends. The reset synchroniser's two cycles are left out, so these are
    the earliest times."""
    start = ramp + constants["SETTLE_CYCLES"] * period
    count_start = start + constants["TRIAL_CYCLES"] * period
    count_end = count_start + constants["WINDOW_CYCLES"] * period
    trial = (constants["TRIAL_CYCLES"] + constants["WINDOW_CYCLES"]) * period
    return {"search_start": start, "first_count": (count_start, count_end),
            "counts": [(count_start + k * trial, count_end + k * trial) for k in range(SEARCH_TRIALS)],
            "search_end": start + SEARCH_TRIALS * trial}


# MEASUREMENTS

def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time {time.shape} and value {value.shape} must be equal one-dimensional arrays")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the waveform's times do not increase")
    return time, value


def settling_time(time, value, target, tolerance=TOLERANCE):
    """Time from which value stays within tolerance of target to the end of the record,
    interpolated where it last enters the band."""
    time, value = _record(time, value)
    if not (np.isfinite(target) and tolerance > 0):
        raise MeasurementError(f"target {target} and tolerance {tolerance} must be finite and positive")
    deviation = value - target
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError(f"{deviation[-1] * 1e3:+.3f} mV from the target at the record's end, "
                               f"outside {tolerance * 1e3:g} mV")
    bound = np.sign(deviation[last]) * tolerance
    fraction = (bound - deviation[last]) / (deviation[last + 1] - deviation[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def window_frequency(edges, end, span=WINDOW):
    """Mean frequency of the edges in the span that ends at end, from the first to the last, as
    a counter sees it while the ring is still speeding up."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("the edge times must be finite and increasing")
    inside = edges[(edges > end - span) & (edges <= end)]
    if inside.size < 3:
        raise MeasurementError(f"{inside.size} ring edges in the {span * 1e9:g} ns before "
                               f"{end * 1e6:.3f} us, too few for a frequency")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def divided_counts(edges, start, end, divide):
    """fb edges in the window from start to end with the ring's edges divided by divide, fewest
    and most over the divider's phases."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("the edge times must be finite and increasing")
    if not (isinstance(divide, int) and divide >= 1 and end > start):
        raise MeasurementError(f"divide by {divide} over {start:g} to {end:g} s is not a count window")
    inside = int(np.count_nonzero((edges > start) & (edges <= end)))
    if inside == 0:
        raise MeasurementError(f"no ring edges from {start * 1e6:.3f} to {end * 1e6:.3f} us")
    return inside // divide, -(-inside // divide)


def ring_frequency(time, difference, end, span=WINDOW):
    """Frequency from the rising zero crossings of p1 - n1 in the span that ends at end."""
    time, difference = _record(time, difference)
    return window_frequency(measure.crossings(time, difference, 0.0, "rise"), end, span)


def operating_point(text, names):
    """Node voltages echoed as 'result NAME VALUE' lines of an ngspice log."""
    found = {}
    for name, value in RESULT.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasurementError(f"operating point {name} is '{value}', not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"the operating point lacks {', '.join(missing)}")
    if not all(np.isfinite(found[name]) for name in names):
        raise MeasurementError(f"the operating point is not finite: {found}")
    return {name: found[name] for name in names}


# DECKS

# The logic holds copy_track high from reset until fallback settle ends, so through the whole run
# it is the tie cell's high output, which follows the supply as a flip-flop in reset would.
RING_VTOI = "* vi_rst and copy_track low, as in lock\nxvtoi vdd 0 vmid vmid vmid ibn_vtoi zero zero vbp vtoi"
STARTUP_VTOI = "* vi_rst from the bench, copy_track high\nxvtoi vdd 0 vmid vmid vmid ibn_vtoi vi_rst one vbp vtoi"


def held_body(band):
    """Full supply, vi_rst low, copy_track high and the band's code, for the operating point."""
    body = ngspice.substitute(isf_bench.RING, RING_VTOI, STARTUP_VTOI)
    return body + "vrst vi_rst 0 dc 0\n" + isf_bench.band_levels(band) + "\n"


def ramp_body(band, search_end):
    """Supply ramp with vi_rst, copy_track and the band's code following it, vi_rst falling at
    search_end."""
    body = ngspice.substitute(isf_bench.RING, "vsupply vdd 0 {vdd}", f"vsupply vdd 0 pwl(0 0 {RAMP:.4e} {{vdd}})")
    body = ngspice.substitute(body, RING_VTOI, STARTUP_VTOI)
    lines = [f"vrst vi_rst 0 pwl(0 0 {RAMP:.4e} {{vdd}} {search_end:.6e} {{vdd}} "
             f"{search_end + RELEASE_FALL:.6e} 0)"]
    lines += [f"vband{bit} band{bit} 0 " + (f"pwl(0 0 {RAMP:.4e} {{vdd}})" if band >> bit & 1 else "dc 0")
              for bit in range(3)]
    return body + "\n".join(lines + [KICK]) + "\n"


# RUN

def main():
    constants = rtl_constants(RTL.read_text())
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, choices=range(8), default=constants["BAND_START"],
                        help="ring band, by default band search's first")
    arguments = parser.parse_args()
    if not (os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST")):
        raise SystemExit("startup: no kit header from signoff; run through make startup or signoff sim")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "startup"))
    corner = isf_bench.Corner(os.environ.get("SIGNOFF_CORNER", "tt"), folder)
    times = search_times(constants)
    search_start, search_end = times["search_start"], times["search_end"]
    count_start, count_end = times["first_count"]
    release = search_end + AFTER_RELEASE
    stop = search_end + TAIL
    marks = {"start": decks.cpu_seconds()}

    # OPERATING POINT
    control = ["op"] + [f"let {name}_op = {node}" for name, node in SETTLED.items()]
    control += [f"echo result {name} $&{name}_op" for name in SETTLED]
    ngspice.run(corner.deck("startup operating point", held_body(arguments.band), control),
                "startup_op", corner.folder, {})
    held = operating_point((corner.folder / "startup_op.log").read_text(), list(SETTLED))
    marks["operating_point"] = decks.cpu_seconds()

    # START-UP
    control = [f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}", f"wrdata startup.txt {' '.join(OUTPUTS)}"]
    waves = ngspice.run(corner.deck("startup", ramp_body(arguments.band, search_end), control),
                        "startup", corner.folder, {"startup": (OUTPUTS, stop)})["startup"]
    marks["startup"] = decks.cpu_seconds()

    time = waves["time"]
    settled = {name: settling_time(time, waves[node], held[name]) for name, node in SETTLED.items()}
    difference = waves["v(p1)"] - waves["v(n1)"]
    final = ring_frequency(time, difference, stop)
    print(f"band = {arguments.band}")
    print(f"search_start_us = {search_start * 1e6:.3f}")
    print(f"search_end_us = {search_end * 1e6:.3f}")
    for name, value in held.items():
        print(f"{name}_op_v = {value:.5f}")
    for name, moment in settled.items():
        print(f"{name}_settled_us = {moment * 1e6:.3f}")
    print(f"settled_by_search_end = {int(max(settled.values()) <= search_end)}")
    print(f"ring_final_mhz = {final / 1e6:.3f}")
    for name, moment in (("search_start", search_start), ("search_end", search_end), ("after_release", release)):
        print(f"ring_{name}_pct = {(ring_frequency(time, difference, moment) / final - 1) * 100:+.3f}")
    first = ring_frequency(time, difference, count_end, count_end - count_start)
    print(f"ring_first_count_pct = {(first / final - 1) * 100:+.3f}")
    for trial, (start, end) in enumerate(times["counts"][1:], 1):
        mean = ring_frequency(time, difference, end, end - start)
        print(f"ring_trial{trial}_count_pct = {(mean / final - 1) * 100:+.3f}")

    # First trial's decision
    edges = measure.crossings(time, difference, 0.0, "rise")
    target = constants["TARGET_COUNT"]
    same = True
    for ratio in RATIOS:
        fewest, most = divided_counts(edges, count_start, count_end, ratio)
        expected = final * (count_end - count_start) / ratio
        same = same and (fewest >= target) == (most >= target) == (expected >= target)
        print(f"first_count_n{ratio}_min = {fewest}")
        print(f"first_count_n{ratio}_max = {most}")
        print(f"first_count_n{ratio}_settled = {expected:.2f}")
    print(f"first_trial_as_settled = {int(same)}")
    print(f"note: band {arguments.band} from a {RAMP * 1e6:g} us supply ramp, reset released as it ends, "
          f"vi_rst falling at band search's end, copy_track high throughout; each voltage within "
          f"{TOLERANCE * 1e3:g} mV of the operating point at the full supply, each ring frequency over "
          f"the {WINDOW * 1e9:g} ns before its moment and over the first trial's count window, "
          f"against the last {WINDOW * 1e9:g} ns of the run; first_count_nN over every divider phase against "
          f"{target} on target")
    decks.report_cpu(marks)


if __name__ == "__main__":
    decks.bench_main("startup", main)
