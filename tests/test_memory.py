import numpy as np
import pytest

from datpipe import memory, stimulus
from datpipe.waves import MeasureError

CASES = memory.__file__.replace("datpipe/memory.py", "tests/cases")


def reads(idle, high, low):
    return {"idle": idle, "after_high": high, "after_low": low}


def record(path, values, offset=0.0):
    """A VOUT record that sits at each judged read's value around its ADC instant and at 0.45 V elsewhere."""
    time = np.arange(0, memory.START + memory.CROSSINGS * memory.CROSSING, 1e-9)
    vout = np.full_like(time, 0.45)
    for name, first in memory.JUDGED_READS.items():
        instant = stimulus.sample_time(first) + offset
        vout[np.abs(time - instant) < 20e-9] = values[name]
    path.write_text("time v(vout)\n" + "".join(f"{t:.12e} {v:.9f}\n" for t, v in zip(time, vout)))


def test_known_difference():
    pairs, worst = memory.differences(reads(0.5, 0.5004, 0.4999))
    assert worst == pytest.approx(0.5e-3, rel=1e-6)
    assert pairs["idle_minus_after_high"] == pytest.approx(-0.4e-3, rel=1e-6)
    assert pairs["idle_minus_after_low"] == pytest.approx(0.1e-3, rel=1e-6)
    assert pairs["after_high_minus_after_low"] == pytest.approx(0.5e-3, rel=1e-6)


def test_worst_found_whichever_read_is_largest():
    for values in ((0.5003, 0.5, 0.5001), (0.5, 0.5003, 0.5001), (0.5001, 0.5, 0.5003),
                   (0.4997, 0.5, 0.4999), (0.5, 0.4999, 0.4997)):
        assert memory.differences(reads(*values))[1] == pytest.approx(0.3e-3, rel=1e-6)


def test_missing_read_fails():
    with pytest.raises(MeasureError):
        memory.differences({"idle": 0.5, "after_high": 0.5})


def test_reads_far_from_ideal_fail():
    memory.check_reads(reads(0.5, 0.5025, 0.4975))
    with pytest.raises(MeasureError, match="after_high"):
        memory.check_reads(reads(0.5, 0.45, 0.5))
    with pytest.raises(MeasureError, match="after_low"):
        memory.check_reads(reads(0.5, 0.5, 0.65))


def test_schedule_reads_the_judged_cell_freshly_written_at_mid_scale():
    written, levels, cells = memory.plan()
    lines = memory.schedule()
    first_crossings = [first for first, _, _ in memory.reads()]
    assert len(first_crossings) == 3 + 2 * memory.TRAIN
    assert np.all(np.diff(first_crossings) == memory.READ_LENGTH)
    inputs = memory.input_levels(levels)
    for (first, level, judged), cell in zip(memory.reads(), cells):
        writes = [crossing for crossing, written_cell in enumerate(written[:first + memory.READ_LENGTH]) if written_cell == cell]
        last = max(crossing for crossing in writes if crossing < first)
        assert first - last > memory.LATENCY
        assert not [crossing for crossing in writes if crossing > last]
        assert inputs[last] == level
        if judged:
            assert cell == memory.JUDGED and level == memory.MID
    assert sum(1 for first, _, judged in memory.reads() if judged) == 3
    assert len(lines[f"rsel{memory.JUDGED}"]) >= 3


def test_train_levels_and_idle():
    _, levels, cells = memory.plan()
    by_read = list(zip(memory.reads(), cells))
    assert [level for (_, level, _), _ in by_read] == [0.6] + [0.9] * 8 + [0.6] + [0.3] * 8 + [0.6]
    lines = memory.schedule()
    assert lines["arst"][0][0] < 2e-9
    assert lines["arst"][0][1] - memory.START >= memory.IDLE + 2 * memory.CROSSING - 5e-9


def test_controller_read_timing():
    lines = memory.schedule()
    rises = [start for start, _ in lines["rtop"]]
    assert len(rises) == 19
    for (first, _, _), rise in zip(memory.reads(), rises):
        assert stimulus.sample_time(first) - rise == pytest.approx(3.5 * memory.CROSSING, abs=2e-9)
    for start, stop in lines["rtop"]:
        assert stop - start == pytest.approx(5 * memory.CROSSING, abs=1e-9)
        assert all(stop < first or start > last for first, last in lines["arst"])


def test_no_crossing_writes_a_held_cell():
    written, _, cells = memory.plan()
    for (first, _, _), cell in zip(memory.reads(), cells):
        assert cell not in written[first:first + memory.READ_LENGTH]


def test_pointer_skips_held_cells_and_refuses_a_fourth():
    written = memory.write_pointer([(2, 1, 5)], 8)
    assert written == [0, 1, 3, 4, 5, 6, 7, 8]
    with pytest.raises(MeasureError):
        memory.write_pointer([(1, 0, 3), (2, 0, 3), (3, 0, 3), (4, 0, 3)], 4)


def test_measure_a_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    record(tmp_path / "memory.txt", reads(0.5001, 0.5003, 0.4998))
    memory.main()
    out = capsys.readouterr().out
    assert "memory_mv = 0.5\n" in out
    assert "after_high_minus_after_low_mv = 0.5\n" in out
    assert "read_after_low_v = 0.4998\n" in out


def test_a_record_that_misses_the_reads_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    record(tmp_path / "memory.txt", reads(0.5001, 0.5003, 0.4998), offset=60e-9)
    with pytest.raises(MeasureError):
        memory.main()


def test_missing_and_garbled_records_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        memory.main()
    (tmp_path / "memory.txt").write_text(open(f"{CASES}/waves_garbled.txt").read())
    with pytest.raises(MeasureError):
        memory.main()
    (tmp_path / "memory.txt").write_text("time v(vout)\n0 0.5\n1e-6 0.5\n")
    with pytest.raises(MeasureError):
        memory.main()
