#!/usr/bin/env python3
"""Figures of mode_lp_hg and mode_hg_lp from the files that the deck wrote in SIGNOFF_DIR."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from siewake import measure  # noqa: E402

F_TONE = 2.44e9
EMF = 6.3246e-3  # -40 dBm available from 50 ohm
WINDOW = 150e-9


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    final_gain = measure.awake_gain(folder, vdd)

    t, wave = measure.read_wrdata(os.path.join(folder, "mode.dat"), [("out", False), ("hg", False)])
    t_hg, _ = measure.mode_edge(t, wave["hg"], vdd)

    # bypass of the bias filter after the hg edge
    t_bias, bias = measure.read_wrdata(os.path.join(folder, "bias.dat"),
                                       [("byp", False), ("vbias", False), ("vbn", False), ("vcas", False)])
    byp_set = measure.edge_time(t_bias, bias["byp"], vdd / 2, True, t_hg, "byp")
    byp_release = measure.edge_time(t_bias, bias["byp"], vdd / 2, False, byp_set, "byp")

    t_env, amplitude = measure.envelope(t, wave["out"], F_TONE)
    gain = 2 * amplitude / EMF
    settle = measure.settling_time(t_env, gain, final_gain, t_hg, band_db=1.0)
    level, drift = measure.window_level(t_env, gain, t[-1] - WINDOW, t[-1])
    if byp_release > t[-1] - WINDOW:
        raise ValueError(f"byp is released at {byp_release:g} s, inside the final window")

    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"gain_db = {20 * math.log10(level):.4f}")
    print(f"final_db = {20 * math.log10(final_gain):.4f}")
    print(f"gap_db = {20 * math.log10(level / final_gain):.4f}")
    print(f"drift_db = {drift:.4f}")
    print(f"byp_set_ns = {(byp_set - t_hg) * 1e9:.2f}")
    print(f"byp_release_ns = {(byp_release - t_hg) * 1e9:.2f}")


if __name__ == "__main__":
    main()
