#!/usr/bin/env python3
"""Logic bench: the sequencer's self-checking testbench and its reset test in Icarus."""

import os
import re
import shutil
import subprocess
import sys

RTL = "rtl/lna_ctrl.sv"
COMPILE_TIMEOUT = 300  # s
RUN_TIMEOUT = 300  # s

# bench, count line, lines that it counts, line of its number of checks
BENCHES = [
    ("tests/cases/lna_ctrl_tb.sv", "failures", "FAIL ", "checks"),
    ("tests/cases/lna_ctrl_reset_tb.sv", "unknown_outputs", "UNKNOWN ", "samples"),
]


class BenchError(Exception):
    pass


def cell_models():
    """The kit's Verilog models of the cells that the RTL places by name."""
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    files = [os.path.join(folder, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in files:
        if not os.path.isfile(path):
            raise BenchError(f"the kit's cell model {path} is missing")
    return folder, files


def run(command, timeout, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what} timed out after {timeout} s") from None
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}:\n{result.stdout}{result.stderr}")
    if result.stderr.strip():
        print(f"{what}, standard error:\n{result.stderr}", file=sys.stderr)
    return result.stdout


def single_count(log, name, bench):
    values = re.findall(rf"^{name}=(\d+)$", log, re.M)
    if len(values) != 1:
        raise BenchError(f"{bench} printed {len(values)} lines {name}=N, not one")
    return int(values[0])


def run_bench(bench, count_name, counted_prefix, checks_name, folder, cells):
    if not os.path.isfile(bench):
        raise BenchError(f"{bench} is missing")
    stem = os.path.splitext(os.path.basename(bench))[0]
    binary = os.path.join(folder, stem + ".vvp")
    cell_folder, cell_files = cells
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", binary,
         "-I", cell_folder, *cell_files, RTL, bench],
        COMPILE_TIMEOUT, f"iverilog on {bench}")
    log = run(["vvp", "-n", binary], RUN_TIMEOUT, f"vvp on {bench}")
    with open(os.path.join(folder, stem + ".log"), "w") as handle:
        handle.write(log)

    count = single_count(log, count_name, bench)
    checks = single_count(log, checks_name, bench)
    listed = [line for line in log.splitlines() if line.startswith(counted_prefix)]
    if checks == 0:
        raise BenchError(f"{bench} made no check")
    if len(listed) != count:
        raise BenchError(f"{bench} printed {count_name}={count} but lists {len(listed)} lines {counted_prefix.strip()}")
    for line in listed:
        print(line, file=sys.stderr)
    return count


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} (Icarus Verilog) is not installed")
    if not os.path.isfile(RTL):
        raise BenchError(f"{RTL} is missing; the script starts in the project's root")
    cells = cell_models()

    counts = {}
    for bench, count_name, counted_prefix, checks_name in BENCHES:
        counts[count_name] = run_bench(bench, count_name, counted_prefix, checks_name, folder, cells)
    for name, value in counts.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
