from pathlib import Path

import numpy as np
import pytest

from datpipe import write
from datpipe.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
LEADS = np.array([0.5, 1, 1.5, 2, 3, 4, 6])


# TIME CONSTANT
def test_known_tau_is_recovered():
    errors = 0.7 * np.exp(-LEADS / 1.8)
    assert write.fit_tau(LEADS, errors) == pytest.approx(1.8, rel=0.02)


def test_floor_points_are_left_out():
    errors = 0.7 * np.exp(-LEADS / 1.2) + 2e-5 * np.cos(LEADS)
    assert write.fit_tau(LEADS, errors) == pytest.approx(1.2, rel=0.03)


def test_wrong_sign_fails():
    with pytest.raises(MeasureError):
        write.fit_tau(LEADS, -0.7 * np.exp(-LEADS / 1.8))


def test_rising_error_fails():
    with pytest.raises(MeasureError):
        write.fit_tau(LEADS, 0.01 * np.exp(LEADS / 5))


def test_too_few_points_fail():
    with pytest.raises(MeasureError):
        write.fit_tau(LEADS, 0.7 * np.exp(-LEADS / 0.2))


# SKEW
def test_skew_is_max_minus_min():
    delays = [[0.40]] * 16
    delays = [list(cell) for cell in delays]
    delays[3] = [0.45, 0.41]
    delays[12] = [0.32]
    assert write.skew(delays) == pytest.approx(0.13)
    assert write.skew(delays[::-1]) == pytest.approx(0.13)


def test_cell_that_never_opened_fails():
    delays = [[0.4] for _ in range(16)]
    delays[7] = []
    with pytest.raises(MeasureError):
        write.skew(delays)


# SCHEDULE
def test_stimulus_file_matches_schedule():
    deck = Path(__file__).resolve().parents[1] / "benches" / "write_stimulus.spice"
    assert deck.read_text() == write.stimulus_text()


def test_every_cell_is_written_and_both_steps_have_a_reference():
    crossings = write.schedule()
    assert {index % write.CELLS for index in range(len(crossings))} == set(range(write.CELLS))
    references = [c for c in crossings if c.role == "tau" and c.lead is None]
    assert sorted(c.final for c in references) == [0.6, 0.9]


# INPUT FILES
def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write.main([]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "write.txt").write_text((CASES / "write_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write.main([]) == 1


def test_file_without_a_column_fails(tmp_path, monkeypatch):
    (tmp_path / "write.txt").write_text("time clk vdd\n0 0 1.2\n1e-9 1.2 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write.main([]) == 1


# SCLK_D DELAY
def test_delay_of_a_shifted_clock_in_both_directions():
    time = np.linspace(0, 400e-9, 40001)
    clock = np.where((time % 96.15e-9) < 48.075e-9, 1.2, 0.0)
    shifted = np.where(((time - 4e-9) % 96.15e-9) < 48.075e-9, 1.2, 0.0)
    delays = write.lags(time, clock, shifted, 0.6)
    assert delays.min() == pytest.approx(4e-9, abs=0.02e-9)
    assert delays.max() == pytest.approx(4e-9, abs=0.02e-9)
    assert write.lags(time, shifted, clock, 0.6).min() == pytest.approx(92.15e-9, abs=0.02e-9)


def test_missing_delayed_clock_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        write.lags(time, np.zeros_like(time), np.zeros_like(time), 0.6)
