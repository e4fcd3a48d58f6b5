import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
matplotlib.rcParams.update({"font.size": 8, "legend.fontsize": 7})
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

from . import linearity, matching, noise, settle  # noqa: E402
from .results import CORNERS  # noqa: E402
from .waves import MeasureError, column, read, value_at  # noqa: E402

SOURCE = "extracted array, schematic amplifier"
SETTLE_CORNERS = ("typical", "slow_hot")
SIZE, DPI = (8, 3.6), 100
FOLDER_NAME = re.compile(r"(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")


# RUN FOLDERS
def corner_of(folder):
    return FOLDER_NAME.match(folder.name)["corner"]


def label(folder):
    match = FOLDER_NAME.match(folder.name)
    return f"{match['corner']} sample {match['sample']}" if match["sample"] else match["corner"]


def order(folder):
    match = FOLDER_NAME.match(folder.name)
    corner = match["corner"]
    rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
    return rank, corner, int(match["sample"] or 0)


def bench_folders(runs, bench, corners=None):
    """Run folders of a bench, corners in the usual order, mismatch samples in number order."""
    folder = Path(runs) / "spec" / bench
    if not folder.is_dir():
        raise MeasureError(f"{folder} does not exist")
    found = sorted((path for path in folder.iterdir() if path.is_dir()), key=order)
    if corners:
        found = [path for path in found if corner_of(path) in corners]
    if not found:
        raise MeasureError(f"{folder} holds no run" + f" at {' or '.join(corners)}" * bool(corners))
    return found


def reads(folder, name, instants):
    table = read(folder / name)
    time, vout = column(table, "time"), column(table, "v(vout)")
    return np.array([value_at(time, vout, instant) for instant in instants])


def save(figure, target, bench, runs, folders, bottom=0.0):
    corners = ", ".join(dict.fromkeys(corner_of(folder) for folder in folders))
    samples = sum(1 for folder in folders if FOLDER_NAME.match(folder.name)["sample"])
    where = corners + f", {samples} mismatch sample{'s' * (samples > 1)}" * bool(samples)
    figure.suptitle(f"{bench} bench in {runs}, {where}, {SOURCE}", fontsize=8)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(target)
    plot.close(figure)
    print(f"wrote {target}")


def new_figure():
    figure, panels = plot.subplots(1, 2, figsize=SIZE, dpi=DPI)
    for axes in panels:
        axes.grid(alpha=0.3)
    return figure, panels


# PLOTS
def transfer(runs, target):
    folders = bench_folders(runs, "linearity")
    levels = linearity.LEVELS
    figure, (line_axes, error_axes) = new_figure()
    for folder in folders:
        outputs = reads(folder, "linearity.txt", linearity.sample_times())
        inl = linearity.nonlinearity(levels, outputs)
        slope, _, deviation = linearity.deviations(levels, outputs)
        line_axes.plot(levels, outputs, "o-", ms=3, lw=0.8, label=f"{label(folder)}, slope {slope:.4f}")
        error_axes.plot(levels, deviation, "o-", ms=3, lw=0.8, label=f"{label(folder)}, INL {inl:.4f} %")
    line_axes.set(xlabel="VIN (V)", ylabel="VOUT at the ADC instant (V)")
    error_axes.set(xlabel="VIN (V)", ylabel="deviation from best-fit line (% FS)")
    error_axes.axhline(0, color="0.5", lw=0.5)
    for axes in (line_axes, error_axes):
        axes.legend()
    save(figure, target, "linearity", runs, folders)


def settling(runs, target):
    folders = bench_folders(runs, "settle", SETTLE_CORNERS)
    figure, (whole_axes, zoom_axes) = new_figure()
    widest = 0.0
    for color, folder in zip(plot.rcParams["axes.prop_cycle"].by_key()["color"], folders):
        table = read(folder / "settle.txt")
        time, vout = column(table, "time"), column(table, "v(vout)")
        threshold = np.max(column(table, "v(clk)")) / 2
        (long_rise, _), _, (last_rise, last_fall) = settle.transfers(time, column(table, "v(rtop)"), threshold)
        reference = value_at(time, vout, long_rise + settle.REFERENCE_TRANSFER)
        first, _, step = settle.settling(time, vout, long_rise, long_rise + settle.REFERENCE_TRANSFER, reference)
        following, _, _ = settle.settling(time, vout, last_rise, last_fall - 2e-9, reference)
        band = settle.BAND * abs(step) * 1e3
        widest = max(widest, band)

        # both reads on the window of the short one
        window = last_fall - last_rise
        for rise, settled, style, name in ((long_rise, first, "-", "long reset"), (last_rise, following, "--", "after the opposite extreme")):
            inside = (time >= rise) & (time <= rise + window)
            after = (time[inside] - rise) * 1e9
            text = f"{corner_of(folder)}, {name}, {settled * 1e9:.0f} ns"
            whole_axes.plot(after, vout[inside], style, color=color, lw=0.8, label=text)
            zoom_axes.plot(after, (vout[inside] - reference) * 1e3, style, color=color, lw=0.8)
            zoom_axes.plot(settled * 1e9, np.sign(value_at(time, vout, rise + settled) - reference) * band, "o", color=color, ms=3)
        zoom_axes.axhspan(-band, band, color=color, alpha=0.12, label=f"{corner_of(folder)}, {settle.BAND:.1%} band")
    whole_axes.set(xlabel="time after RTOP rises (ns)", ylabel="VOUT (V)")
    zoom_axes.set(xlabel="time after RTOP rises (ns)", ylabel="VOUT - reference (mV)", ylim=(-10 * widest, 10 * widest))
    whole_axes.legend()
    zoom_axes.legend()
    save(figure, target, "settle", runs, folders)


def cells(runs, target):
    folders = bench_folders(runs, "matching")
    index = np.arange(matching.CELLS)
    figure, (gain_axes, pedestal_axes) = new_figure()
    for folder in folders:
        values = reads(folder, "matching.txt", matching.sample_times())
        low, high = values[:matching.CELLS], values[matching.CELLS:]
        gain_pct, pedestal_rms = matching.spread(low, high)
        gain, pedestal = matching.cell_figures(low, high)
        text = f"{label(folder)}: {gain_pct:.3f} % p-p, {pedestal_rms * 1e3:.3f} mV rms"
        gain_axes.plot(index, (gain / gain.mean() - 1) * 100, "o-", ms=3, lw=0.7, label=text)
        pedestal_axes.plot(index, (pedestal - pedestal.mean()) * 1e3, "o-", ms=3, lw=0.7)
    gain_axes.set(xlabel="cell", ylabel="gain (%, against the mean)")
    pedestal_axes.set(xlabel="cell", ylabel="pedestal (mV, against the mean)")
    for axes in (gain_axes, pedestal_axes):
        axes.set_xticks(index)

    # one legend under both panels, because eight samples would cover the points
    columns = min(len(folders), 3)
    figure.legend(loc="lower center", ncol=columns, fontsize=6, frameon=False)
    save(figure, target, "matching", runs, folders, bottom=0.035 * math.ceil(len(folders) / columns))


def noise_density(runs, target):
    """Output noise density of the two configurations; the reset charge is shown over Cf."""
    folders = bench_folders(runs, "noise")
    figure, panels = new_figure()
    for axes, (name, file) in zip(panels, (("reset", "noise_reset.txt"), ("read", "noise_read.txt"))):
        for folder in folders:
            _, feedback, _ = noise.capacitances(folder)
            table = read(folder / file)
            frequency, density = column(table, "frequency"), column(table, "onoise_spectrum")
            if name == "reset":
                density = density / feedback
            rms = noise.integrated(frequency, density)
            axes.loglog(frequency, density * 1e9, lw=0.8, label=f"{label(folder)}, {rms * 1e6:.0f} uV rms out")
        title = "charge through the reset switch over Cf" if name == "reset" else "read configuration"
        axes.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)", title=title)
        axes.legend()
    save(figure, target, "noise", runs, folders)


PLOTS = {"transfer.png": transfer, "settling.png": settling, "cells.png": cells, "noise.png": noise_density}


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m datpipe.plots RUNS OUTPUT_FOLDER")
    runs, output = arguments
    try:
        Path(output).mkdir(parents=True, exist_ok=True)
        for name, draw in PLOTS.items():
            draw(runs, Path(output) / name)
    except MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
