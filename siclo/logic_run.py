import json
import math
import os
import shutil
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "siclo_ctrl.sv"

T_REFERENCE_NS = 20
SETTLE_NS = 1                  # outputs are read this long after the reference edge
RESET_CYCLES = 2
RELEASE_CYCLES = 2             # rst_n's synchroniser: the first write that lands is in cycle 2
RELEASE_RATIO = 0              # ctrl.ratio written at every edge after the release in the reset test
ASSERT_NS = 5                  # rst_n falls this long after a reference edge in the reset test
STATUS_ADDRESS = 10
CTRL_RUN_INJECT = 0x03
ACTIONS = ("step_frequency", "count_offset", "write", "reset")
FB_MODES = {"clear": 0, "sampling": 1, "reference": 2}

# Every output in one vector, so that a cycle costs one read
OUTPUT_FIELDS = [                 # name, width, from the top bit down
    ("rdata", 8), ("band", 3), ("trim", 4), ("icp_i", 3), ("icp_p", 3), ("ratio", 2),
    ("inj_en", 1), ("cp_en", 1), ("cpi_hold", 1), ("vi_rst", 1), ("drift_rst", 1), ("prop_cut", 1),
    ("copy_track", 1),
]
OUTPUT_WIDTH = sum(width for _, width in OUTPUT_FIELDS)

# A cycle's fb edges come after the falling reference edge and end before the next rising one,
# so that the first synchroniser flop sees them all at the next falling edge. In mode "sampling"
# the first of them rises on that falling edge, and in mode "reference" on the next rising edge,
# 10 ps before or after it as the plant decides (fb_new set: before, so the sampler sees the
# new count). The other edges of the cycle follow it.
HARNESS = """`timescale 1ns/1ps
module siclo_ctrl_harness;
  reg        clk = 1'b0, rst_n = 1'b0, fb = 1'b0, drift = 1'b0, we = 1'b0;
  reg  [3:0] addr = 4'd10;
  reg  [7:0] wdata = 8'd0;
  reg  [7:0] fb_edges = 8'd0;
  reg  [1:0] fb_mode = 2'd0;             // 0 clear, 1 sampling, 2 reference
  reg        fb_new = 1'b0;
  wire [7:0] rdata;
  wire [2:0] band, icp_i, icp_p;
  wire [3:0] trim;
  wire [1:0] ratio;
  wire       inj_en, cp_en, cpi_hold, vi_rst, drift_rst, prop_cut, copy_track;
  wire [29:0] outputs = {rdata, band, trim, icp_i, icp_p, ratio, inj_en, cp_en, cpi_hold, vi_rst, drift_rst,
                         prop_cut, copy_track};
  real       gap;
  integer    edge_index, edge_total;

  siclo_ctrl dut (.clk(clk), .rst_n(rst_n), .fb(fb), .drift(drift), .addr(addr), .wdata(wdata),
                  .we(we), .rdata(rdata), .band(band), .trim(trim), .icp_i(icp_i), .icp_p(icp_p),
                  .ratio(ratio), .inj_en(inj_en), .cp_en(cp_en), .cpi_hold(cpi_hold),
                  .vi_rst(vi_rst), .drift_rst(drift_rst), .prop_cut(prop_cut), .copy_track(copy_track));

  always #10 clk = ~clk;

  task burst(input real span);
    begin
      edge_total = fb_edges;
      if (edge_total > 0) begin
        gap = span / (2 * edge_total);
        for (edge_index = 0; edge_index < edge_total; edge_index = edge_index + 1) begin
          fb = 1'b1;
          #(gap) fb = 1'b0;
          #(gap);
        end
      end
    end
  endtask

  always @(posedge clk) begin
    if (fb_mode == 2'd0) begin
      #11 burst(8.0);
    end else if (fb_mode == 2'd1) begin
      if (fb_new) #9.99; else #10.01;
      burst(9.4);
    end
  end

  always @(negedge clk) begin
    if (fb_mode == 2'd2) begin
      if (fb_new) #9.99; else #10.01;
      burst(9.4);
    end
  end
endmodule
"""


class LogicRunError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    parameters: object                # LoopParameters
    ratio_code: int = 2
    cycles: int = 2000
    events: tuple = ()                # (cycle, action, value), cycle counted from reset release
    stop_at_lock: bool = False        # stop at the first lock after the last event
    reset_cycles: int = RESET_CYCLES
    seed: int = 1
    fb_edge: str = "clear"            # where a cycle's first fb edge lands, one of FB_MODES


@dataclass
class SequenceResult:
    lock_cycle: int
    band: int
    trim: int
    cal_fail: bool
    recalibration_cycles: int | None
    trace: list = field(repr=False, default_factory=list)


# DECODING

def decode_outputs(bits):
    """Fields of the harness's output vector from its binary string, or None where a bit is x or z."""
    bits = str(bits).lower()
    if len(bits) != OUTPUT_WIDTH:
        raise LogicRunError(f"output vector has {len(bits)} bits, expected {OUTPUT_WIDTH}")
    fields, position = {}, 0
    for name, width in OUTPUT_FIELDS:
        chunk = bits[position:position + width]
        position += width
        if set(chunk) - {"0", "1"}:
            fields[name] = None
        else:
            fields[name] = int(chunk, 2)
    return fields


def unknown_fields(fields):
    return [name for name, value in fields.items() if value is None]


def status_bits(rdata):
    return {"lock": bool(rdata & 1), "injected": bool(rdata & 2), "cal_fail": bool(rdata & 4),
            "lol_seen": bool(rdata & 8), "status_band": (rdata >> 4) & 7}


def check_events(events):
    checked = []
    for event in events:
        if len(event) != 3:
            raise LogicRunError(f"event {event!r} is not (cycle, action, value)")
        cycle, action, value = event
        if action not in ACTIONS:
            raise LogicRunError(f"event {event!r}: action must be one of {', '.join(ACTIONS)}")
        if int(cycle) != cycle or cycle < 0:
            raise LogicRunError(f"event {event!r}: cycle must be a whole number from 0")
        if action == "write":
            value = [int(value[0]), int(value[1])]
        checked.append([int(cycle), action, value])
    return sorted(checked, key=lambda event: event[0])


def offset_edges(edges, fraction, carried):
    """fb edges that the logic sees when the ring runs `fraction` off, and the part of an edge
    carried to the next cycle. The carry goes toward zero either way, so that a slow ring loses
    its first edge only after 1 / fraction edges, as a fast one gains it."""
    if isinstance(edges, bool) or not isinstance(edges, int) or edges < 0:
        raise LogicRunError(f"fb edges {edges!r} is not a whole number from 0")
    if not math.isfinite(fraction) or not math.isfinite(carried):
        raise LogicRunError(f"count offset {fraction!r} with {carried!r} carried is not finite")
    carried += edges * fraction
    extra = max(math.trunc(round(carried, 9)), -edges)
    return edges + extra, carried - extra


def locked(entry):
    """Injected lock, or fallback lock after a failed calibration."""
    return entry["lock"] and (entry["injected"] or entry["cal_fail"])


def sequence_result(trace, after=0):
    """Lock cycle and codes of a run's trace, from the first lock at or after cycle `after`."""
    lock = next((entry for entry in trace if entry["cycle"] >= after and locked(entry)), None)
    if lock is None:
        raise LogicRunError("the sequence never locked")
    recalibration = None
    loss = next((entry for entry in trace if entry["cycle"] >= 0 and entry["lol_seen"]), None)
    if loss is not None:
        relock = next((entry for entry in trace if entry["cycle"] > loss["cycle"] and locked(entry)), None)
        if relock is not None:
            recalibration = relock["cycle"] - loss["cycle"]
    return SequenceResult(lock_cycle=lock["cycle"], band=lock["band"], trim=lock["trim"],
                          cal_fail=lock["cal_fail"], recalibration_cycles=recalibration, trace=trace)


# RUNNER

def build(folder):
    """Compiles the RTL and its harness into folder/sim_build."""
    from cocotb_tools.runner import get_runner

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    harness = folder / "siclo_ctrl_harness.v"
    harness.write_text(HARNESS)
    if shutil.which("iverilog") is None:
        raise LogicRunError("iverilog is not on PATH")
    runner = get_runner("icarus")
    runner.build(sources=[RTL, harness], hdl_toplevel="siclo_ctrl_harness", build_dir=folder / "sim_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")
    return runner


def run_cases(cases, folder, reset_test=False):
    """Runs every case in one Icarus process and returns {"cases": {name: trace}, "reset": {...}}."""
    from siclo.model import save_parameters

    folder = Path(folder).resolve()
    for case in cases:
        if case.fb_edge not in FB_MODES:
            raise LogicRunError(f"{case.name}: fb_edge {case.fb_edge!r} is not one of {', '.join(FB_MODES)}")
    runner = build(folder)
    described = []
    for index, case in enumerate(cases):
        path = folder / f"parameters-{index}.json"
        save_parameters(case.parameters, path)
        described.append({"name": case.name, "parameters": str(path), "ratio_code": case.ratio_code,
                          "cycles": case.cycles, "events": check_events(case.events),
                          "stop_at_lock": case.stop_at_lock, "reset_cycles": case.reset_cycles,
                          "seed": case.seed, "fb_mode": FB_MODES[case.fb_edge]})
    request, results = folder / "cases.json", folder / "results.json"
    request.write_text(json.dumps(described))
    if results.exists():
        results.unlink()
    tests = (["reset_outputs"] if reset_test else []) + (["closed_loop"] if cases else [])
    runner.test(test_module="siclo.logic_run", hdl_toplevel="siclo_ctrl_harness", testcase=tests,
                build_dir=folder / "sim_build", test_dir=folder, results_xml=str(folder / "results.xml"),
                extra_env={"SICLO_LOGIC_CASES": str(request), "SICLO_LOGIC_RESULTS": str(results),
                           "PYTHONPATH": os.pathsep.join(filter(None, [os.environ.get("PYTHONPATH"), str(ROOT)]))},
                log_file=folder / "sim.log")
    if not results.exists():
        raise LogicRunError(f"the simulation wrote no results; see {folder / 'sim.log'}")
    outcome = json.loads(results.read_text())
    missing = [case.name for case in cases if case.name not in outcome.get("cases", {})]
    if missing:
        raise LogicRunError(f"no trace for {', '.join(missing)}; see {folder / 'sim.log'}")
    if reset_test and "reset" not in outcome:
        raise LogicRunError(f"the reset test left no result; see {folder / 'sim.log'}")
    return outcome


def run_sequence(parameters, ratio_code, folder, max_cycles=2000, events=()):
    """Cycles from reset release to injected lock (or to fallback lock after a failed calibration)."""
    events = check_events(events)
    case = Case(name="sequence", parameters=parameters, ratio_code=ratio_code, cycles=max_cycles,
                events=tuple(events), stop_at_lock=True)
    trace = run_cases([case], folder)["cases"]["sequence"]
    after = events[-1][0] if events else 0
    try:
        return sequence_result(trace, after)
    except LogicRunError:
        raise LogicRunError(f"no lock within {max_cycles} cycles at ratio code {ratio_code}") from None


# COCOTB SIDE

def _cocotb_tests():
    import cocotb
    from cocotb.triggers import RisingEdge, Timer

    async def align(dut):
        await RisingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")

    async def next_cycle():
        await Timer(T_REFERENCE_NS, unit="ns")

    def read(dut):
        fields = decode_outputs(dut.outputs.value)
        if fields["rdata"] is not None and int(dut.addr.value) == STATUS_ADDRESS:
            fields.update(status_bits(fields["rdata"]))
        return fields

    @cocotb.test()
    async def reset_outputs(dut):
        """Every output is known while reset is held and after it is released."""
        dut.rst_n.value = 0
        dut.fb_edges.value = 0
        dut.drift.value = 0
        dut.we.value = 0
        dut.addr.value = STATUS_ADDRESS
        await align(dut)
        for _ in range(RESET_CYCLES):
            await next_cycle()
        held = decode_outputs(dut.outputs.value)
        unknown = set(unknown_fields(held))

        # Release with a ratio write at every edge
        dut.rst_n.value = 1
        dut.we.value, dut.addr.value, dut.wdata.value = 1, 0, CTRL_RUN_INJECT | (RELEASE_RATIO << 2)
        release = []
        for _ in range(RELEASE_CYCLES + 2):
            await next_cycle()
            release.append(decode_outputs(dut.outputs.value))
            unknown |= set(unknown_fields(release[-1]))
        dut.we.value, dut.addr.value = 0, STATUS_ADDRESS

        # Assertion in mid-cycle
        await Timer(ASSERT_NS - SETTLE_NS, unit="ns")
        dut.rst_n.value = 0
        await Timer(SETTLE_NS, unit="ns")
        asserted = decode_outputs(dut.outputs.value)
        unknown |= set(unknown_fields(asserted))
        await Timer(T_REFERENCE_NS - ASSERT_NS, unit="ns")
        for _ in range(RESET_CYCLES):
            await next_cycle()

        dut.rst_n.value = 1
        registers = {}
        for cycle in range(40):
            dut.fb_edges.value = 1
            dut.drift.value = cycle % 2
            if cycle < 16:
                dut.addr.value = cycle
            await next_cycle()
            fields = decode_outputs(dut.outputs.value)
            unknown |= set(unknown_fields(fields))
            if cycle < 16:
                registers[cycle] = fields["rdata"]
        dut.addr.value = STATUS_ADDRESS
        dut.rst_n.value = 0
        await next_cycle()
        unknown |= set(unknown_fields(decode_outputs(dut.outputs.value)))
        write_result("reset", {"unknown_outputs": sorted(unknown), "registers": registers, "held": held,
                               "release": release, "asserted": asserted})

    @cocotb.test()
    async def closed_loop(dut):
        from siclo.model import load_parameters
        from siclo.plant import Plant

        cases = json.loads(Path(os.environ["SICLO_LOGIC_CASES"]).read_text())
        dut.rst_n.value = 0
        await align(dut)
        # The traces are written once at the end, since rewriting the growing file after every
        # case cost more than the simulation.
        traces = {}
        for case in cases:
            plant = Plant(load_parameters(case["parameters"]), seed=case["seed"])
            traces[case["name"]] = await run_case(dut, plant, case)
        write_result("cases", traces)

    async def run_case(dut, plant, case):
        events = list(case["events"])
        after = events[-1][0] if events else 0
        writes = [(RELEASE_CYCLES, 0, CTRL_RUN_INJECT | (case["ratio_code"] << 2))] if case["ratio_code"] != 2 else []
        reset_until = 0
        count_offset, offset_fraction = 0.0, 0.0
        drift = 0
        trace = []
        dut.fb_mode.value = case["fb_mode"]
        dut.fb_edges.value = 0
        dut.rst_n.value = 0
        dut.we.value = 0
        dut.addr.value = STATUS_ADDRESS
        # One cycle in reset before the first read, so that no case starts from the outputs that
        # the one before it left
        await next_cycle()
        for cycle in range(-case["reset_cycles"], case["cycles"]):
            if cycle == 0:
                dut.rst_n.value = 1
            for event_cycle, action, value in [event for event in events if event[0] == cycle]:
                if action == "step_frequency":
                    plant.step_frequency(value)
                elif action == "count_offset":
                    offset_fraction = value
                elif action == "write":
                    writes.append((cycle, value[0], value[1]))
                elif action == "reset":
                    dut.rst_n.value = 0
                    reset_until = cycle + int(value)
            if reset_until and cycle == reset_until:
                dut.rst_n.value = 1
                reset_until = 0

            write = next((w for w in writes if w[0] == cycle), None)
            if write is not None:
                dut.we.value, dut.addr.value, dut.wdata.value = 1, write[1], write[2]
            else:
                dut.we.value, dut.addr.value = 0, STATUS_ADDRESS

            # This cycle's controls were set by the edge that began it
            fields = read(dut)
            if unknown_fields(fields):
                raise LogicRunError(f"{case['name']}: unknown outputs {unknown_fields(fields)} at cycle {cycle}")
            edges, drift = plant.cycle(fields["band"], fields["trim"], fields["ratio"], fields["inj_en"],
                                       fields["cp_en"], fields["cpi_hold"], fields["vi_rst"],
                                       fields["drift_rst"], fields["icp_i"], fields["icp_p"], fields["prop_cut"],
                                       fields["copy_track"])
            seen = edges
            if offset_fraction:
                seen, count_offset = offset_edges(edges, offset_fraction, count_offset)
            if seen > 255:
                raise LogicRunError(f"{case['name']}: {seen} fb edges in one cycle")
            new = plant.resolves_new() if case["fb_mode"] else False
            dut.fb_edges.value = seen
            dut.fb_new.value = int(new)
            dut.drift.value = drift
            entry = {"cycle": cycle, "edges": edges, "seen": seen, "fb_new": new, "drift": drift,
                     "rst_n": int(dut.rst_n.value), "vi": plant.vi, "phase_error": plant.phase_error,
                     "f_out": plant.f_out}
            entry.update(fields)
            if "lock" not in entry:
                entry.update(status_bits(trace[-1]["rdata"] if trace else 0))
                entry["rdata"] = trace[-1]["rdata"] if trace else 0
            trace.append(entry)
            await next_cycle()
            if case["stop_at_lock"] and cycle >= after and locked(entry):
                break
        return trace

    return reset_outputs, closed_loop


def write_result(key, value):
    path = Path(os.environ["SICLO_LOGIC_RESULTS"])
    outcome = json.loads(path.read_text()) if path.exists() else {}
    outcome[key] = value
    path.write_text(json.dumps(outcome))


if os.environ.get("SICLO_LOGIC_CASES"):
    reset_outputs, closed_loop = _cocotb_tests()
