import re
import shutil
import subprocess
from pathlib import Path

import pytest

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
    vvp_file = compile_bench(tmp_path / "cosim_tb.vvp", CASES / "controller_cosim_tb.sv", WRAPPER, CONTROLLER)
    returncode, log = run_bench(vvp_file)
    assert returncode == 0, log
    assert "RESULT failures=0" in log


def test_cosim_ports_fit_ivlng():
    # ivlng stalls on ports wider than 32 bits
    text = WRAPPER.read_text()
    widths = [int(high) + 1 for high in re.findall(r"(?:input|output)\s+logic\s+\[(\d+):0\]", text)]
    assert len(widths) == 4
    assert max(widths) <= 32
