#!/usr/bin/env python3
"""Magic's antenna check on each drawn block, flattened, from the GDS that the sign-off reads."""

import argparse
import os
import re
import subprocess
import sys
import tempfile

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")

# Extraction warnings land in the same feedback list, so it is cleared between
# the extraction and the check and only the check's entries are counted.
SCRIPT = """gds read {gds}
load {cell}
select top cell
flatten {cell}_flat
load {cell}_flat
extract do local
extract all
feedback clear
antennacheck
puts "antenna_errors [feedback count]"
quit -noprompt
"""


class CheckError(Exception):
    pass


def count_errors(log):
    """Violations that the check reported; a log without its closing lines is an error."""
    if "antennacheck finished." not in log:
        raise CheckError("the antenna check did not finish")
    found = re.findall(r"^antenna_errors (\d+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise CheckError("the antenna check printed no single count")
    return int(found[0])


def check(gds, cell, timeout=600):
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "antenna.tcl")
        with open(script, "w") as handle:
            handle.write(SCRIPT.format(gds=os.path.abspath(gds), cell=cell))
        try:
            run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, script], cwd=folder,
                                 capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise CheckError(f"Magic did not finish in {timeout} s") from None
        if run.returncode != 0:
            raise CheckError(f"Magic exited with {run.returncode}")
        return count_errors(run.stdout + run.stderr)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("--layouts", default="build/layout")
    args = parser.parse_args()

    failed = False
    for cell in args.blocks:
        gds = os.path.join(args.layouts, f"{cell}.gds")
        try:
            if not os.path.isfile(gds):
                raise CheckError(f"no layout at {gds}")
            errors = check(gds, cell)
        except CheckError as error:
            print(f"{cell}: antenna check failed to run: {error}")
            failed = True
            continue
        print(f"{cell}: {errors} antenna violations")
        failed = failed or errors > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
