"""Input-referred noise of the channel from the .noise analyses of the noise bench, an estimate.

Three terms add in quadrature, each referred to the input through the run's own gain Cs/Cf:

- write: kT/Cs, with Cs measured in the bench at the corner's capacitance and temperature;
- reset: the charge that passes the reset switch while it is closed, Q, integrated from the
  switch current in .noise; it is frozen on READ when the switch opens, so the input sees Q/Cs;
- read loop: the noise at VOUT in the read configuration, over Cs/Cf.

Each configuration's noise is also split into groups of generators from ngspice's integrated
summary (one figure for each component of each device), and the quadrature sum of the groups must
match the bench's own integral of the spectrum. The floor is the part that no amplifier change
removes: the write term and the reset switch's own charge noise.
"""

import os
import re

import numpy as np

from .waves import MeasureError, column, command, read, run_folder, say

BOLTZMANN = 1.380649e-23
BAND = (10e3, 10e9)  # Hz
LIMIT = 200e-6  # V rms at the input, the specification's noise row
SUMMARY_MATCH = 0.02  # groups against the integrated spectrum, relative

# Groups of noise generators, in the order they are printed. A device belongs to the first group
# whose pattern matches its instance path; a MOS component of the input pair picks its group by
# component. A generator that no group takes fails the bench.
PAIR = r"xdut\.xamp\.xm[12]\."
PAIR_COMPONENTS = {
    # channel thermal noise and the series resistances of the device
    "pair thermal": ("idid", "ididedge", "rdrain", "rsource", "rbulk", "rwell"),
    "pair flicker": ("flicker",),
    # induced gate noise, gate leakage shot noise, gate resistance and junction shot noise
    "pair gate": ("igig", "igs", "igd", "rgate", "ibd", "ibs", "rjund", "rjuns"),
}
DEVICE_GROUPS = (
    # fold sinks M3, M4 and the fold cascodes M5, M6 above them
    ("sinks", r"xdut\.xamp\.xm[3-6]\."),
    ("mirror", r"xdut\.xamp\.xm([7-9]|10)\."),
    # boost amplifier MA0 to MA4 of the output cascode
    ("boost", r"xdut\.xamp\.xma"),
    # tail, replicas, fold current, bias chain, cascode bias lines and the amplifier's capacitors
    ("bias", r"xdut\.xamp\."),
    ("array switches", r"xdut\.xarray\."),
    ("reset switch", r"xdut\.xreset\."),
    # the bench's source resistors on the references and control lines, and the channel's decoupling
    ("reference feed", r"^(r[a-z0-9_]+|r\.xdut\.xdec[a-z]+\.r1)$"),
)
GROUPS = tuple(PAIR_COMPONENTS) + tuple(name for name, _ in DEVICE_GROUPS)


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


def printed(path, names):
    """Values that ngspice's print wrote to a file as 'name = value' lines, by name."""
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}: unreadable line '{line}'")
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: '{match.group(2)}' is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    return [values[name] for name in names]


def capacitances(folder):
    """C_READ/Cf, Cf and Cs as the bench measured them at 100 kHz."""
    ratio, feedback, storage = printed(folder / "capacitances.txt", ("c_read_ratio", "cf", "cs"))
    if not 0 < ratio < 10 or not 1e-14 < feedback < 1e-10 or not 1e-14 < storage < 1e-10:
        raise MeasureError(f"capacitances out of range: C_READ/Cf {ratio:g}, Cf {feedback:g} F, Cs {storage:g} F")
    return ratio, feedback, storage


def generators(path):
    """Each generator's integrated output noise from ngspice's summary, as (device, component, rms).

    The summary names a device's own total as onoise_total_DEVICE and each of its components as
    onoise_total_DEVICE_COMPONENT. The device totals are left out, because for the kit's OSDI
    devices they are wrong; the components are what ngspice sums into onoise_total."""
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    entries = []
    total = None
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"([io]noise_total\S*(?: [^=]*\S)?)\s*=\s*(\S+)", line.strip())
        if not match:
            raise MeasureError(f"{path}: unreadable line '{line}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}: '{match.group(2)}' is not a number") from None
        if not np.isfinite(value) or value < 0:
            raise MeasureError(f"{path}: {match.group(1)} is {value:g}")
        name = match.group(1)
        if name == "onoise_total":
            total = value
        elif name.startswith("onoise_total_"):
            entries.append((name[len("onoise_total_"):], value))
    if total is None or not entries:
        raise MeasureError(f"{path} holds no integrated output noise")
    names = {name for name, _ in entries}
    devices = {name for name in names if any(other.startswith(name + "_") for other in names)}
    found = []
    for name, value in entries:
        if name in devices:
            continue
        owners = [device for device in devices if name.startswith(device + "_")]
        if len(owners) != 1:
            raise MeasureError(f"{path}: generator {name} belongs to {len(owners)} devices")
        found.append((owners[0], name[len(owners[0]) + 1:], value))
    return found, total


def group_of(device, component):
    """The group that takes one component of one device, by the tables above."""
    if re.search(PAIR, device):
        for group, components in PAIR_COMPONENTS.items():
            if component in components:
                return group
        raise MeasureError(f"component {component} of the input pair {device} is in no group")
    for group, pattern in DEVICE_GROUPS:
        if re.search(pattern, device):
            return group
    raise MeasureError(f"device {device} is in no group")


def groups(path):
    """RMS output noise of each group, and ngspice's own total, from one summary file."""
    found, total = generators(path)
    power = dict.fromkeys(GROUPS, 0.0)
    seen = set()
    for device, component, value in found:
        group = group_of(device, component)
        power[group] += value**2
        seen.add(group)
    missing = [group for group in GROUPS if group not in seen]
    if missing:
        raise MeasureError(f"{path} has no generator in {', '.join(missing)}")
    return {group: float(np.sqrt(value)) for group, value in power.items()}, total


def checked_groups(path, integral):
    """Groups whose quadrature sum matches the integral of the spectrum, or the bench fails."""
    parts, _ = groups(path)
    summed = root_sum_square(*parts.values())
    if abs(summed / integral - 1) > SUMMARY_MATCH:
        raise MeasureError(
            f"{path}: the groups add to {summed:.4g}, the spectrum integrates to {integral:.4g}, "
            f"{100 * (summed / integral - 1):+.1f}% apart (at most {100 * SUMMARY_MATCH:g}%)"
        )
    return parts


def room(floor, limit=LIMIT):
    """What the floor leaves under the limit in quadrature, negative when the floor is over it."""
    if floor < 0 or limit <= 0:
        raise MeasureError("the floor and the limit must be positive")
    return float(np.sign(limit - floor) * np.sqrt(abs(limit**2 - floor**2)))


def terms(folder, temperature):
    """Terms, capacitances and groups of one run folder, referred to the input in V rms."""
    ratio, feedback, storage = capacitances(folder)
    gain = storage / feedback
    charge = spectrum_file(folder / "noise_reset.txt")
    loop = spectrum_file(folder / "noise_read.txt")
    reset_groups = checked_groups(folder / "noise_reset_generators.txt", charge)
    read_groups = checked_groups(folder / "noise_read_generators.txt", loop)
    write = sampled(storage, temperature)
    switch = reset_groups["reset switch"] / storage
    floor = root_sum_square(write, switch)
    return {
        "c_read_ratio": ratio,
        "cf": feedback,
        "cs": storage,
        "gain": gain,
        "write": write,
        "reset": charge / storage,
        "read": loop / gain,
        "switch": switch,
        "floor": floor,
        "room": room(floor),
        "reset_groups": {group: value / storage for group, value in reset_groups.items()},
        "read_groups": {group: value / gain for group, value in read_groups.items()},
    }


def figure_name(group):
    return group.replace(" ", "_")


def main():
    folder = run_folder()
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP is missing or not a number") from None
    found = terms(folder, temperature)
    say("cs_pf", found["cs"] * 1e12)
    say("cf_pf", found["cf"] * 1e12)
    say("c_read_over_cf", found["c_read_ratio"])
    for config in ("reset", "read"):
        for group, value in found[f"{config}_groups"].items():
            say(f"{config}_{figure_name(group)}_uv", value * 1e6)
    say("switch_charge_uv", found["switch"] * 1e6)
    say("floor_uv", found["floor"] * 1e6)
    say("room_uv", found["room"] * 1e6)
    say("write_term_uv", found["write"] * 1e6)
    say("reset_term_uv", found["reset"] * 1e6)
    say("read_term_uv", found["read"] * 1e6)
    say("input_noise_uv", root_sum_square(found["write"], found["reset"], found["read"]) * 1e6)


if __name__ == "__main__":
    command("noise", main)
