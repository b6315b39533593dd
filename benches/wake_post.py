#!/usr/bin/env python3
"""Figures of wake_hg and wake_lp from the files that the deck wrote in SIGNOFF_DIR."""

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

    t, wave = measure.read_wrdata(os.path.join(folder, "wake.dat"), [("out", False), ("pd", False)])
    t_pd = measure.edge_time(t, wave["pd"], vdd / 2, rising=False, name="pd")
    t_env, amplitude = measure.envelope(t, wave["out"], F_TONE)
    gain = 2 * amplitude / EMF

    wakeup = measure.settling_time(t_env, gain, final_gain, t_pd, band_db=1.0)
    level, drift = measure.window_level(t_env, gain, t[-1] - WINDOW, t[-1])
    glitch = measure.baseband_peak(t, wave["out"], F_TONE, t_pd)

    print(f"wakeup_ns = {wakeup * 1e9:.2f}")
    print(f"gain_db = {20 * math.log10(level):.4f}")
    print(f"final_db = {20 * math.log10(final_gain):.4f}")
    print(f"gap_db = {20 * math.log10(level / final_gain):.4f}")
    print(f"drift_db = {drift:.4f}")
    print(f"glitch_mv = {abs(glitch) * 1e3:.1f}")


if __name__ == "__main__":
    main()
