import numpy as np
import pytest

from measure.stability import LEVELS, MODES, margins, stability_figures
from measure.waves import MeasureError
from tests.synthetic import write_table


def two_pole(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


FREQUENCY = np.logspace(3, 11, 801)


def test_two_pole_margin():
    # unity-gain crossover at 100 MHz with the second pole there too: 45 degrees
    loop = two_pole(FREQUENCY, 1e4, 1e8 / 1e4 * np.sqrt(2), 1e8)
    crossover, margin, gain_margin = margins(FREQUENCY, loop.real, loop.imag)
    # |T| = 1 where f^2/(f1 f2) sqrt(...) = 1; check against a direct solve
    magnitude = np.abs(loop)
    direct = FREQUENCY[np.argmin(np.abs(magnitude - 1))]
    assert crossover == pytest.approx(direct, rel=0.02)
    assert margin == pytest.approx(180 + np.degrees(np.angle(two_pole(crossover, 1e4, 1e8 / 1e4 * np.sqrt(2), 1e8))), abs=0.5)
    assert gain_margin == float("inf")


def test_three_pole_gain_margin():
    loop = two_pole(FREQUENCY, 1e3, 1e5, 3e8) / (1 + 1j * FREQUENCY / 3e8)
    crossover, margin, gain_margin = margins(FREQUENCY, loop.real, loop.imag)
    assert crossover == pytest.approx(1e8, rel=0.1)
    assert 40 < margin < 60
    assert 5 < gain_margin < 20


def test_positive_feedback_fails():
    loop = -two_pole(FREQUENCY, 1e4, 1e4, 1e9)
    with pytest.raises(MeasureError, match="not negative"):
        margins(FREQUENCY, loop.real, loop.imag)


def test_no_crossover_fails():
    loop = two_pole(FREQUENCY, 1e12, 1e5, 1e13)
    with pytest.raises(MeasureError, match="never falls"):
        margins(FREQUENCY, loop.real, loop.imag)


def test_minimum_over_cases_in_both_orders(tmp_path):
    for worst in ("fast_plus_100mv", "slow_high"):
        for mode in MODES:
            for level in LEVELS:
                second = 1e8 if f"{mode}_{level}" == worst else 5e8
                loop = two_pole(FREQUENCY, 1e4, 1e4, second)
                write_table(tmp_path / f"loop_{mode}_{level}.txt",
                            {"frequency": FREQUENCY, "loop_re": loop.real, "loop_im": loop.imag})
        figures = stability_figures(tmp_path)
        assert figures["pm_min_deg"] == pytest.approx(figures[f"pm_{worst}_deg"])
        assert figures["pm_min_deg"] < 60


def test_missing_case_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        stability_figures(tmp_path)


def test_one_missing_handover_level_fails(tmp_path):
    loop = two_pole(FREQUENCY, 1e4, 1e4, 5e8)
    for mode in MODES:
        for level in LEVELS:
            if (mode, level) != ("slow", "plus_200mv"):
                write_table(tmp_path / f"loop_{mode}_{level}.txt",
                            {"frequency": FREQUENCY, "loop_re": loop.real, "loop_im": loop.imag})
    with pytest.raises(MeasureError, match="plus_200mv"):
        stability_figures(tmp_path)
