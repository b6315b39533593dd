#!/usr/bin/env python3
"""Figures of hg_edge from the files that the deck wrote in SIGNOFF_DIR."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from siewake import measure  # noqa: E402

F_TONE = 2.44e9
EMF = 6.3246e-3  # -40 dBm available from 50 ohm
WINDOW = 150e-9
KICK_BEFORE = 5e-9
KICK_AFTER = 20e-9
FIRST_EDGE_BY = 15e-9  # the clock's first rising edge is at 5.5 ns
BYP_RISE = 2e-9  # byp's lowest level is read from this long after it crosses vdd/2


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    final_gain = measure.awake_gain(folder, vdd)

    t, wave = measure.read_wrdata(os.path.join(folder, "edge.dat"), [("out", False), ("hg", False)])
    t_hg, _ = measure.mode_edge(t, wave["hg"], vdd)

    # byp: the release comes first, then the hg edge sets it again for good
    t_gate, gate = measure.read_wrdata(os.path.join(folder, "gate.dat"),
                                       [("byp", False), ("gate", False), ("source", False)])
    release = measure.edge_time(t_gate, gate["byp"], vdd / 2, False, t_gate[0], "byp")
    if release > FIRST_EDGE_BY:
        raise ValueError(f"byp is released at {release:g} s, not at the first gated edge, "
                         "so the sequencer did not start from its set state")
    if release > t_hg:
        raise ValueError(f"byp is released at {release:g} s, after the hg edge at {t_hg:g} s")
    byp_set = measure.edge_time(t_gate, gate["byp"], vdd / 2, True, release, "byp")
    byp_low = float(np.min(gate["byp"][t_gate >= byp_set + BYP_RISE]))

    # tone level
    t_env, amplitude = measure.envelope(t, wave["out"], F_TONE)
    gain = 2 * amplitude / EMF
    settle = measure.settling_time(t_env, gain, final_gain, t_hg, band_db=1.0)
    level, drift = measure.window_level(t_env, gain, t[-1] - WINDOW, t[-1])

    # gate kick and M1's current, read in the source route
    kick = measure.excursion(t_gate, gate["gate"], F_TONE, t_hg, KICK_BEFORE, KICK_AFTER)
    gate_before, _ = measure.window_level(t_gate, gate["gate"], t_hg - KICK_BEFORE, t_hg)
    gate_end, _ = measure.window_level(t_gate, gate["gate"], t_gate[-1] - WINDOW, t_gate[-1])
    current = gate["source"]
    before, _ = measure.window_level(t_gate, current, t_hg - KICK_BEFORE, t_hg)
    current = current * math.copysign(1, before)
    before = abs(before)
    extreme = before + measure.excursion(t_gate, current, F_TONE, t_hg, KICK_BEFORE, t_gate[-1] - t_hg - 1e-9)
    end, _ = measure.window_level(t_gate, current, t_gate[-1] - WINDOW, t_gate[-1])

    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"gain_db = {20 * math.log10(level):.4f}")
    print(f"final_db = {20 * math.log10(final_gain):.4f}")
    print(f"gap_db = {20 * math.log10(level / final_gain):.4f}")
    print(f"drift_db = {drift:.4f}")
    print(f"release_to_edge_ns = {(t_hg - release) * 1e9:.2f}")
    print(f"byp_set_ns = {(byp_set - t_hg) * 1e9:.3f}")
    print(f"byp_low_v = {byp_low:.4f}")
    print(f"gate_kick_mv = {kick * 1e3:.2f}")
    print(f"gate_move_mv = {(gate_end - gate_before) * 1e3:.2f}")
    print(f"m1_before_ma = {before * 1e3:.3f}")
    print(f"m1_extreme_ma = {extreme * 1e3:.3f}")
    print(f"m1_end_ma = {end * 1e3:.3f}")


if __name__ == "__main__":
    main()
