import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest

from datpipe.noise import BOLTZMANN, integrated, root_sum_square, sampled, spectrum_file, terms
from datpipe.waves import MeasureError

CASES = Path(__file__).parent / "cases"
RC = CASES / "noise_rc.txt"  # ngspice .noise of 1 kohm across 1 pF at 27 C, 10 kHz to 10 GHz


def kt_over_c(capacitance, temperature):
    return np.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance)


def test_rc_integrates_to_kt_over_c():
    assert spectrum_file(RC) == pytest.approx(kt_over_c(1e-12, 27), rel=0.03)


def test_rc_doubled_power_is_caught():
    table = np.loadtxt(RC, skiprows=1)
    doubled = integrated(table[:, 0], table[:, 1] * np.sqrt(2))
    assert doubled != pytest.approx(kt_over_c(1e-12, 27), rel=0.03)


def test_analytic_lowpass():
    frequency = np.logspace(4, 10, 121)
    corner = 1 / (2 * np.pi * 2e3 * 2e-12)
    density = np.sqrt(4 * BOLTZMANN * 300.15 * 2e3 / (1 + (frequency / corner) ** 2))
    assert integrated(frequency, density) == pytest.approx(kt_over_c(2e-12, 27), rel=0.03)


def test_sampled_storage_unit_at_85_c():
    assert sampled(0.5e-12, 85) == pytest.approx(99.4e-6, rel=0.01)
    assert sampled(0.5e-12, -20) == pytest.approx(83.6e-6, rel=0.01)


def test_root_sum_square_unequal_terms_either_order():
    assert root_sum_square(99e-6, 100e-6, 110e-6) == pytest.approx(178.6e-6, rel=1e-3)
    assert root_sum_square(110e-6, 99e-6, 100e-6) == pytest.approx(178.6e-6, rel=1e-3)
    assert root_sum_square(3.0, 4.0) == pytest.approx(5.0)
    assert root_sum_square(4.0, 3.0) == pytest.approx(5.0)


def test_terms_from_a_run_folder(tmp_path):
    shutil.copy(RC, tmp_path / "noise_reset.txt")
    shutil.copy(RC, tmp_path / "noise_read.txt")
    write, reset, read_loop = terms(tmp_path, 27)
    assert write == pytest.approx(kt_over_c(0.5e-12, 27), rel=1e-6)
    assert reset == pytest.approx(2 * kt_over_c(1e-12, 27), rel=0.03)
    assert read_loop == pytest.approx(reset)


def test_missing_spectrum_fails(tmp_path):
    shutil.copy(RC, tmp_path / "noise_reset.txt")
    with pytest.raises(MeasureError):
        terms(tmp_path, 27)


def test_garbled_spectrum_fails():
    with pytest.raises(MeasureError):
        spectrum_file(CASES / "waves_garbled.txt")


def test_wrong_columns_fail():
    with pytest.raises(MeasureError):
        spectrum_file(CASES / "waves_ok.txt")


def test_short_band_fails():
    frequency = np.logspace(4, 8, 81)
    with pytest.raises(MeasureError):
        integrated(frequency, np.full_like(frequency, 1e-9))


def test_negative_density_fails():
    frequency = np.logspace(4, 10, 121)
    density = np.full_like(frequency, 1e-9)
    density[5] = -1e-9
    with pytest.raises(MeasureError):
        integrated(frequency, density)
