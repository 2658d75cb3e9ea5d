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
        assert len(low) == 5
        assert all(stop - start > stimulus.HOLD_NS - 2 * stimulus.PACE_AFTER_NS for start, stop in low[1:])


def test_slot_ready_wait_runs_unpaced_up_to_the_first_normal_edge():
    clock_end = 1.0 + stimulus.READY_CYCLES * stimulus.READY_CLOCK_NS
    for mode in (0, 1):
        source = next(line for line in stimulus.slot(mode) if line.startswith("vpace_window"))
        words = source.split("pwl(")[1].rstrip(")").replace("+", " ").split()
        points = [(float(words[i].rstrip("n")), float(words[i + 1])) for i in range(0, len(words), 2)]
        assert points[0] == (0.0, 0.0)
        first_high = next(time for time, level in points if level == 1.0)
        assert clock_end - stimulus.PACE_BEFORE_NS - 0.5 < first_high < clock_end


# MODEL SLOT TIMING

SEQUENCER_TXT = """bus_reset_rise = 0.1876
bus_reset_fall = 2.4803
core_hold_rise = 0.1847
core_hold_fall = 2.5341
select_fall = 0.3095
select_rise = 2.8784
"""


def read_starts(lines):
    return [float(line.split()[4]) for line in lines if line.startswith("* read")]


def test_model_slot_moves_each_select_by_its_delay():
    timing = dict(stimulus.READ_TIMING_NS, select_rise=3.3)
    fixed, moved = read_starts(stimulus.model_slot()), read_starts(stimulus.model_slot(timing))
    assert len(fixed) == stimulus.MODEL_CELLS
    assert [after - before for before, after in zip(fixed, moved)] == pytest.approx([0.5] * stimulus.MODEL_CELLS)


def test_read_sequence_places_the_reset_fall_at_the_slot_start_plus_its_delay():
    timing = dict(stimulus.READ_TIMING_NS, bus_reset_fall=2.51)
    events, _, _ = stimulus.read_sequence(range(3), lengths=[28.1] * 3, timing=timing)
    falls = [time for time, level in events["reset"] if level == 0.0]
    start = stimulus.WRITE_NS + 30.0
    assert falls == pytest.approx([start + 2.51, start + 28.1 + 2.51, start + 56.2 + 2.51])


def test_default_timing_is_the_fixed_read_timing():
    assert stimulus.model_slot() == [line for line in stimulus.model_slot(dict(stimulus.READ_TIMING_NS))
                                     if not line.startswith(("* bus_reset", "* core_hold", "* select"))]


def test_timing_file_writes_the_include(tmp_path):
    (tmp_path / "sequencer.txt").write_text(SEQUENCER_TXT)
    out = tmp_path / "model_slot.inc"
    assert stimulus.main(["model_slot", "--timing", str(tmp_path / "sequencer.txt"), "--out", str(out)]) == 0
    assert "vsel0_unit sel0_unit 0 pwl(0.0000n 0 532.8784n 0 533.0784n 1" in out.read_text()


def test_missing_timing_file_fails_clearly(tmp_path, capsys):
    out = tmp_path / "model_slot.inc"
    assert stimulus.main(["model_slot", "--timing", str(tmp_path / "sequencer.txt"), "--out", str(out)]) == 1
    assert "cannot read the sequencer timing" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    (SEQUENCER_TXT.replace("select_rise = ", "select_rise "), "expected 'name = value'"),
    (SEQUENCER_TXT.replace("2.8784", "2.87.84"), "select_rise is not a number"),
    (SEQUENCER_TXT.replace("core_hold_fall = 2.5341\n", ""), "no value for core_hold_fall"),
    (SEQUENCER_TXT + "select_rise = 2.9\n", "select_rise given twice"),
    (SEQUENCER_TXT.replace("select_fall", "select_fell"), "unknown edge select_fell"),
    (SEQUENCER_TXT.replace("2.4803", "0.1"), "bus_reset falls before it has risen"),
    (SEQUENCER_TXT.replace("2.8784", "30.9"), "select_rise = 30.9 ns lies outside"),
    (SEQUENCER_TXT.replace("2.8784", "0.2"), "the next select rises before the previous one falls"),
    ("missing_edges = 2\n", "found no frame or missed 2 edges"),
])
def test_garbled_timing_file_fails_clearly(tmp_path, text, message):
    path = tmp_path / "sequencer.txt"
    path.write_text(text)
    with pytest.raises(stimulus.TimingError, match=message):
        stimulus.read_timing(path)
