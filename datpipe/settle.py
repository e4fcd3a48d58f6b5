"""Settling of a read against a fully settled reference, with writes running.

Every cell is written once before the first read, so that no cell holds its power-up state.
Cell 0 is written at 0.9 V and read after a long reset with a 2 us transfer, whose end value is
the reference. Cell 1 is then written at 0.3 V and read, cell 0 is written again at 0.9 V, and
read right after that opposite extreme. Both reads of cell 0 are judged against the reference.
Writes run in every crossing with the input at 0.9 V in odd crossings and 0.3 V in even ones,
so the ADC crossing of the last read starts a 0.3 to 0.9 V write.
"""

import numpy as np

from . import stimulus
from .stimulus import CROSSING, START
from .waves import MeasureError, column, command, falling_edges, read, rising_edges, run_folder, say, supply, value_at

BAND = 1e-3  # share of the output step
REFERENCE_TRANSFER = 2e-6  # s
LONG_READ = 17  # first crossing of the long read of cell 0, after a lap of writes
LONG_LENGTH = 28  # crossings, RTOP high for a little over 2 us
OPPOSITE_READ = LONG_READ + LONG_LENGTH  # cell 1
LAST_READ = OPPOSITE_READ + 10  # cell 0 again
READ_LENGTH = 10  # crossings of a read by the controller
WRITES = {1: 0, 2: 1, OPPOSITE_READ: 0}  # crossing: cell, for the two cells that are read
ADC_DELAYS = (0.0, 1e-9, 2e-9, 3e-9)  # s after the falling SCLK edge
CROSSINGS = LAST_READ + READ_LENGTH


def levels():
    return [0.9 if crossing % 2 else 0.3 for crossing in range(CROSSINGS)]


def background_writes():
    """Cells 2 to 15 in turn in every crossing where neither read cell is written."""
    cells = [2 + index % 14 for index in range(CROSSINGS)]
    return {crossing: WRITES.get(crossing, cells[crossing]) for crossing in range(CROSSINGS)}


def schedule():
    writes = {}
    for crossing, cell in background_writes().items():
        writes.setdefault(f"wsel{cell}", []).append(stimulus.crossings(crossing, crossing))
    idle = {"arst": [(1e-9, START + LONG_READ * CROSSING + 1e-9)]}
    reads = [stimulus.read_lines(LONG_READ, 0, LONG_LENGTH), stimulus.read_lines(OPPOSITE_READ, 1, READ_LENGTH),
             stimulus.read_lines(LAST_READ, 0, READ_LENGTH)]
    return stimulus.merge(idle, writes, *reads)


def generate():
    return stimulus.lines(schedule(), "python3 -m datpipe.settle --stimulus") + stimulus.level_source(levels())


def settling(time, vout, start, stop, final=None, band=BAND):
    """Time from start after which the output stays within band of final (by default its value at stop) up to stop.

    The band is a share of the step from the output at start to final.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the settling window lies outside the record")
    inside = (time >= start) & (time <= stop)
    if final is None:
        final = value_at(time, vout, stop)
    step = final - value_at(time, vout, start)
    if abs(step) < 1e-3:
        raise MeasureError(f"the output moved only {step * 1e3:.3g} mV, so there is no step to settle")
    outside = np.nonzero(np.abs(vout[inside] - final) > band * abs(step))[0]
    if not len(outside):
        return 0.0, final, step
    last = outside[-1]
    times, values = time[inside], vout[inside]
    if last + 1 >= len(times):
        raise MeasureError("the output is still outside the band at the end of the window")
    # interpolate the last crossing into the band
    limit = band * abs(step)
    before, after = abs(values[last] - final), abs(values[last + 1] - final)
    share = (before - limit) / (before - after) if before != after else 0.0
    return float(times[last] + share * (times[last + 1] - times[last]) - start), final, step


def transfers(time, rtop, threshold):
    """RTOP pulses as (rise, fall) pairs; there must be exactly three."""
    rises, falls = rising_edges(time, rtop, threshold), falling_edges(time, rtop, threshold)
    if len(rises) != 3 or len(falls) != 3 or np.any(falls < rises):
        raise MeasureError(f"RTOP pulses: {len(rises)} rising and {len(falls)} falling edges, where three pulses were driven")
    return list(zip(rises, falls))


def main():
    table = read(run_folder() / "settle.txt")
    time, vout = column(table, "time"), column(table, "v(vout)")
    threshold = supply() / 2
    (long_rise, long_fall), _, (last_rise, last_fall) = transfers(time, column(table, "v(rtop)"), threshold)
    if long_fall - long_rise < REFERENCE_TRANSFER:
        raise MeasureError(f"the long transfer lasts {(long_fall - long_rise) * 1e9:.0f} ns, under {REFERENCE_TRANSFER * 1e9:.0f} ns")
    reference = value_at(time, vout, long_rise + REFERENCE_TRANSFER)
    # printed ahead of the settling times, which fail when a read never stays inside the band
    say("following_error_mv", abs(value_at(time, vout, last_fall - 2e-9) - reference) * 1e3)
    first, _, step = settling(time, vout, long_rise, long_rise + REFERENCE_TRANSFER, reference)
    following, _, _ = settling(time, vout, last_rise, last_fall - 2e-9, reference)
    edges = falling_edges(time, column(table, "v(clk)"), threshold)
    adc = edges[(edges > START + (LAST_READ + 6) * CROSSING) & (edges < START + (LAST_READ + 7) * CROSSING)]
    if len(adc) != 1:
        raise MeasureError(f"{len(adc)} falling SCLK edges in the ADC crossing")
    errors = [abs(value_at(time, vout, adc[0] + delay) - reference) for delay in ADC_DELAYS]
    say("step_mv", step * 1e3)
    say("settle_first_ns", first * 1e9)
    say("settle_following_ns", following * 1e9)
    say("adc_error_mv", max(errors) * 1e3)
    say("settle_ns", max(first, following) * 1e9)


if __name__ == "__main__":
    command("settle", main, generate)
