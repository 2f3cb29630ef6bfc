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
