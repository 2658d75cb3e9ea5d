import os

import numpy as np
import pytest

from measure.linearity import endpoint_figures, offset_figures
from measure.waves import MeasureError

LEVELS = np.linspace(-1.3, 1.3, 32) + 1.65


def test_straight_line_has_no_deviation():
    figures = endpoint_figures(LEVELS, 0.9 * LEVELS + 0.1)
    assert figures["deviation_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["gain"] == pytest.approx(0.9)


def test_bow_is_measured_against_the_endpoints():
    # a parabola 10 mV high in the middle at the output, gain 0.5
    x = LEVELS - 1.65
    outputs = 0.5 * x + 0.010 * (1 - (x / 1.3) ** 2)
    figures = endpoint_figures(LEVELS, outputs)
    assert figures["gain"] == pytest.approx(0.5)
    assert figures["deviation_pct"] == pytest.approx(0.010 / 0.5 / 2.6 * 100, rel=0.01)


def test_levels_in_any_order():
    x = LEVELS - 1.65
    outputs = 0.9 * x + 0.005 * np.sin(3 * x)
    forward = endpoint_figures(LEVELS, outputs)
    backward = endpoint_figures(LEVELS[::-1], outputs[::-1])
    assert forward == pytest.approx(backward)


def test_falling_gain_fails():
    with pytest.raises(MeasureError, match="not positive"):
        endpoint_figures(LEVELS, -LEVELS)


def test_offset_input_referred():
    # 1.8 mV at the output with a gain of 0.9 is 2 mV at the input, either sign
    written = [0.65, 2.65, 1.65]
    assert offset_figures(written, [0.9 * v + 0.165 + 0.0018 for v in written])["input_mv"] == pytest.approx(2.0, rel=1e-6)
    assert offset_figures(written, [0.9 * v + 0.165 - 0.0018 for v in written])["input_mv"] == pytest.approx(-2.0, rel=1e-6)
