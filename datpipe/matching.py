"""Gain and pedestal spread over the 16 cells.

Every cell is first written once at 0.3 V, so that none holds its power-up state while others
are read. Every cell is then written at 0.3 V and read, then the same at 0.9 V. Each read is a slot of seven
crossings at the controller's timing: the cell is written in the first crossing while the
amplifier is reset, and the ADC instant is the falling edge 3.5 crossings after RTOP rises.
Every read therefore sees the same activity around it.
"""

import numpy as np

from . import stimulus
from .stimulus import CROSSING, START
from .waves import MeasureError, column, command, read, run_folder, say, value_at

CELLS = 16
LOW, HIGH = 0.3, 0.9
GAIN = 0.5
VREF, VB = 0.45, 0.5
SLOT = 7  # crossings
WARMUP = CELLS  # crossings, one write of every cell
CROSSINGS = WARMUP + 2 * CELLS * SLOT
HIGH_TOLERANCE = 3e-3  # V, a read at 0.9 V against its ideal 0.65 V


def slot(index):
    """First crossing of read slot index; slots 0 to 15 read the LOW pass, 16 to 31 the HIGH one."""
    return WARMUP + SLOT * index


def sample_times():
    return np.array([stimulus.sample_time(slot(index)) for index in range(2 * CELLS)])


def levels():
    return [LOW if crossing < slot(CELLS) else HIGH for crossing in range(CROSSINGS)]


def schedule():
    power_up = {"arst": [(1e-9, START + WARMUP * CROSSING + 1e-9)]}
    warmup = [{f"wsel{cell}": [stimulus.crossings(cell, cell)]} for cell in range(CELLS)]
    reads = [stimulus.read_slot(slot(index), index % CELLS, SLOT) for index in range(2 * CELLS)]
    writes = [{f"wsel{index % CELLS}": [stimulus.crossings(slot(index), slot(index))]} for index in range(2 * CELLS)]
    return stimulus.merge(power_up, *warmup, *reads, *writes)


def generate():
    return stimulus.lines(schedule(), "python3 -m datpipe.matching --stimulus") + stimulus.level_source(levels())


def cell_figures(low, high):
    """Gain and pedestal of each cell, from its reads at LOW and HIGH; the pedestal is the output at 0.6 V, halfway along its line."""
    low, high = np.asarray(low, float), np.asarray(high, float)
    if low.shape != (CELLS,) or high.shape != (CELLS,):
        raise MeasureError(f"{low.size} and {high.size} reads where {CELLS} of each were expected")
    gain = (high - low) / (HIGH - LOW)
    if np.any(np.abs(gain / GAIN - 1) > 0.2):
        raise MeasureError(f"a cell's gain is {gain.min():.3g} to {gain.max():.3g}, far from {GAIN}; a read failed")
    return gain, (low + high) / 2


def spread(low, high):
    """Gain spread in percent peak to peak and pedestal spread in volts rms, from reads at LOW and HIGH."""
    gain, pedestal = cell_figures(low, high)
    return float((gain.max() - gain.min()) / gain.mean() * 100), float(np.std(pedestal))


def check_high(high):
    """Reads at 0.9 V must land near the ideal output, or the bench samples before the read settles."""
    ideal = VREF + GAIN * (HIGH - VB)
    worst = float(np.max(np.abs(np.asarray(high, float) - ideal)))
    if worst > HIGH_TOLERANCE:
        raise MeasureError(f"a read at {HIGH} V lies {worst * 1e3:.2f} mV from {ideal} V, more than {HIGH_TOLERANCE * 1e3:g} mV")
    return worst


def main():
    table = read(run_folder() / "matching.txt")
    time, vout = column(table, "time"), column(table, "v(vout)")
    values = np.array([value_at(time, vout, instant) for instant in sample_times()])
    for cell in range(CELLS):
        print(f"cell {cell:2d}: {values[cell] * 1e3:8.3f} mV at {LOW} V, {values[cell + CELLS] * 1e3:8.3f} mV at {HIGH} V")
    check_high(values[CELLS:])
    gain_pct, pedestal_v = spread(values[:CELLS], values[CELLS:])
    say("gain_spread_pct", gain_pct)
    say("pedestal_rms_mv", pedestal_v * 1e3)


if __name__ == "__main__":
    command("matching", main, generate)
