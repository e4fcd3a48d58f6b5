#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from datpipe import flow, logic  # noqa: E402
from datpipe.waves import MeasureError, say  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "dp_controller.sdc"
DESIGN_PATH = "ihp-sg13g2/dp_controller/base"
CORNERS = ("slow", "fast")
POWER_BENCH = ROOT / "benches" / "logic" / "controller_power_tb.sv"
VCD_SCOPE = "controller_power_tb/dut"

# Each corner is timed in a session of its own, on the flow's extracted SPEF, so that no clock
# latency of one corner mixes into the other.
SESSION = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
"""

TIMING = """\
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

# The flow's own power report is taken at the slow corner with OpenSTA's default activity: 0.1
# transitions per SCLK period on TRIGGER and RST_N, propagated through the logic, with SCLK
# toggling every period. The routed design is then reported at the typical corner twice, with
# that default activity and with the activity of its own netlist simulated over the channel's
# schedule (benches/logic/controller_power_tb.sv), read from a VCD of every pin. The default
# figures are far too high for a design with clock gates, because the propagation through a
# gate gives its clock many more transitions than SCLK has, so only the simulated one is judged.
POWER_CORNER = "slow"
POWER = """\
puts "=== default activity"
report_power -digits 6
read_vcd -scope {scope} {vcd}
puts "=== annotation"
report_activity_annotation
puts "=== simulated activity"
report_power -digits 6
puts "=== end"
"""


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder).resolve() if folder else ROOT / "build" / "flow"


def make(work, targets, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasureError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise MeasureError(f"make {' '.join(targets)} stopped with exit {done.returncode}, see {log}")
    return Path(log).read_text()


def liberty(work, corner):
    variable = f"{corner.upper()}_LIB_FILES"
    printed = make(work, [f"print-{variable}"], work / f"{corner}.libs.log")
    for line in printed.split("\n"):
        if line.startswith(f"{variable}:"):
            files = line.split(":", 1)[1].split()
            if len(files) == 1 and Path(files[0]).is_file():
                return files[0]
    raise MeasureError(f"the flow gives no single Liberty file for corner {corner}")


def session(work, name, corner, commands):
    """The log of an openroad session on the routed design with one corner's Liberty."""
    script = work / f"{name}.tcl"
    log = work / f"{name}.log"
    setup = SESSION.format(liberty=liberty(work, corner), results=work / "results" / DESIGN_PATH, sdc=SDC)
    script.write_text(setup + "\n" + commands)
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                              cwd=work, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        raise MeasureError(f"{name} stopped with exit {done.returncode}, see {log}")
    return log.read_text(), str(log)


def time_corner(work, corner):
    report, log = session(work, f"timing_{corner}", corner, TIMING)
    return flow.worst_slack(report, "max", log), flow.worst_slack(report, "min", log)


def simulated_activity(work):
    """The VCD of the routed netlist over the power bench, whose outputs must follow the RTL's
    crossing by crossing, and the number of reads in its window."""
    folder = work / "activity"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = work / "results" / DESIGN_PATH / "6_final.v"
    vcd = folder / "controller.vcd"
    vcd.unlink(missing_ok=True)

    traces = {}
    for name, sources, arguments in (
            ("rtl", [POWER_BENCH, *logic.controller_sources()], []),
            ("netlist", [POWER_BENCH, netlist, *logic.kit_models()], [f"+vcd={vcd}"])):
        runner = logic.compile_icarus(folder, f"power_{name}", sources)
        returncode, text = logic.run_bench(folder, runner, f"power_{name}.log", *arguments)
        traces[name], reads = flow.power_trace(text, str(folder / f"power_{name}.log"))
        if returncode:
            raise MeasureError(f"the power bench on the {name} exited with {returncode}")

    differs = flow.same_trace(traces["rtl"], traces["netlist"])
    if differs is not None:
        raise MeasureError(f"the routed netlist leaves the RTL in crossing {differs}, see {folder}")
    if not vcd.is_file():
        raise MeasureError(f"the netlist run wrote no {vcd}")
    return vcd, reads


def typical_power(work, vcd):
    """Total power in uW at typical with default and with simulated activity, the simulated
    activity's groups, and the annotated share of pins."""
    report, log = session(work, "power_typical", "typ", POWER.format(scope=VCD_SCOPE, vcd=vcd))
    parts = flow.sections(report, ("default activity", "annotation", "simulated activity", "end"), log)
    simulated = parts["simulated activity"]
    return {
        "default": flow.total_power(parts["default activity"], f"{log}, default activity"),
        "simulated": flow.total_power(simulated, f"{log}, simulated activity"),
        "annotated_pct": flow.annotated_pct(parts["annotation"], f"{log}, annotation"),
        "groups": {group: flow.group_power(simulated, group, log) for group in ("Sequential", "Clock", "Combinational")},
    }


def main():
    work = work_folder()
    work.mkdir(parents=True, exist_ok=True)

    # Old results would pass for new ones, so every run starts from an empty tree.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    start = time.monotonic()
    make(work, ["finish"], work / "flow.log")
    print(f"flow: ran in {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)

    logs = work / "logs" / DESIGN_PATH
    reports = work / "reports" / DESIGN_PATH
    route_file = logs / "5_2_route.json"
    route = flow.metrics(flow.read(route_file), str(route_file))
    final_file = logs / "6_report.json"
    final = flow.metrics(flow.read(final_file), str(final_file))
    power = flow.corner_power(flow.read(reports / "6_finish.rpt"), POWER_CORNER, str(reports / "6_finish.rpt"))

    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = time_corner(work, corner)
        print(f"flow: {corner} corner, setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns",
              file=sys.stderr)

    antennas = flow.antenna_violations(route, str(route_file))
    say("route_violations", flow.route_violations(route, str(route_file)))
    say("antenna_violations", antennas)
    say("setup_slack_ns", flow.worst(setup)[0])
    say("hold_slack_ns", flow.worst(hold)[0])
    say("cell_count", flow.count(final, "finish__design__instance__count__stdcell", str(final_file)))
    say("core_area_um2", flow.metric(final, "finish__design__core__area", str(final_file)))
    say("power_slow_uw", power)

    vcd, reads = simulated_activity(work)
    print(f"flow: {reads} reads back to back simulated on the routed netlist, {vcd}", file=sys.stderr)
    typical = typical_power(work, vcd)
    say("controller_power_uw", typical["simulated"])
    say("annotated_pct", typical["annotated_pct"])
    say("controller_power_default_uw", typical["default"])
    say("controller_flops_uw", typical["groups"]["Sequential"])
    say("controller_clock_uw", typical["groups"]["Clock"])
    say("controller_logic_uw", typical["groups"]["Combinational"])
    if antennas:
        raise MeasureError(f"the final route breaks the antenna rule on {antennas} nets or pins")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"flow: {error}")
