#!/usr/bin/env python3
"""Writes the results tables of README.md and doc/datasheet.rst from one sign-off run's values.

    doc/tables.py --take CLONE   copies CLONE/build/signoff/*/spec/values.csv into results/ci/
    doc/tables.py                rewrites both tables from results/ci/
"""

import argparse
import csv
import glob
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN_FOLDER = os.path.join(ROOT, "results", "ci")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# (configuration, row, figure, specification, worst is the lower value, digits, unit)
SIEWAKE = [
    ("siewake", "s21_hg", "S21 at 2.44 GHz, high-gain", "at least 10 dB", True, 2, "dB"),
    ("siewake", "s21_hg_mismatch", "S21, high-gain, 8 mismatch samples a corner", "at least 10 dB", True, 2, "dB"),
    ("siewake", "nf_hg", "NF at 2.44 GHz, high-gain", "at most 4.5 dB", False, 2, "dB"),
    ("siewake", "s11_hg", "Worst S11, 2.40 to 2.48 GHz, high-gain", "at most -8 dB", False, 1, "dB"),
    ("siewake", "stability_hg", "Least mu, 0.1 to 10 GHz, high-gain", "at least 1", True, 3, ""),
    ("siewake", "s21_lp", "S21 at 2.44 GHz, low-power", "at least 5 dB", True, 2, "dB"),
    ("siewake", "s11_lp", "Worst S11, 2.40 to 2.48 GHz, low-power", "at most -8 dB", False, 1, "dB"),
    ("siewake", "stability_lp", "Least mu, 0.1 to 10 GHz, low-power", "at least 1", True, 3, ""),
    ("siewake", "power_hg", "Power, high-gain, buffer excluded", "at most 10 mW at tt", False, 2, "mW"),
    ("siewake", "power_lp", "Power, low-power, buffer excluded (stretch)", "at most 3 mW at tt", False, 2, "mW"),
    ("siewake", "ipd", "Power-down current, clock running, worse mode", "at most 1 uA", False, 3, "uA"),
    ("siewake", "wakeup_hg", "Wake-up to within 1 dB, high-gain", "at most 500 ns", False, 0, "ns"),
    ("siewake", "wakeup_lp", "Wake-up to within 1 dB, low-power", "at most 500 ns", False, 0, "ns"),
    ("siewake", "function", "Tone gain of the whole circuit, high-gain, transient", "at least 10 dB", True, 2, "dB"),
    ("siewake", "model_agreement", "Model S21 against transistor S21, worse mode", "at most 1.0 dB", False, 2, "dB"),
    ("siewake", "iip3_hg", "IIP3, high-gain, model (stretch)", "at least -12 dBm", True, 1, "dBm"),
    ("siewake", "s11_budget_hg", "Worst S11, high-gain, against the plan's budget", "own row: at most -10 dB",
     False, 1, "dB"),
    ("siewake", "s11_budget_lp", "Worst S11, low-power, against the plan's budget", "own row: at most -10 dB",
     False, 1, "dB"),
    ("siewake", "nf_hg_iref", "NF, high-gain, iref 40 and 60 uA, ss_hot and ff_cold", "own row: at most 4.5 dB",
     False, 2, "dB"),
    ("siewake", "s21_lp_iref", "S21, low-power, iref 40 and 60 uA, ss_hot and ff_cold", "own row: at least 5 dB",
     True, 2, "dB"),
    ("siewake", "s21_hg_package", "S21, high-gain, 1 nH on vdd and 0.5 nH on each ground", "own row: at least 10 dB",
     True, 2, "dB"),
    ("siewake", "nf_hg_package", "NF, high-gain, with the package", "own row: at most 4.5 dB", False, 2, "dB"),
    ("siewake", "s11_hg_package", "Worst S11, high-gain, with the package", "own row: at most -8 dB", False, 1, "dB"),
    ("siewake", "stability_rf_hg_package", "Least mu, 1 to 10 GHz, high-gain, with the package",
     "own row: at least 1.2", True, 3, ""),
    ("siewake", "s21_shift_hg_package", "S21 with the package against the ideal supply, high-gain",
     "own row: within 0.5 dB", None, 2, "dB"),
    ("siewake", "s21_lp_package", "S21, low-power, with the package", "own row: at least 5 dB", True, 2, "dB"),
    ("siewake", "s11_lp_package", "Worst S11, low-power, with the package", "own row: at most -8 dB", False, 1, "dB"),
    ("siewake", "stability_rf_lp_package", "Least mu, 1 to 10 GHz, low-power, with the package",
     "own row: at least 1.2", True, 3, ""),
    ("siewake", "s21_shift_lp_package", "S21 with the package against the ideal supply, low-power",
     "own row: within 0.5 dB", None, 2, "dB"),
    ("siewake", "hg_edge_settle", "hg edge one cycle after the release, to within 1 dB, both ways",
     "own row: at most 250 ns", False, 0, "ns"),
    ("siewake", "stage_current", "M1's current, high-gain", "own row: 2.45 to 3.67 mA", None, 2, "mA"),
    ("siewake", "sink_current", "Buffer sink current, high-gain", "own row: 4.31 to 6.47 mA", None, 2, "mA"),
    ("siewake", "model_reflection", "Model reflection coefficient against the transistors', worse mode",
     "own row: at most 0.05", False, 3, ""),
]

BLOCKS = [
    ("lna_stage", "nf_hg", "lna_stage, RC-extracted: NF, high-gain", "at most 4.5 dB", False, 2, "dB"),
    ("lna_stage", "nf_hg_budget", "lna_stage, RC-extracted: NF, high-gain, against the plan's budget",
     "own row: at most 4.2 dB", False, 2, "dB"),
    ("lna_stage", "nf_hg_iref_low", "lna_stage, RC-extracted: NF, high-gain, iref 40 uA",
     "own row: at most 4.5 dB", False, 2, "dB"),
    ("lna_stage", "s11_budget_hg", "lna_stage, RC-extracted: worst S11, high-gain", "own row: at most -10 dB",
     False, 1, "dB"),
    ("lna_stage", "s11_budget_lp", "lna_stage, RC-extracted: worst S11, low-power", "own row: at most -10 dB",
     False, 1, "dB"),
    ("lna_stage", "s21_lp", "lna_stage, RC-extracted: S21, low-power", "own row: at least 5 dB", True, 2, "dB"),
    ("cf_bank", "s11_hg", "cf_bank, RC-extracted: worst S11, high-gain", "at most -8 dB", False, 1, "dB"),
    ("cf_bank", "nf_hg_budget", "cf_bank, RC-extracted: NF, high-gain, against the plan's budget",
     "own row: at most 4.2 dB", False, 2, "dB"),
    ("cf_bank", "nf_hg_iref_low", "cf_bank, RC-extracted: NF, high-gain, iref 40 uA", "own row: at most 4.5 dB",
     False, 2, "dB"),
    ("bias_mirror", "s21_lp", "bias_mirror, extracted: S21, low-power", "at least 5 dB", True, 2, "dB"),
    ("lna_buffer", "s21_hg", "lna_buffer, extracted: S21, high-gain", "at least 10 dB", True, 2, "dB"),
]


class TableError(Exception):
    pass


def read_values(path):
    """Rows of one values.csv: {row: [(where, value, unit, netlist)]}; an unreadable file or line is an error."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such file")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value {line['value']!r} is not a number") from None
            if not math.isfinite(value) or not line["row"] or not line["where"]:
                raise TableError(f"{path}:{number}: incomplete line")
            rows.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def corner_of(where):
    corner = where.split()[0]
    if corner not in CORNERS:
        raise TableError(f"unknown corner in {where!r}")
    return corner


def summary(entries, lower_is_worse):
    """The worst value at tt and the worst entry with its place; a range where no side is worse."""
    typical = [value for where, value, _, _ in entries if corner_of(where) == "tt"]
    if lower_is_worse is None:
        values = [value for _, value, _, _ in entries]
        tt = typical[0] if len(typical) == 1 else None
        return tt, (min(values), max(values))
    pick = min if lower_is_worse else max
    tt = pick(typical) if typical else None
    where, value, _, _ = pick(entries, key=lambda entry: entry[1])
    return tt, (value, where)


def number(value, digits, unit):
    text = f"{value:.{digits}f}"
    return f"{text} {unit}".strip()


def cells(rows, entry):
    config, row, figure, specification, lower_is_worse, digits, unit = entry
    if row not in rows:
        raise TableError(f"{config}: the run holds no row {row}")
    entries = rows[row]
    tt, worst = summary(entries, lower_is_worse)
    tt_text = number(tt, digits, unit) if tt is not None else ""
    if lower_is_worse is None:
        worst_text = f"{number(worst[0], digits, '')} to {number(worst[1], digits, unit)}"
    elif len(entries) == 1:
        worst_text = ""
    else:
        worst_text = f"{number(worst[0], digits, unit)} ({worst[1]})"
    return [figure, specification, tt_text, worst_text]


def load_run(folder):
    runs = {}
    for config in sorted({entry[0] for entry in SIEWAKE + BLOCKS}):
        runs[config] = read_values(os.path.join(folder, f"{config}.csv"))
    with open(os.path.join(folder, "run.txt")) as handle:
        run = handle.read().strip()
    if not run:
        raise TableError(f"{folder}/run.txt names no run")
    return runs, run


def markdown(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(line) + " |" for line in lines]
    return "\n".join(out)


def rst(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out)


def tables(runs):
    header = ["Figure", "Specification", "tt", "Worst, where"]
    main = [cells(runs[entry[0]], entry) for entry in SIEWAKE]
    blocks = [cells(runs[entry[0]], entry) for entry in BLOCKS]
    return header, main, blocks


def replace_between(text, start, end, body, path):
    pattern = re.compile(re.escape(start) + r".*?" + re.escape(end), re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"{path}: needs exactly one pair of markers {start!r} and {end!r}")
    return pattern.sub(lambda _: f"{start}\n{body}\n{end}", text)


def write(runs, run):
    header, main, blocks = tables(runs)
    note = f"Generated by doc/tables.py from the values of {run}."
    targets = [
        ("README.md", "<!-- results start -->", "<!-- results end -->",
         f"<!-- {note} -->\n\n{markdown(header, main)}\n\n{markdown(header, blocks)}\n"),
        ("doc/datasheet.rst", ".. results start", ".. results end",
         f"..\n   {note}\n\n{rst(header, main)}\n\n{rst(header, blocks)}\n"),
    ]
    for name, start, end, body in targets:
        path = os.path.join(ROOT, name)
        with open(path) as handle:
            text = replace_between(handle.read(), start, end, body, path)
        with open(path, "w") as handle:
            handle.write(text)


def take(clone):
    commit = subprocess.run(["git", "-C", clone, "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    os.makedirs(RUN_FOLDER, exist_ok=True)
    for config in sorted({entry[0] for entry in SIEWAKE + BLOCKS}):
        source = os.path.join(clone, "build", "signoff", config, "spec", "values.csv")
        read_values(source)
        shutil.copyfile(source, os.path.join(RUN_FOLDER, f"{config}.csv"))
    for stale in glob.glob(os.path.join(RUN_FOLDER, "*.csv")):
        if os.path.basename(stale)[:-4] not in {entry[0] for entry in SIEWAKE + BLOCKS}:
            os.remove(stale)
    with open(os.path.join(RUN_FOLDER, "run.txt"), "w") as handle:
        handle.write(f"the clean CI run of commit {commit}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--take", metavar="CLONE", help="copy the values of the CI run in this clone first")
    args = parser.parse_args()
    try:
        if args.take:
            take(args.take)
        runs, run = load_run(RUN_FOLDER)
        write(runs, run)
    except (TableError, OSError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
