import numpy as np

from siclo import decks, measure, ngspice, pulse
from siclo.decks import SOURCE_RISE, Step, edges

SWEEP_SPACING = 6.4e-9
SWEEP_PULSES = 17
SWEEP_START = 10e-9
SETTLE_PERIODS = 2.0           # ring periods after a pulse before its crossings are read again
RING_TMAX = 10e-12

# CIRCUITS

# Ring with its buffers and dividers, and pulsegen on the ring's vr. vp is held at vmid and the
# PFD's and clock buffers' inputs are capacitors, so that the deck stays small.
RING = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
evi vi vi_offset vmid 0 1
vvi_offset vi_offset 0 dc 0
* copy_track low as in lock. Every run starts from its own operating point, so the copy is settled
xvtoi vdd 0 vi vmid vmid ibn_vtoi zero zero vbp vtoi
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

# RING for the walk, with divn's clock pins and spine as a capacitor. The counter does not reach
# the ring, whose frequency stays within 1 ppm of the whole deck's, and it costs half the deck's time.
WALK = ngspice.substitute(ngspice.substitute(RING, "xdivn vdd 0 half zero zero fb divn\n", "cw_divn_clk half 0 20f\n"),
                         "cw_fb fb 0 30f\n", "")

OUTPUTS = ["v(ref_source)", "v(inj)", "v(ref_pfd)", "v(fb)", "v(clk0)", "v(clk1)", "v(p1)", "v(n1)"]


WALK_OUTPUTS = [name for name in OUTPUTS if name != "v(fb)"]


def reference_pulse(vdd, delay, period):
    return (f"[ 0 {vdd} {delay:.6e} {SOURCE_RISE:.3e} {SOURCE_RISE:.3e} "
            f"{period / 2 - SOURCE_RISE:.6e} {period:.6e} ]")


# SWEEP

def sweep_step(bench, band, offset, period, pulses=SWEEP_PULSES, trim=8, outputs=OUTPUTS):
    """Pulses a whole number of ring periods plus 7/16 of one apart land on every sixteenth of the
    period in turn. Two strides come back within T/8, more than two pulses can pull, so the ring
    never locks to them as it did with 5/16 (three strides within T/16). The period must be the
    ring's own in this deck: at ff a period taken 0.75 % long made two strides come back within
    T/23, and the ring locked to the pulses."""
    cycles = max(1, round(SWEEP_SPACING / period))
    spacing = (cycles + 7 / 16) * period
    stop = SWEEP_START + pulses * spacing + 3e-9
    return Step("sweep", stop, outputs, {"band": band, "trim": trim, "inj_en": 1},
                [f"alter vvi_offset dc = {offset:.6f}",
                 f"alter @vref[pulse] = {reference_pulse(bench.vdd, SWEEP_START, spacing)}"])


def ring_crossings(wave):
    return pulse.rising_differential(wave["time"], wave["v(p1)"], wave["v(n1)"])


def pulse_centres(wave, vdd, start, crossings, period):
    """Centres of the pulses after start that leave enough crossings after them to be read."""
    rise = edges(wave, "v(inj)", vdd, "rise")
    fall = edges(wave, "v(inj)", vdd, "fall")
    rise = rise[rise > start]
    fall = np.array([fall[fall > edge][0] for edge in rise if np.any(fall > edge)])
    centres = 0.5 * (rise[:fall.size] + fall)
    return centres[centres < crossings[-1] - (SETTLE_PERIODS + 2) * period]


def pulse_steps(wave, vdd, start):
    """Positions and phase steps of the pulses of a run whose first reference edge is at start, the
    ring's period before them, and the clean crossings that period comes from."""
    crossings = ring_crossings(wave)
    clean = crossings[(crossings > 5e-9) & (crossings < start)]
    period = 1 / measure.frequency(clean)
    centres = pulse_centres(wave, vdd, start, crossings, period)
    positions, steps = pulse.ring_phase(crossings[crossings > 5e-9], centres, period, SETTLE_PERIODS * period)
    return positions, steps, period, clean


def clock_steps(wave, vdd, start, period):
    """How far each pulse read by pulse_steps moves the clk1 edge of the crossing under it, which
    div2 and divn carry on to fb."""
    crossings = ring_crossings(wave)
    centres = pulse_centres(wave, vdd, start, crossings, period)
    clock = edges(wave, "v(clk1)", vdd, "rise")
    steps, _ = pulse.launch_steps(crossings[crossings > 5e-9], clock[clock > 5e-9], centres, period,
                                  SETTLE_PERIODS * period)
    return steps


# FINE SWEEP

FINE_PULSES = 12
FINE_START = 12e-9


def fine_step(bench, band, offset, clean, period, neutral, centre, trim=8, first=-1.5, stride=0.2,
              pulses=FINE_PULSES, stem="fine"):
    """A run whose pulses walk through the neutral point in small steps.

    The run starts as the sweep did, so the ring's crossings before its first pulse follow the
    sweep's clean crossings. The first pulse lands first T/32 from the sweep's neutral point and
    each next one stride T/32 later against the free ring, less the step that the pulse before it
    caused. Near the neutral point a pulse moves the ring by about beta times its offset, so the
    offsets settle towards stride T/32 / beta. Walks of a sine and of a clipped line with beta 0.1
    to 0.4, started 1.5 T/32 before the neutral point with a stride of 0.2 and up to 30 ps off at
    800 MHz, put at least two pulses within T/32 on each side."""
    reach = period / 32
    cycles = int(np.ceil(SWEEP_SPACING / period))
    spacing = cycles * period + stride * reach
    index = np.arange(clean.size)
    slope, intercept = np.polyfit(index, clean, 1)
    turn = int(np.ceil((FINE_START - intercept) / slope))
    placed = intercept + turn * slope + neutral + first * reach
    delay = placed - centre - SOURCE_RISE / 2
    stop = delay + pulses * spacing + 6e-9
    step = Step(stem, stop, WALK_OUTPUTS, {"band": band, "trim": trim, "inj_en": 1},
                [f"alter vvi_offset dc = {offset:.6f}",
                 f"alter @vref[pulse] = {reference_pulse(bench.vdd, delay, spacing)}"])
    return step, delay


# FAR WALK
# A reference 50 ps late puts the pulse about 30 to 60 ps past the neutral point. The fine walk's
# pulses settle short of there, because the ring follows them, so a second walk with a longer
# stride carries its pulses through that part, where the sweep leaves a gap of up to T/16. Its
# steps and clock steps serve the model's phase response only: beta stays the slope of the sweep
# and fine walk at the neutral point.
FAR_PULSES = 8
FAR_FIRST = 0.5                # first pulse this many T/32 past the neutral point
FAR_STRIDE = 0.6               # each next one this many T/32 later against the free ring


def relative_response(response):
    """The measured steps against the pulse's place past the neutral point, all in seconds, wrapped
    into one period around it and sorted, as triples for the model: the place, the ring's phase
    step, and the step of the clock edge of the crossing under the pulse, which fb carries."""
    positions = np.concatenate([response["positions"], response.get("far_positions", [])])
    steps = np.concatenate([response["steps"], response.get("far_steps", [])])
    launches = np.concatenate([response["launches"], response.get("far_launches", [])])
    period = response["period"]
    if positions.size < 8 or positions.shape != steps.shape or positions.shape != launches.shape:
        raise measure.MeasurementError(f"{positions.size} positions, {steps.size} steps and {launches.size} clock "
                                       "steps make no phase response")
    values = np.concatenate([positions, steps, launches, [period, response["neutral"]]])
    if not np.all(np.isfinite(values)) or not period > 0:
        raise measure.MeasurementError("the phase response holds a value that is not finite")
    places = (positions - response["neutral"] + period / 2) % period - period / 2
    order = np.argsort(places, kind="stable")
    places, steps, launches = places[order], steps[order], launches[order]
    kept = np.concatenate([[True], np.diff(places) > 0])
    return tuple((float(x), float(y), float(z)) for x, y, z in zip(places[kept], steps[kept], launches[kept]))


# PHASE RESPONSE AT ONE CODE

PERIOD_STOP = 16e-9
PERIOD_SETTLE = 8e-9
UNREAD_MARGIN = 20e-12


def before_unread_pulse(wave, vdd):
    """The wave up to the rise of the first pulse too near its end to be read. The reference runs
    on past the last pulse read, and the crossings that the last one is read from would otherwise
    include the next pulse's step."""
    crossings = ring_crossings(wave)
    rise = edges(wave, "v(inj)", vdd, "rise")
    fall = edges(wave, "v(inj)", vdd, "fall")
    if crossings.size < 2 or rise.size == 0:
        return wave
    period = float(np.median(np.diff(crossings)))
    ends = [fall[fall > edge][0] if np.any(fall > edge) else np.inf for edge in rise]
    unread = rise[0.5 * (rise + np.array(ends)) >= crossings[-1] - (SETTLE_PERIODS + 2) * period]
    if unread.size == 0:
        return wave
    keep = wave["time"] < unread[0] - UNREAD_MARGIN
    return {name: values[keep] for name, values in wave.items()}


def phase_response(bench, band, offset, trim, centre, name="response", ic=None, far=False):
    """The pulse's phase step against its position on the ring at one trim code, measured as the
    pulse bench measures it: the ring's own period in this deck from a free run, then the sweep over
    one period and the walk through its rising zero. centre is the code's delay from the reference
    edge to the pulse centre. Unlike the pulse bench, it reads no crossing after an unread pulse. Returns the positions and steps of every pulse, the period, the
    neutral point and beta; with far, also the far walk's positions and steps, and the step of the
    clk1 edge of the crossing under each pulse."""
    # Every run is on the walk's deck, since no figure here reads fb
    ic = ic or decks.ring_start("", bench.vdd)
    free = Step("period", PERIOD_STOP, ["v(p1)", "v(n1)"], {"band": band, "trim": trim},
                [f"alter vvi_offset dc = {offset:.6f}"])
    wave = bench.session(f"{name}_period", WALK, [free], ic=ic, tmax=RING_TMAX)["period"]
    crossings = ring_crossings(wave)
    free_period = 1 / measure.frequency(crossings[crossings > PERIOD_SETTLE])

    sweep = sweep_step(bench, band, offset, free_period, trim=trim, outputs=WALK_OUTPUTS)
    wave = bench.session(f"{name}_sweep", WALK, [sweep], ic=ic, tmax=RING_TMAX)["sweep"]
    read = before_unread_pulse(wave, bench.vdd)
    positions, steps, period, clean = pulse_steps(read, bench.vdd, SWEEP_START)
    # The clock steps serve the model, which only the far walk's caller builds
    launches = clock_steps(read, bench.vdd, SWEEP_START, period) if far else np.array([])
    guess = pulse.rising_zero(positions, steps)

    fine, start = fine_step(bench, band, offset, clean, period, guess, centre, trim=trim)
    wave = bench.session(f"{name}_fine", WALK, [fine], ic=ic, tmax=RING_TMAX)["fine"]
    read = before_unread_pulse(wave, bench.vdd)
    fine_positions, fine_steps, _, _ = pulse_steps(read, bench.vdd, start)
    positions = np.concatenate([positions, fine_positions])
    steps = np.concatenate([steps, fine_steps])
    if far:
        launches = np.concatenate([launches, clock_steps(read, bench.vdd, start, period)])
    neutral, beta = pulse.neutral_point(positions, steps, period)
    found = {"positions": positions, "steps": steps, "launches": launches, "period": period, "neutral": neutral,
             "beta": beta, "trim": trim}
    if far:
        step, start = fine_step(bench, band, offset, clean, period, neutral, centre, trim=trim, first=FAR_FIRST,
                                stride=FAR_STRIDE, pulses=FAR_PULSES, stem="far")
        wave = bench.session(f"{name}_far", WALK, [step], ic=ic, tmax=RING_TMAX)["far"]
        read = before_unread_pulse(wave, bench.vdd)
        found["far_positions"], found["far_steps"], _, _ = pulse_steps(read, bench.vdd, start)
        found["far_launches"] = clock_steps(read, bench.vdd, start, period)
    return found
