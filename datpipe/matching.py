"""Gain and pedestal spread over the 16 cells.

Every cell is written at 0.3 V and read, then written at 0.9 V and read. A read takes three
crossings: one of reset while the bottom plate moves to VB, then two of transfer, sampled 3 ns
before the next crossing starts.
"""

import sys

import numpy as np

from . import stimulus
from .stimulus import CROSSING, START
from .waves import MeasureError, column, read, run_folder, say, value_at

CELLS = 16
LOW, HIGH = 0.3, 0.9
GAIN = 0.5
FIRST_READ = CELLS  # crossing of the first read slot
SLOT = 3  # crossings
SAMPLE_LEAD = 3e-9  # s before the slot ends
CROSSINGS = FIRST_READ + 2 * SLOT * CELLS


def slot(index):
    """First crossing of read slot index."""
    return FIRST_READ + SLOT * index


def sample_times():
    return np.array([START + (slot(index) + SLOT) * CROSSING - SAMPLE_LEAD for index in range(2 * CELLS)])


def levels():
    # LOW while the cells are first written, HIGH once the rewrites start
    return [LOW if crossing < slot(1) else HIGH for crossing in range(CROSSINGS)]


def schedule():
    lines = {}
    for cell in range(CELLS):
        rewrite = slot(cell + 1)
        lines[f"wsel{cell}"] = [stimulus.crossings(cell, cell), stimulus.crossings(rewrite, rewrite)]
        lines[f"rsel{cell}"] = [stimulus.crossings(slot(index), slot(index) + SLOT - 1, trail=-1e-9) for index in (cell, cell + CELLS)]
    starts = [slot(index) for index in range(2 * CELLS)]
    lines["arst"] = [(1e-9, stimulus.crossings(0, FIRST_READ)[1] - 3e-9)]
    lines["arst"] += [stimulus.crossings(start, start, trail=-3e-9) for start in starts[1:]]
    lines["rtop"] = [stimulus.crossings(start + 1, start + SLOT - 1, trail=-2e-9) for start in starts]
    return lines


def generate():
    return stimulus.lines(schedule(), "python3 -m datpipe.matching --stimulus") + stimulus.level_source(levels())


def spread(low, high):
    """Gain spread in percent peak to peak and pedestal spread in volts rms, from reads at LOW and HIGH."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != (CELLS,) or high.shape != (CELLS,):
        raise MeasureError(f"{low.size} and {high.size} reads where {CELLS} of each were expected")
    gain = (high - low) / (HIGH - LOW)
    if np.any(np.abs(gain / GAIN - 1) > 0.2):
        raise MeasureError(f"a cell's gain is {gain.min():.3g} to {gain.max():.3g}, far from {GAIN}; a read failed")
    # the pedestal at 0.6 V, halfway along each cell's line
    pedestal = (low + high) / 2
    return float((gain.max() - gain.min()) / gain.mean() * 100), float(np.std(pedestal))


def main():
    if sys.argv[1:] == ["--stimulus"]:
        print(generate(), end="")
        return
    table = read(run_folder() / "matching.txt")
    time, vout = column(table, "time"), column(table, "v(vout)")
    values = np.array([value_at(time, vout, instant) for instant in sample_times()])
    for cell in range(CELLS):
        print(f"cell {cell:2d}: {values[cell] * 1e3:8.3f} mV at {LOW} V, {values[cell + CELLS] * 1e3:8.3f} mV at {HIGH} V")
    gain_pct, pedestal_v = spread(values[:CELLS], values[CELLS:])
    say("gain_spread_pct", gain_pct)
    say("pedestal_rms_mv", pedestal_v * 1e3)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"matching: {error}")
