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
    """Total power in uW from the first Total line of a report_power table."""
    totals = [line for line in table.split("\n") if line.startswith("Total ")]
    if not totals:
        raise MeasureError(f"{source} has no total power")
    words = totals[0].split()
    if len(words) < 5:
        raise MeasureError(f"{source}: cannot read total power from {totals[0]!r}")
    return number(words[4], f"total power in {source}") * 1e6
