import numpy as np
import pytest

from datpipe import matching
from datpipe.waves import MeasureError


def reads(gains, pedestals):
    gains, pedestals = np.asarray(gains), np.asarray(pedestals)
    low = pedestals + gains * (matching.LOW - 0.6)
    high = pedestals + gains * (matching.HIGH - 0.6)
    return low, high


def test_gain_spread_peak_to_peak():
    gains = np.full(16, 0.5)
    gains[3], gains[11] = 0.501, 0.499
    low, high = reads(gains, np.full(16, 0.5))
    gain, pedestal = matching.spread(low, high)
    assert gain == pytest.approx(0.4, rel=1e-6)
    assert pedestal == pytest.approx(0.0, abs=1e-12)
    gains[3], gains[11] = 0.499, 0.501
    assert matching.spread(*reads(gains, np.full(16, 0.5)))[0] == pytest.approx(0.4, rel=1e-6)


def test_pedestal_rms():
    pedestals = 0.5 + 1e-3 * np.array([1, -1] * 8)
    gain, pedestal = matching.spread(*reads(np.full(16, 0.5), pedestals))
    assert pedestal == pytest.approx(1e-3, rel=1e-9)
    assert gain == pytest.approx(0.0, abs=1e-9)


def test_failed_read_fails():
    low, high = reads(np.full(16, 0.5), np.full(16, 0.5))
    high[5] = low[5]
    with pytest.raises(MeasureError):
        matching.spread(low, high)


def test_missing_cell_fails():
    low, high = reads(np.full(16, 0.5), np.full(16, 0.5))
    with pytest.raises(MeasureError):
        matching.spread(low[:15], high)


def test_schedule_reads_each_cell_after_its_write():
    lines = matching.schedule()
    for cell in range(16):
        writes, reads_ = lines[f"wsel{cell}"], lines[f"rsel{cell}"]
        assert len(writes) == 3 and writes[0][1] < lines["rsel0"][0][0]
        assert writes[1][1] < reads_[0][0] < writes[2][0] < reads_[1][0]


def test_reset_and_transfer_never_overlap():
    lines = matching.schedule()
    for start, stop in lines["rtop"]:
        assert all(stop < first or start > last for first, last in lines["arst"])
    for index in range(32):
        begin = matching.START + matching.slot(index) * matching.CROSSING
        assert any(first <= begin + 5e-9 and last >= begin + 185e-9 for first, last in lines["arst"])


def test_sample_at_the_controller_instant():
    lines = matching.schedule()
    rises = [start for start, _ in lines["rtop"]]
    assert len(rises) == 32
    for rise, instant in zip(rises, matching.sample_times()):
        assert instant - rise == pytest.approx(3.5 * matching.CROSSING, abs=2e-9)
    for cell in range(16):
        for (select, _), (rise, _) in zip(lines[f"rsel{cell}"], [lines["rtop"][cell], lines["rtop"][cell + 16]]):
            assert rise - select == pytest.approx(matching.CROSSING, abs=1e-9)


def test_high_reads_near_ideal():
    assert matching.check_high(np.full(16, 0.6512)) == pytest.approx(1.2e-3, rel=1e-6)
    high = np.full(16, 0.65)
    high[7] = 0.6462
    with pytest.raises(MeasureError):
        matching.check_high(high)
    high[7] = 0.6538
    with pytest.raises(MeasureError):
        matching.check_high(high)
