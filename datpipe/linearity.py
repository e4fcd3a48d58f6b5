"""Deviation from the best-fit line of one cell read at nine input levels."""

import numpy as np

from . import stimulus
from .stimulus import START
from .waves import MeasureError, column, command, read, run_folder, say, value_at

LEVELS = np.linspace(0.3, 0.9, 9)
SLOT = 7  # crossings of a read at the controller's timing, cell 0 written in the first
CROSSINGS = SLOT * len(LEVELS) + 1


def sample_times():
    return np.array([stimulus.sample_time(SLOT * index) for index in range(len(LEVELS))])


def schedule():
    starts = [SLOT * index for index in range(len(LEVELS))]
    power_up = {"arst": [(1e-9, START + 1e-9)]}
    writes = {"wsel0": [stimulus.crossings(start, start) for start in starts]}
    return stimulus.merge(power_up, writes, *[stimulus.read_slot(start, 0, SLOT) for start in starts])


def levels():
    return [LEVELS[min(crossing // SLOT, len(LEVELS) - 1)] for crossing in range(CROSSINGS)]


def generate():
    return stimulus.lines(schedule(), "python3 -m datpipe.linearity --stimulus") + stimulus.level_source(levels())


def deviations(inputs, outputs, span=0.6):
    """Slope, offset and each point's deviation from the least-squares line, as a share of the line's output over span, in percent."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.shape != outputs.shape or inputs.size < 3:
        raise MeasureError(f"{outputs.size} outputs for {inputs.size} inputs; three or more pairs are needed")
    slope, offset = np.polyfit(inputs, outputs, 1)
    if abs(slope) < 1e-3:
        raise MeasureError(f"the output does not follow the input (slope {slope:.3g})")
    return float(slope), float(offset), (outputs - (slope * inputs + offset)) / abs(slope * span) * 100


def nonlinearity(inputs, outputs, span=0.6):
    """Largest deviation from the least-squares line, as a share of the line's output over span, in percent."""
    return float(np.max(np.abs(deviations(inputs, outputs, span)[2])))


def main():
    table = read(run_folder() / "linearity.txt")
    time, vout = column(table, "time"), column(table, "v(vout)")
    outputs = [value_at(time, vout, instant) for instant in sample_times()]
    for volts, output in zip(LEVELS, outputs):
        print(f"vin {volts:.3f} V: vout {output * 1e3:.3f} mV")
    say("inl_pct", nonlinearity(LEVELS, outputs))


if __name__ == "__main__":
    command("linearity", main, generate)
