import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import plot_datasheet
from measure.datasheet import (CommitFiles, Datasheet, FolderFiles, Row, Value, board_elements, check_inputs,
                               engineering, level_name, read_log, read_record, read_run_folder, read_values,
                               sampling_window, spice_number, summarise)
from measure.mismatch import read_figures
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASE = Path(__file__).parent / "cases" / "datasheet_run"


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case" / "run", tmp_path / "case" / "project"


def load(run=CASE / "run", project=CASE / "project"):
    return read_run_folder(run, FolderFiles(project))


def specification_lines(run, project=CASE / "project"):
    sheet = Datasheet(run, FolderFiles(project), "5459fc0", "python3 -m measure.datasheet", "plots")
    sheet.specification()
    rows = {}
    for line in sheet.lines:
        if line.startswith("| "):
            cells = [cell.strip() for cell in line.strip("|").split(" | ")]
            rows.setdefault(cells[0], cells)
    return rows


def run_command(run, project, tmp_path):
    return subprocess.run([sys.executable, "-m", "measure.datasheet", str(run), "--commit", "5459fc0",
                           "--project", str(project), "--out", str(tmp_path / "datasheet.md")],
                          cwd=ROOT, capture_output=True, text=True)


# VALUES READ BACK

def test_least_typical_greatest_read_back_exactly():
    run = load()
    expected = {
        ("arkod", "slot_error_fast"): (0.213, 0.2218, 0.368),
        ("arkod", "phase_margin"): (61.77, 64.38, 65.8),
        ("arkod", "gain"): (0.877, 0.886, 0.893),
        ("arkod", "supply_fast"): (2.92, 2.92, 2.92),
        ("driver_core", "core_phase_margin"): (61.8, 64.4, 64.4),
    }
    for (configuration, name), (least, typical, greatest) in expected.items():
        summary = run.summaries[configuration][name]
        assert (summary.least, summary.typical, summary.greatest) == (least, typical, greatest)
    lines = specification_lines(run)
    assert lines["slot_error_fast"][1:4] == ["0.213", "0.2218", "0.368"]
    assert lines["phase_margin"][1:4] == ["61.77", "64.38", "65.8"]
    assert lines["core_phase_margin"][1:4] == ["61.8", "64.4", "64.4"]
    assert lines["slot_error_fast"][4:6] == ["0.5 or less", "%"]
    assert lines["phase_margin"][4] == "55 or more"


def test_source_and_run_of_each_row():
    lines = specification_lines(load())
    assert lines["slot_error_fast"][6].startswith("extracted driver_core")
    assert lines["supply_fast"][6].endswith("tt only")
    assert lines["slot_error_fast"][7] == "5459fc0 arkod"
    assert lines["core_phase_margin"][7] == "5459fc0 driver_core"


# WORST VALUE

MAX_ROW = Row("arkod", "slot_error_fast", "slot_fast.error_pct", maximum=0.5, corners=("tt", "slow", "fast"))
MIN_ROW = Row("arkod", "phase_margin", "stability.pm_min_deg", minimum=55, corners=("tt", "slow", "fast"))
BOTH_ROW = Row("arkod", "gain", "linearity.gain", minimum=0.8, maximum=1.0, corners=("tt", "slow", "fast"))


def values(pairs):
    return [Value(value, corner, corner, "schematic") for corner, value in pairs]


@pytest.mark.parametrize("row, pairs, worst", [
    (MAX_ROW, [("tt", 0.2), ("slow", 0.4), ("fast", 0.3)], ("slow", 0.4)),
    (MIN_ROW, [("tt", 64.0), ("slow", 61.0), ("fast", 66.0)], ("slow", 61.0)),
    (BOTH_ROW, [("tt", 0.95), ("slow", 0.83), ("fast", 0.9)], ("slow", 0.83)),
    (BOTH_ROW, [("tt", 0.9), ("slow", 0.85), ("fast", 0.98)], ("fast", 0.98)),
])
def test_worst_is_picked_in_both_orders(row, pairs, worst):
    for order in (pairs, pairs[::-1]):
        summary = summarise(row, values(order))
        assert (summary.worst.corner, summary.worst.value) == worst


def test_worst_of_two_values_at_one_corner_is_its_typical():
    for order in ([("tt", 0.1), ("tt", 0.3)], [("tt", 0.3), ("tt", 0.1)]):
        summary = summarise(MAX_ROW, values(order))
        assert summary.typical == 0.3
        assert summary.least == 0.1


def test_csv_in_reverse_order_gives_the_same_table(tmp_path):
    run, project = copy_case(tmp_path)
    path = run / "arkod" / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header, *lines[::-1]]) + "\n")
    reversed_run = load(run, project)
    assert reversed_run.summaries["arkod"]["phase_margin"].worst.value == 61.77
    assert reversed_run.summaries["arkod"]["slot_error_fast"].worst.value == 0.368
    assert specification_lines(reversed_run, project) == specification_lines(load())


def test_missed_stretch_row_is_listed_as_not_met(tmp_path):
    run, project = copy_case(tmp_path)
    path = run / "arkod" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain,fast,0.877", "gain,fast,1.012"))
    report = json.loads((run / "arkod" / "report.json").read_text())
    report["figures"]["spec.gain"] = 1.012
    (run / "arkod" / "report.json").write_text(json.dumps(report))
    sheet = Datasheet(load(run, project), FolderFiles(project), "5459fc0", "python3 -m measure.datasheet", "plots")
    sheet.not_met()
    assert "| arkod gain | 1.012 at fast (limit 0.8 to 1) | a stretch row, which gates nothing and stands in " \
           "signoff/pending as stretch_rows |" in sheet.lines
    assert "| arkod sequencer_bench | no value | there is no [[bench]] named sequencer yet; the sequencer's " \
           "self-checking bench is not built yet |" in sheet.lines


# MISSING AND GARBLED INPUT

def test_row_without_value_is_printed_as_missing():
    run = load()
    assert run.summaries["arkod"]["sequencer_bench"] is None
    line = specification_lines(run)["sequencer_bench"]
    assert line[1:4] == ["no value", "no value", "no value"]
    assert line[8] == "no value, pending (there is no [[bench]] named sequencer yet)"


def test_missing_values_csv_fails(tmp_path):
    run, project = copy_case(tmp_path)
    (run / "arkod" / "spec" / "values.csv").unlink()
    with pytest.raises(MeasureError, match="values.csv: no such file"):
        load(run, project)
    result = run_command(run, project, tmp_path)
    assert result.returncode != 0
    assert "values.csv: no such file" in result.stderr
    assert not (tmp_path / "datasheet.md").exists()


@pytest.mark.parametrize("line, message", [
    ("phase_margin,fast,sixty,deg,schematic", "is not a number"),
    ("phase_margin,fast,61.77,deg", "4 fields"),
    ("phase_margin,fast,nan,deg,schematic", "not finite"),
    ("phase_margins,fast,61.77,deg,schematic", "no row"),
    ("phase_margin,fast,61.77,mV,schematic", "unit"),
    ("phase_margin,ff_cold,61.77,deg,schematic", "none of its corners"),
    ("phase_margin,fast,61.77,deg,drawn", "netlist"),
])
def test_garbled_line_fails(tmp_path, line, message):
    run, project = copy_case(tmp_path)
    path = run / "arkod" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("phase_margin,fast,61.77,deg,schematic", line))
    with pytest.raises(MeasureError, match=message):
        load(run, project)


def test_garbled_line_stops_the_command(tmp_path):
    run, project = copy_case(tmp_path)
    path = run / "arkod" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("2.92,mA", "2.92;mA"))
    result = run_command(run, project, tmp_path)
    assert result.returncode != 0
    assert "values.csv:11" in result.stderr


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nphase_margin,tt,64,deg\n")
    with pytest.raises(MeasureError, match="header"):
        read_values(path, {"phase_margin": MIN_ROW})


def test_values_unlike_the_report_fail(tmp_path):
    run, project = copy_case(tmp_path)
    report = json.loads((run / "arkod" / "report.json").read_text())
    report["figures"]["spec.phase_margin"] = 64.38
    (run / "arkod" / "report.json").write_text(json.dumps(report))
    with pytest.raises(MeasureError, match="phase_margin is 61.77 in values.csv and 64.38 in report.json"):
        load(run, project)


def test_verdict_unlike_the_values_fails(tmp_path):
    run, project = copy_case(tmp_path)
    path = run / "arkod" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("slot_error_fast,fast,0.368", "slot_error_fast,fast,0.568"))
    report = json.loads((run / "arkod" / "report.json").read_text())
    report["figures"]["spec.slot_error_fast"] = 0.568
    (run / "arkod" / "report.json").write_text(json.dumps(report))
    with pytest.raises(MeasureError, match="slot_error_fast is pass in report.json, and not met"):
        load(run, project)


def test_unfinished_log_fails(tmp_path):
    path = tmp_path / "ci_out.log"
    path.write_text("make test\nSIGNOFF OPEN arkod\n")
    with pytest.raises(MeasureError, match="had not finished"):
        read_log(path)
    path.write_text("make test\nexit 2\n")
    assert read_log(path) == 2


# PROJECT FILES OF THE RUN

def test_input_changed_after_the_run_fails(tmp_path):
    run, project = copy_case(tmp_path)
    path = project / "analog" / "arkod.sp"
    path.write_text(path.read_text().replace("vdd_logic vss", "vdd_logic vss vsub"))
    with pytest.raises(MeasureError, match="analog/arkod.sp of folder .* is not the file that the run read"):
        load(run, project)


def test_inputs_are_compared_with_the_commit():
    files = CommitFiles(ROOT, "HEAD")
    path = "signoff/arkod.limits.toml"
    shown = subprocess.run(["git", "-C", str(ROOT), "show", f"HEAD:{path}"], capture_output=True, check=True).stdout
    others = check_inputs(files, {path: hashlib.sha256(shown).hexdigest(), "build/layout/driver_core.gds": "0" * 64})
    assert others == ["build/layout/driver_core.gds"]
    with pytest.raises(MeasureError, match="is not the file that the run read"):
        check_inputs(files, {path: hashlib.sha256(shown + b"\n").hexdigest()})
    with pytest.raises(MeasureError, match="cannot be tied"):
        check_inputs(files, {"build/layout/driver_core.gds": "0" * 64})


def test_unknown_commit_fails():
    with pytest.raises(MeasureError, match="rev-parse"):
        CommitFiles(ROOT, "0" * 40)


# MODEL RECORD

RECORD_FRAMES = 12


@pytest.fixture(scope="module")
def record_folder(tmp_path_factory):
    """A make model_record folder on the ideal test parameters, with model.record's output."""
    folder = tmp_path_factory.mktemp("record")
    parameters = folder / "spec" / "model" / "tt" / "parameters.json"
    parameters.parent.mkdir(parents=True)
    shutil.copy(Path(__file__).parent / "cases" / "model" / "ideal.json", parameters)
    printed = subprocess.run([sys.executable, "-m", "model.record", str(parameters), "--frames", str(RECORD_FRAMES)],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    (folder / "record.txt").write_text(printed)
    return folder


def test_record_is_run_again_and_must_agree(record_folder):
    record = read_record(record_folder, None, RECORD_FRAMES)
    assert record.own_bench and record.frames == RECORD_FRAMES
    assert record.errors["fast"].shape == (RECORD_FRAMES, 32)
    printed = read_figures(record_folder / "record.txt")
    assert record.figures["fast"]["worst_pct"] == printed["frames_fast_worst_pct"]
    assert float(f"{record.errors['fast'].max():.6g}") == printed["frames_fast_worst_pct"]
    with pytest.raises(MeasureError, match=f"{RECORD_FRAMES - 1} frames"):
        read_record(record_folder, None, RECORD_FRAMES - 1)


def test_record_without_a_figure_fails(record_folder, tmp_path):
    shutil.copytree(record_folder, tmp_path / "record")
    path = tmp_path / "record" / "record.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("frames_slow_slot_p99_pct")))
    with pytest.raises(MeasureError, match="no frames_slow_slot_p99_pct"):
        read_record(tmp_path / "record", None, RECORD_FRAMES)


# BOARD FIXTURE

def test_board_values_and_units():
    board = board_elements("cref_pin iref 0 20p $ pad\nrmid vmid_drive vmid_board 500\nbpin 0 iref i = 1\n"
                           "rref iref_rail iref 100meg\nlbond vmid_board vmid 2n\n")
    assert engineering(spice_number(board["cref_pin"][1]), "F") == "20 pF"
    assert engineering(spice_number(board["rmid"][1]), "Ohm") == "500 Ohm"
    assert engineering(spice_number(board["rref"][1]), "Ohm") == "100 MOhm"
    assert engineering(spice_number(board["lbond"][1]), "H") == "2 nH"
    assert "bpin" not in board
    with pytest.raises(MeasureError):
        spice_number("{vdd/2}")


# PLOTS

def write_loop(path, crossover_hz, second_pole_hz):
    frequency = np.logspace(3, 10, 200)
    gain = crossover_hz / (1j * frequency) / (1 + 1j * frequency / second_pole_hz)
    gain = 1e4 / (1 + 1e4 / gain)
    lines = ["frequency loop_re loop_im"] + [f"{f:.6e} {g.real:.6e} {g.imag:.6e}" for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")


def test_loop_plot_shows_mid_scale_and_the_least_margin(tmp_path):
    figures = {"pm_fast_mid_deg": 62.0, "pm_fast_high_deg": 58.0, "pm_fast_low_deg": 70.0,
               "pm_slow_low_deg": 60.0, "pm_slow_mid_deg": 65.0, "pm_slow_high_deg": 68.0}
    for name in figures:
        mode, level = name.split("_")[1:3]
        write_loop(tmp_path / f"loop_{mode}_{level}.txt", 80e6, 150e6)
    cases = plot_datasheet.loop_gain(tmp_path, figures, tmp_path / "loop.png")
    assert cases == [("fast", "mid"), ("fast", "high"), ("slow", "mid"), ("slow", "low")]
    assert (tmp_path / "loop.png").read_bytes()[:4] == b"\x89PNG"


def test_offset_and_model_plots_are_small_pngs(tmp_path):
    generator = np.random.default_rng(5)
    samples = [(seed, {"input_mv": value, "input_top_mv": -value}) for seed, value in
               enumerate(generator.normal(0, 2, 30), start=1)]
    plot_datasheet.offsets(samples, [("input_mv", "mid-scale"), ("input_top_mv", "top")], tmp_path / "offset.png")
    errors = {"fast": generator.uniform(0, 0.2, (100, 32)), "slow": generator.uniform(0, 0.1, (100, 32))}
    plot_datasheet.model_errors(errors, tmp_path / "model.png")
    for name in ("offset.png", "model.png"):
        size = (tmp_path / name).stat().st_size
        assert 0 < size < plot_datasheet.LARGEST_BYTES


def test_sources_of_logic_benches_and_the_model(tmp_path):
    from measure.datasheet import Configuration, source_of
    benches = {
        "sequencer": {"name": "sequencer", "command": "python3 -m measure.sequencer", "no_corners": "logic"},
        "flow": {"name": "flow", "command": "make flow", "no_corners": "the flow times its corners"},
        "model": {"name": "model", "command": "python3 -m model.bench", "cell": ["driver_core"]},
        "stability": {"name": "stability", "command": "python3 -m measure.read_loop", "cell": ["driver_core"]},
        "stability_crossing": {"name": "stability_crossing", "command": "python3 -m measure.read_loop --crossing slow_bcs",
                               "cell": ["driver_core"], "no_corners": "its own crossing"},
    }
    configuration = Configuration("arkod", {"tt": {}}, {}, benches, ("driver_core",))
    drawn = "* driver_core, extracted by Magic\n.subckt driver_core a b\n.ends\n* storage_cell\n.subckt storage_cell a\n.ends\n"
    for bench in benches:
        (tmp_path / "spec" / bench / "tt").mkdir(parents=True)
        (tmp_path / "spec" / bench / "tt" / "cells.spice").write_text(drawn if bench.startswith("stability") else "")
    cases = [("sequencer.failures", "RTL in Icarus", {}), ("flow.worst_slack_ns", "routed sequencer (OpenROAD)", {}),
             ("model.delta_pct", "model", {}),
             ("stability.pm_min_deg", "extracted driver_core", {"driver_core": True, "storage_cell": False}),
             ("stability_crossing.pm_min_deg", "extracted driver_core, at the bench's own corner",
              {"driver_core": True, "storage_cell": False})]
    for figure, expected, netlist in cases:
        source, cells = source_of(configuration, tmp_path, Row("arkod", "row", figure, maximum=0), {"configured"})
        assert (source, cells) == (expected, netlist)


# ROWS OF THE CONFIGURATION ITSELF

def write_configuration(folder, own_rows):
    (folder / "signoff").mkdir(parents=True)
    (folder / "signoff" / "arkod.limits.toml").write_text(
        '[[corner]]\nname = "tt"\n[[corner]]\nname = "slow"\n'
        '[[spec]]\nname = "phase_margin"\nfigure = "stability.pm_min_deg"\nmin = 55\n')
    (folder / "signoff" / "arkod.toml").write_text('include = "signoff/arkod.limits.toml"\n' + own_rows)


def test_rows_of_the_configuration_follow_the_locked_ones(tmp_path):
    from measure.datasheet import read_configuration
    write_configuration(tmp_path, '[[spec]]\nname = "phase_margin_slow_bcs"\nfigure = "stability_crossing.pm_min_deg"\n'
                                  'min = 55\ncorners = ["tt"]\n')
    configuration = read_configuration(FolderFiles(tmp_path), "arkod")
    assert list(configuration.rows) == ["phase_margin", "phase_margin_slow_bcs"]
    assert configuration.rows["phase_margin_slow_bcs"].corners == ("tt",)
    assert configuration.rows["phase_margin"].corners == ("tt", "slow")


def test_row_written_twice_fails(tmp_path):
    from measure.datasheet import read_configuration
    write_configuration(tmp_path, '[[spec]]\nname = "phase_margin"\nfigure = "stability.pm_min_deg"\nmin = 50\n')
    with pytest.raises(MeasureError, match="written twice"):
        read_configuration(FolderFiles(tmp_path), "arkod")


# TIMING OF OUT

@pytest.mark.parametrize("latest, following", [([22.94, 24.65], [28.1, 28.0998]), ([24.65, 22.94], [28.0998, 28.1])])
def test_window_opens_after_the_latest_sample_and_closes_at_the_earliest_clk(latest, following):
    assert sampling_window(latest, following) == (pytest.approx(24.7), 28.0998)


def test_window_start_is_taken_up_and_a_round_start_kept():
    assert sampling_window([24.61], [28.1])[0] == pytest.approx(24.7)
    assert sampling_window([24.7], [28.1])[0] == pytest.approx(24.7)


@pytest.mark.parametrize("latest, following, message", [
    ([28.2], [28.1], "at or after the next slot's clk"),
    ([], [28.1], "no sampling instant"),
    ([24.6], [], "no next clk"),
])
def test_window_without_room_or_figures_fails(latest, following, message):
    with pytest.raises(MeasureError, match=message):
        sampling_window(latest, following)


@pytest.mark.parametrize("level, name", [(1.3, "+FS"), (-1.3, "-FS"), (0.4, "vmid + 0.4 V"), (-0.4, "vmid - 0.4 V"),
                                         (0.0, "vmid")])
def test_written_levels_are_named(level, name):
    assert level_name(level) == name
