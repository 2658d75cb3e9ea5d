import numpy as np
import pytest

from measure.waves import MeasureError, crossings, read_samples, read_table, value_at
from tests.synthetic import write_samples, write_table

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_crossings_known_edges():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 7), 1.0, 0.0)
    assert crossings(time, signal, 0.5, rising=True) == pytest.approx([2.005], abs=0.01)
    assert crossings(time, signal, 0.5, rising=False) == pytest.approx([7.0], abs=0.01)


def test_crossings_interpolate_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    assert crossings(time, np.array([0.0, 0.0, 2.0]), 0.5)[0] == pytest.approx(1.25)
    assert crossings(time, np.array([2.0, 2.0, 0.0]), 0.5, rising=False)[0] == pytest.approx(1.75)


def test_value_outside_the_run_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        value_at(time, time, 2.0)


def test_table_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "t.txt", {"time": time, "out": 2 * time})
    table = read_table(tmp_path / "t.txt", ("time", "out"))
    assert table["out"][-1] == pytest.approx(2e-9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "t.txt", {"time": np.arange(3.0), "out": np.arange(3.0)})
    with pytest.raises(MeasureError, match="missing columns clk"):
        read_table(tmp_path / "t.txt", ("time", "clk"))


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "garbled_table.txt", ("time", "out"))


def test_truncated_row_fails():
    with pytest.raises(MeasureError, match="fields"):
        read_table(CASES / "truncated_table.txt", ("time", "out"))


def test_samples_round_trip(tmp_path):
    write_samples(tmp_path / "s.txt", [0.5, -0.25, 1.0])
    assert read_samples(tmp_path / "s.txt", 3) == [0.5, -0.25, 1.0]


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path / "s.txt", [0.5, -0.25])
    with pytest.raises(MeasureError, match="expected samples 0 to 2"):
        read_samples(tmp_path / "s.txt", 3)


def test_garbled_samples_fail():
    with pytest.raises(MeasureError, match="not a sample line"):
        read_samples(CASES / "garbled_samples.txt", 3)


def test_run_folder_must_be_given(monkeypatch):
    from measure.waves import run_dir
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        run_dir()
