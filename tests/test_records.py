import numpy as np
import pytest

from datpipe import records, stimulus
from datpipe.waves import MeasureError


def test_straight_line_has_no_deviation():
    inputs = np.linspace(0.3, 0.9, 256)
    worst, gain, offset = records.inl(inputs, 0.45 + 0.5 * (inputs - 0.5))
    assert worst == pytest.approx(0.0, abs=1e-9)
    assert (gain, offset) == pytest.approx((0.5, 0.2))


@pytest.mark.parametrize("bow", [0.3e-3, 0.6e-3])
def test_bow_of_known_size(bow):
    inputs = np.linspace(0.3, 0.9, 257)
    shape = 1 - ((inputs - 0.6) / 0.3) ** 2
    # a parabola of height bow deviates from its best-fit line by 2/3 of bow at the middle
    worst, _, _ = records.inl(inputs, 0.5 * inputs + bow * shape)
    assert worst == pytest.approx(2 / 3 * bow / 0.3 * 100, rel=0.02)


def test_flat_or_short_transfer_fails():
    with pytest.raises(MeasureError):
        records.inl([0.3, 0.6, 0.9], [0.5, 0.5, 0.5])
    with pytest.raises(MeasureError):
        records.inl([0.3, 0.9], [0.35, 0.65])


@pytest.mark.parametrize("terms", [(80e-6, 70e-6, 60e-6), (60e-6, 80e-6, 70e-6)])
def test_estimate_adds_in_quadrature_with_the_write_term_through_the_gain(terms):
    write, reset, loop = terms
    parameters = {"write_noise": write, "reset_noise": reset, "loop_noise": loop}
    total, parts = records.estimate(parameters, 0.5)
    assert total == pytest.approx(np.sqrt((0.5 * write) ** 2 + reset ** 2 + loop ** 2))
    assert parts[0] == pytest.approx(0.5 * write)


def test_estimate_without_a_term_fails():
    with pytest.raises(MeasureError):
        records.estimate({"write_noise": 90e-6, "reset_noise": 70e-6}, 0.5)


def test_parameter_file_garbled_line_fails(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("gain0 0.5\npedestal0\n")
    with pytest.raises(MeasureError):
        records.parameter_file(path)


def test_each_read_holds_its_own_level_at_its_write():
    values = [0.3, 0.45, 0.9]
    levels = records.read_levels(values)
    for index, volts in enumerate(values):
        assert levels[index * records.SLOT] == volts
    events = records.events(values)
    samples = [time for time, name, _ in events if name == "sample"]
    assert samples == pytest.approx([stimulus.sample_time(index * records.SLOT) for index in range(3)])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.run_model([0.6], tmp_path / "none.txt")


def test_nominal_model_transfer(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text("vdd 1.2\n")
    values = [0.3, 0.6, 0.9]
    assert records.run_model(values, path) == pytest.approx([0.35, 0.5, 0.65], abs=1e-5)


def test_per_cell_pedestals_drop_out():
    rng = np.random.default_rng(5)
    pedestals = np.linspace(-1e-3, 1e-3, records.CELLS)
    noise = rng.normal(0, 50e-6, 64 * records.CELLS)
    reads = 0.5 + pedestals[np.arange(noise.size) % records.CELLS] + noise
    deviations = records.per_cell_deviations(reads)
    assert np.std(deviations) == pytest.approx(50e-6, rel=0.05)
    assert np.std(reads) > 10 * np.std(deviations)


def test_too_few_reads_for_cell_means_fail():
    with pytest.raises(MeasureError):
        records.per_cell_deviations(np.full(records.CELLS, 0.5))
