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
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError):
        startup.main()
    for name in startup.RAMPS.values():
        (tmp_path / name).write_text((CASES / "waves_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        startup.main()


def supply_ramp(ramp, start=0.0, level=1.2, time=TIME):
    return np.clip((time - start) / ramp, 0, 1) * level


def test_supply_reaches_its_level_at_the_end_of_its_ramp():
    # 1 mV under 1.2 V comes 1/1200 of the ramp before its end
    assert startup.supply_reached(TIME, supply_ramp(2e-6), 1.2) == pytest.approx(2e-6 * (1 - 1 / 1200), abs=1e-10)
    assert startup.supply_reached(TIME, supply_ramp(4e-6), 1.2) == pytest.approx(4e-6 * (1 - 1 / 1200), abs=1e-10)


def test_supply_reference_is_the_end_of_a_late_ramp_not_its_start():
    assert startup.supply_reached(TIME, supply_ramp(3e-6, start=1e-6), 1.2) == pytest.approx(4e-6 - 3e-6 / 1200, abs=1e-10)


def test_supply_that_never_reaches_its_level_fails():
    with pytest.raises(MeasureError, match="never"):
        startup.supply_reached(TIME, supply_ramp(2e-6, level=1.1), 1.2)
    with pytest.raises(MeasureError, match="never"):
        startup.supply_reached(TIME, supply_ramp(20e-6), 1.2)


def test_supply_that_leaves_its_level_or_has_no_ramp_fails():
    sagging = supply_ramp(2e-6)
    sagging[TIME > 5e-6] = 1.19
    with pytest.raises(MeasureError, match="leaves"):
        startup.supply_reached(TIME, sagging, 1.2)
    with pytest.raises(MeasureError, match="no ramp"):
        startup.supply_reached(TIME, np.full_like(TIME, 1.2), 1.2)


def power_up(ramp, settle, time=None):
    """A record whose supply ramps in ramp and whose reset level enters its band settle after the ramp ends."""
    time = np.linspace(0, 16e-6, 16001) if time is None else time
    vdd = supply_ramp(ramp, time=time)
    # 0.2 V to 0.1 mV is ln(2000) time constants, counted from the end of the ramp
    tau = settle / np.log(2000)
    vout = 0.45 - 0.2 * np.exp(-np.clip(time - ramp, 0, None) / tau)
    vbp = 0.7 - 0.5 * np.exp(-np.clip(time - ramp, 0, None) / (tau / 2))
    return {"time": time, "v(vout)": vout, "v(vdd)": vdd, "v(ibias)": vdd / 2, "v(xdut.xamp.vbp)": vbp}


def test_startup_counts_from_the_supply_reaching_its_level():
    figures, reached = startup.ramp_figures(power_up(10e-6, 400e-9), 1.2)
    assert reached == pytest.approx(10e-6 * (1 - 1 / 1200), abs=1e-9)
    assert figures["v(vout)"] == pytest.approx(400e-9 + 10e-6 / 1200, rel=0.01)
    figures, _ = startup.ramp_figures(power_up(100e-9, 800e-9), 1.2)
    assert figures["v(vout)"] == pytest.approx(800e-9, rel=0.01)


def test_worst_of_the_two_ramps_in_both_orders():
    fast = {"v(vout)": 300e-9, "v(xdut.xamp.vbp)": 200e-9}
    slow = {"v(vout)": 900e-9, "v(xdut.xamp.vbp)": 100e-9}
    assert startup.worst({"fast_ramp": fast, "slow_ramp": slow}) == {"v(vout)": 900e-9, "v(xdut.xamp.vbp)": 200e-9}
    assert startup.worst({"fast_ramp": slow, "slow_ramp": fast}) == {"v(vout)": 900e-9, "v(xdut.xamp.vbp)": 200e-9}
    with pytest.raises(MeasureError):
        startup.worst({"fast_ramp": fast})


def write_record(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def test_measure_both_ramps(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_record(tmp_path / "startup_fast.txt", power_up(100e-9, 500e-9))
    write_record(tmp_path / "startup_slow.txt", power_up(10e-6, 1500e-9))
    startup.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["startup_fast_ramp_ns"]) == pytest.approx(500, rel=0.02)
    assert float(figures["startup_slow_ramp_ns"]) == pytest.approx(1508, rel=0.02)
    assert float(figures["startup_ns"]) == float(figures["startup_slow_ramp_ns"])


def test_a_supply_short_of_the_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    write_record(tmp_path / "startup_fast.txt", power_up(100e-9, 500e-9))
    write_record(tmp_path / "startup_slow.txt", power_up(10e-6, 500e-9))
    with pytest.raises(MeasureError, match="never"):
        startup.main()


def test_a_missing_or_garbled_ramp_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_record(tmp_path / "startup_fast.txt", power_up(100e-9, 500e-9))
    with pytest.raises(MeasureError):
        startup.main()
    (tmp_path / "startup_slow.txt").write_text((CASES / "waves_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        startup.main()
    table = power_up(10e-6, 500e-9)
    del table["v(vdd)"]
    write_record(tmp_path / "startup_slow.txt", table)
    with pytest.raises(MeasureError, match="no column"):
        startup.main()


def test_a_level_settled_before_the_supply_arrives_gives_a_negative_time():
    table = power_up(10e-6, 400e-9)
    time = table["time"]
    table["v(vout)"] = 0.45 - 0.2 * np.exp(-time / (1e-6 / np.log(2000)))
    figures, reached = startup.ramp_figures(table, 1.2)
    assert figures["v(vout)"] == pytest.approx(1e-6 - reached, rel=0.01)
    assert figures["v(vout)"] < -8e-6
