"""Plot of the channel bench: input staircase, output and the ADC instants."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

from . import channel  # noqa: E402
from .waves import MeasureError, column, read  # noqa: E402


def main(folder, target):
    table = read(Path(folder) / "channel.txt")
    time = column(table, "time")
    vout, vin = column(table, "v(vout)"), column(table, "v(vin)")
    vdd = float(np.max(column(table, "v(clk)")))
    instants, values = channel.samples(time, vout, column(table, "v(clk)"), column(table, "v(adc_sample)"), vdd)
    time, instants = time * 1e6, instants * 1e6
    figure, axes = plot.subplots(figsize=(8, 3.6), dpi=100)
    axes.plot(time, vin, lw=0.7, label="VIN")
    axes.plot(time, vout, lw=0.9, label="VOUT")
    axes.plot(instants, values, "k.", ms=7, label="ADC samples")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("channel bench at the typical corner, extracted array, schematic amplifier (signoff sim ... channel --corner typical)", fontsize=9)
    axes.legend(fontsize=8, loc="upper left", ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (MeasureError, TypeError) as error:
        sys.exit(f"plot_channel: {error}")
