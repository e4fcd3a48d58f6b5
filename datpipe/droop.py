"""Stimulus of the droop bench: cell 0 written once at 0.9 V and held while the pointer skips it."""

from . import stimulus
from .waves import command

HOLD = 3.5e-6  # s
CROSSINGS = 40
LEVEL = 0.9


def schedule():
    lines = {"wsel0": [stimulus.crossings(0, 0)], "arst": [(1e-9, CROSSINGS * stimulus.CROSSING)]}
    for crossing in range(1, CROSSINGS):
        cell = 1 + (crossing - 1) % 15
        lines.setdefault(f"wsel{cell}", []).append(stimulus.crossings(crossing, crossing))
    return lines


def generate():
    return stimulus.lines(schedule(), "python3 -m datpipe.droop --stimulus") + stimulus.level_source([LEVEL] * CROSSINGS)


if __name__ == "__main__":
    command("droop", None, generate)
