import json
import math
import re
from pathlib import Path

from datpipe.waves import MeasureError


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    return path.read_text()


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} reads {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} is {text}")
    return value


# METRICS
def metrics(text, source):
    """The flow's metrics file of one step as a dictionary; a key written twice keeps its last value."""
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{source} is not JSON: {error}") from None
    if not isinstance(table, dict):
        raise MeasureError(f"{source} holds no table of metrics")
    return table


def metric(table, key, source):
    if key not in table:
        raise MeasureError(f"{source} has no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{key} in {source} is {value!r}, not a number")
    return value


def count(table, key, source):
    value = metric(table, key, source)
    if value < 0 or value != int(value):
        raise MeasureError(f"{key} in {source} is {value}, not a count")
    return int(value)


def route_violations(table, source="5_2_route.json"):
    return count(table, "detailedroute__route__drc_errors", source)


def antenna_violations(table, source="5_2_route.json"):
    return max(count(table, "detailedroute__antenna__violating__nets", source),
               count(table, "detailedroute__antenna__violating__pins", source))


# TIMING
def worst_slack(report, check, source="timing report"):
    """Worst slack in ns from report_worst_slack, check being "max" (setup) or "min" (hold)."""
    if check not in ("max", "min"):
        raise ValueError(check)
    found = re.findall(rf"^worst slack {check}\b(.*)$", report, re.M)
    if len(found) != 1:
        raise MeasureError(f"{source} holds {len(found)} lines of worst {check} slack, not one")
    words = found[0].split()
    if len(words) != 1:
        raise MeasureError(f"{source}: cannot read worst {check} slack from {found[0].strip()!r}")
    return number(words[0], f"worst {check} slack in {source}")


def worst(slacks):
    """The least slack of a corner-to-slack dictionary, and its corner."""
    if not slacks:
        raise MeasureError("no corner was timed")
    corner = min(slacks, key=slacks.get)
    return slacks[corner], corner


# POWER
def corner_power(report, corner, source="6_finish.rpt"):
    """Total power in uW of one corner, from the report_power section of a stage report."""
    blocks = [block for block in re.split(r"^=+\s*$", report, flags=re.M)
              if block.strip().split("\n")[0].rstrip().endswith("report_power")]
    if len(blocks) != 1:
        raise MeasureError(f"{source} holds {len(blocks)} report_power sections, not one")
    sections = re.split(r"^Corner: ", blocks[0], flags=re.M)[1:]
    tables = [section for section in sections if section.split(None, 1)[:1] == [corner]]
    if len(tables) != 1:
        raise MeasureError(f"{source} holds {len(tables)} power tables of corner {corner}, not one")
    return total_power(tables[0], f"{source} at corner {corner}")


def total_power(table, source="report_power"):
    """Total power in uW from the Total line of a report_power table."""
    return group_power(table, "Total", source)


def group_power(table, group, source="report_power"):
    """Total power in uW of one group row (Sequential, Combinational, Clock) of a report_power table."""
    rows = [line for line in table.split("\n") if line.split()[:1] == [group]]
    if len(rows) != 1:
        raise MeasureError(f"{source} holds {len(rows)} rows of group {group}, not one")
    words = rows[0].split()
    if len(words) < 5:
        raise MeasureError(f"{source}: cannot read the power of {group} from {rows[0]!r}")
    return number(words[4], f"{group} power in {source}") * 1e6


# SECTIONS OF THE POWER SESSION
# The session prints a marker line before each report, "=== NAME".
def sections(text, names, source="power session"):
    """The text after each marker, up to the next marker; every name must appear once."""
    found = {}
    parts = re.split(r"^=== (.+)$", text, flags=re.M)
    for name, body in zip(parts[1::2], parts[2::2]):
        name = name.strip()
        if name in found:
            raise MeasureError(f"{source} holds section {name} twice")
        found[name] = body
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{source} has no section {', '.join(missing)}")
    return {name: found[name] for name in names}


# ACTIVITY
def annotated_pct(report, source="report_activity_annotation"):
    """Share in percent of the pins whose activity was annotated from the VCD, from the counts
    that report_activity_annotation prints, one origin a line."""
    counts = {}
    for line in report.split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or not re.fullmatch(r"[a-z_]+", words[0]) or not words[1].isdigit():
            raise MeasureError(f"{source}: cannot read {line.strip()!r}")
        if words[0] in counts:
            raise MeasureError(f"{source} counts {words[0]} twice")
        counts[words[0]] = int(words[1])
    if "vcd" not in counts or "unannotated" not in counts:
        raise MeasureError(f"{source} gives no count of pins from the VCD and unannotated pins")
    total = sum(counts.values())
    if total == 0:
        raise MeasureError(f"{source} counts no pin")
    return 100.0 * counts["vcd"] / total


def power_trace(text, source="controller_power_tb"):
    """The trace lines and the number of reads of one run of the power bench, which must report
    no failure."""
    results = re.findall(r"^RESULT (.*)$", text, re.M)
    if len(results) != 1:
        raise MeasureError(f"{source} printed {len(results)} result lines, not one")
    match = re.fullmatch(r"crossings=(\d+) window_ns=([0-9.]+) reads=(\d+) failures=(\d+)", results[0].strip())
    if not match:
        raise MeasureError(f"{source}: garbled result line {results[0].strip()!r}")
    crossings, reads, failures = int(match.group(1)), int(match.group(3)), int(match.group(4))
    if failures:
        raise MeasureError(f"{source} counted {failures} failures")
    traces = re.findall(r"^TRACE .*$", text, re.M)
    if len(traces) != crossings or reads == 0:
        raise MeasureError(f"{source} traced {len(traces)} of {crossings} crossings and {reads} reads")
    return traces, reads


def same_trace(rtl, netlist):
    """The first crossing where the routed netlist's outputs differ from the RTL's, or None."""
    if len(rtl) != len(netlist):
        raise MeasureError(f"the RTL traced {len(rtl)} crossings and the netlist {len(netlist)}")
    for left, right in zip(rtl, netlist):
        if left != right:
            return left.split()[1]
    return None
