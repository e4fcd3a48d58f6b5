"""Results table of the README, from the values file that a signoff run leaves."""

import csv
import sys
import tomllib
from pathlib import Path

from .waves import MeasureError

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_hot")


def worst(values, row):
    """The value of a row that lies worst against its limit."""
    if "max" in row:
        return max(values)
    return min(values)


def within(value, row):
    return ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])


def limit(row):
    words = [f"{sign} {row[key]:g}" for key, sign in (("min", "≥"), ("max", "≤")) if key in row]
    return " ".join(words + [row.get("unit", "")]).strip()


def specs(limits_paths):
    """The [[spec]] rows of one or more files, in order: the locked limits and the project's own rows."""
    if isinstance(limits_paths, (str, Path)):
        limits_paths = [limits_paths]
    found = []
    for path in map(Path, limits_paths):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
        found += tomllib.loads(path.read_text()).get("spec", [])
    if not found:
        raise MeasureError(f"{', '.join(map(str, limits_paths))} hold no row")
    return found


def rows(values_path, limits_paths, corners=CORNERS):
    """Every row of the limits: name, figure, limit, the worst value at each corner, source and status."""
    values_path = Path(values_path)
    specs_found = specs(limits_paths)
    if not values_path.is_file():
        raise MeasureError(f"{values_path} does not exist")
    found, sources = {}, {}
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                number = float(record["value"])
                netlist = record["netlist"].strip()
            except (KeyError, ValueError, AttributeError):
                raise MeasureError(f"{values_path}: unreadable record {record}") from None
            if not netlist:
                raise MeasureError(f"{values_path}: record {record} names no netlist")
            found.setdefault((record["row"], record["where"].split()[0]), []).append(number)
            sources.setdefault(record["row"], set()).add(netlist)
    result = []
    for row in specs_found:
        cells, every = [], []
        for corner in corners:
            numbers = found.get((row["name"], corner), [])
            every += numbers
            cells.append(f"{worst(numbers, row):.4g}" if numbers else "")
        if not every:
            status = "not measured"
        elif row.get("stretch"):
            status = "stretch, " + ("met" if all(within(number, row) for number in every) else "missed")
        else:
            status = "met" if all(within(number, row) for number in every) else "missed"
        source = ", ".join(sorted(sources.get(row["name"], [])))
        result.append([row["name"], row.get("figure", ""), limit(row), *cells, source, status])
    return result


def header(corners=CORNERS):
    return ["Row", "Bench figure", "Limit", *corners, "Source", "Status"]


def table(values_path, limits_paths, corners=CORNERS):
    """A Markdown table of every row: the worst value at each corner, the netlist it came from and its status."""
    lines = ["| " + " | ".join(header(corners)) + " |", "|---" * (len(corners) + 5) + "|"]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows(values_path, limits_paths, corners)]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        # values file, limits files joined by commas, corners joined by commas
        corners = tuple(sys.argv[3].split(",")) if len(sys.argv) > 3 else CORNERS
        print(table(sys.argv[1], sys.argv[2].split(","), corners), end="")
    except (MeasureError, TypeError) as error:
        sys.exit(f"results: {error}")
