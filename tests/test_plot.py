import numpy as np

from measure.plot_frame import plot
from tests.synthetic import frame_table, write_samples, write_table


def test_plot_of_a_synthetic_frame(tmp_path):
    written = list(np.random.default_rng(3).uniform(-1.3, 1.3, 32))
    table, _ = frame_table(written)
    write_table(tmp_path / "frame.txt", table)
    write_samples(tmp_path / "written.txt", written)
    plot(tmp_path, tmp_path / "frame.png", 20)
    assert (tmp_path / "frame.png").read_bytes()[:4] == b"\x89PNG"
