"""Start-up of the channel: when its reset level and its bias settle after power-up.

The bench powers the channel up in idle twice, with a fast and a slow supply ramp. Times count
from the instant the supply reaches its level, the first instant at which v(vdd) comes within
SUPPLY_BAND of the corner's supply, after which it must stay there. A line that is already
settled when the supply reaches its level gives a negative time. A line has settled at the
last instant at which it is outside its band around its final value, the mean of its last
FINAL_WINDOW. The run must be long enough for that final value to hold: a line that still
drifts by more than a fifth of its band over its last DRIFT_WINDOW gives no figure, because its
final value is not known.
"""

import numpy as np

from .waves import MeasureError, column, command, read, run_folder, say, supply

FINAL_WINDOW = 0.5e-6  # s
DRIFT_WINDOW = 2e-6  # s
SUPPLY_BAND = 1e-3  # V
BANDS = {"v(vout)": 0.1e-3, "v(xdut.xamp.vbp)": 0.5e-3}  # V: a tenth of a millivolt at the output, where reads are made
RAMPS = {"fast_ramp": "startup_fast.txt", "slow_ramp": "startup_slow.txt"}


def settle_time(time, signal, band):
    """Last instant at which the signal is outside band of its final value, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 3 or time.shape != signal.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("a settling record needs rising times and one value for each")
    if time[-1] - time[0] < DRIFT_WINDOW + FINAL_WINDOW:
        raise MeasureError(f"the record is {time[-1] - time[0]:g} s long, too short to judge settling")
    final = float(np.mean(signal[time >= time[-1] - FINAL_WINDOW]))
    drift = abs(np.interp(time[-1] - DRIFT_WINDOW, time, signal) - signal[-1])
    if drift > band / 5:
        raise MeasureError(f"the line still moves by {drift:g} V over the last {DRIFT_WINDOW:g} s, more than a fifth of its band")
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last + 1 >= time.size:
        raise MeasureError("the line is outside its band at the end of the record")
    # interpolate where the error crosses the band between the last sample outside and the next
    error = np.abs(signal[last:last + 2] - final)
    fraction = (error[0] - band) / (error[0] - error[1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def supply_reached(time, vdd, level, band=SUPPLY_BAND):
    """First instant at which the supply comes within band of level, interpolated; it must stay there."""
    time = np.asarray(time, dtype=float)
    vdd = np.asarray(vdd, dtype=float)
    if time.size < 2 or time.shape != vdd.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("a supply record needs rising times and one value for each")
    inside = np.abs(vdd - level) <= band
    if not inside.any():
        raise MeasureError(f"the supply never comes within {band * 1e3:g} mV of {level:g} V (it ends at {vdd[-1]:.4g} V)")
    first = int(np.argmax(inside))
    if not inside[first:].all():
        raise MeasureError(f"the supply leaves its {band * 1e3:g} mV band around {level:g} V after reaching it")
    if first == 0:
        raise MeasureError("the supply is at its level from the start of the record, so it has no ramp")
    # interpolate the entry into the band on the edge between the two samples
    edge = level - np.copysign(band, level - vdd[first - 1])
    fraction = (edge - vdd[first - 1]) / (vdd[first] - vdd[first - 1])
    return float(time[first - 1] + fraction * (time[first] - time[first - 1]))


def ramp_figures(table, level):
    """Reset-level and VBP settling of one power-up, in seconds from the supply reaching its level."""
    time = column(table, "time")
    reached = supply_reached(time, column(table, "v(vdd)"), level)
    return {name: settle_time(time, column(table, name), band) - reached for name, band in BANDS.items()}, reached


def worst(figures):
    """The ramp with the later settling of each line, from figures by ramp and by line."""
    if set(figures) != set(RAMPS):
        raise MeasureError(f"ramps {', '.join(sorted(figures))} where {', '.join(RAMPS)} were expected")
    return {name: max(by_line[name] for by_line in figures.values()) for name in BANDS}


def main():
    level = supply()
    figures = {}
    for ramp, name in RAMPS.items():
        figures[ramp], reached = ramp_figures(read(run_folder() / name), level)
        say(f"supply_{ramp}_reached_ns", reached * 1e9)
        say(f"startup_{ramp}_ns", figures[ramp]["v(vout)"] * 1e9)
        say(f"vbp_settle_{ramp}_ns", figures[ramp]["v(xdut.xamp.vbp)"] * 1e9)
    slowest = worst(figures)
    say("vbp_settle_ns", slowest["v(xdut.xamp.vbp)"] * 1e9)
    say("startup_ns", slowest["v(vout)"] * 1e9)


if __name__ == "__main__":
    command("startup", main)
