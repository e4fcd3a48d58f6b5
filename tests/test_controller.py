import re
import shutil
import subprocess
from pathlib import Path

import pytest

from datpipe import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONTROLLER = ROOT / "rtl" / "dp_controller.sv"
WRAPPER = ROOT / "rtl" / "dp_controller_cosim.sv"


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def compile_bench(output, *sources):
    command = [require_tool("iverilog"), "-g2012", "-o", str(output)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return output


def run_bench(vvp_file, *arguments):
    result = subprocess.run([require_tool("vvp"), "-n", str(vvp_file), *arguments],
                            capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


# COSIM WRAPPER
def test_cosim_wrapper(tmp_path):
    vvp_file = compile_bench(tmp_path / "cosim_tb.vvp", CASES / "controller_cosim_tb.sv", WRAPPER,
                             *logic.controller_sources())
    returncode, log = run_bench(vvp_file)
    assert returncode == 0, log
    assert "RESULT failures=0" in log


def test_cosim_ports_fit_ivlng():
    # ivlng stalls on ports wider than 32 bits
    text = WRAPPER.read_text()
    widths = [int(high) + 1 for high in re.findall(r"(?:input|output)\s+logic\s+\[(\d+):0\]", text)]
    assert len(widths) == 4
    assert max(widths) <= 32


# CLOCK GATE
# The kit's sg13g2_lgcp_1 must latch its enable while the clock is low, in both simulators. The
# same bench around a bare AND gate shows that the check can fail.
def test_clock_gate_in_icarus(tmp_path):
    vvp_file = compile_bench(tmp_path / "gate_tb.vvp", CASES / "clock_gate_tb.sv", *logic.kit_models())
    returncode, log = run_bench(vvp_file)
    assert returncode == 0, log
    assert "RESULT failures=0 rises=2" in log


def test_clock_gate_in_verilator(tmp_path):
    command = [require_tool("verilator"), "--binary", "--timing", "-j", "1", "-Wno-SPECIFYIGN",
               "--Mdir", str(tmp_path / "obj"), "--top-module", "clock_gate_tb",
               str(CASES / "clock_gate_tb.sv"), *map(str, logic.kit_models())]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    run = subprocess.run([str(tmp_path / "obj" / "Vclock_gate_tb")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "RESULT failures=0 rises=2" in run.stdout


def test_clock_gate_bench_catches_a_plain_and(tmp_path):
    command = [require_tool("iverilog"), "-g2012", "-DPLAIN_AND", "-o", str(tmp_path / "and_tb.vvp"),
               str(CASES / "clock_gate_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    returncode, log = run_bench(tmp_path / "and_tb.vvp")
    assert returncode != 0
    assert "RESULT failures=3 rises=3" in log
