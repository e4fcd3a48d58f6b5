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


def table(values_path, limits_path):
    values_path, limits_path = Path(values_path), Path(limits_path)
    for path in (values_path, limits_path):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    rows = tomllib.loads(limits_path.read_text())["spec"]
    found = {}
    with open(values_path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                number = float(record["value"])
            except (KeyError, ValueError):
                raise MeasureError(f"{values_path}: unreadable record {record}") from None
            found.setdefault((record["row"], record["where"].split()[0]), []).append(number)
    lines = ["| Row | Bench figure | Limit | " + " | ".join(CORNERS) + " | Status |", "|---" * (len(CORNERS) + 4) + "|"]
    for row in rows:
        cells, every = [], []
        for corner in CORNERS:
            numbers = found.get((row["name"], corner), [])
            every += numbers
            cells.append(f"{worst(numbers, row):.4g}" if numbers else "")
        if not every:
            status = "not measured"
        elif row.get("stretch"):
            status = "stretch, " + ("met" if all(within(number, row) for number in every) else "missed")
        else:
            status = "met" if all(within(number, row) for number in every) else "missed"
        lines.append(f"| {row['name']} | {row.get('figure', '')} | {limit(row)} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        print(table(*sys.argv[1:3]), end="")
    except (MeasureError, TypeError) as error:
        sys.exit(f"results: {error}")
