import os

import numpy as np
import pytest

from measure.linearity import endpoint_figures, offset_figures, offset_levels_figures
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


# OFFSET WHERE EACH PAIR CONDUCTS ALONE
VMID = 1.5
WRITTEN = [VMID + level for level in (-1.25, -0.6, 0.6, 1.25, -1.0, 1.0, 0.0)]


def held(gain_bottom, offset_bottom, gain_top, offset_top, gain_mid, offset_mid):
    """Outputs of a follower whose input offset differs in the bottom third, the top third and mid-scale."""
    outputs = []
    for index, written in enumerate(WRITTEN):
        x = written - VMID
        if index in (0, 1):
            outputs.append(VMID + gain_bottom * (x + offset_bottom))
        elif index in (2, 3):
            outputs.append(VMID + gain_top * (x + offset_top))
        else:
            outputs.append(VMID + gain_mid * (x + offset_mid))
    return outputs


def test_offset_of_each_third_is_its_own():
    figures = offset_levels_figures(WRITTEN, held(0.87, -0.0042, 0.89, 0.0031, 0.88, 0.0009))
    assert figures["input_bottom_mv"] == pytest.approx(-4.2, rel=1e-6)
    assert figures["input_top_mv"] == pytest.approx(3.1, rel=1e-6)
    assert figures["slope_bottom"] == pytest.approx(0.87, rel=1e-9)
    assert figures["slope_top"] == pytest.approx(0.89, rel=1e-9)
    # mid-scale as before: its own offset, with the gain pair's slope
    assert figures["input_mv"] == pytest.approx(0.9, rel=1e-6)


def test_offsets_swapped_between_thirds():
    figures = offset_levels_figures(WRITTEN, held(0.89, 0.0031, 0.87, -0.0042, 0.88, 0.0))
    assert figures["input_bottom_mv"] == pytest.approx(3.1, rel=1e-6)
    assert figures["input_top_mv"] == pytest.approx(-4.2, rel=1e-6)


def test_offset_needs_the_line_not_one_point():
    # 2 mV high at -0.6 V only: the line through -1.25 and -0.6 V carries it to zero 1.25/0.65 times
    outputs = held(0.88, 0.0, 0.88, 0.0, 0.88, 0.0)
    outputs[1] += 0.002
    slope = (0.88 * 0.65 + 0.002) / 0.65
    figures = offset_levels_figures(WRITTEN, outputs)
    assert figures["input_bottom_mv"] == pytest.approx(2.0 * 1.25 / 0.65 / slope, rel=1e-6)
    assert figures["slope_bottom"] == pytest.approx(slope, rel=1e-9)
    assert figures["input_top_mv"] == pytest.approx(0.0, abs=1e-9)


def test_levels_read_in_swapped_order_fail():
    written = list(WRITTEN)
    written[0], written[2] = written[2], written[0]
    outputs = held(0.88, 0.0, 0.88, 0.0, 0.88, 0.0)
    outputs[0], outputs[2] = outputs[2], outputs[0]
    with pytest.raises(MeasureError, match="outside the bottom third"):
        offset_levels_figures(written, outputs)


def test_level_inside_the_middle_third_fails():
    written = list(WRITTEN)
    written[3] = VMID + 0.4
    with pytest.raises(MeasureError, match="outside the top third"):
        offset_levels_figures(written, held(0.88, 0.0, 0.88, 0.0, 0.88, 0.0))


def test_pair_of_levels_with_falling_output_fails():
    outputs = held(0.88, 0.0, 0.88, 0.0, 0.88, 0.0)
    outputs[2], outputs[3] = outputs[3], outputs[2]
    with pytest.raises(MeasureError, match="not positive"):
        offset_levels_figures(WRITTEN, outputs)


def test_offset_bench_reads_seven_levels():
    with pytest.raises(MeasureError, match="7 levels"):
        offset_levels_figures(WRITTEN[:3], held(0.88, 0.0, 0.88, 0.0, 0.88, 0.0)[:3])
