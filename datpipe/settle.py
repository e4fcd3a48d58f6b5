"""Settling of a read with writes running, and the output at the swept ADC instants."""

import numpy as np

from . import stimulus
from .stimulus import CROSSING, START
from .waves import MeasureError, column, command, falling_edges, read, rising_edges, run_folder, say, supply, value_at

BAND = 1e-3  # share of the output step
CELL_CROSSING = 1  # cell 0 is written here
READ_START = 3  # crossing of r = 0
ADC_DELAYS = (0.0, 1e-9, 2e-9, 3e-9)  # s after the falling SCLK edge
CROSSINGS = 14


def levels():
    """0.9 V in odd crossings and 0.3 V in even ones, so the crossing of the ADC instant starts a 0.3 to 0.9 V write."""
    return [0.9 if crossing % 2 else 0.3 for crossing in range(CROSSINGS)]


def schedule():
    read = {name: [] for name in ("arst", "rsel0", "rtop")}
    read["arst"] = [(1e-9, stimulus.crossings(0, READ_START + 1)[1]), stimulus.crossings(READ_START + 9, CROSSINGS)]
    read["rsel0"] = [stimulus.crossings(READ_START + 2, READ_START + 8)]
    read["rtop"] = [stimulus.crossings(READ_START + 3, READ_START + 7)]
    writes = {f"wsel{cell}": [stimulus.crossings(cell + CELL_CROSSING, cell + CELL_CROSSING)] for cell in range(16)}
    return writes | read


def generate():
    return stimulus.lines(schedule(), "python3 -m datpipe.settle --stimulus") + stimulus.level_source(levels())


def settling(time, vout, start, stop, band=BAND):
    """Time from start after which the output stays within band of its value at stop, as a share of the step."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the settling window lies outside the record")
    inside = (time >= start) & (time <= stop)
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


def main():
    table = read(run_folder() / "settle.txt")
    time, vout = column(table, "time"), column(table, "v(vout)")
    threshold = supply() / 2
    rtop = column(table, "v(rtop)")
    rises, falls = rising_edges(time, rtop, threshold), falling_edges(time, rtop, threshold)
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise MeasureError(f"RTOP pulses: {len(rises)} rising and {len(falls)} falling edges, where one pulse was driven")
    settle, final, step = settling(time, vout, rises[0], falls[0] - 2e-9)
    edges = falling_edges(time, column(table, "v(clk)"), threshold)
    adc = edges[(edges > START + (READ_START + 6) * CROSSING) & (edges < START + (READ_START + 7) * CROSSING)]
    if len(adc) != 1:
        raise MeasureError(f"{len(adc)} falling SCLK edges in the ADC crossing")
    errors = [abs(value_at(time, vout, adc[0] + delay) - final) for delay in ADC_DELAYS]
    say("step_mv", step * 1e3)
    say("adc_error_mv", max(errors) * 1e3)
    say("settle_ns", settle * 1e9)


if __name__ == "__main__":
    command("settle", main, generate)
