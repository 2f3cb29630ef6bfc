import os
import resource
import sys
from pathlib import Path

import numpy as np

from siclo import measure, ngspice, registers
from siclo.presets import CalibrationError


ROOT = Path(__file__).resolve().parent.parent

BLOCKS = ["bias", "pulsegen", "pfd", "cp_int", "drift", "cp_prop", "vtoi", "ring", "outbuf", "div2", "divn"]
KIT_CELLS = ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_1",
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
# KLU, ngspice's other matrix solver, ran a 30 ns run of the whole core in 0.75 of the default
# solver's CPU and the settling deck's first 50 ns in 0.69, but the ring and pulse deck in 3.8
# times, and it breaks .noise, so only the whole core's transients take it.
CORE_OPTIONS = "klu"
ICP_I, ICP_P = registers.pump_codes()   # the chip's reset value, the same at every corner
RATIO_CODE = registers.ratio_code()
TRIM_CODES = 16
SOURCE_RISE = 100e-12          # reference edge, 50 % point is half of it after the pulse delay
STEP = 50e-12                  # the transistor run's phase step of the reference
# The replica's unused trim units float on their switches' junctions, and the first reference
# edge after power-up pumps them below ground, so that edge reaches ref_pfd 45 to 70 ps late. A
# transistor run therefore starts with one short reference pulse, which falls before the
# retiming flip-flop is clocked and so never reaches ref_pfd or the PFD.
PRIME_START = 0.3e-9
PRIME_WIDTH = 0.8e-9           # flat top; the unit loads need the full swing of tn
PRIME_END = PRIME_START + PRIME_WIDTH + 2 * SOURCE_RISE
PRIME_CLEARANCE = 15e-9        # before the first placed edge, for vrr to recover from the prime

# At ngspice's default tolerances a 50 ps step misplaced pulse edges by up to 57 ps. These
# options keep edge times within 1 ps of a 5 ps step run, at about twice the default cost.
EDGE_OPTIONS = "reltol=1e-4 trtol=1"

# CIRCUITS

CODE_PINS = ["band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3",
             "icp_i0", "icp_i1", "icp_i2", "icp_p0", "icp_p1", "icp_p2", "ratio0", "ratio1",
             "inj_en", "cp_en", "cpi_hold", "vi_rst", "drift_rst", "prop_cut", "copy_track"]

LOADS = """* Each clock load is the kit's sky130_fd_sc_hd__clkbuf_16 as its netlist draws it, with the
* 4 input and 16 output fingers merged, so that the two loads cost 8 devices in place of 80.
.subckt clock_load a vgnd vnb vpb vpwr x
xinput_p inner a vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=4 mult=4
xinput_n inner a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4
xoutput_p x inner vpwr vpb sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=16 mult=16
xoutput_n x inner vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16
.ends
xload0 clk0 0 0 vdd vdd load0 clock_load
xload90 clk90 0 0 vdd vdd load90 clock_load
cwire0 clk0 0 100f
cwire90 clk90 0 100f
"""

CORE = """xcore vdd 0 ref band0 band1 band2 trim0 trim1 trim2 trim3
+ icp_i0 icp_i1 icp_i2 icp_p0 icp_p1 icp_p2 ratio0 ratio1
+ inj_en cp_en cpi_hold vi_rst drift_rst prop_cut copy_track clk0 clk90 fb drift siclo_core
""" + LOADS

# Ring with its V-to-I, buffers, divider load and proportional pump (off, so vp sits at its rest)
OSCILLATOR = """xbias vdd 0 ibn_pg ibn_cpi ibn_cpp ibn_vtoi vmid bias
evi vi vi_offset vmid 0 1
vvi_offset vi_offset 0 dc 0
xcp_prop vdd 0 zero one zero one icp_p0 icp_p1 icp_p2 cp_en zero vmid ibn_cpp vp cp_prop
* copy_track low as in lock. Every run starts from its own operating point, so the copy is settled
xvtoi vdd 0 vi vp vmid ibn_vtoi zero zero vbp vtoi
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
xdrift vdd 0 sense vmid one ref_pfd drift drift
cw_inj inj 0 20f
cw_ref_pfd ref_pfd 0 20f
cw_sense sense 0 5f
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
    # Every transistor run is a steady state that starts from its operating point, so the vp
    # tail copy holds there as it does in fallback and injected lock
    levels.update(inj_en=codes.get("inj_en", 0), cp_en=codes.get("cp_en", 0),
                  cpi_hold=codes.get("cpi_hold", 0), vi_rst=0, drift_rst=1, prop_cut=codes.get("prop_cut", 0),
                  copy_track=0)
    return levels


def edges(waves, node, vdd, edge="rise"):
    return measure.crossings(waves["time"], waves[node], vdd / 2, edge)


# Node names inside the kit's sky130_fd_sc_hd__dfxtp_1: master, its inverse, slave, its inverse
DIVIDER_FLIP_FLOPS = ["xq1", "xq2", "xq3", "xq4", "xq5", "xretime"]
FLIP_FLOP_ONE = {"a_466_413#": 0, "a_634_159#": 1, "a_891_413#": 1, "a_1059_315#": 0}


def divider_start(prefix, vdd):
    """divn with every flip-flop holding a one, a clock ahead of the counting cycle's state after an
    fb edge. fb starts high and rises first at the ninth clk edge, a count and one clock after the
    start and later than from any other state."""
    if not vdd > 0:
        raise ValueError(f"a divider start at vdd {vdd} can't be set")
    if not prefix.endswith("."):
        raise ValueError(f"divider prefix {prefix!r} does not end in a dot")
    return ".ic " + " ".join(f"v({prefix}{flip_flop}.{node})={vdd * level:.3f}"
                             for flip_flop in DIVIDER_FLIP_FLOPS for node, level in FLIP_FLOP_ONE.items())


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
