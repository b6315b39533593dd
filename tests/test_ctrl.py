"""Sequences of the sequencer's RTL in Icarus: wake-up, short pd pulses, hg edges, no clock."""

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "lna_ctrl.sv")
BENCH = os.path.join(ROOT, "tests", "cases", "lna_ctrl_tb.sv")

# the and2_1 clock gate is instantiated by name; its Verilog model comes from the kit
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                     "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")


def run_bench(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    binary = tmp_path / "tb.vvp"
    compile_ = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(binary),
         "-I", CELLS, os.path.join(CELLS, "primitives.v"), os.path.join(CELLS, "sky130_fd_sc_hd.v"),
         RTL, BENCH],
        capture_output=True, text=True, timeout=120)
    assert compile_.returncode == 0, compile_.stdout + compile_.stderr
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_sequences(tmp_path):
    log = run_bench(tmp_path)
    count = re.search(r"^failures=(\d+)$", log, re.M)
    assert count, "the bench did not finish:\n" + log
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert int(count.group(1)) == 0 and not failed, "\n".join(failed)
    assert len(re.findall(r"^ok ", log, re.M)) >= 20, "fewer checks ran than the bench holds:\n" + log
