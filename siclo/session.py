import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from siclo import measure, ngspice, presets, registers
from siclo.presets import CalibrationError

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = ["bias", "pulsegen", "pfd", "cp_int", "drift", "cp_prop", "vtoi", "ring", "outbuf", "div2", "divn"]
KIT_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__inv_2",
             "sky130_fd_sc_hd__buf_2"]

F_REFERENCE = 50e6
T_REFERENCE = 1 / F_REFERENCE
RATIO = 16
F_TARGET = RATIO * F_REFERENCE
STEPS_PER_CYCLE = 50
TMAX = 1 / (F_TARGET * STEPS_PER_CYCLE)
# The whole core needs a finer step than the ring's frequency does, because the pulse, PFD and
# divider edges set the loop's charge and timing. At 25 ps the injection pulse came out 5 ps
# narrow and fb 10 to 20 ps a cycle off a 5 ps run, at 10 ps within 1.5 ps.
CORE_TMAX = 10e-12
ICP_I, ICP_P = registers.pump_codes()   # the chip's reset value, the same at every corner
RATIO_CODE = registers.ratio_code()
TRIM_CODES = 16
SOURCE_RISE = 100e-12          # reference edge, 50 % point is half of it after the pulse delay
STEP = 50e-12                  # the transistor run's phase step of the reference
UNMOVED_CYCLES = 2
FIT_OFFSET = 100e-12           # pump-off runs start this far from alignment
FIT_CYCLES = 5
FREE_CYCLES = 5
# The replica's unused trim units float on their switches' junctions, and the first reference
# edge after power-up pumps them below ground, so that edge reaches ref_pfd 45 to 70 ps late. A
# transistor run therefore starts with one short reference pulse, which falls before the
# retiming flip-flop is clocked and so never reaches ref_pfd or the PFD.
PRIME_START = 0.3e-9
PRIME_WIDTH = 0.8e-9           # flat top; the unit loads need the full swing of tn
PRIME_END = PRIME_START + PRIME_WIDTH + 2 * SOURCE_RISE
PRIME_CLEARANCE = 2e-9         # before the first placed edge, for vrr to recover from the prime

# At ngspice's default tolerances a 50 ps step misplaced pulse edges by up to 57 ps. These
# options keep edge times within 1 ps of a 5 ps step run, at about twice the default cost.
EDGE_OPTIONS = "reltol=1e-4 trtol=1"

# CIRCUITS

CODE_PINS = ["band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3",
             "icp_i0", "icp_i1", "icp_i2", "icp_p0", "icp_p1", "icp_p2", "ratio0", "ratio1",
             "inj_en", "cp_en", "cpi_hold", "vi_rst", "drift_rst"]

LOADS = """xload0 clk0 0 0 vdd vdd load0 sky130_fd_sc_hd__clkbuf_16
xload90 clk90 0 0 vdd vdd load90 sky130_fd_sc_hd__clkbuf_16
cwire0 clk0 0 100f
cwire90 clk90 0 100f
"""

CORE = """xcore vdd 0 ref band0 band1 band2 trim0 trim1 trim2 trim3
+ icp_i0 icp_i1 icp_i2 icp_p0 icp_p1 icp_p2 ratio0 ratio1
+ inj_en cp_en cpi_hold vi_rst drift_rst clk0 clk90 fb drift siclo_core
""" + LOADS

# Ring with its V-to-I, buffers, divider load and proportional pump (off, so vp sits at its rest)
OSCILLATOR = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
evi vi vi_offset vmid 0 1
vvi_offset vi_offset 0 dc 0
xcp_prop vdd 0 zero one zero one icp_p0 icp_p1 icp_p2 cp_en vmid ibn_cpp vp cp_prop
xvtoi vdd 0 vi vp vmid ibn_vtoi vbp vtoi
xring vdd 0 vbp band0 band1 band2 zero p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xbuf0 vdd 0 p0 n0 clk0 outbuf
xbuf1 vdd 0 p1 n1 clk1 outbuf
xbuf2 vdd 0 p2 n2 clk90 outbuf
xbuf3 vdd 0 p3 n3 spare outbuf
xdiv2 vdd 0 clk1 half div2
cw_vbp vbp 0 20f
cw_vp vp 0 10f
ivp_test 0 vp dc 0
cw_clk1 clk1 0 10f
cw_half half 0 10f
xdiode_pg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_cpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
""" + LOADS

# Pulse generator with its loads; the ring's mirror is off, so its switch is a quiet load
PULSE = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
xpulsegen vdd 0 ref trim0 trim1 trim2 trim3 inj_en ibn_pg vr inj ref_pfd pulsegen
xring vdd 0 vdd zero zero zero inj p0 n0 p1 n1 p2 n2 p3 n3 vr ring
xpfd vdd 0 ref_pfd zero up upb dn dnb pfd
xdrift vdd 0 vmid vmid one ref_pfd drift drift
cw_inj inj 0 20f
cw_ref_pfd ref_pfd 0 20f
xdiode_cpi ibn_cpi ibn_cpi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_cpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_vtoi ibn_vtoi ibn_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
"""

# PFD, integral pump and drift sensor, with fb late by the skew at the PFD inputs
SENSOR = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
vref_edge ref_edge 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vfb_edge fb_edge 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xref_buffer ref_edge 0 0 vdd vdd ref_pfd sky130_fd_sc_hd__buf_2
xfb_buffer fb_edge 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2
xdrift_clk ref_edge 0 0 vdd vdd drift_clk sky130_fd_sc_hd__inv_2
vreset sensor_reset 0 pwl(0 {vdd} 24n {vdd} 24.1n 0)
xpfd vdd 0 ref_pfd fb up upb dn dnb pfd
xcp_int vdd 0 up upb dn dnb icp_i0 icp_i1 icp_i2 one one cpi_hold zero vmid ibn_cpi vi sense cp_int
xdrift vdd 0 sense vmid sensor_reset drift_clk drift drift
cw_ref_pfd ref_pfd 0 20f
cw_fb fb 0 20f
cw_vi vi 0 10f
cw_sense sense 0 5f
cw_drift_clk drift_clk 0 10f
xdiode_pg ibn_pg ibn_pg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_cpp ibn_cpp ibn_cpp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
xdiode_vtoi ibn_vtoi ibn_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
"""


def step_pulse(vdd, start, step=STEP, rise=SOURCE_RISE):
    """Pulse fields of a source in series with the reference that moves its rising or falling
    edges from start on by step, start being where the first edge to move begins. The difference between two equal ramps step apart is a trapezoid
    of vdd step / rise, so the sum keeps straight edges of the reference's own rise time. start
    is a number or a control variable ($name)."""
    if not 0 < step <= rise:
        raise ValueError(f"a reference step of {step:.3g} s must be positive and at most the rise time {rise:.3g} s")
    start = start if isinstance(start, str) else f"{start:.6e}"
    return (f"0 {vdd * step / rise:.6g} {start} {step:.4e} {step:.4e} {rise - step:.4e} {T_REFERENCE:.6e}")


def prime_pulse(vdd, start=PRIME_START, width=PRIME_WIDTH, rise=SOURCE_RISE):
    """Pulse fields of the single short pulse that a transistor run's reference starts with."""
    if start < 0 or width <= 0:
        raise ValueError(f"a prime pulse at {start:.3g} s of width {width:.3g} s can't be built")
    return f"0 {vdd} {start:.4e} {rise:.4e} {rise:.4e} {width:.4e} 1"


def cpu_seconds():
    """CPU time of this process and of every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def code_levels(codes):
    fields = {"band": (codes.get("band", 0), 3), "trim": (codes.get("trim", 8), 4),
              "icp_i": (ICP_I, 3), "icp_p": (ICP_P, 3), "ratio": (RATIO_CODE, 2)}
    levels = {}
    for field, (value, width) in fields.items():
        if not 0 <= value < 1 << width:
            raise ValueError(f"{field} code {value} does not fit in {width} bits")
        for bit in range(width):
            levels[f"{field}{bit}"] = (value >> bit) & 1
    levels.update(inj_en=codes.get("inj_en", 0), cp_en=codes.get("cp_en", 0),
                  cpi_hold=codes.get("cpi_hold", 0), vi_rst=0, drift_rst=1)
    return levels


def edges(waves, node, vdd, edge="rise"):
    return measure.crossings(waves["time"], waves[node], vdd / 2, edge)


def ring_start(prefix, vdd, rotation=0):
    """A running ring's phases, stage k at sin(angle - k 45 deg), so that it needs no start-up."""
    angle = rotation * np.pi / 4
    shares = [0.5 + 0.5 * np.sin(angle - k * np.pi / 4) for k in range(4)]
    shares[rotation % 4] += 0.05     # off the zero crossing, so it starts one way
    return ".ic " + " ".join(f"v({prefix}p{k})={vdd * share:.3f} v({prefix}n{k})={vdd * (1 - share):.3f}"
                             for k, share in enumerate(shares))


# SESSIONS

class Step:
    """One transient of a session: source changes, the run, and what it writes."""

    def __init__(self, stem, stop, outputs, codes=None, changes=(), after=(), stop_text=None):
        self.stem = stem
        self.stop = stop
        self.stop_text = stop_text or f"{stop:.6e}"   # a control variable when the run's end is set in ngspice
        self.outputs = outputs
        self.codes = codes or {}
        self.changes = list(changes)
        self.after = list(after)


class Bench:
    """Netlists and supply of one corner, and the count of runs and time points made with them.

    step_scale multiplies every maximum time step, so that a whole bench can be rerun at half
    its step to show that its edge times hold."""

    def __init__(self, folder, header, netlist, vdd, pfd_is_transistors=True, core=None, step_scale=1.0):
        if vdd <= 0 or step_scale <= 0:
            raise ValueError(f"vdd {vdd} and step scale {step_scale} must be positive")
        self.pfd_is_transistors = pfd_is_transistors
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.core = core or ROOT / "circuits" / "siclo_core.spice"
        self.vdd = vdd
        self.step_scale = step_scale
        self.runs = 0
        self.points = 0

    def reference(self, delay):
        return (f"0 {self.vdd} {delay:.6e} {SOURCE_RISE:.3e} {SOURCE_RISE:.3e} "
                f"{T_REFERENCE / 2 - SOURCE_RISE:.6e} {T_REFERENCE:.6e}")

    def deck(self, name, body, steps, ic="", tmax=TMAX, tied=None, reference_delay=1.0, options="", stepped=False,
             primed=False):
        """Deck text that runs every step in one ngspice process, so that the netlist is expanded once.

        tied holds codes taken from the kit's tie cells for the whole session; otherwise each
        code pin is a source that the steps alter."""
        if not steps:
            raise ValueError(f"session {name} has no steps")
        tmax *= self.step_scale
        lines = [f"* siclo loop: {name}",
                 f".include {self.header}", f".include {self.netlist}", f".include {self.core}", "",
                 f"vsupply vdd 0 {self.vdd}"]
        ground = "0"
        if primed:
            ground = "ref_prime"
            lines.append(f"vprime ref_prime 0 pulse({prime_pulse(self.vdd)})")
        if stepped:
            # Two more sources in series move chosen reference edges later, held off until altered
            lines += [f"vref ref_base {ground} pulse({self.reference(reference_delay)})",
                      f"vstep_rise ref_base ref_rise pulse({step_pulse(self.vdd, 1.0)})",
                      f"vstep_fall ref_source ref_rise pulse({step_pulse(self.vdd, 1.0)})"]
        else:
            lines.append(f"vref ref_source {ground} pulse({self.reference(reference_delay)})")
        lines += ["rref ref_source ref 50",
                  "xtie 0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1"]
        if tied is not None:
            level = code_levels(tied)
            lines += [f"vtie_{pin} {pin} {'one' if level[pin] else 'zero'} dc 0" for pin in CODE_PINS]
        else:
            first = code_levels(steps[0].codes)
            lines += [f"vcode_{pin} {pin} 0 dc {self.vdd * first[pin]}" for pin in CODE_PINS]
        lines += ["", body.replace("{vdd}", f"{self.vdd}"), ic, f".options method=trap {options}", "",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]

        current = code_levels(steps[0].codes) if tied is None else None
        for step in steps:
            if tied is None:
                wanted = code_levels(step.codes)
                lines += [f"alter vcode_{pin} dc = {self.vdd * wanted[pin]}"
                          for pin in CODE_PINS if wanted[pin] != current[pin]]
                current = wanted
            elif code_levels(step.codes) != code_levels(tied):
                raise ValueError(f"step {step.stem} asks for codes other than the tied ones")
            lines += step.changes
            lines += [f"tran {tmax:.4e} {step.stop_text} 0 {tmax:.4e}",
                      f"wrdata {step.stem}.txt {' '.join(step.outputs)}"]
            lines += step.after
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def control_deck(self, name, body, control):
        """Deck text for one ngspice process that runs the given control lines, such as op or ac."""
        lines = [f"* siclo loop: {name}", f".include {self.header}", f".include {self.netlist}", "",
                 f"vsupply vdd 0 {self.vdd}", "xtie 0 0 vdd vdd one zero sky130_fd_sc_hd__conb_1",
                 body.replace("{vdd}", f"{self.vdd}"), "", ".control", "set num_threads=1"]
        return "\n".join(lines + control + [".endc", ".end", ""])

    def session(self, name, body, steps, **settings):
        deck = self.deck(name, body, steps, **settings)
        records = {step.stem: (step.outputs, step.stop) for step in steps}
        waves = ngspice.run(deck, name, self.folder, records)
        self.runs += len(steps)
        self.points += sum(len(wave["time"]) for wave in waves.values())
        return waves


def open_bench(name, behavioural="", step_scale=1.0):
    """The bench of this corner from the sign-off tool's environment, with some blocks swapped for
    their behavioural models (all, or a comma list)."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name))
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    leaf_netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if not header or not leaf_netlist or vdd <= 0:
        raise SystemExit(f"{name}: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")

    swapped = BLOCKS if behavioural == "all" else [block for block in behavioural.split(",") if block]
    unknown = set(swapped) - set(BLOCKS)
    if unknown:
        raise SystemExit(f"{name}: unknown blocks {sorted(unknown)}")
    replacements = {block: (ROOT / "benches" / "behavioural" / f"{block}.spice").read_text() for block in swapped}
    kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit.is_file():
        raise SystemExit(f"{name}: the kit's cell netlist is missing ({kit})")
    netlist = folder / "blocks.spice"
    netlist.write_text(ngspice.compose_netlist(Path(leaf_netlist).read_text(), replacements,
                                               kit.read_text(), KIT_CELLS))

    # The core is copied once, so that every session of a run sees the same top level
    core = folder / "siclo_core.spice"
    core.write_text((ROOT / "circuits" / "siclo_core.spice").read_text())
    return Bench(folder, header, netlist, vdd, pfd_is_transistors="pfd" not in swapped, core=core,
                 step_scale=step_scale)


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
# The dividers power up in whatever state the operating point gives and enter their counting
# cycle within a few clocks, so the count that follows the first fb edge can be short: at ss the
# first two edges came 7.6 ns apart. The held-off run lasts until the second edge and counts the
# clk0 edges between the two, which the pumps' pull on the ring can't change. divn counts div2's
# periods, so a wrong count is off by two ring periods or more, and one either way is the margin.
HELD_OFF = 50e-9


def first_edge_step(stem, codes, offset, replica, bench, earliest=1e-9):
    """A run with the reference held off to find the first fb edge and check that the dividers
    count RATIO ring periods, within one, to the next one, then the reference placed so that fb
    is late by offset at the first comparison, and no earlier than earliest. A failed measure
    keeps the -1."""
    level = f"{bench.vdd / 2:.4f}"
    place = ["let first_fb = -1",
             "let next_fb = -1",
             f"meas tran first_fb when v(fb)={level} rise=1",
             f"meas tran next_fb when v(fb)={level} rise=2",
             "if next_fb < 0",
             f"  echo error: no second fb edge within {HELD_OFF * 1e9:.0f} ns",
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
    return Step(stem, HELD_OFF, ["v(fb)", "v(clk0)"], codes, changes=[held_off], after=place)


def core_session(bench, name, offset, replica, steps, vi, tied=None, extra_ic="", stepped=False, primed=False):
    """A session of the whole core whose runs start with the reference placed against the first
    fb edge. The dividers power up in whatever state the operating point gives, which changes
    with the codes, so every change of codes gets its own search for the first edge. When that
    edge comes too early, or the dividers are not yet in their counting cycle, the ring starts
    from the next phase instead. A primed session has the prime pulse in its search and its runs
    alike, so the search still finds the edge that the runs meet."""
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
        try:
            return bench.session(name, CORE, runs, ic=ic, tmax=CORE_TMAX, tied=tied, stepped=stepped, primed=primed)
        except ngspice.SimulationError as error:
            if EARLY not in str(error) and NOT_IN_CYCLE not in str(error):
                raise
    raise CalibrationError("the first fb edge came too early, or the dividers were not in their "
                           "counting cycle, from every starting phase of the ring")


# CLOSED LOOP

SETTLE_TOLERANCE = 5e-12       # about the final error, the mean of the last 16 cycles
DRIFT_LIMIT = 0.1e-12          # a reference cycle, over the last 16; more means vi is still moving
TAIL_CYCLES = 20


def closed_loop(bench, codes, vi, replica, cycles, start_error):
    """The whole core from the presets on tie cells, fb late by start_error at the first comparison.
    Returns the run, its stop time and the CPU seconds of its session."""
    stop = 25e-9 + cycles * T_REFERENCE + 2e-9
    outputs = ["v(xcore.ref_pfd)", "v(fb)", "v(clk0)", "v(xcore.vi)", "v(xcore.vp)", "i(vsupply)"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    waves = core_session(bench, "loop", start_error, replica, [Step("loop", stop, outputs, codes)], vi,
                         tied=codes)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return waves["loop"], stop, seconds


def loop_figures(waves, stop, vdd):
    """Phase errors and the figures of a closed-loop run, over its last TAIL_CYCLES and 16 cycles."""
    errors = injected_errors(waves, vdd, stop)
    final_error = float(np.mean(errors[-16:]))
    try:
        settle = measure.settling_cycle(errors - final_error, SETTLE_TOLERANCE)
    except measure.MeasurementError:
        settle = None
    drift_ps = measure.residual_drift_ps(errors, 16)
    reference = edges(waves, "v(xcore.ref_pfd)", vdd)
    window_end = reference[reference < stop - T_REFERENCE / 2][-1]
    window_start = window_end - 16 * T_REFERENCE
    clk0 = edges(waves, "v(clk0)", vdd)
    return {"errors": errors,
            "lock_error_ps": measure.lock_error_ps(errors, TAIL_CYCLES),
            "spur_dbc": measure.spur_dbc(clk0[clk0 <= window_end], F_REFERENCE),
            "power_mw": measure.power_mw(waves["time"], waves["i(vsupply)"], vdd, window_start, window_end),
            "final_error": final_error,
            "residual_drift_ps": drift_ps,
            "settle_cycle": settle,
            "settled": (settle is not None and settle + TAIL_CYCLES <= len(errors)
                        and abs(drift_ps) <= DRIFT_LIMIT * 1e12)}


def unsettled_note(cycles):
    return (f"note: unsettled run, so lock_error_ps is not the loop's final figure: the error must stay within "
            f"{SETTLE_TOLERANCE * 1e12:.0f} ps of its final value for the last {TAIL_CYCLES} of {cycles} cycles "
            f"and drift by at most {DRIFT_LIMIT * 1e12:.1f} ps a cycle")


# TRANSISTOR RUN

TAIL = 8                       # reference cycles at the transistor run's end that the figures take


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


def transistor_run(bench, codes, vi, vp, replica, start_error, cycles=16):
    """Every block on transistors from a given state: vi and vp by .ic, and the reference placed so
    that fb meets ref_pfd start_error late at the first comparison."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    waves = core_session(bench, "transistor", start_error, replica, [transistor_step(bench, codes, cycles)], vi,
                         tied=codes, extra_ic=f" v(xcore.vp)={vp:.6f}", stepped=True, primed=True)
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
    """Phase errors of the first cycles comparisons, the figures over the last TAIL of them, and
    the replica's delay at every placed reference edge. The prime pulse's edge is left out, and a
    ref_pfd edge that answers it fails the run."""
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
            "transistor_error_ps": measure.lock_error_ps(errors, TAIL),
            "count_errors": wrong, "counts": counts,
            "spur_dbc": measure.spur_dbc(clk0[clk0 <= window_end], F_REFERENCE, TAIL),
            "power_mw": measure.power_mw(wave["time"], wave["i(vsupply)"], vdd, window_start, window_end),
            "state": state_before(wave, reference, feedback, unmoved),
            "replica_delays": delays}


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


def sensor_runs(bench, name, skews, vmid, hold):
    window = 24e-9 + 16 * T_REFERENCE + 8e-9    # reset released at 24 ns, read after 16 cycles
    steps = []
    for index, skew in enumerate(skews):
        pulse = f"[ 0 {bench.vdd} {5e-9 + skew:.6e} 100p 100p 9.9n 20n ]"
        steps.append(Step(f"{name}{index}", window, ["v(drift)", "v(sense)", "v(vmid)", "v(vi)"],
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


def integral_zero(bench, vmid):
    """fb lateness at which the integral pump's net charge is zero."""
    skews = np.array([-40e-12, 40e-12])
    waves = sensor_runs(bench, "pump", skews, vmid, 0)
    moves = [wave["v(vi)"][-1] - np.interp(4e-9, wave["time"], wave["v(vi)"]) for wave in waves]
    return pump_zero(skews, moves)


def sensor_zeros(bench, vmid):
    """fb lateness at which the comparator's reading flips, and at which the integral pump's net
    charge is zero."""
    pump = integral_zero(bench, vmid)

    offsets = np.array([-6e-12, -2e-12, 2e-12, 6e-12])
    for attempt in range(2):
        tried = pump + offsets
        readings = np.array([wave["v(drift)"][-1] > bench.vdd / 2
                             for wave in sensor_runs(bench, f"sense{attempt}", tried, vmid, 1)])
        flip = sensor_flip(tried, readings)
        if flip is not None:
            return flip, pump
        if attempt == 0:
            offsets = np.sort(np.array([10e-12, 20e-12, 40e-12, 80e-12]) * (1 if not readings[-1] else -1))
    raise CalibrationError(f"drift readings {readings.astype(int)} at {np.round(tried * 1e12, 1)} ps do not flip")


# PUMPS AND LOOP FILTER

PUMPS = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
vup up 0 dc 0
vupb upb 0 dc {vdd}
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}
vcp_en cp_en 0 dc {vdd}
vinj_en inj_en 0 dc 0
xcp_int vdd 0 up upb dn dnb {icp_i} cp_en inj_en zero zero vmid ibn_cpi vi sense cp_int
xcp_prop vdd 0 up upb dn dnb {icp_p} cp_en vmid ibn_cpp vp cp_prop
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
    control += [f"ac lin 1 {MEASURE_FREQUENCY} {MEASURE_FREQUENCY}"]
    for name in ("c_i", "c_p"):
        control += [f"let {name} = abs(imag(i(v{name}_measure))) / (2 * pi * {MEASURE_FREQUENCY})",
                    f"echo result {name} $&{name}"]
    return control


def pump_figures(found, offsets):
    """Integral pump current with and without boost, the proportional pump's R_P I_P, R_P and I_P,
    and vp's rest against vmid, at every vi offset, and C_I and C_P."""
    figures = []
    for index, offset in enumerate(offsets):
        needed = [f"{state}{boost}_{index}_{kind}" for state in PUMP_STATES for boost in (0, 1)
                  for kind in ("i", "vp")] + [f"test_{index}_vp"]
        missing = [name for name in needed if name not in found]
        if missing:
            raise CalibrationError(f"no pump result for {missing}")

        def current(name):
            return found[f"{name}_{index}_i"]

        # vmeasure carries the current from the held vi into the pump, so up shows as a negative one
        i_int = 0.5 * (current("dn0") - current("up0"))
        boosted = 0.5 * (current("dn1") - current("up1"))
        rest = found[f"rest0_{index}_vp"]
        r_p = (found[f"test_{index}_vp"] - rest) / TEST_CURRENT
        rp_ip = 0.5 * (found[f"up0_{index}_vp"] - found[f"dn0_{index}_vp"])
        if min(i_int, boosted, r_p, rp_ip) <= 0:
            raise CalibrationError(f"the pumps at vi offset {offset:+.3f} V give a wrong sign or no current: "
                                   f"I_I {i_int:.3g} A, boosted {boosted:.3g} A, R_P {r_p:.3g}, R_P I_P {rp_ip:.3g} V")
        figures.append({"offset": offset, "i_int": i_int, "boost": boosted / i_int, "r_p": r_p,
                        "rp_ip": rp_ip, "i_prop": rp_ip / r_p, "vp_rest": rest})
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


REPLICA_SETTLE = 20e-9         # the replica's follower settles from the operating point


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
    a cycle, the delay from the stage-1 crossing to fb, the replica's delay and the ring's virtual
    supply. The reference runs, so that its paths load the bias as they do in the loop, but nothing
    is placed against it."""
    stop = 25e-9 + FREE_CYCLES * T_REFERENCE + 2e-9
    outputs = ["v(ref_source)", "v(xcore.ref_pfd)", "v(fb)", "v(xcore.p1)", "v(xcore.n1)", "v(xcore.vr)"]
    step = Step("free", stop, outputs, {"band": band, "trim": 8})
    clear = " v(xcore.xpfd.rstb)=0" if bench.pfd_is_transistors else ""
    ic = f".ic v(xcore.vi)={vi:.6f}{clear}\n" + ring_start("xcore.", bench.vdd)
    wave = bench.session("free", CORE, [step], ic=ic, tmax=CORE_TMAX, reference_delay=1e-9)["free"]
    drift, divider = drift_and_delay(wave, bench.vdd)
    replica = replica_delay({"time": wave["time"], "v(ref_source)": wave["v(ref_source)"],
                             "v(ref_pfd)": wave["v(xcore.ref_pfd)"]}, bench.vdd)
    return {"drift": drift, "divider_delay": divider, "replica": replica, "vi": vi,
            "frequency": F_TARGET / (1 + drift / T_REFERENCE),
            "vr": float(np.mean(wave["v(xcore.vr)"][wave["time"] > REPLICA_SETTLE]))}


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


def settled_error(bench, band, code, vi, replica):
    """A pump-off injected run at one code, at the vi that cancels the free drift: beta and the
    error that the pulses settle to. It starts with fb FIT_OFFSET early."""
    stop = 25e-9 + (FIT_CYCLES + 1) * T_REFERENCE
    steps = [Step("inject", stop, ["v(xcore.ref_pfd)", "v(fb)"], {"band": band, "trim": code, "inj_en": 1})]
    wave = core_session(bench, "inject", -FIT_OFFSET, replica, steps, vi)["inject"]
    return presets.fit_injection(injected_errors(wave, bench.vdd, stop)[1:])


# COMPARISON WITH THE MODEL

def model_step(parameters, mode, errors, state, step=STEP, unmoved=UNMOVED_CYCLES, trim=None, band=None):
    """The model from the comparison where the reference moves, started from the transistor run's
    state there: the error before the step (the last unmoved comparison), vi less the run's own
    starting vi, which is its equilibrium, and vp's residual. Returns the transistor's errors from
    that comparison on, the model's, and the step error."""
    from siclo import model

    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < unmoved + 2 or unmoved < 1:
        raise measure.MeasurementError(f"{errors.size} cycles are too few for a comparison from cycle {unmoved}")
    measured = errors[unmoved:]
    modelled = model.step_from_state(parameters, mode, errors[unmoved - 1], state["vi_offset"], state["residual"],
                                     step, measured.size, trim, band)
    return measured, modelled, step_error_pct(measured, modelled)


def step_error_pct(transistor, model):
    """100 max |e_transistor(k) - e_model(k)| / |e(0)| over the cycles both records hold, with e(0)
    the transistor loop's first error."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or model.ndim != 1 or transistor.size == 0 or model.size == 0:
        raise measure.MeasurementError("step_error_pct needs two non-empty one-dimensional records")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise measure.MeasurementError("a phase error record contains NaN or inf")
    if transistor[0] == 0:
        raise measure.MeasurementError("the start error is zero, so the step error has no scale")
    cycles = min(transistor.size, model.size)
    return float(100 * np.max(np.abs(transistor[:cycles] - model[:cycles])) / abs(transistor[0]))


def model_start(state, vi_start, vp_rest):
    """The model's start from the transistor run's state before the step: vi against the run's
    starting vi, which is its equilibrium, and vp's residual against vmid and vp's own rest."""
    values = np.array([state["vi"], state["vp"], state["vmid"], vi_start, vp_rest], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"the start state {values} is not finite")
    return {"vi_offset": float(state["vi"] - vi_start), "residual": float(state["vp"] - state["vmid"] - vp_rest)}


def model_parameters(band, band_frequencies, core_scale, kv_vi, kv_vp, vmid, pump_zero, loop, **injection):
    """LoopParameters from this bench's presets. band_frequencies holds the oscillator deck's
    frequency at vmid for every band it ran, and core_scale turns them into the whole core's.
    Bands that did not run are placed 1.12 times apart from the nearest one that did. K_V on each
    input is its slope at the operating point, taken at both ends of the window. loop holds the
    pump currents at the operating point (i_int, boost, i_prop), R_P, C_P and C_I as measured.
    beta, the trim and the sensor are passed by name when injection takes part."""
    from siclo import model

    if band not in band_frequencies:
        raise CalibrationError(f"band {band} has no measured frequency")
    measured = {key: value * core_scale for key, value in band_frequencies.items()}
    frequencies = []
    for other in range(8):
        nearest = min(measured, key=lambda key: abs(key - other))
        frequencies.append(measured[nearest] * 1.12 ** (other - nearest))
    parameters = model.LoopParameters(f_reference=F_REFERENCE, ratio=RATIO, band_frequencies=tuple(frequencies),
                                      kv_vi=(kv_vi, kv_vi), kv_vp=(kv_vp, kv_vp), vmid=vmid, pump_zero=pump_zero,
                                      i_int=loop["i_int"], boost=loop["boost"], i_prop=loop["i_prop"],
                                      r_p=loop["r_p"], c_p=loop["c_p"], c_i=loop["c_i"], **injection)
    # Two bands can lie equally near the target (bands 4 and 5 at ss, 29.4 MHz either side), so the
    # bench's own band is accepted when it is as near as the model's choice, and the model runs in it
    nearest = model.nearest_band(parameters)
    distance = [abs(frequency - parameters.f_target) for frequency in parameters.band_frequencies]
    if distance[band] > distance[nearest] + 1e-3 * parameters.f_target:
        raise CalibrationError(f"the model's nearest band is {nearest}, the bench's {band}")
    return parameters


def operating_pumps(figures, offset, c_i, c_p):
    """The pump figures at the operating point's vi offset, with the loop filter's capacitors."""
    found = [figure for figure in figures if abs(figure["offset"] - offset) < 1e-9]
    if len(found) != 1:
        raise CalibrationError(f"no pump figures at the vi offset {offset:+.4f} V")
    return dict(found[0], c_i=c_i, c_p=c_p)


# REPORT

def print_pumps(figures, c_i, c_p, places=("low", "operating", "high")):
    """The pump figures at each vi of the window, named by place."""
    if len(places) != len(figures):
        raise CalibrationError(f"{len(figures)} pump figures for the places {places}")
    for place, figure in zip(places, figures):
        print(f"note: pumps at vi = vmid {figure['offset']:+.4f} V ({place})")
        print(f"i_int_{place}_ua = {figure['i_int'] * 1e6:.3f}")
        print(f"i_int_boosted_{place}_ua = {figure['i_int'] * figure['boost'] * 1e6:.3f}")
        print(f"rp_ip_{place}_v = {figure['rp_ip']:.4f}")
        print(f"r_p_{place}_kohm = {figure['r_p'] / 1e3:.2f}")
    print(f"c_i_pf = {c_i * 1e12:.3f}")
    print(f"c_p_pf = {c_p * 1e12:.3f}")


def report_comparison(bench, parameters, mode, errors, state, trim=None, band=None):
    """Prints step_error_pct and writes the step response, or prints why the figure is missing.
    Returns whether it was printed."""
    from siclo import model

    try:
        measured, modelled, step_error = model_step(parameters, mode, errors, state, trim=trim, band=band)
    except (model.ModelError, measure.MeasurementError) as error:
        print(f"note: no step_error_pct, because the model could not follow the transistor run: {error}")
        return False
    cycles = np.arange(UNMOVED_CYCLES, UNMOVED_CYCLES + measured.size)
    np.savetxt(bench.folder / "step_response.txt", np.column_stack([cycles, measured * 1e12, modelled * 1e12]),
               fmt=["%d", "%.3f", "%.3f"],
               header="reference cycle, phase error of the transistor run and of the model, ps")
    print(f"step_error_pct = {step_error:.1f}")
    print(f"model_slow_mode_cycles = {model.slow_time_constant(parameters, mode):.1f}")
    return True


def report_cpu(marks, groups=None):
    """CPU minutes of every step between marks, of groups of steps, and in all."""
    stages = list(marks)
    spent = {after: (marks[after] - marks[before]) / 60 for before, after in zip(stages, stages[1:])}
    for stage, minutes in spent.items():
        print(f"cpu_{stage}_minutes = {minutes:.2f}")
    for group, members in (groups or {}).items():
        print(f"cpu_{group}_minutes = {sum(spent[member] for member in members):.2f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")


def bench_main(name, main):
    """Runs a bench's main, and on a failed simulation or measurement prints the CPU spent and exits
    non-zero. main returns a message when the bench must fail after printing its figures."""
    from siclo import model
    from siclo.waveform import WaveformError

    # Line by line, so that a run stopped by the sign-off tool's time-out keeps the figures printed so far
    sys.stdout.reconfigure(line_buffering=True)
    try:
        failure = main()
    except (ngspice.SimulationError, WaveformError, measure.MeasurementError, CalibrationError,
            model.ModelError) as error:
        print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    if failure:
        print(f"{name}: {failure}", file=sys.stderr)
        sys.exit(2)
