"""Read memory: one mid-scale cell read after a long idle and right after trains of reads at both extremes.

Writes run in every crossing, and the write pointer skips held cells as the controller does. A
read cell is held from the edge that registers its trigger until its read releases it at the
start of crossing 10. Reads run back to back at the controller's timing. Cell JUDGED is written
at 0.6 V and read after at least 5 us of idle in reset, then right after eight reads of cells
written at 0.9 V, then right after eight at 0.3 V, each time freshly written at 0.6 V. The
memory figure is the largest difference between those three reads at the ADC instant.
"""

from itertools import combinations

import numpy as np

from . import stimulus
from .stimulus import CROSSING, START
from .waves import MeasureError, column, command, read, run_folder, say, value_at

CELLS = 16
JUDGED = 0  # cell
MID, HIGH, LOW = 0.6, 0.9, 0.3  # V
GAIN = 0.5
VREF, VB = 0.45, 0.5
TOLERANCE = 3e-3  # V, a judged read against its ideal output
READ_LENGTH = 10  # crossings
TRAIN = 8  # reads
LATENCY = 12  # crossings from a write to the trigger that holds its cell
MOST_HELD = 3
IDLE = 5e-6  # s in reset before the first judged read
IDLE_READ = int(np.ceil(IDLE / CROSSING))  # first crossing of the judged read after idle
AFTER_HIGH_READ = IDLE_READ + (TRAIN + 1) * READ_LENGTH
AFTER_LOW_READ = AFTER_HIGH_READ + (TRAIN + 1) * READ_LENGTH
JUDGED_READS = {"idle": IDLE_READ, "after_high": AFTER_HIGH_READ, "after_low": AFTER_LOW_READ}
CROSSINGS = AFTER_LOW_READ + 7  # the run ends half a crossing after the last ADC instant


def train_reads(judged, count=TRAIN):
    """First crossings of the train of reads that ends right before the judged read."""
    return [judged - READ_LENGTH * (count - index) for index in range(count)]


def reads():
    """Every read in time order, as (first crossing, level its cell was written at, whether judged)."""
    found = [(IDLE_READ, MID, True)]
    for judged, level in ((AFTER_HIGH_READ, HIGH), (AFTER_LOW_READ, LOW)):
        found += [(first, level, False) for first in train_reads(judged)] + [(judged, MID, True)]
    return found


def write_pointer(holds, count):
    """The cell written in each crossing: the next cell in the circle that no hold covers.

    holds is a list of (cell, first crossing, last crossing) in which the cell is skipped.
    """
    written, cell = [], CELLS - 1
    for crossing in range(count):
        held = {hold for hold, first, last in holds if first <= crossing <= last}
        if len(held) > MOST_HELD:
            raise MeasureError(f"{len(held)} cells are held in crossing {crossing}, more than {MOST_HELD}")
        cell = next((cell + step) % CELLS for step in range(1, CELLS + 1) if (cell + step) % CELLS not in held)
        written.append(cell)
    return written


def plan():
    """The cells written in every crossing, the levels written, and the cell of every read.

    A train read is triggered in the crossing before it starts, so it reads the cell written
    13 crossings before its first crossing. The judged cell is taken at its last write that
    lies at least 13 crossings before its read, and its trigger comes 12 crossings after that
    write, so it stays held until its read.
    """
    holds, levels, cells = [], {}, []
    for first, level, judged in reads():
        written = write_pointer(holds, first)
        if judged:
            write = max(crossing for crossing in range(first - LATENCY) if written[crossing] == JUDGED)
        else:
            write = first - LATENCY - 1
        cell = written[write]
        if levels.get(write, level) != level:
            raise MeasureError(f"crossing {write} must write both {levels[write]} V and {level} V")
        levels[write] = level
        holds.append((cell, write + LATENCY + 1, first + READ_LENGTH - 1))
        cells.append(cell)
    return write_pointer(holds, CROSSINGS), levels, cells


def input_levels(levels):
    """One level a crossing: mid-scale through the idle, then each train's level up to its next train, and the planned writes."""
    start_high = min(write for write, level in levels.items() if level == HIGH)
    start_low = min(write for write, level in levels.items() if level == LOW)
    background = [MID if crossing < start_high else HIGH if crossing < start_low else LOW for crossing in range(CROSSINGS)]
    return [levels.get(crossing, background[crossing]) for crossing in range(CROSSINGS)]


def schedule():
    written, _, cells = plan()
    idle = {"arst": [(1e-9, START + IDLE_READ * CROSSING + 1e-9)]}
    writes = {}
    for crossing, cell in enumerate(written):
        writes.setdefault(f"wsel{cell}", []).append(stimulus.crossings(crossing, crossing))
    return stimulus.merge(idle, writes, *[stimulus.read_lines(first, cell) for (first, _, _), cell in zip(reads(), cells)])


def generate():
    _, levels, _ = plan()
    return stimulus.lines(schedule(), "python3 -m datpipe.memory --stimulus") + stimulus.level_source(input_levels(levels))


def differences(values):
    """Every pair of judged reads, first minus second in volts, and the largest magnitude among them."""
    if set(values) != set(JUDGED_READS):
        raise MeasureError(f"reads {', '.join(sorted(values))} where {', '.join(JUDGED_READS)} were expected")
    pairs = {f"{first}_minus_{second}": values[first] - values[second] for first, second in combinations(JUDGED_READS, 2)}
    return pairs, max(abs(difference) for difference in pairs.values())


def check_reads(values):
    """Judged reads must land near the ideal output, or the bench samples too early or reads another cell."""
    ideal = VREF + GAIN * (MID - VB)
    for name, value in values.items():
        if abs(value - ideal) > TOLERANCE:
            raise MeasureError(f"the {name} read is {value:.4f} V, more than {TOLERANCE * 1e3:g} mV from {ideal:.3f} V")


def main():
    table = read(run_folder() / "memory.txt")
    time, vout = column(table, "time"), column(table, "v(vout)")
    values = {name: value_at(time, vout, stimulus.sample_time(first)) for name, first in JUDGED_READS.items()}
    for name, value in values.items():
        say(f"read_{name}_v", value)
    check_reads(values)
    pairs, worst = differences(values)
    for name, difference in pairs.items():
        say(f"{name}_mv", difference * 1e3)
    say("memory_mv", worst * 1e3)


if __name__ == "__main__":
    command("memory", main, generate)
