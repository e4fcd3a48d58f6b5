import numpy as np
import pytest

from datpipe import channel
from datpipe.waves import MeasureError

VDD = 1.2


def record(values, late=0.0):
    """SCLK, ADC_SAMPLE pulses in crossings 6, 16, 26 ... and an output that holds each value from its ADC crossing on."""
    time = np.arange(0, (10 * len(values) + 10) * channel.CROSSING, 0.5e-9)
    phase = (time / channel.CROSSING) % 1
    sclk = np.where(phase < 0.5, VDD, 0.0)
    crossing = np.floor(time / channel.CROSSING).astype(int)
    adc = np.where((crossing % 10 == 6) & (crossing < 10 * len(values)), VDD, 0.0)
    vout = np.full_like(time, 0.45)
    for index, value in enumerate(values):
        vout[time >= (10 * index + 6 + late) * channel.CROSSING] = value
    return time, vout, sclk, adc


def test_levels_differ_by_a_step_over_a_lap():
    for crossing in channel.expected_reads():
        for other in range(max(0, crossing - 16), crossing + 17):
            if other != crossing:
                assert abs(channel.ideal(crossing) - channel.ideal(other)) >= 0.018


def test_reads_sampled_at_falling_edge_inside_pulse():
    time, vout, sclk, adc = record([0.40, 0.55, 0.60])
    assert channel.read_values(time, vout, sclk, adc, VDD) == pytest.approx([0.40, 0.55, 0.60], abs=1e-6)


def test_power_up_glitch_is_ignored_and_a_stuck_line_fails():
    time, vout, sclk, adc = record([0.40, 0.55])
    glitch = adc.copy()
    glitch[time < 1e-9] = VDD
    assert channel.read_values(time, vout, sclk, glitch, VDD) == pytest.approx([0.40, 0.55], abs=1e-6)
    stuck = adc.copy()
    stuck[time < 3 * channel.CROSSING] = VDD
    with pytest.raises(MeasureError):
        channel.read_values(time, vout, sclk, stuck, VDD)


def test_value_after_the_edge_is_not_taken():
    # each value arrives a crossing after its ADC pulse, so every read sees the one before
    time, vout, sclk, adc = record([0.40, 0.55], late=1.0)
    assert channel.read_values(time, vout, sclk, adc, VDD) == pytest.approx([0.45, 0.40], abs=1e-6)


def test_error_removes_mean_pedestal_and_keeps_sign():
    crossings = [8, 9, 10]
    ideal = np.array([channel.ideal(crossing) for crossing in crossings])
    errors = channel.read_errors(ideal + [0.010, 0.010, 0.013], crossings)
    assert errors == pytest.approx([-0.001, -0.001, 0.002])
    errors = channel.read_errors(ideal + [0.013, 0.010, 0.010], crossings)
    assert errors == pytest.approx([0.002, -0.001, -0.001])


def test_wrong_crossing_is_caught():
    crossings = [8, 9, 10]
    values = [channel.ideal(7), channel.ideal(9), channel.ideal(10)]
    assert np.max(np.abs(channel.read_errors(values, crossings))) > 0.012


def test_missing_read_fails():
    with pytest.raises(MeasureError):
        channel.read_errors([0.5, 0.5], [8, 9, 10])


def test_expected_reads_drop_rejected_trigger():
    assert channel.expected_reads() == [8, 9, 10, 19]
    assert channel.level(9) == pytest.approx(0.9) and channel.level(10) == pytest.approx(0.3)
    assert channel.level(channel.HOLD_FROM) == pytest.approx(0.9)


def test_consecutive_triggers_merge():
    assert channel.runs([20, 21, 22, 23, 31, 45]) == [(20, 23), (31, 31), (45, 45)]
    assert channel.runs([45, 31, 20]) == [(20, 20), (31, 31), (45, 45)]


def test_power_of_a_known_current():
    time = np.linspace(0, 10e-6, 10001)
    current = np.where(time < 5e-6, -100e-6, -300e-6)
    assert channel.mean_power(time, current, 1.2, (1e-6, 4e-6)) == pytest.approx(120e-6, rel=1e-6)
    assert channel.mean_power(time, current, 1.2, (4e-6, 6e-6)) == pytest.approx(240e-6, rel=2e-3)
    # a source that sinks current gives negative power, which the row would catch
    assert channel.mean_power(time, -current, 1.2, (1e-6, 4e-6)) == pytest.approx(-120e-6, rel=1e-6)


def test_power_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        channel.mean_power(time, np.zeros_like(time), 1.2, (0.5e-6, 2e-6))
