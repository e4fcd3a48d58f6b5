import numpy as np
import pytest

from datpipe.settle import settling, transfers
from datpipe.waves import MeasureError


def exponential(tau, step=0.2, ringing=0.0):
    time = np.linspace(0, 600e-9, 60001)
    vout = 0.45 + step * (1 - np.exp(-time / tau)) + ringing * np.exp(-time / 100e-9) * np.sin(time * 2e8)
    return time, vout


def test_single_pole_settles_in_ln_1000_tau():
    time, vout = exponential(30e-9)
    settle, final, step = settling(time, vout, 0.0, 590e-9)
    assert settle == pytest.approx(30e-9 * np.log(1000), rel=0.02)
    assert step == pytest.approx(0.2, rel=1e-3)


def test_falling_step_gives_the_same_time():
    time, vout = exponential(30e-9, step=-0.1)
    assert settling(time, vout, 0.0, 590e-9)[0] == pytest.approx(30e-9 * np.log(1000), rel=0.02)


def test_late_disturbance_counts():
    time, vout = exponential(10e-9)
    vout[(time > 400e-9) & (time < 401e-9)] += 1e-3
    assert settling(time, vout, 0.0, 590e-9)[0] == pytest.approx(401e-9, abs=0.2e-9)


def test_no_step_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        settling(time, np.full_like(time, 0.45), 0.0, 0.9e-6)


def test_window_outside_record_fails():
    time, vout = exponential(30e-9)
    with pytest.raises(MeasureError):
        settling(time, vout, 0.0, 700e-9)


def test_carry_over_against_the_reference_counts():
    time, vout = exponential(10e-9)
    tail = vout + 1e-3 * np.exp(-time / 100e-9)
    assert settling(time, tail, 0.0, 590e-9, final=0.65)[0] == pytest.approx(100e-9 * np.log(5), rel=0.02)
    with pytest.raises(MeasureError):
        settling(time, vout + 0.3e-3, 0.0, 590e-9, final=0.65)


def test_three_transfers_in_order():
    time = np.linspace(0, 10, 1001)
    rtop = ((time > 1) & (time < 3)) | ((time > 4) & (time < 5)) | ((time > 7) & (time < 8))
    pulses = transfers(time, rtop * 1.2, 0.6)
    assert [round(rise) for rise, _ in pulses] == [1, 4, 7]
    with pytest.raises(MeasureError):
        transfers(time, (rtop & (time < 6)) * 1.2, 0.6)
