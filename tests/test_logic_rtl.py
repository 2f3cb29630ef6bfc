import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "siclo_ctrl.sv"


def yosys_log(script):
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not on PATH")
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def test_yosys_reads_the_rtl_without_a_warning():
    code, log = yosys_log(f"read_slang {RTL}; hierarchy -check -top siclo_ctrl; proc; check -assert")
    assert code == 0, log[-2000:]
    assert "Build succeeded: 0 errors, 0 warnings" in log
    warnings = [line for line in log.splitlines() if "warning" in line.lower() and "0 warnings" not in line]
    assert warnings == [], warnings


def test_warning_check_sees_a_warning():
    # A module with a width mismatch, which slang reports, must not pass the same check
    broken = ROOT / "build" / "test_logic_rtl" / "narrow.sv"
    broken.parent.mkdir(parents=True, exist_ok=True)
    broken.write_text("module narrow(input logic [7:0] a, output logic [3:0] y);\n  assign y = a;\nendmodule\n")
    code, log = yosys_log(f"read_slang {broken}")
    assert any("warning" in line.lower() for line in log.splitlines()), log[-2000:]


def test_icarus_compiles_the_rtl(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "siclo_ctrl.vvp"), str(RTL)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr


# CONTROLS FROM FLIP-FLOPS

ANALOG_CONTROLS = ["band", "trim", "icp_i", "icp_p", "ratio", "inj_en", "cp_en", "cpi_hold", "vi_rst", "drift_rst",
                   "prop_cut", "copy_track"]


def output_drivers(source, top, folder):
    """Cell type that drives each bit of each output port of `top` after synthesis."""
    netlist = folder / f"{top}.json"
    code, log = yosys_log(f"read_slang {source}; synth -top {top} -flatten; write_json {netlist}")
    assert code == 0, log[-2000:]
    module = json.loads(netlist.read_text())["modules"][top]
    drivers = {}
    for cell in module["cells"].values():
        for port, bits in cell["connections"].items():
            if cell["port_directions"][port] == "output":
                drivers.update({bit: cell["type"] for bit in bits})
    return {name: [drivers.get(bit, f"constant {bit}") for bit in port["bits"]]
            for name, port in module["ports"].items() if port["direction"] == "output"}


def not_from_flip_flops(drivers, names):
    return {name: types for name, types in drivers.items() if name in names
            and not all(str(kind).startswith("$_DFF") for kind in types)}


def test_every_analog_control_leaves_a_flip_flop(tmp_path):
    drivers = output_drivers(RTL, "siclo_ctrl", tmp_path)
    assert set(ANALOG_CONTROLS) <= set(drivers)
    assert not_from_flip_flops(drivers, ANALOG_CONTROLS) == {}


def test_flip_flop_check_sees_a_multiplexer_and_a_constant(tmp_path):
    source = tmp_path / "select.sv"
    source.write_text("module select(input logic clk, input logic pick, input logic [1:0] a, b,\n"
                      "              output logic [1:0] y, z, output logic k);\n"
                      "  logic [1:0] a_q, b_q;\n"
                      "  always_ff @(posedge clk) begin a_q <= a; b_q <= b; z <= a; end\n"
                      "  assign y = pick ? a_q : b_q;\n"
                      "  assign k = 1'b1;\nendmodule\n")
    drivers = output_drivers(source, "select", tmp_path)
    assert set(not_from_flip_flops(drivers, ["y", "z", "k"])) == {"y", "k"}
