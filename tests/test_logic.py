# ======================================================================
# test_logic.py: log reading of the sequencer testbench runner
# ======================================================================

import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("run_logic", ROOT / "tb" / "run_logic.py")
run_logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_logic)

WAKE_LOG = """\
logic: mismatch dut macro case normal_wake time 328.135 ns en 1 rst_n 1 fc 0 expected 1 ready 0 expected 0
logic: mismatch dut rtl case normal_wake time 328.135 ns en 1 rst_n 1 fc 0 expected 1 ready 0 expected 0
logic: case normal_wake dut macro checks 26 failures 2
logic: case normal_wake dut rtl checks 26 failures 1
logic: case random dut macro checks 300 failures 0
logic: case random dut rtl checks 301 failures 0
logic: edge wakes dut macro counted 7 missed 9
logic: edge wakes dut rtl counted 7 missed 9
logic: result failures 3 checks 653 cases 2 duts 2
logic: end
tb/sequencer_tb.sv:402: $finish called at 75735375 (1ps)
"""

RESET_LOG = """\
logic: phase reset_inputs_unknown samples 41 unknown 0
logic: phase reset_clock_unknown samples 21 unknown 0
logic: unknown phase reset_clock_running time 62.510 ns fc x 0 ready 0 0 gated clock 0
logic: phase reset_clock_running samples 237 unknown 5
logic: phase after_reset samples 2256 unknown 0
logic: result unknown_outputs 5 samples 2555 en_at_reset 1
logic: end
"""


# ----------------------------------------------------------------------
# Wake testbench log
# ----------------------------------------------------------------------

def test_wake_log_known_answer():
    wake = run_logic.parse_wake(WAKE_LOG)
    assert wake["failures"] == 3
    assert wake["checks"] == 653
    assert ("normal_wake", "macro", 26, 2) in wake["rows"]


def test_wake_log_passing_run_reads_zero():
    text = WAKE_LOG.replace("failures 2", "failures 0").replace("failures 1", "failures 0")
    text = text.replace("result failures 3", "result failures 0")
    text = "\n".join(line for line in text.splitlines() if "mismatch" not in line)
    assert run_logic.parse_wake(text)["failures"] == 0


@pytest.mark.parametrize("broken", [
    "",
    WAKE_LOG.replace("logic: result failures 3 checks 653 cases 2 duts 2\n", ""),
    WAKE_LOG.replace("logic: end\n", ""),
    WAKE_LOG.replace("result failures 3", "result failures three"),
    WAKE_LOG.replace("result failures 3", "result failures 2"),
    WAKE_LOG.replace("checks 653", "checks 652"),
    WAKE_LOG.replace("logic: case random dut rtl checks 301 failures 0\n", ""),
    WAKE_LOG.replace("dut rtl checks 301", "dut rtl checks 0").replace("checks 653", "checks 352"),
    "\n".join(line for line in WAKE_LOG.splitlines() if "mismatch" not in line),
    WAKE_LOG.replace("logic: end", "logic: end of\x00log"),
    WAKE_LOG + "logic: result failures 0 checks 653 cases 2 duts 2\nlogic: end\n",
], ids=["empty", "no result", "no end", "garbled result", "wrong sum", "wrong checks",
        "missing case", "case without checks", "failures without report", "garbled end", "two results"])
def test_wake_log_missing_or_garbled_fails(broken):
    with pytest.raises(run_logic.LogError):
        run_logic.parse_wake(broken)


# ----------------------------------------------------------------------
# Reset test log
# ----------------------------------------------------------------------

def test_reset_log_known_answer():
    reset = run_logic.parse_reset(RESET_LOG, 1)
    assert reset["unknown"] == 5
    assert reset["samples"] == 2555


@pytest.mark.parametrize("broken, level", [
    ("", 1),
    (RESET_LOG.replace("logic: result unknown_outputs 5 samples 2555 en_at_reset 1\n", ""), 1),
    (RESET_LOG.replace("unknown_outputs 5", "unknown_outputs x"), 1),
    (RESET_LOG.replace("unknown_outputs 5", "unknown_outputs 0"), 1),
    (RESET_LOG.replace("logic: phase after_reset samples 2256 unknown 0\n", ""), 1),
    (RESET_LOG.replace("logic: end\n", ""), 1),
    (RESET_LOG, 0),
], ids=["empty", "no result", "garbled result", "wrong sum", "missing phase", "no end", "wrong run"])
def test_reset_log_missing_or_garbled_fails(broken, level):
    with pytest.raises(run_logic.LogError):
        run_logic.parse_reset(broken, level)


# ----------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------

def project_copy(folder):
    for name in ("tb", "rtl"):
        shutil.copytree(ROOT / name, folder / name)
    return folder


def test_runner_fails_on_a_compile_error(tmp_path):
    project = project_copy(tmp_path)
    rtl = project / "rtl" / "sequencer.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    done = subprocess.run([sys.executable, "tb/run_logic.py", "--out", "run"], cwd=project,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
    assert "unknown_outputs =" not in done.stdout


def test_runner_fails_on_a_fatal_stop(tmp_path):
    project = project_copy(tmp_path)
    bench = project / "tb" / "sequencer_reset_tb.sv"
    bench.write_text(bench.read_text().replace('"en_at_reset=%d"', '"level=%d"'))
    done = subprocess.run([sys.executable, "tb/run_logic.py", "--out", "run"], cwd=project,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown_outputs =" not in done.stdout
