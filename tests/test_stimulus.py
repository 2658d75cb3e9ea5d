import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("stimulus", ROOT / "benches" / "stimulus.py")
stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stimulus)


def test_committed_files_are_current(tmp_path):
    assert stimulus.main(["--check", "--out", str(ROOT / "benches" / "stim")]) == 0


def test_check_finds_a_stale_file(tmp_path):
    stimulus.main(["--out", str(tmp_path)])
    (tmp_path / "frame_fast.inc").write_text("* edited\n")
    assert stimulus.main(["--check", "--out", str(tmp_path)]) == 1


def test_frame_samples_lie_inside_full_scale():
    lines = stimulus.frame(0)
    samples = [float(line.split()[-1]) for line in lines if line.startswith("* sample")]
    assert len(samples) == 32
    assert all(-1.3 <= value <= 1.3 for value in samples)
    assert max(samples) - min(samples) > 1.5


def test_slow_frame_runs_twice_as_long():
    def end(lines):
        return float(next(line for line in lines if line.startswith(".param frame_end")).split("=")[1].rstrip("n"))
    fast, slow = end(stimulus.frame(0)), end(stimulus.frame(1))
    ready = stimulus.READY_CYCLES * stimulus.READY_CLOCK_NS
    assert (slow - ready) / (fast - ready) == pytest.approx(2, rel=0.1)


def test_clock_pauses_for_each_held_cell():
    clock_line = [line for line in stimulus.slot(0) if line.startswith("* held cells")]
    assert clock_line == ["* held cells 2 4 5 7"]
    clock = stimulus.Clock()
    clock.cycles(2, 10.0)
    clock.pause(100.0)
    clock.cycles(1, 10.0)
    assert clock.rising == [1.0, 11.0, 121.0]
    assert clock.falling == [6.0, 16.0, 126.0]


def test_levels_reject_overlapping_edges():
    with pytest.raises(ValueError):
        stimulus.levels([(10.0, 1.0), (10.1, 0.0)])


def test_pwl_times_must_increase():
    with pytest.raises(ValueError):
        stimulus.pwl("v1", "a", [(0.0, 0.0), (0.0, 1.0)])


def test_linearity_levels_span_full_scale_evenly():
    lines = stimulus.linearity()
    levels = [float(line.split()[-1]) for line in lines if line.startswith("* read")]
    assert levels[0] == pytest.approx(-1.3) and levels[-1] == pytest.approx(1.3)
    steps = {round(b - a, 4) for a, b in zip(levels, levels[1:])}
    assert len(steps) <= 2


def test_startup_judges_enable_rises_in_both_modes_and_both_mode_changes():
    steps = [line for line in stimulus.startup() if line.startswith("* step")]
    assert "* step enable to 1 at 2100 ns in mode 0" in steps
    assert "* step enable to 1 at 13100 ns in mode 1" in steps
    assert "* step slow to 1 at 7100 ns in mode 0" in steps
    assert "* step slow to 0 at 18100 ns in mode 1" in steps


def test_pace_window_merges_close_edges_and_drops_in_a_hold():
    points = stimulus.pace_window([30.0, 10.0, 200.0])
    assert points == [(0.0, 0.0), (8.0, 0.0), (8.2, 1.0), (90.0, 1.0), (90.2, 0.0),
                      (198.0, 0.0), (198.2, 1.0), (260.0, 1.0), (260.2, 0.0)]


def test_pace_window_starts_high_at_an_early_edge():
    points = stimulus.pace_window([1.0])
    assert points[0] == (0.0, 1.0)
    assert points[-1] == (61.2, 0.0)


def test_pace_window_needs_an_edge():
    with pytest.raises(ValueError):
        stimulus.pace_window([])


def test_slot_holds_run_unpaced():
    for mode in (0, 1):
        source = next(line for line in stimulus.slot(mode) if line.startswith("vpace_window"))
        words = source.split("pwl(")[1].rstrip(")").replace("+", " ").split()
        points = [(float(words[i].rstrip("n")), float(words[i + 1])) for i in range(0, len(words), 2)]
        low = [(a[0], b[0]) for a, b in zip(points, points[1:]) if a[1] == 0.0 and b[1] == 0.0]
        assert len(low) == 4
        assert all(stop - start > stimulus.HOLD_NS - 2 * stimulus.PACE_AFTER_NS for start, stop in low)
