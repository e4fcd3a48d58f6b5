"""Input-referred noise of the channel from the .noise spectra of the noise bench, an estimate."""

import os

import numpy as np

from .waves import MeasureError, column, command, read, run_folder, say

BOLTZMANN = 1.380649e-23
CS = 0.5e-12  # storage unit, sampled at write
GAIN = 0.5  # Cs/Cf
BAND = (10e3, 10e9)  # Hz


def integrated(frequency, spectrum, band=BAND):
    """RMS of a noise density in V/sqrt(Hz) over the band, by trapezoids in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if frequency.shape != spectrum.shape or frequency.size < 2:
        raise MeasureError("the spectrum needs at least two points and one density for each frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies must be positive and rising")
    low, high = band
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    if np.any(spectrum < 0):
        raise MeasureError("a noise density is negative")
    inside = (frequency >= low * (1 - 1e-6)) & (frequency <= high * (1 + 1e-6))
    power = spectrum[inside] ** 2 * frequency[inside]
    return float(np.sqrt(np.trapezoid(power, np.log(frequency[inside]))))


def sampled(capacitance, temperature):
    """kT/C noise in V rms at a temperature in C."""
    kelvin = temperature + 273.15
    if kelvin <= 0 or capacitance <= 0:
        raise MeasureError("kT/C needs a positive temperature and capacitance")
    return float(np.sqrt(BOLTZMANN * kelvin / capacitance))


def root_sum_square(*terms):
    return float(np.sqrt(np.sum(np.square(terms))))


def spectrum_file(path):
    table = read(path)
    return integrated(column(table, "frequency"), column(table, "onoise_spectrum"))


def terms(folder, temperature):
    """Write, reset and read-loop terms referred to the input, in V rms."""
    write = sampled(CS, temperature)
    reset = spectrum_file(folder / "noise_reset.txt") / GAIN
    read_loop = spectrum_file(folder / "noise_read.txt") / GAIN
    return write, reset, read_loop


def main():
    folder = run_folder()
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is missing or not a number") from None
    write, reset, read_loop = terms(folder, temperature)
    say("write_term_uv", write * 1e6)
    say("reset_term_uv", reset * 1e6)
    say("read_term_uv", read_loop * 1e6)
    say("input_noise_uv", root_sum_square(write, reset, read_loop) * 1e6)


if __name__ == "__main__":
    command("noise", main)
