"""Reading of ngspice wrdata files and the run folder that signoff gives a post script."""

import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot give a figure from what it was handed."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    """The corner's supply voltage, as signoff hands it to a post script."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def read(path):
    """Columns of a file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path} has no header line")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path} holds no table of {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name}; there are {', '.join(table)}") from None


def value_at(time, signal, instant):
    """The signal at one instant, linearly interpolated; the instant must lie inside the record."""
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(instant, time, signal))


def falling_edges(time, signal, threshold):
    """Instants where the signal falls through the threshold, interpolated."""
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    return time[index] + (signal[index] - threshold) * (time[index + 1] - time[index]) / (signal[index] - signal[index + 1])


def rising_edges(time, signal, threshold):
    return falling_edges(time, -signal, -threshold)


def say(name, value):
    """Prints a figure as signoff reads it."""
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def command(name, measure, generate=None):
    """Command line of a bench module: --stimulus prints its stimulus, no argument measures the run folder."""
    try:
        if generate and sys.argv[1:] == ["--stimulus"]:
            print(generate(), end="")
        elif sys.argv[1:] or not measure:
            raise MeasureError("the one argument known is --stimulus" + " (this bench measures in its deck)" * (not measure))
        else:
            measure()
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
