"""Start-up of the channel: when its reset level and its filtered bias settle after power-up.

The bench powers the channel up in idle. A line has settled at the last instant at which it is
outside its band around its final value, the mean of its last FINAL_WINDOW. The run must be long
enough for that final value to hold: a line that still drifts by more than a fifth of its band
over its last DRIFT_WINDOW gives no figure, because its final value is not known.
"""

import numpy as np

from .waves import MeasureError, column, command, read, run_folder, say

FINAL_WINDOW = 0.5e-6  # s
DRIFT_WINDOW = 2e-6  # s
BANDS = {"v(vout)": 0.1e-3, "v(xdut.xamp.vbp)": 0.5e-3}  # V: a tenth of a millivolt at the output, where reads are made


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


def main():
    table = read(run_folder() / "startup.txt")
    time = column(table, "time")
    say("startup_ns", settle_time(time, column(table, "v(vout)"), BANDS["v(vout)"]) * 1e9)
    say("vbp_settle_ns", settle_time(time, column(table, "v(xdut.xamp.vbp)"), BANDS["v(xdut.xamp.vbp)"]) * 1e9)


if __name__ == "__main__":
    command("startup", main)
