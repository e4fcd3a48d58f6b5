"""Gain and pedestal spread over the 16 cells.

Every cell is written at 0.3 V and then read, and the same again at 0.9 V. A read takes four
crossings: two of reset while the bottom plate moves to VB, as the controller gives, then two of
transfer, sampled 3 ns before the next crossing starts. Nothing is written while the reads run,
so every read sees the same activity around it.
"""

import numpy as np

from . import stimulus
from .stimulus import CROSSING, START
from .waves import MeasureError, column, command, read, run_folder, say, value_at

CELLS = 16
LOW, HIGH = 0.3, 0.9
GAIN = 0.5
SLOT = 4  # crossings
RESET = 2  # crossings
PASS = CELLS + SLOT * CELLS  # crossings of one pass: the writes, then the reads
SAMPLE_LEAD = 3e-9  # s before the slot ends
CROSSINGS = 2 * PASS


def slot(index):
    """First crossing of read slot index; slots 0 to 15 read the LOW pass, 16 to 31 the HIGH one."""
    return (index // CELLS) * PASS + CELLS + SLOT * (index % CELLS)


def sample_times():
    return np.array([START + (slot(index) + SLOT) * CROSSING - SAMPLE_LEAD for index in range(2 * CELLS)])


def levels():
    return [LOW if crossing < PASS else HIGH for crossing in range(CROSSINGS)]


def schedule():
    lines = {}
    for cell in range(CELLS):
        lines[f"wsel{cell}"] = [stimulus.crossings(cell, cell), stimulus.crossings(PASS + cell, PASS + cell)]
        lines[f"rsel{cell}"] = [stimulus.crossings(slot(index), slot(index) + SLOT - 1, trail=-1e-9) for index in (cell, cell + CELLS)]
    starts = [slot(index) for index in range(2 * CELLS)]
    # the amplifier stays in reset while a pass writes, and for the first crossings of every slot
    last = RESET - 1
    lines["arst"] = [(1e-9, stimulus.crossings(0, starts[0] + last)[1] - 3e-9), stimulus.crossings(PASS, starts[CELLS] + last, trail=-3e-9)]
    lines["arst"] += [stimulus.crossings(start, start + last, trail=-3e-9) for index, start in enumerate(starts) if index % CELLS]
    lines["rtop"] = [stimulus.crossings(start + RESET, start + SLOT - 1, trail=-2e-9) for start in starts]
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
    table = read(run_folder() / "matching.txt")
    time, vout = column(table, "time"), column(table, "v(vout)")
    values = np.array([value_at(time, vout, instant) for instant in sample_times()])
    for cell in range(CELLS):
        print(f"cell {cell:2d}: {values[cell] * 1e3:8.3f} mV at {LOW} V, {values[cell + CELLS] * 1e3:8.3f} mV at {HIGH} V")
    gain_pct, pedestal_v = spread(values[:CELLS], values[CELLS:])
    say("gain_spread_pct", gain_pct)
    say("pedestal_rms_mv", pedestal_v * 1e3)


if __name__ == "__main__":
    command("matching", main, generate)
