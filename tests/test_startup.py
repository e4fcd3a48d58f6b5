import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest

from datpipe import startup
from datpipe.waves import MeasureError

CASES = Path(__file__).parent / "cases"
TIME = np.linspace(0, 8e-6, 16001)


def approach(tau, start, final=0.45):
    return final + (start - final) * np.exp(-TIME / tau)


def test_rising_approach_settles_at_tau_log_ratio():
    # 0.2 V to 0.1 mV is ln(2000) = 7.6 time constants
    assert startup.settle_time(TIME, approach(100e-9, 0.25), 0.1e-3) == pytest.approx(100e-9 * np.log(2000), rel=0.01)


def test_falling_approach_and_twice_the_time_constant():
    assert startup.settle_time(TIME, approach(100e-9, 0.65), 0.1e-3) == pytest.approx(100e-9 * np.log(2000), rel=0.01)
    assert startup.settle_time(TIME, approach(200e-9, 0.65), 0.1e-3) == pytest.approx(200e-9 * np.log(2000), rel=0.01)


def test_a_late_glitch_sets_the_time():
    signal = approach(100e-9, 0.25)
    signal[(TIME > 3e-6) & (TIME < 3.1e-6)] += 1e-3
    assert startup.settle_time(TIME, signal, 0.1e-3) == pytest.approx(3.1e-6, abs=2e-9)


def test_a_line_still_drifting_gives_no_figure():
    with pytest.raises(MeasureError, match="still moves"):
        startup.settle_time(TIME, 0.45 + 50 * TIME, 0.1e-3)


def test_a_short_record_gives_no_figure():
    with pytest.raises(MeasureError, match="too short"):
        startup.settle_time(TIME[:1000], approach(100e-9, 0.25)[:1000], 0.1e-3)


def test_missing_and_garbled_records_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        startup.main()
    (tmp_path / "startup.txt").write_text((CASES / "waves_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        startup.main()
