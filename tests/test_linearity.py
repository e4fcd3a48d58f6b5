import numpy as np
import pytest

from datpipe.linearity import LEVELS, nonlinearity
from datpipe.waves import MeasureError


def test_straight_line_is_zero():
    assert nonlinearity(LEVELS, 0.45 + 0.5 * (LEVELS - 0.5)) == pytest.approx(0.0, abs=1e-9)


def test_bow_of_known_size():
    # a parabola's best-fit residual peaks at half its sagitta less a little; compare with numpy directly
    outputs = 0.45 + 0.5 * (LEVELS - 0.5) + 0.3e-3 * ((LEVELS - 0.6) / 0.3) ** 2
    slope, offset = np.polyfit(LEVELS, outputs, 1)
    expected = np.max(np.abs(outputs - slope * LEVELS - offset)) / (slope * 0.6) * 100
    assert nonlinearity(LEVELS, outputs) == pytest.approx(expected)
    assert 0.05 < expected < 0.15


def test_sign_of_slope_does_not_matter():
    outputs = 0.45 - 0.5 * (LEVELS - 0.5)
    outputs[4] += 0.3e-3
    assert nonlinearity(LEVELS, outputs) == pytest.approx(nonlinearity(LEVELS, 0.9 - outputs))


def test_flat_output_fails():
    with pytest.raises(MeasureError):
        nonlinearity(LEVELS, np.full(9, 0.45))


def test_missing_point_fails():
    with pytest.raises(MeasureError):
        nonlinearity(LEVELS, np.full(8, 0.45))
