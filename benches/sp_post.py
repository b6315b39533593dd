#!/usr/bin/env python3
"""Figures of sp_hg and sp_lp from the files that the deck wrote in SIGNOFF_DIR."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from siewake import measure  # noqa: E402

F_CENTRE = 2.44e9
BAND = (2.40e9, 2.48e9)
STABILITY = (0.1e9, 10e9)
# Below 1 GHz both ports face the DC blocks and mu sits near 1 whatever the margin.
STABILITY_RF = (1e9, 10e9)


def ports(folder, name):
    freq_a, run_a = measure.read_wrdata(os.path.join(folder, f"{name}_a.dat"), [("v1", True), ("v2", True)])
    freq_b, run_b = measure.read_wrdata(os.path.join(folder, f"{name}_b.dat"), [("v1", True), ("v2", True)])
    if freq_a.shape != freq_b.shape or (freq_a != freq_b).any():
        raise ValueError(f"{name}: the two runs have different frequencies")
    return freq_a, measure.s_parameters(run_a["v1"], run_a["v2"], run_b["v1"], run_b["v2"])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    measure.require_released(os.path.join(folder, "op.dat"), vdd)
    freq, s_band = ports(folder, "band")
    freq_wide, s_wide = ports(folder, "wide")
    _, noise = measure.read_wrdata(os.path.join(folder, "noise.dat"), [("onoise", False), ("inoise", False)])
    output_density = measure.noise_density(noise["onoise"])
    gain = noise["onoise"] / noise["inoise"]
    measure.require_released(os.path.join(folder, "op_ideal.dat"), vdd)
    freq_ideal, ideal = measure.read_wrdata(os.path.join(folder, "ideal.dat"), [("v1", True), ("v2", True)])

    print(f"s21_db = {measure.s21_db_at(freq, s_band[:, 1, 0], F_CENTRE):.4f}")
    print(f"nf_db = {measure.nf_db(output_density[0], gain[0]):.4f}")
    print(f"s11_max_db = {measure.s11_max_db(freq, s_band[:, 0, 0], *BAND):.4f}")
    print(f"mu_min = {measure.mu_min(freq_wide, s_wide, *STABILITY):.4f}")
    print(f"mu_min_rf = {measure.mu_min(freq_wide, s_wide, *STABILITY_RF):.4f}")
    # the package shorted: port 1 driven alone, EMF 1
    shift = measure.s21_shift_db(freq, s_band[:, 1, 0], freq_ideal, 2 * ideal["v2"], F_CENTRE)
    print(f"s21_shift_db = {shift:.4f}")


if __name__ == "__main__":
    main()
