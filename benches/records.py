#!/usr/bin/env python3
"""Tables and plots of the long records, from the runs of make records."""

import argparse
import glob
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from siewake import measure, model  # noqa: E402

BAND = (2.40e9, 2.48e9)
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot",
           "tt_low_cold", "tt_low_hot", "tt_high_cold", "tt_high_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(path):
    """The 'name = number' lines of a run's log."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such log")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    if not found:
        raise ValueError(f"{path}: no figure printed")
    return found


def run_folder(root, bench, where):
    folder = os.path.join(root, "spec", bench, where)
    if not os.path.isdir(folder):
        raise ValueError(f"{folder}: no such run")
    return folder


def worst_s11_db(amplifier):
    freq = np.linspace(*BAND, 17)
    return max(20 * math.log10(abs(amplifier.s11(f))) for f in freq)


def with_extra_cf(parameters, extra):
    """The same amplifier with extra capacitance from the gate to ground."""
    values = {name: getattr(parameters, name) for name in parameters.__dataclass_fields__}
    values["c_wire_gate"] = parameters.c_wire_gate + extra
    return model.Parameters(**values)


def cf_sweep(parameters):
    extras = np.linspace(-150e-15, 250e-15, 81)
    totals, worst = [], []
    for extra in extras:
        if parameters.c_f + extra <= 0:
            continue
        changed = with_extra_cf(parameters, extra)
        totals.append(changed.c_f)
        worst.append(worst_s11_db(model.Amplifier(changed)))
    return np.array(totals), np.array(worst)


def model_table(root):
    rows = ["| Corner | S21 hg model / transistor (dB) | S21 lp model / transistor (dB) | Error (dB) "
            "| S11 hg / lp at 2.44 GHz, model (dB) | NF hg / lp, model (dB) | IIP3 (dBm) | P1dB (dBm) "
            "| Wake-up, model (ns) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        values = figures(os.path.join(run_folder(root, "model", corner), "command.log"))
        rows.append(
            f"| {corner} | {values['s21_hg_model_db']:.2f} / {values['s21_hg_transistor_db']:.2f} "
            f"| {values['s21_lp_model_db']:.2f} / {values['s21_lp_transistor_db']:.2f} "
            f"| {values['s21_err_db']:.2f} | {values['s11_hg_model_db']:.1f} / {values['s11_lp_model_db']:.1f} "
            f"| {values['nf_hg_model_db']:.2f} / {values['nf_lp_model_db']:.2f} | {values['iip3_dbm']:.1f} "
            f"| {values['p1db_dbm']:.1f} | {values['wakeup_model_ns']:.0f} |")
    return "\n".join(rows)


def parameters_at(root, corner, mode):
    return model.load_parameters(os.path.join(run_folder(root, "model", corner), f"parameters_{mode}.json"))


def cf_table_and_plot(root, png):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    rows = ["| Corner | Mode | C_F as built (fF) | Worst in-band S11 as built (dB) "
            "| C_F range for -10 dB (fF) |", "|---|---|---|---|---|"]
    for corner, style in (("tt", "-"), ("ss_hot", "--"), ("ff_cold", ":")):
        for mode, colour in (("hg", "tab:blue"), ("lp", "tab:orange")):
            parameters = parameters_at(root, corner, mode)
            totals, worst = cf_sweep(parameters)
            built = worst_s11_db(model.Amplifier(parameters))
            inside = totals[worst <= -10]
            span = f"{inside.min() * 1e15:.0f} to {inside.max() * 1e15:.0f}" if inside.size else "none"
            rows.append(f"| {corner} | {mode} | {parameters.c_f * 1e15:.0f} | {built:.1f} | {span} |")
            axis.plot(totals * 1e15, worst, style, color=colour, label=f"{mode}, {corner}")
            axis.plot(parameters.c_f * 1e15, built, "o", color=colour, markersize=4)
    axis.axhline(-8, color="grey", linewidth=0.8)
    axis.set_xlabel("C_F from gate to ground (fF)")
    axis.set_ylabel("worst S11, 2.40 to 2.48 GHz (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)
    return "\n".join(rows)


def sparameter_plot(root, tt_root, png):
    freq = np.linspace(1.5e9, 3.5e9, 201)
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for mode, colour in (("hg", "tab:blue"), ("lp", "tab:orange")):
        amplifier = model.Amplifier(parameters_at(root, "tt", mode))
        s21 = [20 * math.log10(abs(amplifier.s21(f))) for f in freq]
        s11 = [20 * math.log10(abs(amplifier.s11(f))) for f in freq]
        nf = [amplifier.nf_db(f) for f in freq]
        axes[0].plot(freq / 1e9, s21, "--", color=colour, label=f"{mode}, model")
        axes[1].plot(freq / 1e9, s11, "--", color=colour, label=f"{mode}, model")
        axes[2].plot(freq / 1e9, nf, "--", color=colour, label=f"{mode}, model")

        folder = run_folder(tt_root, f"sp_{mode}", "tt")
        wide_f, run_a = measure.read_wrdata(os.path.join(folder, "wide_a.dat"), [("v1", True), ("v2", True)])
        _, run_b = measure.read_wrdata(os.path.join(folder, "wide_b.dat"), [("v1", True), ("v2", True)])
        s = measure.s_parameters(run_a["v1"], run_a["v2"], run_b["v1"], run_b["v2"])
        keep = (wide_f >= freq[0]) & (wide_f <= freq[-1])
        axes[0].plot(wide_f[keep] / 1e9, 20 * np.log10(abs(s[keep, 1, 0])), color=colour,
                     label=f"{mode}, extracted")
        axes[1].plot(wide_f[keep] / 1e9, 20 * np.log10(abs(s[keep, 0, 0])), color=colour,
                     label=f"{mode}, extracted")
        nf_point = figures(os.path.join(folder, "post.log"))["nf_db"]
        axes[2].plot([2.44], [nf_point], "o", color=colour, label=f"{mode}, extracted")
    for axis, label in zip(axes, ("S21 (dB)", "S11 (dB)", "NF (dB)")):
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="grey", alpha=0.15)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def wakeup_plot(tt_root, png):
    folder = run_folder(tt_root, "wake_hg", "tt")
    t, wave = measure.read_wrdata(os.path.join(folder, "wake.dat"), [("out", False), ("pd", False)])
    t_env, amplitude = measure.envelope(t, wave["out"], model.F_CENTRE)
    values = figures(os.path.join(folder, "post.log"))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(t_env * 1e9, 20 * np.log10(2 * np.maximum(amplitude, 1e-9) / 6.3246e-3), label="tone gain")
    axis.axhline(values["final_db"] - 1, color="grey", linewidth=0.8, label="final level - 1 dB")
    axis.axvline(20 + values["wakeup_ns"], color="tab:red", linewidth=0.8, label="wake-up")
    axis.set_ylim(values["final_db"] - 20, values["final_db"] + 3)
    axis.set_xlabel("time (ns), pd falls at 20 ns")
    axis.set_ylabel("gain of the -40 dBm tone (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)
    return values


def two_tone_table(root):
    rows = ["| Tone level (dBm) | Gain (dB) | IM3 below the tones (dBc) | IIP3 (dBm) |", "|---|---|---|---|"]
    for folder in sorted(glob.glob(os.path.join(root, "spec", "two_tone", "tt_level_*"))):
        level = float(folder.rsplit("_", 1)[1])
        values = figures(os.path.join(folder, "post.log"))
        rows.append(f"| {level:.0f} | {values['gain_db']:.2f} | {values['im3_dbc']:.1f} | {values['iip3_dbm']:.1f} |")
    if len(rows) == 2:
        raise ValueError(f"{root}: no two-tone run")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/records")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--tables", required=True)
    args = parser.parse_args()

    os.makedirs(args.plots, exist_ok=True)
    models = os.path.join(args.runs, "model")
    tt_root = os.path.join(args.runs, "tt")
    sections = {
        "model": model_table(models),
        "cf": cf_table_and_plot(models, os.path.join(args.plots, "cf_sweep.png")),
        "two_tone": two_tone_table(os.path.join(args.runs, "two_tone")),
    }
    sparameter_plot(models, tt_root, os.path.join(args.plots, "sparameters.png"))
    wakeup_plot(tt_root, os.path.join(args.plots, "wakeup.png"))
    for name, text in sections.items():
        with open(os.path.join(args.tables, f"{name}.md"), "w") as handle:
            handle.write(text + "\n")


if __name__ == "__main__":
    main()
