import sys
from typing import NamedTuple, Optional

import numpy as np

from datpipe import stimulus, waves
from datpipe.waves import MeasureError

CELLS = 16
CLOCK_EDGE = 0.3e-9  # s
FALL = 48.225e-9  # s, middle of the falling CLK edge after the crossing starts
INPUT_EDGE = 1e-9  # s
RETURN = 25e-9  # s after the falling edge, once the sample switch is open
SAMPLE = 18e-9  # s after the falling edge
HOLD_READ = 2e-9  # s before the next rising edge
LEADS = (0.5, 1, 1.5, 2, 3, 4, 6)  # ns from the end of the input step to the falling edge
LATES = (0, 0.5, 1, 1.5, 2)  # ns of WSEL delay after the rising edge
FLOOR = 2e-3  # share of the step below which a settling error is not used
LEVEL_TOLERANCE = 1e-3  # V
RAMP = 6e-9  # s, input ramp centred on the falling edge in a skew crossing
RAMP_LOW, RAMP_HIGH = 0.45, 0.75  # V


class Crossing(NamedTuple):
    start: float  # V at the rising edge
    final: float  # V at the falling edge
    lead: Optional[float]  # ns, None for a level held over the whole crossing
    late: float  # ns
    role: str  # warmup, tau, dr1, skew or end


# SCHEDULE
def schedule():
    crossings = [Crossing(0.6, 0.6, None, 0.5, "warmup")]

    # one family a step, closed by a crossing that holds the final level throughout
    for start, final in ((0.3, 0.9), (0.9, 0.6)):
        for lead in LEADS + (None,):
            late = LATES[len(crossings) % len(LATES)]
            crossings.append(Crossing(final if lead is None else start, final, lead, late, "tau"))

    # DR1 cells, each followed by the other extreme with WSEL late or by the same level on time
    levels = (0.9, 0.9, 0.3, 0.3, 0.9, 0.3, 0.9, 0.3)
    lates = (0, 0, 2, 0, 2, 1, 1, 2)
    for level, late in zip(levels, lates):
        crossings.append(Crossing(level, level, None, late, "dr1"))

    # one ramp through the falling edge for every cell
    for cell in range(CELLS):
        crossings.append(Crossing(RAMP_LOW, RAMP_HIGH, None, LATES[cell % len(LATES)], "skew"))

    crossings.append(Crossing(0.6, 0.6, None, 0, "end"))
    return crossings


def rise(index):
    return index * stimulus.CROSSING + 0.5 * CLOCK_EDGE


def fall(index):
    return index * stimulus.CROSSING + FALL


def step_end(index, crossing):
    return fall(index) - crossing.lead * 1e-9


def stop_time():
    return rise(len(schedule())) + 1e-9


# STIMULUS
def input_source():
    crossings = schedule()
    points = [f"0 {crossings[0].start:.4f}"]
    for index, crossing in enumerate(crossings):
        if index:
            back = fall(index - 1) + RETURN
            points += [f"{back * 1e9:.4f}n {crossings[index - 1].final:.4f}",
                       f"{(back + INPUT_EDGE) * 1e9:.4f}n {crossing.start:.4f}"]
        if crossing.lead is not None:
            end = step_end(index, crossing)
            points += [f"{(end - INPUT_EDGE) * 1e9:.4f}n {crossing.start:.4f}", f"{end * 1e9:.4f}n {crossing.final:.4f}"]
        if crossing.role == "skew":
            points += [f"{(fall(index) - RAMP / 2) * 1e9:.4f}n {crossing.start:.4f}",
                       f"{(fall(index) + RAMP / 2) * 1e9:.4f}n {crossing.final:.4f}"]
    lines = ["vin_source vin_src 0 pwl("]
    for first in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[first:first + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def select_lines():
    intervals = {}
    crossings = schedule()
    for index, crossing in enumerate(crossings):
        following = crossings[index + 1].late if index + 1 < len(crossings) else 0
        start = index * stimulus.CROSSING + crossing.late * 1e-9
        stop = (index + 1) * stimulus.CROSSING + following * 1e-9
        intervals.setdefault(f"wsel{index % CELLS}", []).append((start, stop))
    return stimulus.lines(intervals, "python3 -m datpipe.write --stimulus")


def stimulus_text():
    # Keep the 0.2 ns step limit. With 1 ns the stored samples moved by up to 2 mV and the fit saw a false overshoot.
    return select_lines() + input_source() + f".tran 0.2n {stop_time() * 1e9:.2f}n\n"


# FIGURES
def fit_tau(leads, errors):
    """Time constant of errors = A exp(-lead/tau), leads in ns, errors as a share of the step."""
    leads = np.asarray(leads, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if np.any(errors < -FLOOR):
        raise MeasureError(f"settling error of the wrong sign: {errors.min():.3g} of the step")
    usable = errors > FLOOR
    if np.count_nonzero(usable) < 3:
        raise MeasureError(f"only {np.count_nonzero(usable)} settling errors lie above the floor")
    slope, _ = np.polyfit(leads[usable], np.log(errors[usable]), 1)
    if slope >= 0:
        raise MeasureError("the settling error does not decay with lead time")
    return -1 / slope


def skew(instants):
    """Spread of the sampling instants of the cells, one instant a cell."""
    instants = np.asarray(instants, dtype=float)
    if instants.shape != (CELLS,) or not np.all(np.isfinite(instants)):
        raise MeasureError(f"{instants.size} sampling instants where {CELLS} were expected")
    return float(instants.max() - instants.min())


def sampling_instant(stored, level_stored, level):
    """Instant in s after the falling edge at which a ramp crossing sampled, from the stored difference.

    A cell stores VREF - VIN at the instant its write switch opens, less an offset that
    level_stored, the difference stored for a held level, gives.
    """
    sampled = level_stored + level - stored
    share = (sampled - RAMP_LOW) / (RAMP_HIGH - RAMP_LOW)
    if not 0.02 < share < 0.98:
        raise MeasureError(f"a ramp crossing sampled {sampled:.3f} V, outside the ramp from {RAMP_LOW} to {RAMP_HIGH} V")
    return (share - 0.5) * RAMP


def difference(table, time, cell, instant):
    return waves.value_at(time, waves.column(table, f"diff{cell}"), instant)


def check_input(table, time, crossings):
    source = waves.column(table, "vin_src")
    for index, crossing in enumerate(crossings):
        probes = [(rise(index) + 2e-9, crossing.start)]
        if crossing.role == "skew":
            probes += [(fall(index) - RAMP / 2 - 0.05e-9, crossing.start), (fall(index) + RAMP / 2 + 0.05e-9, crossing.final)]
        else:
            probes.append((fall(index) - 0.05e-9, crossing.final))
        if crossing.lead is not None:
            probes.append((step_end(index, crossing) - INPUT_EDGE - 0.05e-9, crossing.start))
        for instant, level in probes:
            if abs(waves.value_at(time, source, instant) - level) > LEVEL_TOLERANCE:
                raise MeasureError(f"VIN in crossing {index} does not follow the schedule at {instant:g} s")


def tau_ns(table, time, crossings):
    steps = {(c.start, c.final) for c in crossings if c.role == "tau" and c.lead is not None}
    worst = 0.0
    for start, final in sorted(steps):
        references = [index for index, c in enumerate(crossings)
                      if c.role == "tau" and c.lead is None and c.final == final]
        if len(references) != 1:
            raise MeasureError(f"no single reference crossing for the {start} V to {final} V step")
        reference = difference(table, time, references[0] % CELLS, fall(references[0]) + SAMPLE)

        leads, errors = [], []
        for index, crossing in enumerate(crossings):
            if crossing.role == "tau" and crossing.lead is not None and (crossing.start, crossing.final) == (start, final):
                stored = difference(table, time, index % CELLS, fall(index) + SAMPLE)
                leads.append(crossing.lead)
                errors.append((stored - reference) / (final - start))
        worst = max(worst, fit_tau(leads, errors))
    return worst


def sampling_ns(table, time, crossings):
    """Sampling instant of every cell after the falling edge, in ns, from its ramp crossing."""
    ends = [index for index, c in enumerate(crossings) if c.role == "end"]
    if len(ends) != 1:
        raise MeasureError("no single held crossing to take the stored offset from")
    level_stored = difference(table, time, ends[0] % CELLS, fall(ends[0]) + SAMPLE)
    instants = [None] * CELLS
    for index, crossing in enumerate(crossings):
        if crossing.role == "skew":
            stored = difference(table, time, index % CELLS, fall(index) + SAMPLE)
            instants[index % CELLS] = sampling_instant(stored, level_stored, crossings[ends[0]].final) * 1e9
    if any(instant is None for instant in instants):
        raise MeasureError("a cell has no ramp crossing")
    return np.array(instants)


def dr1_disturb_mv(table, time, crossings):
    held = {}
    for index, crossing in enumerate(crossings[:-1]):
        if crossing.role == "dr1":
            following = crossings[index + 1]
            value = difference(table, time, index % CELLS, rise(index + 2) - HOLD_READ)
            reference = following.final == crossing.final and following.late == 0
            held.setdefault(crossing.final, []).append((reference, value))
    moves = []
    for level, values in held.items():
        references = [value for reference, value in values if reference]
        if not references or len(references) == len(values):
            raise MeasureError(f"the DR1 cells written at {level} V lack a reference or a disturbed cell")
        moves += [abs(value - references[0]) for reference, value in values if not reference]
    return max(moves) * 1e3


def measure(table):
    time = waves.column(table, "time")
    crossings = schedule()
    check_input(table, time, crossings)
    instants = sampling_ns(table, time, crossings)
    return {"tau_ns": tau_ns(table, time, crossings), "skew_ns": skew(instants),
            "sampling_min_ns": instants.min(), "sampling_max_ns": instants.max(),
            "dr1_disturb_mv": dr1_disturb_mv(table, time, crossings)}


def main(arguments):
    if arguments == ["--stimulus"]:
        sys.stdout.write(stimulus_text())
        return 0
    try:
        figures = measure(waves.read(waves.run_folder() / "write.txt"))
        for name, value in figures.items():
            waves.say(name, value)
    except MeasureError as error:
        print(f"write: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
