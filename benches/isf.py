#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from siclo import isf, measure, ngspice, noise
from siclo.isf import IsfError
from siclo.measure import MeasurementError
from siclo.noise import NoiseError
from siclo.waveform import WaveformError

BLOCKS = ["bias", "vtoi", "ring", "outbuf"]
KIT_CELLS = ["sky130_fd_sc_hd__conb_1"]
F_TARGET = 800e6
KICKS = 32
KICK_SPACING = 6            # ring periods from one kick to the next
KICK_CHARGE = 5e-15
KICK_WIDTH = 10e-12
BIAS_POINTS = 16
STEPS_PER_CYCLE = 200
BAND_SEGMENT = 20e-9
RING_NODES = ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]

# At the default tolerances the crossing times wander by tenths of a picosecond, as much as a
# kick of a few fC moves them.
KICK_OPTIONS = "reltol=1e-4 trtol=1"

# The clock loads are the input capacitance of clkbuf_16 in the kit's Liberty data, 7.4 fF at every
# corner. Two clkbuf_16 cells whose outputs drive nothing were 80 of the deck's 260 devices.
RING = """vsupply vdd 0 {vdd}
xtie 0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1
xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
* vi_rst and copy_track low, as in lock
xvtoi vdd 0 vmid vmid vmid ibn_vtoi zero zero vbp vtoi
xring vdd 0 vbp band0 band1 band2 zero p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xbuf0 vdd 0 p0 n0 clk0 outbuf
xbuf1 vdd 0 p1 n1 clkdiv outbuf
xbuf2 vdd 0 p2 n2 clk90 outbuf
xbuf3 vdd 0 p3 n3 dummy outbuf
cload0 clk0 0 7.4f
cload90 clk90 0 7.4f
cwire0 clk0 0 100f
cwire90 clk90 0 100f
cdiv clkdiv 0 10f
cdummy dummy 0 2f
cw_vbp vbp 0 20f
xpg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


class Corner:
    """Kit header, supply and block netlist of one corner, from the sign-off tool's environment."""

    def __init__(self, name, folder, blocks=BLOCKS):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)

        # A header built here would miss the tool's start-up file, which moved the ss band
        # frequencies by 0.2 to 0.45 MHz, so a run outside the tool stops.
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (header and netlist):
            raise SystemExit("isf: no kit header from signoff; run through make isf, make jitter or signoff sim")
        self.header = Path(header)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
        self.name = os.environ.get("SIGNOFF_CORNER", name)
        if self.vdd <= 0:
            raise SystemExit("isf: the corner's supply is not known")
        leaf = Path(netlist).read_text()
        missing = [block for block in blocks if block.lower() not in ngspice.subcircuits(leaf)]
        if missing:
            raise SystemExit(f"isf: the bench's netlist lacks {', '.join(missing)}")

        kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        if not kit.is_file():
            raise SystemExit(f"isf: the kit's cell netlist is missing ({kit})")
        self.netlist = self.folder / "isf_blocks.spice"
        self.netlist.write_text(ngspice.compose_netlist(leaf, {}, kit.read_text(), KIT_CELLS))

    def deck(self, title, body, control, options=""):
        return "\n".join([f"* siclo isf: {title}", f".include {self.header}", f".include {self.netlist}", "",
                          body.replace("{vdd}", f"{self.vdd}"), f".options method=trap {options}", "",
                          ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                          "set numdgt=15", *control, ".endc", ".end", ""])


def band_levels(band):
    return "\n".join(f"vband{bit} band{bit} 0 dc {'{vdd}' if band >> bit & 1 else 0}" for bit in range(3))


def ring_start(vdd):
    shares = [0.5 + 0.5 * np.sin(-k * np.pi / 4) for k in range(4)]
    shares[0] += 0.05
    return ".ic " + " ".join(f"v(p{k})={vdd * s:.3f} v(n{k})={vdd * (1 - s):.3f}" for k, s in enumerate(shares))


# BAND

def band_frequencies(corner):
    """Every band's frequency with vi = vp = vmid, from one transient that steps the code."""
    sources = []
    for bit in range(3):
        levels = []
        for band in range(8):
            level = corner.vdd if band >> bit & 1 else 0.0
            start = band * BAND_SEGMENT
            levels += [f"{start + 1e-12:.6e} {level}", f"{start + BAND_SEGMENT:.6e} {level}"]
        sources.append(f"vband{bit} band{bit} 0 pwl(0 0 {' '.join(levels)})")
    stop = 8 * BAND_SEGMENT
    body = RING + "\n".join(sources) + "\n" + ring_start(corner.vdd)
    control = [f"tran 10p {stop:.4e} 0 10p", "wrdata bands.txt v(p1) v(n1)"]
    waves = ngspice.run(corner.deck("bands", body, control), "bands", corner.folder,
                        {"bands": (["v(p1)", "v(n1)"], stop)})["bands"]
    rising = measure.crossings(waves["time"], waves["v(p1)"] - waves["v(n1)"], 0.0, "rise")
    found = []
    for band in range(8):
        start, end = band * BAND_SEGMENT + 8e-9, (band + 1) * BAND_SEGMENT
        found.append(measure.frequency(rising[(rising > start) & (rising < end)]))
    return np.array(found)


# KICKS

def kick_times(frequency, lead):
    period = 1 / frequency
    return lead + np.arange(KICKS) * KICK_SPACING * period + np.arange(KICKS) / KICKS * period


def kick_source(times):
    current = KICK_CHARGE / KICK_WIDTH
    edge = 1e-12
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {current:.6e}",
                   f"{start + KICK_WIDTH - edge:.6e} {current:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return f"ikick 0 p1 pwl({' '.join(points)})"


def advance_of_kick(rising, falling, start, period):
    """Phase advance from one kick: crossings after it against those before it, carried on."""
    shifts = []
    for edges in (rising, falling):
        before = edges[(edges > start - 3.6 * period) & (edges < start - 0.05 * period)]
        after = edges[(edges > start + 2.0 * period) & (edges < start + 4.6 * period)]
        if before.size < 3 or after.size < 2:
            raise IsfError(f"too few crossings around the kick at {start * 1e9:.3f} ns")
        slope, offset = np.polyfit(np.arange(before.size), before, 1)
        steps = np.round((after - before[-1]) / slope)
        predicted = before[-1] + steps * slope
        shifts.append(isf.phase_shift(predicted, after, slope))
    return float(np.mean(shifts))


def kick_phase(rising, start, period):
    last = rising[rising < start][-1]
    return 2 * np.pi * ((start + KICK_WIDTH / 2 - last) / period % 1.0)


def measure_isf(corner, band, frequency):
    period = 1 / frequency
    lead = 15e-9
    times = kick_times(frequency, lead)
    stop = times[-1] + (KICK_SPACING - 1) * period
    step = period / STEPS_PER_CYCLE
    body = RING + band_levels(band) + "\n" + kick_source(times) + "\n" + ring_start(corner.vdd)
    outputs = ["v(p1)", "v(n1)", "v(vr)"] + [f"v({node})" for node in RING_NODES if node not in ("p1", "n1")]
    control = [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}", f"wrdata kicks.txt {' '.join(outputs)}"]
    waves = ngspice.run(corner.deck("kicks", body, control, KICK_OPTIONS), "kicks", corner.folder,
                        {"kicks": (outputs, stop)})["kicks"]

    difference = waves["v(p1)"] - waves["v(n1)"]
    rising = measure.crossings(waves["time"], difference, 0.0, "rise")
    falling = measure.crossings(waves["time"], difference, 0.0, "fall")
    free = rising[(rising > lead - 5 * period) & (rising < lead)]
    period = float(np.mean(np.diff(free)))
    phases = [kick_phase(rising, start, period) for start in times]
    advances = [advance_of_kick(rising, falling, start, period) for start in times]

    # q_max from the node's capacitance, read as the kick's own voltage step near the swing's top
    capacitance = node_capacitance(waves, times, period)
    swing = float(np.ptp(waves["v(p1)"][waves["time"] > lead - 5 * period]))
    q_max = capacitance * swing
    phases, curve = isf.from_kicks(phases, advances, KICK_CHARGE, q_max)
    bias = bias_points(waves, free[-2], period)
    return phases, curve, q_max, capacitance, swing, period, bias


def node_capacitance(waves, times, period):
    """C of p1 from the step that each kick leaves, less the slope that runs through it."""
    estimates = []
    time, voltage = waves["time"], waves["v(p1)"]
    for start in times:
        before = np.interp(start - 2e-12, time, voltage)
        after = np.interp(start + KICK_WIDTH + 2e-12, time, voltage)
        slope_before = (before - np.interp(start - 12e-12, time, voltage)) / 10e-12
        slope_after = (np.interp(start + KICK_WIDTH + 12e-12, time, voltage) - after) / 10e-12
        jump = after - before - 0.5 * (slope_before + slope_after) * (KICK_WIDTH + 4e-12)
        if jump > 0:
            estimates.append(KICK_CHARGE / jump)
    if len(estimates) < KICKS // 4:
        raise IsfError("the kicks leave no voltage step to read the node's capacitance from")
    # Kicks on a steep edge read the step worst, so the larger half is kept
    estimates = np.sort(estimates)
    return float(np.median(estimates[len(estimates) // 2:]))


def bias_points(waves, start, period):
    """Ring node voltages at BIAS_POINTS phases of one cycle, phase 0 at p1 - n1 rising through zero."""
    moments = start + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    points = []
    for moment in moments:
        values = {node: float(np.interp(moment, waves["time"], waves[f"v({node})"])) for node in RING_NODES}
        values["vr"] = float(np.interp(moment, waves["time"], waves["v(vr)"]))
        points.append(values)
    return points


# RING NOISE AT THE BIAS POINTS

HELD = """vsupply vdd 0 {vdd}
xtie 0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1
xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
* vi_rst and copy_track low, as in lock
xvtoi vdd 0 vmid vmid vmid ibn_vtoi zero zero vbp vtoi
xring vdd 0 vbp band0 band1 band2 zero p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xbuf0 vdd 0 p0 n0 clk0 outbuf
xbuf1 vdd 0 p1 n1 clkdiv outbuf
xbuf2 vdd 0 p2 n2 clk90 outbuf
xbuf3 vdd 0 p3 n3 dummy outbuf
cw_vbp vbp 0 20f
xpg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
hsense sense 0 vhold_p1 1
"""


def ring_noise(corner, band, bias):
    """Noise current into p1 (A^2/Hz) at each bias point, with every ring node held at its value.
    The current-controlled source reads the holding source's current without adding noise."""
    first = bias[0]
    holds = [f"vhold_{node} {node} 0 dc {first[node]:.6f}{' ac 1' if node == 'p0' else ''}" for node in RING_NODES + ["vr"]]
    body = HELD + band_levels(band) + "\n" + "\n".join(holds)
    control = []
    for index, point in enumerate(bias):
        control += [f"alter vhold_{node} dc = {point[node]:.6f}" for node in RING_NODES + ["vr"]]
        # Each noise run leaves its spectrum in noise1, noise3, ... and its total in the plot after
        control += ["noise v(sense) vhold_p0 dec 10 1e3 1e10", f"setplot noise{2 * index + 1}",
                    f"wrdata noise{index}.txt onoise_spectrum"]
    deck = corner.deck("ring noise", body, control)
    # KLU is left off here, because it breaks .noise
    ngspice.run(deck, "ring_noise", corner.folder, {})
    spectra = [noise.read_spectrum(corner.folder / f"noise{index}.txt", "onoise_spectrum")
               for index in range(len(bias))]
    frequencies = spectra[0][0]
    density = np.array([values ** 2 for _, values in spectra])
    return frequencies, density


def split_density(frequencies, density, low=10e3, high=1e9):
    """White density and flicker coefficient (A^2, the 1/f part at 1 Hz) of each bias point."""
    white = np.array([np.interp(np.log(high), np.log(frequencies), row) for row in density])
    at_low = np.array([np.interp(np.log(low), np.log(frequencies), row) for row in density])
    return white, np.maximum(at_low - white, 0.0) * low


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def run(corner_name, folder):
    corner = Corner(corner_name, folder)
    frequencies = band_frequencies(corner)
    band = int(np.argmin(abs(frequencies - F_TARGET)))
    phases, curve, q_max, capacitance, swing, period, bias = measure_isf(corner, band, frequencies[band])
    noise_frequencies, density = ring_noise(corner, band, bias)
    white, flicker = split_density(noise_frequencies, density)
    bias_phases = np.arange(BIAS_POINTS) * 2 * np.pi / BIAS_POINTS
    white_at = np.interp(phases, bias_phases, white, period=2 * np.pi)
    flicker_at = np.interp(phases, bias_phases, flicker, period=2 * np.pi)
    record = isf.save(Path(folder) / "isf.json", phases, curve, q_max, {
        "corner": corner.name, "band": band, "f_ring_hz": 1 / period, "node": "p1",
        "node_capacitance_f": capacitance, "swing_v": swing, "kick_charge_c": KICK_CHARGE,
        "q_max_convention": "node capacitance times the peak-to-peak swing",
        "noise_white_a2_per_hz": list(map(float, white_at)),
        "noise_flicker_a2": list(map(float, flicker_at)),
        "band_frequencies_hz": list(map(float, frequencies))})
    return record


def plot(record, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(np.degrees(record["phases_rad"]), record["isf"], "o-", markersize=3)
    axis.axhline(record["gamma_dc"], color="grey", linestyle="--", label=f"DC {record['gamma_dc']:.3f}")
    axis.set_xlabel("phase after p1 - n1 rises through zero (deg)")
    axis.set_ylabel("ISF of p1")
    axis.set_title(f"ring ISF, {record['corner']}, band {record['band']}, estimate from kicks")
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main():
    argparse.ArgumentParser().parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "isf"))
    record = run(os.environ.get("SIGNOFF_CORNER", "tt"), folder)
    plot(record, folder / "isf.png")
    print(f"gamma_dc = {record['gamma_dc']:.4f}")
    print(f"gamma_rms = {record['gamma_rms']:.4f}")
    print(f"gamma_dc_over_rms = {record['gamma_dc'] / record['gamma_rms']:.4f}")
    print(f"q_max_fc = {record['q_max_c'] * 1e15:.2f}")
    print(f"f_ring_mhz = {record['f_ring_hz'] / 1e6:.1f}")
    print(f"band = {record['band']}")
    print(f"note: ISF of p1 from {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC in one transient; "
          f"written to {folder / 'isf.json'} and {folder / 'isf.png'}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, WaveformError, MeasurementError, IsfError, NoiseError) as error:
        print(f"cpu_minutes = {cpu_minutes():.2f}")
        print(f"isf: {error}", file=sys.stderr)
        sys.exit(1)
