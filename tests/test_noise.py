import math

import pytest

from measure.noise import noise_figures, read_core
from measure.waves import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_cell_ktc_of_4_pf_at_room_temperature():
    figures = noise_figures(core_uv=200.0, temperature_c=27)
    # sqrt(kT/C) of 4 pF at 300 K is 32.2 uV, scaled by the gain 4/4.5
    assert figures["cell_ktc_uv"] == pytest.approx(32.18 * 4 / 4.5, rel=0.01)
    assert figures["output_uv"] == pytest.approx(math.sqrt(200 ** 2 + figures["cell_ktc_uv"] ** 2 + figures["bus_ktc_uv"] ** 2))


def test_hot_corner_is_noisier():
    assert noise_figures(200.0, 125)["cell_ktc_uv"] > noise_figures(200.0, -40)["cell_ktc_uv"]


def test_core_noise_dominates_the_sum():
    assert noise_figures(400.0, 27)["output_uv"] == pytest.approx(400, rel=0.02)


def test_core_line_is_read(tmp_path):
    (tmp_path / "noise.txt").write_text("core_noise_uv = 187.5\n")
    assert read_core(tmp_path / "noise.txt") == 187.5


def test_missing_or_garbled_core_noise_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_core(tmp_path / "noise.txt")
    with pytest.raises(MeasureError, match="not a number"):
        read_core(CASES / "garbled_noise.txt")
    (tmp_path / "noise.txt").write_text("core_noise_uv = nan\n")
    with pytest.raises(MeasureError, match="not a positive"):
        read_core(tmp_path / "noise.txt")
