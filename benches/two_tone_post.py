#!/usr/bin/env python3
"""Figures of two_tone: gain, IM3 and IIP3 from the last 200 ns of the transient."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from siewake import measure  # noqa: E402

F1, F2 = 2.44e9, 2.45e9
WINDOW = (100e-9, 300e-9)
R_SOURCE = 50.0


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    measure.require_released(os.path.join(folder, "op.dat"), vdd)
    t, wave = measure.read_wrdata(os.path.join(folder, "tones.dat"), [("out", False), ("tone", False)])
    low, f1, f2, high = measure.tone_amplitudes(t, wave["out"], [2 * F1 - F2, F1, F2, 2 * F2 - F1], *WINDOW)
    (emf,) = measure.tone_amplitudes(t, wave["tone"], [F1], *WINDOW)

    p_in = 10 * math.log10(emf ** 2 / (8 * R_SOURCE) / 1e-3)
    fundamental = (f1 + f2) / 2
    intermod = (low + high) / 2
    print(f"level_dbm = {p_in:.3f}")
    print(f"gain_db = {20 * math.log10(2 * fundamental / emf):.4f}")
    print(f"im3_dbc = {20 * math.log10(fundamental / intermod):.3f}")
    print(f"iip3_dbm = {measure.iip3_dbm(p_in, fundamental, intermod):.3f}")


if __name__ == "__main__":
    main()
