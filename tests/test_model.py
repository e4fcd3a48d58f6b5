import subprocess
from pathlib import Path

import numpy as np
import pytest

from datpipe import model, stimulus
from datpipe.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# EXTRACTED CAPACITORS
def test_storage_areas_by_cell():
    areas = model.storage_areas((CASES / "model_capacitors.spice").read_text())
    assert areas[3] == pytest.approx(18.0e-6 * 18.2e-6)
    assert np.delete(areas, 3) == pytest.approx(np.full(15, 18.2e-6 ** 2))


def test_feedback_and_decoupling_capacitors_are_not_cells():
    text = (CASES / "model_capacitors.spice").read_text()
    assert "READ VOUT cap_cmim" in text
    assert model.storage_areas(text).size == model.CELLS


def test_missing_cell_fails():
    text = (CASES / "model_capacitors.spice").read_text()
    with pytest.raises(MeasureError):
        model.storage_areas("\n".join(line for line in text.splitlines() if " top7 " not in line))


def test_garbled_width_fails():
    text = (CASES / "model_capacitors.spice").read_text().replace("top5 bot5 cap_cmim l=18.2u w=18.2u", "top5 bot5 cap_cmim l=18.2u w=wide")
    with pytest.raises(MeasureError):
        model.storage_areas(text)


# WAVEFORM MEASURES
def falling_track(tau, delay, start=1.2, end=0.6):
    time = np.linspace(0, 40e-9, 4001)
    since = np.clip(time - delay, 0, None)
    return time, end + (start - end) * np.exp(-since / tau)


def test_track_start_halfway_down():
    time, bottom = falling_track(0.8e-9, 5e-9)
    assert model.track_start(time, bottom, 2e-9, 30e-9) == pytest.approx(5e-9 + 0.8e-9 * np.log(2), abs=0.02e-9)


def test_track_start_after_a_kick_up():
    time, bottom = falling_track(0.8e-9, 5e-9)
    kicked = bottom + np.where((time > 1.5e-9) & (time < 5e-9), 0.1, 0.0)
    assert model.track_start(time, kicked, 1e-9, 30e-9) > 5e-9


def test_no_track_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError):
        model.track_start(time, np.full_like(time, 1.2), 2e-9, 30e-9)


@pytest.mark.parametrize("tau", [0.6e-9, 1.2e-9])
def test_decay_time_constant_either_direction(tau):
    time, bottom = falling_track(tau, 5e-9)
    assert model.decay_time_constant(time, bottom, 4e-9, 38e-9) == pytest.approx(tau, rel=0.02)
    assert model.decay_time_constant(time, -bottom, 4e-9, 38e-9) == pytest.approx(tau, rel=0.02)


def test_flat_signal_has_no_decay():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasureError):
        model.decay_time_constant(time, np.full_like(time, 0.45), 0, 38e-9)


def slewing_read(rate, tau, step=0.2):
    """A step that slews at rate until rate * tau is left, then settles with tau."""
    time = np.linspace(0, 400e-9, 40001)
    slewing = (step - rate * tau) / rate
    output = np.where(time < slewing, rate * time, step - rate * tau * np.exp(-(time - slewing) / tau))
    return time, 0.45 + output


def test_slew_rate_of_a_known_ramp():
    time, vout = slewing_read(4e6, 20e-9)
    assert model.slew_rate(time, vout, 0, 100e-9) == pytest.approx(4e6, rel=0.01)
    time, vout = slewing_read(2e6, 20e-9)
    assert model.slew_rate(time, vout, 0, 100e-9) == pytest.approx(2e6, rel=0.01)


def test_tail_time_constant_of_a_known_read():
    time, vout = slewing_read(4e6, 20e-9)
    assert model.tail_time_constant(time, vout, 0, 380e-9) == pytest.approx(20e-9, rel=0.02)
    falling = 0.9 - vout
    assert model.tail_time_constant(time, falling, 0, 380e-9) == pytest.approx(20e-9, rel=0.02)


def test_slewing_or_flat_output_fails():
    time = np.linspace(0, 400e-9, 4001)
    with pytest.raises(MeasureError, match="not exponential"):
        model.tail_time_constant(time, 0.45 + 0.5e6 * time, 0, 380e-9)
    with pytest.raises(MeasureError):
        model.tail_time_constant(time, np.full_like(time, 0.45), 0, 380e-9)


def test_hold_slope_keeps_its_sign():
    time = np.linspace(0, 2e-6, 201)
    instants = np.linspace(0.1e-6, 1.9e-6, 10)
    assert model.hold_slope(time, -0.6 + 3.0 * time, instants) == pytest.approx(3.0)
    assert model.hold_slope(time, -0.6 - 3.0 * time, instants) == pytest.approx(-3.0)


# AGREEMENT
def test_model_reads_from_the_testbench_log():
    log = (CASES / "model_log_ok.txt").read_text()
    assert model.model_reads(log) == pytest.approx([0.65, 0.35, 0.5, 0.575, 0.425])


@pytest.mark.parametrize("name", ["model_log_garbled.txt", "model_log_short.txt"])
def test_bad_model_log_fails(name):
    with pytest.raises(MeasureError):
        model.model_reads((CASES / name).read_text())


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_is_the_worst_compared_read(order):
    transistors = np.array([0.65, 0.35, 0.5, 0.575, 0.425])
    errors = np.array([0.0, 0.0] + [0.2e-3, -0.7e-3, 0.4e-3][::order])
    assert model.agreement(transistors + errors, transistors) == pytest.approx(0.7e-3)


def test_fit_reads_do_not_count():
    transistors = np.array([0.65, 0.35, 0.5, 0.575, 0.425])
    assert model.agreement(transistors + [5e-3, -5e-3, 0, 0, 0], transistors) == pytest.approx(0.0)


def test_missing_read_fails():
    with pytest.raises(MeasureError):
        model.agreement([0.65, 0.35, 0.5], [0.65, 0.35, 0.5, 0.575, 0.425])


# SCHEDULE
def test_stimulus_file_matches_schedule():
    assert (ROOT / "benches" / "model_stimulus.spice").read_text() == model.generate()


def test_every_cell_has_a_pedestal_write_and_read_cells_keep_their_sample():
    writes = model.writes()
    assert sorted(model.pedestal_writes()) == list(range(model.CELLS))
    for first, cell, written, level in model.READS:
        assert writes[written] == (cell, level)
        rewritten = [crossing for crossing, (other, _) in writes.items() if other == cell and written < crossing < first + model.SLOT]
        assert rewritten == []


def test_reads_differ_in_cell_and_level():
    cells = [cell for _, cell, _, _ in model.READS]
    levels = [level for _, _, _, level in model.READS]
    assert len(set(cells)) == len(cells)
    assert len(set(levels)) == len(levels)
    assert {max(levels[:model.FIT_READS]), min(levels[:model.FIT_READS])} == {0.9, 0.3}


def test_events_follow_the_spice_sources():
    events = model.events()
    assert [time for time, _, _ in events] == sorted(time for time, _, _ in events)
    samples = [time for time, name, _ in events if name == "sample"]
    assert samples == pytest.approx([stimulus.sample_time(first) for first, _, _, _ in model.READS])
    rtop = [time for time, name, value in events if name == "rtop" and value == 1]
    assert np.array(samples) - np.array(rtop) == pytest.approx(np.full(len(rtop), 3.5 * stimulus.CROSSING - 1e-9 - stimulus.EDGE / 2), abs=1e-12)


# MODEL IN ICARUS
def test_nominal_model_reads_its_samples(tmp_path):
    (tmp_path / "events.txt").write_text(stimulus.event_text(model.events()))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(ROOT / "benches" / "model_tb.sv"),
                    str(ROOT / "rtl" / "dp_channel_model.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), "+events=events.txt"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    ideal = [0.45 + 0.5 * (level - 0.5) for _, _, _, level in model.READS]
    assert model.model_reads(result.stdout) == pytest.approx(ideal, abs=1e-6)


def test_unknown_parameter_stops_the_model(tmp_path):
    (tmp_path / "events.txt").write_text(stimulus.event_text(model.events()))
    (tmp_path / "parameters.txt").write_text("gain3 0.5\ngian4 0.5\n")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "tb.vvp"), str(ROOT / "benches" / "model_tb.sv"),
                    str(ROOT / "rtl" / "dp_channel_model.sv")], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "tb.vvp"), "+events=events.txt", "+model=parameters.txt"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "unknown parameter gian4" in result.stdout + result.stderr
    assert "sample" not in result.stdout
