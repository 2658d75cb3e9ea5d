import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

from measure.crossings import (FAILED, crossing_corner, figures_of, header_temperature, log_faults, port_config,
                               port_rows, read_result, run_one, table)
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
GOOD_LOG = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
No. of Data Rows : 1193
Total analysis time (seconds) = 1.06
fast1_a             =  1.001376e-05 from=  2.800000e-06 to=  3.000020e-06
fast1_ua = 10.0138
settled1            =  1.096251e-06
fast1_ua = 10.2
delay_ns = 9.500000e-01
"""


def corner_module():
    spec = importlib.util.spec_from_file_location("corner", ROOT / "benches" / "blocks" / "corner.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_result(root, crossing, bench, log, status=0, cpu=12.0, faults=()):
    folder = root / crossing / bench
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    lines = [f"status = {status}", "wall_s = 13.0", f"cpu_s = {cpu}"] + [f"fault = {fault}" for fault in faults]
    (folder / "result.txt").write_text("\n".join(lines) + "\n")
    return folder


# LOGS

def test_every_figure_line_is_read_in_order():
    figures = figures_of(GOOD_LOG)
    assert list(figures) == ["fast1_a", "fast1_ua", "settled1", "delay_ns"]
    assert figures["fast1_ua"] == ["10.0138", "10.2"]
    assert figures["fast1_a"] == ["1.001376e-05"]


def test_a_good_log_has_no_fault():
    assert log_faults(GOOD_LOG, 125) == []


def test_another_temperature_is_a_fault():
    # the shared header of build/blocks read in place of the run's own
    assert any("not at the header's -40 C" in fault for fault in log_faults(GOOD_LOG, -40))


def test_timestep_too_small_is_a_fault():
    faults = log_faults((CASES / "crossing_timestep.log").read_text(), -40)
    assert any("Timestep too small" in fault for fault in faults)


def test_a_log_without_figures_or_analysis_is_a_fault():
    faults = log_faults("Note: Simulation executed from .control section\n", 27)
    assert "no analysis ran" in faults
    assert "no figure was printed" in faults


def test_crossing_header_temperatures():
    corner = corner_module()
    for name, temperature in (("sf_cold", -40), ("fs_hot", 125), ("ss_bcs", 27)):
        text = corner.header(name, Path("/kit"))
        assert f".temp {temperature}\n" in text
    with pytest.raises(MeasureError, match="no such file"):
        header_temperature(ROOT / "absent" / "corner.inc")


def test_header_temperature_is_read(tmp_path):
    (tmp_path / "corner.inc").write_text(corner_module().header("fs_hot", Path("/kit")))
    assert header_temperature(tmp_path / "corner.inc") == 125


# INCLUDE RESOLUTION, on which the run folders rest

def test_ngspice_takes_a_relative_include_from_its_working_folder_first(tmp_path):
    # deck/blocks/bench.sp includes ../../build/blocks/value.inc, as the block benches include their header
    deck = tmp_path / "project" / "benches" / "blocks" / "bench.sp"
    deck.parent.mkdir(parents=True)
    deck.write_text("include test\n.include ../../build/blocks/value.inc\nv1 a 0 1\nr1 a 0 {which*1k}\n"
                    ".control\nop\nlet which = -1/i(v1)/1000\necho \"which = $&which\"\n.endc\n.end\n")
    shared = tmp_path / "project" / "build" / "blocks"
    shared.mkdir(parents=True)
    (shared / "value.inc").write_text(".param which=1\n")
    own = tmp_path / "project" / "build" / "crossings" / "fs_hot" / "bench" / "build" / "blocks"
    own.mkdir(parents=True)
    (own / "value.inc").write_text(".param which=2\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=own, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(own)})
    assert figures_of(done.stdout)["which"] == ["2"]


# RESULTS AND TABLE

def test_garbled_result_is_a_failed_run(tmp_path):
    (tmp_path / "result.txt").write_text((CASES / "crossing_garbled_result.txt").read_text())
    ok, cpu, fault = read_result(tmp_path)
    assert not ok and "garbled" in fault


def test_missing_result_is_a_failed_run(tmp_path):
    ok, _, fault = read_result(tmp_path / "absent")
    assert not ok and "no result" in fault


def test_table_shows_figures_by_crossing_and_failed_runs(tmp_path):
    write_result(tmp_path, "sf_cold", "core_loop", "Doing analysis at TEMP = -40\npm_min_deg = 59.94\n")
    write_result(tmp_path, "ss_bcs", "core_loop", "Doing analysis at TEMP = 27\npm_min_deg = 55.31\n")
    write_result(tmp_path, "sf_cold", "storage_ron", "partial\nread_mid_ohm = 812\n", status=1, faults=["ngspice exited with 1"])
    write_result(tmp_path, "ss_bcs", "storage_ron", "Doing analysis at TEMP = 27\nread_mid_ohm = 905.3\nwrite_mid_ohm = 1000\n")
    text, failed = table(tmp_path, ["sf_cold", "ss_bcs"], ["core_loop", "storage_ron", "bias_generator"])
    lines = text.splitlines()
    assert lines[0] == "| bench | figure | sf_cold | ss_bcs |"
    assert "| core_loop | pm_min_deg | 59.94 | 55.31 |" in lines
    assert "| storage_ron | read_mid_ohm | FAILED | 905.3 |" in lines
    assert "| storage_ron | write_mid_ohm | FAILED | 1000 |" in lines
    assert "| core_loop | run | ok, 12 s CPU | ok, 12 s CPU |" in lines
    assert any(line.startswith("| bias_generator | run | FAILED: the run left no result |") for line in lines)
    assert len(failed) == 3
    assert sum(FAILED in line for line in lines) == 4


def test_a_run_without_figures_is_failed(tmp_path):
    write_result(tmp_path, "fs_hot", "core_op", "Doing analysis at TEMP = 125\nnothing here\n")
    text, failed = table(tmp_path, ["fs_hot"], ["core_op"])
    assert "| core_op | run | FAILED: no figure was printed |" in text
    assert len(failed) == 1


def test_a_figure_missing_at_one_crossing_is_shown(tmp_path):
    write_result(tmp_path, "ff_hot", "core_op", "Doing analysis at TEMP = 125\na_v = 1\nb_v = 2\n")
    write_result(tmp_path, "ff_wcs", "core_op", "Doing analysis at TEMP = 27\nb_v = 3\n")
    text, failed = table(tmp_path, ["ff_hot", "ff_wcs"], ["core_op"])
    assert "| core_op | a_v | 1 | not printed |" in text
    assert "| core_op | b_v | 2 | 3 |" in text
    assert failed == []


def test_an_unknown_bench_fails_without_running(tmp_path):
    faults = run_one("sf_cold", "no_such_bench", tmp_path)
    assert faults and "no such bench" in faults[0]
    ok, _, fault = read_result(tmp_path / "sf_cold" / "no_such_bench")
    assert not ok and "no such bench" in fault


def test_an_unknown_crossing_fails_without_running(tmp_path):
    faults = run_one("warm", "core_op", tmp_path)
    assert faults and faults[0].startswith("corner.py")
    assert not read_result(tmp_path / "warm" / "core_op")[0]


def test_a_figure_printed_twice_keeps_both_values_in_order(tmp_path):
    write_result(tmp_path, "fs_hot", "core_step", "Doing analysis at TEMP = 125\nout_hold_v = 1.65\nout_hold_v = 1.65\nstep_ns = 9.5\nstep_ns = 12.25\n")
    text, _ = table(tmp_path, ["fs_hot"], ["core_step"])
    assert "| core_step | out_hold_v | 1.65; 1.65 |" in text
    assert "| core_step | step_ns | 9.5; 12.25 |" in text


# THE PORT'S BENCHES

def test_a_crossing_becomes_a_corner_with_its_passives():
    corners = corner_module().CORNERS
    hot = crossing_corner("sf_hot", corners)
    assert 'process = "sf"' in hot and "vdd = 3.0" in hot and "temp = 125" in hot
    assert "res =" not in hot and "vdd_logic = 1.08" in hot
    large = crossing_corner("ff_wcs", corners)
    assert 'res = "wcs"' in large and 'cap = "wcs"' in large and "hbt =" not in large
    with pytest.raises(MeasureError):
        crossing_corner("nowhere", corners)


def test_the_scratch_configuration_adds_only_new_corners(tmp_path):
    out = tmp_path / "port"
    config = port_config(ROOT / "signoff" / "arkod.toml", ["tt", "sf_hot"], out)
    limits = (out / "arkod.limits.toml").read_text()
    assert limits.count('name = "tt"') == 1 and limits.count('name = "sf_hot"') == 1
    assert limits.startswith((ROOT / "signoff" / "arkod.limits.toml").read_text().rstrip("\n"))
    assert f'include = "{os.path.relpath(out / "arkod.limits.toml", ROOT)}"' in config.read_text()


def test_a_configuration_without_its_include_fails(tmp_path):
    config = tmp_path / "arkod.toml"
    config.write_text('[spice]\noptions = "reltol=1e-4"\n')
    with pytest.raises(MeasureError):
        port_config(config, ["sf_hot"], tmp_path / "port")


def test_port_rows_mark_a_missing_crossing(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nlinearity,sf_hot,0.25,%,schematic\n"
                      "linearity,fs_hot,0.17,%,schematic\ngain,sf_hot,0.905,,schematic\n")
    lines, failed = port_rows(values, ["fs_hot", "sf_hot", "ff_hot"])
    assert lines[0] == f"| linearity | 0.17 | 0.25 | {FAILED} |"
    assert lines[1] == f"| gain | {FAILED} | 0.905 | {FAILED} |"
    assert failed == [f"port at ff_hot: no figure in {values}"]


def test_port_rows_of_a_missing_or_garbled_file(tmp_path):
    lines, failed = port_rows(tmp_path / "absent.csv", ["sf_hot"])
    assert lines == [f"| every row | {FAILED} |"] and len(failed) == 1
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("linearity 0.25\n")
    with pytest.raises(MeasureError):
        port_rows(garbled, ["sf_hot"])
