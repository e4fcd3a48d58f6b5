"""Records too long for CI, run on the real-number model with the parameters of a model bench run.

linearity: 256 input levels over 0.3 to 0.9 V, each written into a cell and read at the
controller's read timing, with noise off. The model's transfer is a straight line for each cell,
so this record shows what its settling, droop and per-cell gain and pedestal do over the range,
not the transistors' own INL (the linearity row holds that).

noise: 2000 reads of a 0.6 V sample with noise on, whose spread is set against the quadrature
sum of the model's write, reset and loop terms.
"""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import linearity, stimulus
from .model import model_reads
from .stimulus import START
from .waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CELLS = 16
SLOT = 7  # crossings of a read, as in the matching bench
LOW, HIGH = 0.3, 0.9
LINEARITY_LEVELS = 256
NOISE_READS = 2000
NOISE_LEVEL = 0.6
SEED = 20261
COMMAND = "make records"


# SCHEDULE
def schedule(count):
    """Read i writes cell i mod 16 in the first crossing of its slot and reads it in the same slot."""
    lines = {"arst": [(1e-9, START + 1e-9)]}
    reads = []
    for index in range(count):
        first, cell = index * SLOT, index % CELLS
        lines.setdefault(f"wsel{cell}", []).append(stimulus.crossings(first, first))
        reads.append(stimulus.read_slot(first, cell, SLOT))
    return stimulus.merge(lines, *reads)


def read_levels(values):
    """Input of every crossing: each read's level from its write crossing to the end of its slot."""
    return [volts for volts in values for _ in range(SLOT)]


def events(values):
    samples = [stimulus.sample_time(index * SLOT) for index in range(len(values))]
    return stimulus.events(schedule(len(values)), read_levels(values), samples)


# MODEL RUN
def run_model(values, parameters, noise=False, seed=SEED):
    """VOUT at each read's ADC instant, from the model in Icarus."""
    parameters = Path(parameters).resolve()
    if not parameters.is_file():
        raise MeasureError(f"{parameters} does not exist; run the model bench first")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "events.txt").write_text(stimulus.event_text(events(values)))
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "tb.vvp"), str(ROOT / "benches" / "model_tb.sv"),
                                   str(ROOT / "rtl" / "dp_channel_model.sv")], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasureError("iverilog failed: " + compiled.stderr.strip())
        arguments = ["vvp", "-n", "tb.vvp", "+events=events.txt", f"+model={parameters}", f"+noise={int(noise)}", f"+seed={seed}"]
        try:
            result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=1800)
        except subprocess.TimeoutExpired:
            raise MeasureError("the model run timed out") from None
        if result.returncode != 0:
            raise MeasureError("the model run failed: " + (result.stdout + result.stderr).strip()[-400:])
        return model_reads(result.stdout, len(values))


def parameter_file(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise MeasureError(f"{path}: unreadable line {line!r}")
        values[words[0]] = float(words[1])
    return values


# MEASURES
def inl(inputs, outputs):
    """Largest deviation from the best-fit line in % of the output full scale, with the line's gain and offset."""
    gain, offset, deviation = linearity.deviations(inputs, outputs, span=HIGH - LOW)
    return float(np.max(np.abs(deviation))), gain, offset


def per_cell_deviations(reads):
    """Each read less the mean of its own cell (read i is of cell i mod 16), so per-cell pedestals drop out."""
    reads = np.asarray(reads, float)
    if reads.size < 2 * CELLS:
        raise MeasureError(f"{reads.size} reads are too few to give every cell a mean")
    cells = np.arange(reads.size) % CELLS
    means = np.array([reads[cells == cell].mean() for cell in range(CELLS)])
    return reads - means[cells]


def estimate(parameters, gain):
    """Expected spread of a read at the output: the write term through the gain, the reset and loop terms."""
    try:
        terms = (parameters["write_noise"] * gain, parameters["reset_noise"], parameters["loop_noise"])
    except KeyError as error:
        raise MeasureError(f"the parameters lack {error}") from None
    return float(np.sqrt(np.sum(np.square(terms)))), terms


# RECORD
def record(parameters, target):
    parameters = Path(parameters)
    values = parameter_file(parameters)
    levels = np.linspace(LOW, HIGH, LINEARITY_LEVELS)
    transfer = run_model(levels, parameters)
    worst, gain, offset = inl(levels, transfer)
    spread_reads = run_model([NOISE_LEVEL] * NOISE_READS, parameters, noise=True)
    deviations = per_cell_deviations(spread_reads)
    spread = float(np.sqrt(np.mean(np.square(deviations))))
    expected, terms = estimate(values, gain)
    text = [
        "Model records",
        "=============",
        "",
        f"Generated by ``{COMMAND}`` (``python3 -m datpipe.records``) on the real-number model in Icarus; do not edit.",
        f"The parameters are those of ``{parameters}``, which the model bench characterised from its",
        "transistor run (extracted array, schematic amplifier and reset switch).",
        "",
        "Linearity",
        "---------",
        "",
        f"{LINEARITY_LEVELS} levels from {LOW} to {HIGH} V, each written into a cell (cell i mod 16 for level i) and read",
        "at the controller's read timing, noise off. The model's transfer is a straight line for each cell,",
        "so the deviation comes from its per-cell gain and pedestal (the levels cycle through the cells),",
        "settling and droop, not from the transistors' INL, which the linearity row measures.",
        "",
        "========================= =============",
        "Figure                    Value",
        "========================= =============",
        f"levels                    {LINEARITY_LEVELS}",
        f"gain                      {gain:.5f}",
        f"offset                    {offset * 1e3:.3f} mV",
        f"deviation from the line   {worst:.4f} % FS",
        "========================= =============",
        "",
        "Noise",
        "-----",
        "",
        f"{NOISE_READS} reads of a {NOISE_LEVEL} V sample, noise on, seed {SEED}, each against the mean of its own cell so",
        "that the per-cell pedestals drop out. The estimate is the quadrature sum of the model's write term",
        "through the gain and its reset and loop terms, all at the output.",
        "",
        "========================= =============",
        "Figure                    Value",
        "========================= =============",
        f"reads                     {NOISE_READS}",
        f"spread, output            {spread * 1e6:.1f} uV rms",
        f"estimate, output          {expected * 1e6:.1f} uV rms",
        f"write, reset, loop terms  {terms[0] * 1e6:.1f}, {terms[1] * 1e6:.1f}, {terms[2] * 1e6:.1f} uV",
        f"spread, input-referred    {spread / gain * 1e6:.1f} uV rms",
        "========================= =============",
        "",
    ]
    Path(target).write_text("\n".join(text))
    histogram(deviations, expected, Path(target).parent.parent / "plots" / "noise_histogram.png", parameters)
    print(f"wrote {target}")


def histogram(reads, expected, target, parameters):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    reads = np.asarray(reads) * 1e6
    figure, axes = plot.subplots(figsize=(8, 3.6), dpi=100)
    axes.hist(reads, bins=50, density=True, alpha=0.7, label=f"{len(reads)} model reads")
    grid = np.linspace(reads.min(), reads.max(), 200)
    sigma = expected * 1e6
    axes.plot(grid, np.exp(-grid ** 2 / (2 * sigma ** 2)) / (sigma * np.sqrt(2 * np.pi)), "k", lw=1, label="estimate")
    axes.set_xlabel("read minus its cell's mean at VOUT (uV)")
    axes.set_ylabel("density (1/uV)")
    axes.set_title(f"model reads of a 0.6 V sample, noise on, parameters from {parameters}", fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)


if __name__ == "__main__":
    try:
        record(*sys.argv[1:3])
    except (MeasureError, TypeError, OSError) as error:
        sys.exit(f"records: {error}")
