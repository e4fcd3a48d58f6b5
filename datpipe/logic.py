"""Pointer controller benches around the channel model, run in Icarus and Verilator."""

import os
import re
import shutil
import signal
import subprocess
import sys
import textwrap
from pathlib import Path

from .crossings import list_table
from .waves import MeasureError, say

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "dp_controller.sv"
MODEL = ROOT / "rtl" / "dp_channel_model.sv"
MODEL_BENCH = ROOT / "benches" / "logic" / "controller_model_tb.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "controller_reset_tb.sv"
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
CASES = ("sweep", "held", "age", "early", "saturate", "reset", "random")
COMPILE_TIMEOUT = 300       # s
RUN_TIMEOUT = 300           # s
RECORD_CROSSINGS = 100000

CASE_LINE = re.compile(r"RESULT case=(\w+) runs=(\d+) reads=(\d+) rejects=(\d+) failures=(\d+)")
RESET_LINE = re.compile(r"RESULT unknown_outputs=(\d+)")
TRIGGER_LINE = re.compile(r"TRIGGERS case=random seed=(\d+) probability=(\d+)/1000 crossings=(\d+) "
                          r"segment=(\d+) quiet=(\d+) accepts=(\d+) early=(\d+) full=(\d+) rewritten=(\d+)")
TRIGGER_FIELDS = ("seed", "permille", "crossings", "segment", "quiet", "accepts", "early", "full", "rewritten")


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise MeasureError(f"{name} is not on PATH")
    return path


def kit_models():
    """The kit's Verilog models of its standard cells, which hold the controller's clock gates."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    folder = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    paths = [folder / name for name in KIT_MODELS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise MeasureError(f"no kit model {', '.join(missing)}")
    return paths


def controller_sources():
    return [CONTROLLER, *kit_models()]


# RUNS
def execute(arguments, log, timeout, folder):
    """Return code and output of one tool run, kept in log. The tool runs in its own process
    group, so that a time-out also stops the compilers that Verilator starts."""
    with open(log, "w") as output:
        process = subprocess.Popen(arguments, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise MeasureError(f"{Path(arguments[0]).name} ran over {timeout} s, see {log}") from None
    return returncode, Path(log).read_text(errors="replace")


def tail(text, lines=15):
    return "\n".join(text.splitlines()[-lines:])


def compile_icarus(folder, name, sources):
    output = folder / f"{name}.vvp"
    output.unlink(missing_ok=True)
    returncode, text = execute([tool("iverilog"), "-g2012", "-o", str(output)] + [str(s) for s in sources],
                               folder / f"{name}.icarus_compile.log", COMPILE_TIMEOUT, folder)
    if returncode != 0 or not output.is_file():
        raise MeasureError(f"iverilog failed on {name}:\n{tail(text)}")
    return [tool("vvp"), "-n", str(output)]


def compile_verilator(folder):
    # The model's write delay is a variable that Verilator cannot prove non-zero, so ZERODLY is
    # waived and a zero delay would still be scheduled correctly. The kit's cell models carry
    # specify blocks, which Verilator ignores (SPECIFYIGN); their functions, the latch primitive
    # of the clock gate among them, are simulated.
    build = folder / "obj_dir"
    shutil.rmtree(build, ignore_errors=True)
    arguments = [tool("verilator"), "--binary", "--timing", "-j", "1", "-Wno-ZERODLY", "-Wno-SPECIFYIGN",
                 "--Mdir", str(build), "-o", "controller_model_tb", "--top-module", "controller_model_tb",
                 str(MODEL_BENCH), str(MODEL), *map(str, controller_sources())]
    returncode, text = execute(arguments, folder / "verilator_compile.log", COMPILE_TIMEOUT, folder)
    binary = build / "controller_model_tb"
    if returncode != 0 or not binary.is_file():
        raise MeasureError(f"verilator failed on the model bench:\n{tail(text)}")
    return [str(binary)]


def run_bench(folder, runner, log, *plusargs):
    returncode, text = execute(runner + list(plusargs), folder / log, RUN_TIMEOUT, folder)
    if returncode < 0:
        raise MeasureError(f"{log}: the simulator stopped on signal {-returncode}:\n{tail(text)}")
    return returncode, text


# RESULT LINES
def case_results(text, cases):
    """The counts of the named cases, from their RESULT lines; each case must appear once and check reads."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        match = CASE_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"garbled result line: {line.strip()}")
        name = match.group(1)
        if name not in cases:
            raise MeasureError(f"result of case {name}, expected {', '.join(cases)}")
        if name in found:
            raise MeasureError(f"two result lines for case {name}")
        found[name] = dict(zip(("runs", "reads", "rejects", "failures"), map(int, match.groups()[1:])))
    missing = [case for case in cases if case not in found]
    if missing:
        raise MeasureError(f"no result line for case {', '.join(missing)}")
    for name in cases:
        if found[name]["runs"] == 0 or found[name]["reads"] == 0:
            raise MeasureError(f"case {name} checked no read")
    return {name: found[name] for name in cases}


def reset_result(text):
    """Unknown output bits counted by the reset test."""
    lines = [line.strip() for line in text.splitlines() if line.startswith("RESULT")]
    if not lines:
        raise MeasureError("no result line from the reset test")
    if len(lines) > 1:
        raise MeasureError("more than one result line from the reset test")
    match = RESET_LINE.fullmatch(lines[0])
    if not match:
        raise MeasureError(f"garbled result line: {lines[0]}")
    return int(match.group(1))


def trigger_counts(text):
    lines = [line.strip() for line in text.splitlines() if line.startswith("TRIGGERS")]
    if len(lines) != 1:
        raise MeasureError(f"{len(lines)} trigger count lines from the random case, expected one")
    match = TRIGGER_LINE.fullmatch(lines[0])
    if not match:
        raise MeasureError(f"garbled trigger count line: {lines[0]}")
    return dict(zip(TRIGGER_FIELDS, map(int, match.groups())))


def summed(results, key):
    return sum(result[key] for result in results.values())


def judged(returncode, failures, log):
    """A bench exits non-zero exactly when it counted failures; anything else is a crash."""
    if returncode != 0 and failures == 0:
        raise MeasureError(f"{log}: exit code {returncode} with no failure counted")
    return failures


# BENCHES
def model_cases(folder, runner, simulator):
    results = {}
    for case in CASES:
        log = f"{simulator}_{case}.log"
        returncode, text = run_bench(folder, runner, log, f"+case={case}")
        results[case] = case_results(text, (case,))[case]
        judged(returncode, results[case]["failures"], log)
    return results


def reset_test(folder):
    runner = compile_icarus(folder, "controller_reset_tb", [RESET_BENCH, *controller_sources()])
    returncode, text = run_bench(folder, runner, "reset_test.log")
    unknown = reset_result(text)
    judged(returncode, unknown, "reset_test.log")
    return unknown


def measure(folder):
    """Figures of both benches, built and run in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    icarus = model_cases(folder, compile_icarus(folder, "controller_model_tb",
                                                [MODEL_BENCH, MODEL, *controller_sources()]), "icarus")
    verilator = model_cases(folder, compile_verilator(folder), "verilator")
    unknown = reset_test(folder)

    mismatches = sum(1 for case in CASES
                     if any(icarus[case][key] != verilator[case][key] for key in ("runs", "reads", "rejects")))
    return {
        "failures": summed(icarus, "failures") + summed(verilator, "failures"),
        "unknown_outputs": unknown,
        "icarus_failures": summed(icarus, "failures"),
        "verilator_failures": summed(verilator, "failures"),
        "reads_checked": summed(icarus, "reads") + summed(verilator, "reads"),
        "rejects_checked": summed(icarus, "rejects") + summed(verilator, "rejects"),
        "simulator_mismatches": mismatches,
    }


# TRIGGER RECORD
def record(folder, crossings=RECORD_CROSSINGS):
    """Counts of a long random trigger run in Verilator; it must check reads and find no failure."""
    runner = compile_verilator(folder)
    returncode, text = run_bench(folder, runner, "verilator_record.log", "+case=random", f"+crossings={crossings}")
    result = case_results(text, ("random",))["random"]
    if judged(returncode, result["failures"], "verilator_record.log"):
        raise MeasureError(f"the record run counted {result['failures']} failures, see {folder / 'verilator_record.log'}")
    counts = trigger_counts(text)
    if counts["crossings"] != crossings:
        raise MeasureError(f"the record ran {counts['crossings']} crossings, expected {crossings}")
    if counts["accepts"] != result["reads"] or counts["early"] + counts["full"] + counts["rewritten"] != result["rejects"]:
        raise MeasureError("the trigger counts disagree with the result line")
    _, version = execute([tool("verilator"), "--version"], folder / "verilator_version.log", 60, folder)
    counts.update(result, version=" ".join(version.split()[:2]))
    return counts


def record_text(counts):
    rejects = counts["early"] + counts["full"] + counts["rewritten"]
    run = (f"The pointer controller drove the channel model for {counts['crossings']} crossings in "
           f"{counts['version']}, in the random case of ``benches/logic/controller_model_tb.sv`` with the "
           f"model's noise off. A trigger was drawn in each crossing with probability "
           f"{counts['permille'] / 1000:g} from a xorshift32 generator with seed {counts['seed']}. The "
           f"controller was reset every {counts['segment']} crossings, and the last {counts['quiet']} "
           "crossings before each reset carried no trigger, so that every accepted read finished. A "
           "trigger that breaks more than one rule is counted under the first of them in the table.")
    checks = ("Every accepted read was checked at its ADC sample against 0.45 + 0.5 (VIN − 0.5) of its "
              f"own crossing, within 1 mV, and every reject against the rules. The run checked "
              f"{counts['reads']} reads and {counts['rejects']} rejects in {counts['runs']} segments and "
              f"found {counts['failures']} failures.")
    text = ["Random trigger record", "=====================", "",
            "Generated by ``make record-triggers``, which runs",
            "``python3 -m datpipe.logic --record doc/records/triggers.rst``; do not edit.", "",
            textwrap.fill(run, 100), ""]
    # counts as text, so that a zero is printed
    text += list_table(("Decision", "Triggers"), [(name, str(value)) for name, value in (
        ("Accepted", counts["accepts"]),
        ("Rejected in the first 12 crossings after reset", counts["early"]),
        ("Rejected, a fourth cell would be held", counts["full"]),
        ("Rejected, the cell was written again since its crossing", counts["rewritten"]),
        ("All", counts["accepts"] + rejects),
    )])
    text += ["", textwrap.fill(checks, 100), ""]
    return "\n".join(text)


# COMMAND LINE
def main():
    arguments = sys.argv[1:]
    try:
        if len(arguments) == 2 and arguments[0] == "--record":
            path = Path(arguments[1])
            text = record_text(record(work_folder()))
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
            print(text, end="")
        elif arguments:
            raise MeasureError("the one option known is --record FILE")
        else:
            for name, value in measure(work_folder()).items():
                say(name, value)
    except MeasureError as error:
        sys.exit(f"logic: {error}")


if __name__ == "__main__":
    main()
