import math
from pathlib import Path

import pytest

from measure.mismatch import (chi2_cdf, chi2_quantile, frame_figures, offset_figures, read_figures, read_run, read_seed,
                              sigma_interval)
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
MISMATCH_DECK = """* run at tt, 3.3 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/models/cornerMOShv.lib mos_tt_mismatch
.option seed={seed} method=gear reltol=1e-4
.temp 27
"""


def write_run(root, bench, samples):
    """A signoff sim folder: samples is [(seed, post.log text)]."""
    for seed, post in samples:
        folder = root / "spec" / bench / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(MISMATCH_DECK.format(seed=seed))
        (folder / "post.log").write_text(post)
    return root


def frame_post(wrong, error, gain):
    return f"wrong_slots = {wrong}\nworst_error_pct = {error}\ngain = {gain}\nsupply_ma = 2.9\n"


# CHI-SQUARE

@pytest.mark.parametrize("freedom, low, high", [(4, 0.4844, 11.143), (29, 16.047, 45.722), (99, 73.361, 128.422)])
def test_chi2_quantiles_match_the_tables(freedom, low, high):
    assert chi2_quantile(0.025, freedom) == pytest.approx(low, rel=2e-4)
    assert chi2_quantile(0.975, freedom) == pytest.approx(high, rel=2e-4)


def test_chi2_median_and_one_degree():
    assert chi2_cdf(3.841459, 1) == pytest.approx(0.95, abs=1e-6)
    assert chi2_quantile(0.5, 2) == pytest.approx(2 * math.log(2), rel=1e-9)


def test_sigma_interval_of_five_samples():
    # sigma of 1, 2, 3, 4, 5 is sqrt(2.5); with 4 degrees of freedom the 95% interval is
    # sigma * sqrt(4 / 11.143) to sigma * sqrt(4 / 0.4844)
    low, high = sigma_interval(math.sqrt(2.5), 5)
    assert low == pytest.approx(0.9473, rel=1e-3)
    assert high == pytest.approx(4.5435, rel=1e-3)


# OFFSET

def test_offset_statistics_from_the_run_folder(tmp_path):
    values = [1.0, 2.0, 3.0, 4.0, 5.0]
    # seeds out of order on disk, and one of two digits, which sorts before 2 as a name
    seeds = [3, 1, 12, 2, 5]
    write_run(tmp_path, "offset", [(seed, f"input_mv = {value}\ngain = 0.9\n") for seed, value in zip(seeds, values)])
    samples = read_run(tmp_path, "offset", 5, ("input_mv",))
    assert [seed for seed, _ in samples] == [1, 2, 3, 5, 12]
    figures = offset_figures(samples)
    assert figures["count"] == 5
    assert figures["mean_mv"] == pytest.approx(3.0)
    assert figures["sigma_mv"] == pytest.approx(math.sqrt(2.5))
    assert figures["sigma_low95_mv"] == pytest.approx(0.9473, rel=1e-3)
    assert figures["sigma_high95_mv"] == pytest.approx(4.5435, rel=1e-3)
    assert (figures["seed_first"], figures["seed_last"]) == (1, 12)


def test_offset_sign_and_scale_are_kept(tmp_path):
    write_run(tmp_path, "offset", [(seed, f"input_mv = {-2 * value}\n") for seed, value in ((1, 1.0), (2, 2.0), (3, 3.0))])
    figures = offset_figures(read_run(tmp_path, "offset", 3, ("input_mv",)))
    assert figures["mean_mv"] == pytest.approx(-4.0)
    assert figures["sigma_mv"] == pytest.approx(2.0)


def test_offset_of_each_third_has_its_own_statistics(tmp_path):
    posts = [(1, "input_mv = 1\ninput_bottom_mv = -2\ninput_top_mv = 10\n"),
             (2, "input_mv = 2\ninput_bottom_mv = -4\ninput_top_mv = 10.5\n"),
             (3, "input_mv = 3\ninput_bottom_mv = -6\ninput_top_mv = 11\n")]
    write_run(tmp_path, "offset", posts)
    figures = offset_figures(read_run(tmp_path, "offset", 3, ("input_mv", "input_bottom_mv", "input_top_mv")))
    assert figures["sigma_mv"] == pytest.approx(1.0)
    assert figures["bottom_mean_mv"] == pytest.approx(-4.0)
    assert figures["bottom_sigma_mv"] == pytest.approx(2.0)
    assert figures["top_mean_mv"] == pytest.approx(10.5)
    assert figures["top_sigma_mv"] == pytest.approx(0.5)
    low, high = sigma_interval(2.0, 3)
    assert (figures["bottom_sigma_low95_mv"], figures["bottom_sigma_high95_mv"]) == pytest.approx((low, high))


def test_a_sample_without_the_top_third_fails(tmp_path):
    write_run(tmp_path, "offset", [(1, "input_mv = 1\ninput_bottom_mv = -2\ninput_top_mv = 1\n"),
                                   (2, "input_mv = 2\ninput_bottom_mv = -4\n")])
    with pytest.raises(MeasureError, match="no input_top_mv"):
        read_run(tmp_path, "offset", 2, ("input_mv", "input_bottom_mv", "input_top_mv"))


def test_equal_samples_fail(tmp_path):
    write_run(tmp_path, "offset", [(seed, "input_mv = 1.5\n") for seed in (1, 2, 3)])
    with pytest.raises(MeasureError, match="mismatch did not act"):
        offset_figures(read_run(tmp_path, "offset", 3, ("input_mv",)))


def test_a_missing_sample_fails(tmp_path):
    write_run(tmp_path, "offset", [(seed, "input_mv = 1.5\n") for seed in (1, 2)])
    with pytest.raises(MeasureError, match="2 samples, expected 3"):
        read_run(tmp_path, "offset", 3, ("input_mv",))


def test_a_sample_without_its_figure_fails(tmp_path):
    write_run(tmp_path, "offset", [(1, "input_mv = 1.5\n"), (2, "measurement failed: no select\n")])
    with pytest.raises(MeasureError, match="no input_mv"):
        read_run(tmp_path, "offset", 2, ("input_mv",))


def test_a_sample_without_post_log_fails(tmp_path):
    write_run(tmp_path, "offset", [(1, "input_mv = 1.5\n"), (2, "input_mv = 1.0\n")])
    (tmp_path / "spec" / "offset" / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        read_run(tmp_path, "offset", 2, ("input_mv",))


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such folder"):
        read_run(tmp_path, "offset", 2, ("input_mv",))


def test_garbled_figure_fails():
    with pytest.raises(MeasureError, match="worst_error_pct is not a number"):
        read_figures(CASES / "mismatch_garbled_post.log")


def test_a_deck_without_mismatch_models_fails():
    with pytest.raises(MeasureError, match="not the mismatch ones"):
        read_seed(CASES / "mismatch_plain_deck.sp")


def test_a_folder_that_names_another_seed_fails(tmp_path):
    write_run(tmp_path, "offset", [(1, "input_mv = 1.5\n"), (2, "input_mv = 1.0\n")])
    deck = tmp_path / "spec" / "offset" / "tt_sample_2" / "run.sp"
    deck.write_text(MISMATCH_DECK.format(seed=7))
    with pytest.raises(MeasureError, match="seed is 7"):
        read_run(tmp_path, "offset", 2, ("input_mv",))


# FRAME

def test_frame_worst_in_both_orders(tmp_path):
    for order in ((1, 2), (2, 1)):
        root = tmp_path / f"order{order[0]}"
        posts = {1: frame_post(3, 1.8, 0.90), 2: frame_post(0, 0.4, 0.92)}
        write_run(root, "frame_fast", [(seed, posts[number]) for seed, number in zip((1, 2), order)])
        figures = frame_figures(read_run(root, "frame_fast", 2, ("wrong_slots", "worst_error_pct", "gain")))
        worst_seed = order.index(1) + 1
        assert figures["wrong_slots_max"] == 3
        assert figures["wrong_slots_max_seed"] == worst_seed
        assert figures["worst_error_pct"] == pytest.approx(1.8)
        assert figures["worst_error_seed"] == worst_seed
        assert figures["gain_spread"] == pytest.approx(0.02)
        assert figures["gain_min"] == pytest.approx(0.90)


def test_frame_worst_error_and_slots_may_come_from_different_samples(tmp_path):
    write_run(tmp_path, "frame_fast", [(1, frame_post(2, 1.2, 0.91)), (2, frame_post(1, 2.4, 0.905)), (3, frame_post(0, 0.3, 0.89))])
    figures = frame_figures(read_run(tmp_path, "frame_fast", 3, ("wrong_slots", "worst_error_pct", "gain")))
    assert (figures["wrong_slots_max"], figures["wrong_slots_max_seed"]) == (2, 1)
    assert (figures["worst_error_pct"], figures["worst_error_seed"]) == (pytest.approx(2.4), 2)
    assert figures["gain_spread"] == pytest.approx(0.02)
    assert [figures[f"sample{number}_seed"] for number in (1, 2, 3)] == [1, 2, 3]
    assert figures["sample2_gain"] == pytest.approx(0.905)
