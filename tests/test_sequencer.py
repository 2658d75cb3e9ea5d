import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.sequencer import cell_instances, read_figure, table_delay
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def run_bench(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.sequencer", *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=900)


# OUTPUT PARSING

BENCH_LOG = """FAIL at 1393.630 ns: core_hold released before bus_reset
frames 195
bus_reset width 2.700 to 2.860 ns
failures = 17
/work/main/verif/sequencer_tb.sv:345: $finish called at 649809150 (1ps)
"""


def test_figure_read_back():
    assert read_figure(BENCH_LOG, "failures") == 17
    assert read_figure("checks 31\nunknown_outputs = 0\n", "unknown_outputs") == 0
    assert read_figure("unknown_outputs = 38\n", "unknown_outputs") == 38


def test_missing_line_fails():
    with pytest.raises(MeasureError, match="no line"):
        read_figure(BENCH_LOG.replace("failures = 17\n", ""), "failures")


@pytest.mark.parametrize("line", ["failures = 1x", "failures = -3", "failures=3", "failures = ", "failures = 2.5"])
def test_garbled_line_fails(line):
    with pytest.raises(MeasureError, match="garbled"):
        read_figure(BENCH_LOG.replace("failures = 17", line), "failures")


def test_two_lines_fail():
    with pytest.raises(MeasureError, match="2 lines"):
        read_figure(BENCH_LOG + "failures = 0\n", "failures")


# CELLS AND DELAYS

def test_cells_in_generate_loops_are_told_apart():
    rtl = """
    always_ff @(posedge clk) begin
      if (a) begin q <= 1'b0; end
    end
    sg13g2_inv_1 first (.Y(y), .A(a));  // sg13g2_buf_1 commented (.X(x));
    for (genvar g = 0; g < 2; g++) begin : outer
      for (genvar i = 0; i < 2; i++) begin : inner
        sg13g2_and2_1 gate (.X(x[i]), .A(a), .B(b));
      end
      sg13g2_nand3_1 open (.Y(y[g]), .A(a), .B(b), .C(c));
    end
    sg13g2_buf_8 last (.X(x), .A(a));
    """
    assert cell_instances(rtl) == [("sg13g2_inv_1", "first", False), ("sg13g2_and2_1", "gate", True),
                                   ("sg13g2_nand3_1", "open", True), ("sg13g2_buf_8", "last", False)]


def test_table_delay_interpolates_at_the_chosen_point():
    slews = [0.02, 0.05, 0.2, 0.5]
    loads = [0.001, 0.004, 0.01]
    rows = ", ".join('"' + ", ".join(f"{10 * slew + 100 * load:g}" for load in loads) + '"' for slew in slews)
    body = f'index_1 ("{", ".join(map(str, slews))}");\nindex_2 ("{", ".join(map(str, loads))}");\nvalues ( \\\n{rows} \\\n);'
    # linear in both, so the value at 0.1 ns and 5 fF is exact
    assert table_delay(body) == pytest.approx(10 * 0.1 + 100 * 0.005)


def test_table_of_wrong_size_fails():
    body = 'index_1 ("0.01, 0.2");\nindex_2 ("0.001, 0.01");\nvalues ("1, 2", "3");'
    with pytest.raises(MeasureError):
        table_delay(body)


# ICARUS RUNS

def test_bench_passes_on_the_design(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_planted_fault_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "ready_after_enable.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    work = tmp_path / "run"
    work.mkdir()
    done = run_bench(work, tmp_path / "rtl" / "sequencer.sv")
    assert done.returncode == 0, done.stderr
    assert read_figure(done.stdout, "failures") > 0
    assert read_figure(done.stdout, "unknown_outputs") == 0


def test_compile_error_gives_no_figure(tmp_path):
    broken = tmp_path / "sequencer.sv"
    broken.write_text((ROOT / "rtl" / "sequencer.sv").read_text().replace("endmodule", ""))
    work = tmp_path / "run"
    work.mkdir()
    done = run_bench(work, broken)
    assert done.returncode != 0
    assert "failures" not in done.stdout and "unknown_outputs" not in done.stdout
