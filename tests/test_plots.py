import shutil
from pathlib import Path

import numpy as np
import pytest

from datpipe import linearity, matching, plots
from datpipe.stimulus import CROSSING
from datpipe.waves import MeasureError

CASES = Path(__file__).parent / "cases"
PNG = b"\x89PNG"


def write_table(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="", fmt="%.9e")


def held(instants, values, end):
    """A record that holds each value from 1 ns before its instant to 1 ns after."""
    time = np.concatenate([[0.0], np.ravel([(instant - 1e-9, instant + 1e-9) for instant in instants]), [end]])
    vout = np.concatenate([[values[0]], np.repeat(values, 2), [values[-1]]])
    return {"time": time, "v(vout)": vout}


def settle_record():
    time = np.arange(0, 6e-6, 1e-9)
    pulses = [(1.0e-6, 3.2e-6), (3.5e-6, 4.0e-6), (4.5e-6, 5.0e-6)]
    rtop = np.zeros_like(time)
    vout = np.full_like(time, 0.45)
    for rise, fall in pulses:
        inside = (time >= rise) & (time < fall)
        rtop[inside] = 1.2
        vout[inside] = 0.45 + 0.2 * (1 - np.exp(-(time[inside] - rise) / 20e-9))
    clock = np.where((time % CROSSING) < CROSSING / 2, 1.2, 0.0)
    return {"time": time, "v(vout)": vout, "v(clk)": clock, "v(rtop)": rtop}


@pytest.fixture
def runs(tmp_path):
    spec = tmp_path / "runs" / "spec"
    rng = np.random.default_rng(1)
    for corner in ("typical", "slow_hot"):
        outputs = 0.45 + 0.5 * (linearity.LEVELS - 0.5) + 0.1e-3 * np.sin(linearity.LEVELS * 9)
        write_table(spec / "linearity" / corner / "linearity.txt", held(linearity.sample_times(), outputs, 7e-6))
        write_table(spec / "settle" / corner / "settle.txt", settle_record())
        frequency = np.logspace(4, 10, 61)
        for name in ("noise_reset.txt", "noise_read.txt"):
            write_table(spec / "noise" / corner / name, {"frequency": frequency, "onoise_spectrum": 30e-9 / np.sqrt(1 + (frequency / 1e7) ** 2)})
        (spec / "noise" / corner / "capacitances.txt").write_text("c_read_ratio = 0.23\ncf = 1e-12\ncs = 0.5e-12\n")
    for sample in (1, 2):
        cells = matching.CELLS
        low = 0.35 + rng.normal(0, 50e-6, cells)
        high = 0.65 + rng.normal(0, 50e-6, cells)
        write_table(spec / "matching" / f"typical_sample_{sample}" / "matching.txt",
                    held(matching.sample_times(), np.concatenate([low, high]), 30e-6))
    return tmp_path / "runs"


@pytest.mark.parametrize("name", plots.PLOTS)
def test_each_plot_is_written(runs, tmp_path, name):
    target = tmp_path / name
    plots.PLOTS[name](runs, target)
    assert target.read_bytes()[:4] == PNG


def test_folders_in_corner_and_sample_order(tmp_path):
    for name in ("typical_sample_10", "slow_hot", "typical_sample_2", "typical", "fast_hot"):
        (tmp_path / "spec" / "bench" / name).mkdir(parents=True)
    assert [folder.name for folder in plots.bench_folders(tmp_path, "bench")] == \
        ["typical", "typical_sample_2", "typical_sample_10", "slow_hot", "fast_hot"]
    assert [folder.name for folder in plots.bench_folders(tmp_path, "bench", plots.SETTLE_CORNERS)] == \
        ["typical", "typical_sample_2", "typical_sample_10", "slow_hot"]


def test_missing_bench_folder_fails(runs, tmp_path):
    shutil.rmtree(runs / "spec" / "matching")
    with pytest.raises(MeasureError):
        plots.cells(runs, tmp_path / "cells.png")
    assert not (tmp_path / "cells.png").exists()


def test_settle_without_its_corners_fails(runs, tmp_path):
    for corner in plots.SETTLE_CORNERS:
        (runs / "spec" / "settle" / corner).rename(runs / "spec" / "settle" / f"other_{corner}")
    with pytest.raises(MeasureError):
        plots.settling(runs, tmp_path / "settling.png")


def test_missing_file_fails(runs, tmp_path):
    (runs / "spec" / "noise" / "slow_hot" / "noise_read.txt").unlink()
    with pytest.raises(MeasureError):
        plots.noise_density(runs, tmp_path / "noise.png")
    assert not (tmp_path / "noise.png").exists()


def test_garbled_file_fails(runs, tmp_path):
    shutil.copy(CASES / "waves_garbled.txt", runs / "spec" / "linearity" / "typical" / "linearity.txt")
    with pytest.raises(MeasureError):
        plots.transfer(runs, tmp_path / "transfer.png")


def test_command_exits_with_the_reason(runs, tmp_path):
    shutil.rmtree(runs / "spec" / "noise")
    with pytest.raises(SystemExit) as failure:
        plots.main([str(runs), str(tmp_path / "plots")])
    assert "noise" in str(failure.value.code) and "does not exist" in str(failure.value.code)
