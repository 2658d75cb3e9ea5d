import math

import pytest

from measure.noise import check_idle_point, noise_figures, read_core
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


def idle_file(tmp_path, out, vmid):
    path = tmp_path / "noise.txt"
    path.write_text(f"core_noise_uv = 300\nout_op_v = {out}\nvmid_op_v = {vmid}\n")
    return path


def test_idle_point_is_accepted(tmp_path):
    check_idle_point(idle_file(tmp_path, 1.6495, 1.65), vdd=3.3)


def test_point_away_from_idle_fails(tmp_path):
    # the transient fallback once ended with the board's vmid at 0.087 V and out beside it
    with pytest.raises(MeasureError, match="vmid at 0.087"):
        check_idle_point(idle_file(tmp_path, 0.0889, 0.0875), vdd=3.0)
    # out 80 mV above and below vmid, both refused
    with pytest.raises(MeasureError, match="80 mV from vmid"):
        check_idle_point(idle_file(tmp_path, 1.73, 1.65), vdd=3.3)
    with pytest.raises(MeasureError, match="-80 mV from vmid"):
        check_idle_point(idle_file(tmp_path, 1.57, 1.65), vdd=3.3)


def test_missing_operating_point_fails(tmp_path):
    (tmp_path / "noise.txt").write_text("core_noise_uv = 300\nvmid_op_v = 1.65\n")
    with pytest.raises(MeasureError, match="no out_op_v"):
        check_idle_point(tmp_path / "noise.txt", vdd=3.3)
