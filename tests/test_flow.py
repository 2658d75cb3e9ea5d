import re
import subprocess
import sys
from pathlib import Path

import pytest

from measure.flow import read_reports
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"


def run_report(folder):
    return subprocess.run([sys.executable, "-m", "measure.flow", "--reports", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(stdout):
    return dict(re.fullmatch(r"(\w+) = (\S+)", line).groups() for line in stdout.splitlines())


# REPORT READING

def test_violations_and_slack_read_back():
    figures = read_reports(CASES / "flow_clean")
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["unrouted_nets"] == 2
    assert figures["violations"] == 5
    assert figures["setup_slack_slow_ns"] == 0.25
    assert figures["hold_slack_fast_ns"] == 0.12
    assert figures["worst_slack_ns"] == 0.12


def test_printed_figures():
    result = run_report(CASES / "flow_clean")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["violations"] == "5"
    assert figures["worst_slack_ns"] == "0.1200"
    assert figures["setup_slack_fast_ns"] == "1.5000"


def test_worst_slack_given_first():
    figures = read_reports(CASES / "flow_worst_first")
    assert figures["violations"] == 0
    assert figures["worst_slack_ns"] == -0.8133


def test_worst_slack_given_last():
    assert read_reports(CASES / "flow_worst_last")["worst_slack_ns"] == -0.042


# FAILURES

def test_missing_corner_fails():
    with pytest.raises(MeasureError, match="timing_fast.txt"):
        read_reports(CASES / "flow_missing")
    result = run_report(CASES / "flow_missing")
    assert result.returncode != 0
    assert "worst_slack_ns" not in result.stdout


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="unparsed line"):
        read_reports(CASES / "flow_garbled")
    result = run_report(CASES / "flow_garbled")
    assert result.returncode != 0
    assert result.stdout == ""


def test_garbled_drc_report_fails(tmp_path):
    for name in ("checks.txt", "timing_slow.txt", "timing_fast.txt"):
        (tmp_path / name).write_text((CASES / "flow_clean" / name).read_text())
    lines = (CASES / "flow_clean/drc.rpt").read_text().splitlines()
    (tmp_path / "drc.rpt").write_text("\n".join(lines[:2] + ["    box at 41.28 22.68"] + lines[3:]) + "\n")
    with pytest.raises(MeasureError, match="unparsed line"):
        read_reports(tmp_path)


def test_wrong_corner_fails(tmp_path):
    for name in ("drc.rpt", "checks.txt", "timing_slow.txt"):
        (tmp_path / name).write_text((CASES / "flow_clean" / name).read_text())
    (tmp_path / "timing_fast.txt").write_text((CASES / "flow_clean/timing_slow.txt").read_text())
    with pytest.raises(MeasureError, match="expected fast"):
        read_reports(tmp_path)


# ROUTED NETLIST

def test_routed_spice(tmp_path):
    netlist = tmp_path / "routed.json"
    subprocess.run(["yosys", "-q", "-p",
                    f"read_verilog {CASES / 'flow_routed_cells.v'}; read_verilog {CASES / 'flow_routed.v'}; "
                    f"hierarchy -check -top sequencer; write_json {netlist}"], check=True)
    out = tmp_path / "routed.spice"
    subprocess.run([sys.executable, str(ROOT / "synth/routed2spice.py"), str(netlist), str(CASES / "flow_routed.spef"),
                    "sequencer", str(CASES / "flow_routed_cells.spice"), "VDD VSS clk busy select_0 select_1",
                    str(out)], check=True)
    lines = out.read_text().splitlines()
    assert lines[0] == ".subckt sequencer VDD VSS clk busy select_0 select_1"
    assert lines[-1] == ".ends sequencer"
    assert "Xdelay_0 tap_0 clk VDD VSS sg13g2_inv_1" in lines
    assert "Xgate_group_0_open select_1 tap_0 clk VDD VSS sg13g2_nand2_1" in lines
    assert "XFILLER_0_0 VDD VSS sg13g2_fill_1" in lines
    capacitors = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("C")}
    assert capacitors.keys() == {"tap_0", "clk", "select_1"}
    assert capacitors["tap_0"] == pytest.approx(1.25e-15)
    assert all(line.split()[2] == "VSS" for line in lines if line.startswith("C"))


def test_routed_spice_rejects_port_order(tmp_path):
    netlist = tmp_path / "routed.json"
    subprocess.run(["yosys", "-q", "-p",
                    f"read_verilog {CASES / 'flow_routed_cells.v'}; read_verilog {CASES / 'flow_routed.v'}; "
                    f"hierarchy -check -top sequencer; write_json {netlist}"], check=True)
    result = subprocess.run([sys.executable, str(ROOT / "synth/routed2spice.py"), str(netlist),
                             str(CASES / "flow_routed.spef"), "sequencer", str(CASES / "flow_routed_cells.spice"),
                             "VDD VSS clk busy select_0", str(tmp_path / "routed.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "port order" in result.stderr
