r"""Characterisation of the real-number model from one transistor run, and its agreement with it.

The run writes every cell and reads five of them at the controller's read timing, with writes
running in every crossing. The model's parameters come from that run and from the extracted
array: each cell's Cs from its drawn capacitor, each cell's pedestal from the charge it holds
after a write at 0.6 V (the voltage across its capacitor just before the next crossing), the
write time constant and delay from the bottom plates' tracking steps, the reset level, slew rate
and settling time constants from the output, and the droop from the longest hold. The common
gain and offset come from the first two reads, at 0.9 V and 0.3 V, and the reset and loop noise
from the noise bench's deck on the same netlists, with kT/Cs at the Cs that it measures for the
write. The model then runs in Icarus on the same schedule with its noise off, and max_error_mv is
the worst difference between model and transistors over the other three reads, each of a
different cell, at their ADC instants.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from . import noise, stimulus
from .stimulus import CROSSING, EDGE, START
from .waves import MeasureError, column, command, read, run_folder, say, supply, value_at

ROOT = Path(__file__).resolve().parents[1]
CELLS = 16
VB = 0.5
PEDESTAL_LEVEL = 0.6  # V, the input whose output is a cell's pedestal
SLOT = 7  # crossings of a read, as in the matching bench
# Reads as (first crossing, cell, crossing of its write, level); the first two fix gain and offset.
READS = ((2, 0, 0, 0.9), (9, 1, 1, 0.3), (16, 2, 2, 0.6), (23, 3, 18, 0.75), (30, 4, 19, 0.45))
FIT_READS = 2
CROSSINGS = READS[-1][0] + SLOT
TIMEOUT = 1800  # s, for one simulation
TAIL_FIT = 0.3  # largest log error of an exponential tail, a factor of 1.35
LEAD = 1.5e-9  # s, input step after the rising edge, ahead of SCLK_D at every corner


# SCHEDULE
def writes():
    """Cell and level written in each crossing.

    Every cell is written once at 0.6 V in crossings 0 to 17, where cells 0 and 1 are first
    written at the read levels and take their 0.6 V write after their reads. From crossing 18
    on, a pointer visits the cells in turn and skips any cell that waits for its read.
    """
    fixed = {0: (0, 0.9), 1: (1, 0.3), 16: (0, PEDESTAL_LEVEL), 17: (1, PEDESTAL_LEVEL)}
    fixed |= {cell: (cell, PEDESTAL_LEVEL) for cell in range(2, CELLS)}
    fixed |= {written: (cell, level) for _, cell, written, level in READS}
    waiting = {cell: (written, first + SLOT) for first, cell, written, _ in READS}
    result = {}
    pointer = 4
    for crossing in range(CROSSINGS):
        if crossing in fixed:
            result[crossing] = fixed[crossing]
            continue
        while True:
            pointer = (pointer + 1) % CELLS
            written, released = waiting[pointer] if pointer in waiting else (0, 0)
            if not written <= crossing < released:
                break
        result[crossing] = (pointer, 0.3 + 0.0375 * ((7 * crossing) % 17))
    return result


def pedestal_writes():
    """The crossing of each cell's write at 0.6 V."""
    found = {}
    for crossing, (cell, level) in sorted(writes().items()):
        if level == PEDESTAL_LEVEL and cell not in found:
            found[cell] = crossing
    if len(found) != CELLS:
        raise MeasureError(f"only {len(found)} cells are written at {PEDESTAL_LEVEL} V")
    return found


def levels():
    return [writes()[crossing][1] for crossing in range(CROSSINGS)]


def schedule():
    lines = {}
    for crossing, (cell, _) in writes().items():
        lines.setdefault(f"wsel{cell}", []).append(stimulus.crossings(crossing, crossing))
    power_up = {"arst": [(1e-9, START + READS[0][0] * CROSSING + 1e-9)]}
    reads = [stimulus.read_slot(first, cell, SLOT) for first, cell, _, _ in READS]
    return stimulus.merge(power_up, lines, *reads)


def generate():
    return stimulus.lines(schedule(), "python3 -m datpipe.model --stimulus") + stimulus.level_source(levels(), lead=LEAD)


def events():
    return stimulus.events(schedule(), levels(), [stimulus.sample_time(first) for first, _, _, _ in READS], lead=LEAD)


# EXTRACTED CAPACITORS
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MeasureError(f"{text} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def storage_areas(netlist_text):
    """Drawn area in m2 of the cap_cmim between topK and botK, for each cell K."""
    areas = {}
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x") or "cap_cmim" not in (word.lower() for word in words):
            continue
        nodes = [word.lower() for word in words[1:3]]
        match = re.fullmatch(r"top(\d+)", nodes[0])
        if not match or nodes[1] != f"bot{match.group(1)}":
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise MeasureError(f"no w or l in: {line}")
        cell = int(match.group(1))
        if cell in areas:
            raise MeasureError(f"cell {cell} has two storage capacitors")
        areas[cell] = number(values["w"]) * number(values["l"])
    if sorted(areas) != list(range(CELLS)):
        raise MeasureError(f"storage capacitors found for cells {sorted(areas)}, not 0 to {CELLS - 1}")
    return np.array([areas[cell] for cell in range(CELLS)])


# WAVEFORM MEASURES
def track_start(time, bottom, begin, end):
    """The instant a bottom plate falls halfway from its highest value to where it ends the window."""
    inside = (time >= begin) & (time <= end)
    t, v = time[inside], bottom[inside]
    if t.size < 4:
        raise MeasureError(f"too few points between {begin:g} and {end:g} s")
    peak = int(np.argmax(v))
    half = (v[peak] + v[-1]) / 2
    if v[peak] - v[-1] < 0.05:
        raise MeasureError(f"no track between {begin:g} and {end:g} s")
    below = np.nonzero(v[peak:] <= half)[0]
    i = peak + below[0]
    return float(t[i - 1] + (half - v[i - 1]) * (t[i] - t[i - 1]) / (v[i] - v[i - 1]))


def decay_time_constant(time, signal, begin, final, high=0.5, low=0.05):
    """Time constant from the instants at which the error against the final value first falls under high and low of its peak."""
    inside = (time >= begin) & (time <= final)
    target = np.interp(final, time, signal)
    error = np.abs(signal[inside] - target)
    if error.size < 4 or error.max() < 1e-3:
        raise MeasureError(f"no step to settle between {begin:g} and {final:g} s")
    peak = int(np.argmax(error))
    t, error = time[inside][peak:], error[peak:] / error[peak]
    instants = []
    for share in (high, low):
        index = np.nonzero(error <= share)[0]
        if not index.size:
            raise MeasureError(f"the error after {begin:g} s never falls under {share:.0%} of its peak")
        i = index[0]
        instants.append(t[i - 1] + (error[i - 1] - share) * (t[i] - t[i - 1]) / (error[i - 1] - error[i]))
    return (instants[1] - instants[0]) / np.log(high / low)


def slew_rate(time, signal, begin, end, window=5e-9):
    """Largest average rate of change over window, in V/s, inside begin to end."""
    grid = np.arange(begin, end - window, window / 10)
    if grid.size < 2:
        raise MeasureError("the slew window is shorter than its averaging window")
    rates = (np.interp(grid + window, time, signal) - np.interp(grid, time, signal)) / window
    return float(np.max(np.abs(rates)))


def tail_time_constant(time, signal, begin, final, low=0.01, high=0.2):
    """Time constant of the exponential tail toward final, fitted where the error lies between low and high of the step."""
    inside = (time >= begin) & (time <= final)
    target = np.interp(final, time, signal)
    error = np.abs(signal[inside] - target)
    if not error.size:
        raise MeasureError(f"no point between {begin:g} and {final:g} s")
    peak = int(np.argmax(error))
    t, error = time[inside][peak:], error[peak:]
    step = error[0]
    if step < 1e-3:
        raise MeasureError(f"no step to settle after {begin:g} s")
    chosen = (error < high * step) & (error > low * step)
    if np.count_nonzero(chosen) < 4:
        raise MeasureError(f"too few points on the tail after {begin:g} s")
    slope, intercept = np.polyfit(t[chosen], np.log(error[chosen]), 1)
    if slope >= 0:
        raise MeasureError(f"the output does not settle after {begin:g} s")
    # A slewing output reaches its final value along a line, which no exponential fits.
    residual = np.log(error[chosen]) - (slope * t[chosen] + intercept)
    if np.max(np.abs(residual)) > TAIL_FIT:
        raise MeasureError(f"the tail after {begin:g} s is not exponential, off by a factor {np.exp(np.max(np.abs(residual))):.2f}")
    return -1.0 / slope


def hold_slope(time, difference, instants):
    """Rate of change of a held cell's voltage, in V/s, from a line through its values at the instants."""
    values = [value_at(time, difference, instant) for instant in instants]
    return float(np.polyfit(instants, values, 1)[0])


# CHARACTERISATION
def read_times(first):
    """RTOP rising, the ADC instant and the end of the RTOP pulse of a read slot."""
    rtop_begin, rtop_end = stimulus.crossings(first + 3, first + SLOT - 1, trail=-2e-9)
    return rtop_begin + EDGE / 2, stimulus.sample_time(first), rtop_end


def characterise(table, areas, vdd):
    """Model parameters from the transistor run, as a dictionary of name and value."""
    time = column(table, "time")
    vout = column(table, "v(vout)")
    top = [column(table, f"v(xdut.xarray.top{cell})") for cell in range(CELLS)]
    bottom = [column(table, f"v(xdut.xarray.bot{cell})") for cell in range(CELLS)]
    parameters = {"vdd": vdd, "vb": VB}

    # WRITE
    # The bottom plate drops from its hold level in a fraction of a nanosecond, and the voltage
    # across Cs then settles with the time constant of the sample and write switches.
    taus, delays = [], []
    for crossing, (cell, level) in writes().items():
        edge = START + crossing * CROSSING
        begin = track_start(time, bottom[cell], edge + 2e-9, edge + 30e-9)
        taus.append(decay_time_constant(time, top[cell] - bottom[cell], begin, edge + 40e-9))
        delays.append(begin - edge)
    parameters["write_tau"] = float(np.median(taus)) * 1e9
    parameters["write_delay"] = float(np.median(delays)) * 1e9

    # PEDESTAL
    held = np.array([value_at(time, top[cell] - bottom[cell], START + (crossing + 1) * CROSSING - 2e-9)
                     for cell, crossing in sorted(pedestal_writes().items())])

    # DROOP
    first, cell, written, _ = READS[2]
    instants = [START + crossing * CROSSING - 2e-9 for crossing in range(written + 2, first + 3)]
    droop = hold_slope(time, top[cell] - bottom[cell], instants)
    parameters["droop"] = droop * 1e-6

    # RESET AND READ DYNAMICS
    rtop, adc, final = read_times(READS[0][0])
    arst_end = START + (READS[0][0] + 2) * CROSSING - 3e-9 + EDGE / 2
    parameters["reset_level"] = value_at(time, vout, arst_end - 5e-9)
    parameters["release_step"] = value_at(time, vout, rtop - 2e-9) - parameters["reset_level"]
    parameters["slew"] = slew_rate(time, vout, rtop, rtop + 100e-9) * 1e-9
    parameters["read_tau"] = tail_time_constant(time, vout, rtop, final - 5e-9) * 1e9
    reset_begin = START + READS[1][0] * CROSSING + 1e-9 + EDGE / 2
    # The wide gate and then the narrow switch clear Cf, so the reset is not one exponential.
    parameters["reset_tau"] = decay_time_constant(time, vout, reset_begin, reset_begin + CROSSING - 10e-9) * 1e9

    # GAIN AND OFFSET
    ratio = areas / areas.mean()
    pedestal = -(held - held.mean())  # at the cell, before the gain
    rows, right = [], []
    for first, cell, written, level in READS[:FIT_READS]:
        rtop, adc, _ = read_times(first)
        sample = level - droop * (rtop - (START + written * CROSSING + CROSSING / 2))
        rows.append([1.0, ratio[cell] * (sample - VB + pedestal[cell])])
        right.append(value_at(time, vout, adc))
    offset, gain = np.linalg.solve(np.array(rows), np.array(right))
    parameters["offset"] = float(offset)
    for cell in range(CELLS):
        parameters[f"gain{cell}"] = float(gain * ratio[cell])
        parameters[f"pedestal{cell}"] = float(gain * ratio[cell] * pedestal[cell])
    return parameters


def parameter_text(parameters):
    return "".join(f"{name} {value:.9g}\n" for name, value in parameters.items())


def transistor_reads(table):
    time, vout = column(table, "time"), column(table, "v(vout)")
    return np.array([value_at(time, vout, stimulus.sample_time(first)) for first, _, _, _ in READS])


def model_reads(log_text, count=len(READS)):
    """VOUT at each sample instant, from the lines 'sample TIME VALUE' that the testbench prints."""
    values = []
    for line in log_text.splitlines():
        if line.startswith("sample "):
            words = line.split()
            if len(words) != 3:
                raise MeasureError(f"garbled line: {line}")
            try:
                values.append(float(words[2]))
            except ValueError:
                raise MeasureError(f"garbled line: {line}") from None
    if len(values) != count:
        raise MeasureError(f"the model gave {len(values)} samples where {count} were expected")
    return np.array(values)


def agreement(model, transistors):
    """Worst difference in V over the reads that did not fix the gain and offset."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.shape != transistors.shape or model.size <= FIT_READS:
        raise MeasureError(f"{model.size} model reads against {transistors.size} transistor reads")
    return float(np.max(np.abs(model[FIT_READS:] - transistors[FIT_READS:])))


# RUNS
def run(arguments, folder, log):
    try:
        result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                                env=os.environ | {"OMP_NUM_THREADS": "1"})
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasureError(f"{arguments[0]}: {error}") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(arguments[:2])} failed with exit code {result.returncode}; see {folder / log}")
    return result.stdout


def channel_text():
    """dp_channel without its include of the array, whose extracted netlist the run supplies."""
    lines = (ROOT / "spice" / "dp_channel.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def deck_text(name, header, netlist, channel):
    """A bench deck with the run's models and cells in place of its include of the channel."""
    text = (ROOT / "benches" / name).read_text()
    text = text.replace(".include $ROOT/spice/dp_channel.spice", ".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include $CHANNEL")
    for name, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist), ("$CHANNEL", channel), ("$ROOT", str(ROOT))):
        text = text.replace(name, str(value))
    return text


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def main():
    folder = run_folder()
    header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    temperature = float(environment("SIGNOFF_TEMP"))
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")

    # TRANSISTORS
    (folder / "channel.spice").write_text(channel_text())
    (folder / "model.sp").write_text(deck_text("model.sp", header, netlist, folder / "channel.spice"))
    run(["ngspice", "-b", "model.sp"], folder, "ngspice.log")
    table = read(folder / "model.txt")
    areas = storage_areas(netlist.read_text())
    parameters = characterise(table, areas, supply())

    # NOISE
    # The noise bench's own deck and terms: kT/Cs at the run's Cs for the write, and the reset and
    # loop terms referred to the output through the run's Cs/Cf.
    (folder / "noise.sp").write_text(deck_text("noise.sp", header, netlist, folder / "channel.spice"))
    run(["ngspice", "-b", "noise.sp"], folder, "noise.log")
    terms = noise.terms(folder, temperature)
    parameters["write_noise"] = terms["write"]
    parameters["reset_noise"] = terms["reset"] * terms["gain"]
    parameters["loop_noise"] = terms["read"] * terms["gain"]
    (folder / "parameters.txt").write_text(parameter_text(parameters))
    transistors = transistor_reads(table)

    # MODEL
    (folder / "events.txt").write_text(stimulus.event_text(events()))
    run(["iverilog", "-g2012", "-o", "model_tb.vvp", str(ROOT / "benches" / "model_tb.sv"),
         str(ROOT / "rtl" / "dp_channel_model.sv")], folder, "iverilog.log")
    model = model_reads(run(["vvp", "-n", "model_tb.vvp", "+events=events.txt", "+model=parameters.txt"], folder, "vvp.log"))

    for (first, cell, written, level), ours, theirs in zip(READS, model, transistors):
        use = "fit" if first < READS[FIT_READS][0] else "compared"
        print(f"read of cell {cell:2d} at {level:.3f} V: transistors {theirs * 1e3:8.3f} mV, model {ours * 1e3:8.3f} mV, "
              f"difference {(ours - theirs) * 1e3:+.3f} mV ({use})")
    for name in ("write_tau", "write_delay", "reset_tau", "slew", "read_tau", "droop", "offset"):
        say(name, parameters[name])
    say("gain_spread_pct", (max(parameters[f"gain{cell}"] for cell in range(CELLS))
                            / min(parameters[f"gain{cell}"] for cell in range(CELLS)) - 1) * 100)
    say("pedestal_rms_mv", float(np.std([parameters[f"pedestal{cell}"] for cell in range(CELLS)])) * 1e3)
    say("max_error_mv", agreement(model, transistors) * 1e3)


if __name__ == "__main__":
    command("model", main, generate)
