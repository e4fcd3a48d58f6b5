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
    instants = np.full(16, 0.40)
    instants[3], instants[12] = 0.45, 0.32
    assert write.skew(instants) == pytest.approx(0.13)
    assert write.skew(instants[::-1]) == pytest.approx(0.13)


def test_missing_cell_fails():
    with pytest.raises(MeasureError):
        write.skew(np.full(15, 0.4))


def test_sampling_instant_from_the_stored_ramp():
    # VREF 0.45 V, offset 2 mV, a 0.6 V level stores -0.148 V
    level_stored = 0.45 - 0.6 + 2e-3
    slope = (write.RAMP_HIGH - write.RAMP_LOW) / write.RAMP
    for instant in (-1e-9, 0.0, 1.5e-9):
        sampled = (write.RAMP_LOW + write.RAMP_HIGH) / 2 + slope * instant
        stored = 0.45 - sampled + 2e-3
        assert write.sampling_instant(stored, level_stored, 0.6) == pytest.approx(instant, abs=1e-12)


def test_sample_off_the_ramp_fails():
    with pytest.raises(MeasureError):
        write.sampling_instant(0.45 - 0.76, 0.45 - 0.6, 0.6)
    with pytest.raises(MeasureError):
        write.sampling_instant(0.45 - 0.44, 0.45 - 0.6, 0.6)


# SCHEDULE
def test_stimulus_file_matches_schedule():
    deck = Path(__file__).resolve().parents[1] / "benches" / "write_stimulus.spice"
    assert deck.read_text() == write.stimulus_text()


def test_every_cell_is_written_and_both_steps_have_a_reference():
    crossings = write.schedule()
    assert {index % write.CELLS for index in range(len(crossings))} == set(range(write.CELLS))
    references = [c for c in crossings if c.role == "tau" and c.lead is None]
    assert sorted(c.final for c in references) == [0.6, 0.9]
    ramps = [index % write.CELLS for index, c in enumerate(crossings) if c.role == "skew"]
    assert sorted(ramps) == list(range(write.CELLS))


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
