# Long records

Made by `make records` on 2026-12-25 from commit 3a2ab24,
with lna_stage, cf_bank, bias_mirror and lna_buffer extracted from their layouts and the
sequencer and the bench drivers from SPICE. Each command's exit status is given; signoff
exits 1 when a row of its configuration is missed.

## Commands

- `signoff sim -j 2 benches/records.toml model --samples 0 --out build/records/model`: exit 0
- `signoff sim -j 2 benches/records.toml two_tone --corner tt --at level=-30,-25 --samples 0 --out build/records/two_tone`: exit 0
- `signoff sim -j 2 benches/records.toml sp_hg sp_lp wake_hg --corner tt --samples 0 --out build/records/tt`: exit 0
- `signoff sim -j 2 benches/records.toml pins --corner tt --samples 0 --out build/records/pins`: exit 0
- `signoff sim -j 2 benches/records.toml pd_pulse --corner tt,ss_cold,ff_hot --at width=0.05n,0.1n,0.15n,0.2n,0.3n,0.5n --samples 0 --out build/records/pd_pulse`: exit 0
- `signoff sim -j 2 benches/records.toml wake_hg wake_lp supply --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at l_pkg_vdd=1n --at l_pkg_vss=0.5n --samples 0 --out build/records/package`: not run in this record
- `signoff sim -j 2 benches/mode_change.toml mode_lp_hg mode_hg_lp --samples 0 --out build/records/mode_change`: not run in this record

## The model at the corners and at the supply and temperature edges

S21 from the model and from the transistors (the model bench's own AC run), in both modes;
the error is the worse of the two. S11, NF, IIP3, compression and wake-up are the model's.

| Corner | S21 hg model / transistor (dB) | S21 lp model / transistor (dB) | Error (dB) | S11 hg / lp at 2.44 GHz, model (dB) | NF hg / lp, model (dB) | IIP3 (dBm) | P1dB (dBm) | Wake-up, model (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 16.18 / 16.16 | 10.77 / 10.77 | 0.02 | -23.7 / -28.2 | 2.81 / 4.12 | -6.5 | -18.6 | 143 |
| ss_cold | 15.05 / 14.87 | 10.27 / 10.12 | 0.18 | -25.9 / -31.4 | 2.27 / 3.28 | -6.7 | -17.7 | 308 |
| ss_hot | 13.75 / 13.57 | 7.54 / 7.44 | 0.18 | -30.7 / -25.8 | 3.76 / 5.65 | -6.1 | -16.4 | 246 |
| ff_cold | 16.18 / 16.27 | 12.14 / 12.29 | 0.15 | -14.4 / -19.4 | 1.99 / 2.79 | -6.1 | -18.4 | 84 |
| ff_hot | 14.42 / 14.50 | 9.31 / 9.43 | 0.12 | -19.8 / -21.3 | 3.39 / 4.89 | -4.9 | -16.5 | 90 |
| tt_low_cold | 16.58 / 16.53 | 12.00 / 11.99 | 0.05 | -21.4 / -28.2 | 2.11 / 3.01 | -7.2 | -19.3 | 220 |
| tt_low_hot | 15.11 / 15.06 | 9.19 / 9.13 | 0.07 | -32.9 / -24.9 | 3.55 / 5.23 | -6.6 | -17.8 | 175 |
| tt_high_cold | 17.27 / 17.26 | 12.60 / 12.63 | 0.03 | -18.7 / -26.0 | 2.03 / 2.90 | -6.7 | -19.6 | 116 |
| tt_high_hot | 15.79 / 15.78 | 9.74 / 9.73 | 0.01 | -27.1 / -25.0 | 3.43 / 5.09 | -6.1 | -18.1 | 123 |

## C_F against the input match

The model with capacitance added to or taken from the gate, at three corners. C_F here is
everything from the gate to ground but C_gs: the fixed unit and the bank, M1's C_gd with its
Miller share, and the wiring.

| Corner | Mode | C_F as built (fF) | Worst in-band S11 as built (dB) | C_F range for -10 dB (fF) |
|---|---|---|---|---|
| tt | hg | 621 | -20.2 | 471 to 851 |
| tt | lp | 528 | -23.1 | 378 to 728 |
| ss_hot | hg | 621 | -26.8 | 471 to 801 |
| ss_hot | lp | 523 | -24.0 | 373 to 693 |
| ff_cold | hg | 584 | -12.8 | 519 to 834 |
| ff_cold | lp | 514 | -16.6 | 389 to 749 |

## Two tones on the transistors at tt

Tones at 2.44 and 2.45 GHz, high-gain mode, from the last 200 ns of a 300 ns transient.

| Tone level (dBm) | Gain (dB) | IM3 below the tones (dBc) | IIP3 (dBm) |
|---|---|---|---|
| -25 | 15.59 | 31.4 | -9.3 |
| -30 | 15.99 | 43.8 | -8.1 |

## pins

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

    pins tt: q_pd_rise=-3.6553e-14, q_pd_fall=3.637e-14, q_hg_fall=1.4119e-14, q_hg_rise=-1.412e-14, q_clk_rise=-1.9635e-15, q_clk_fall=1.9636e-15, swing=1.8, cin_pd_ff=20.256, cin_hg_ff=7.8439, cin_clk_ff=1.0908

## pd_pulse

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pulse_sets_byp | at most 1 | 0.0465 | mV | ss_cold width=0.2n | 0 | 0.0465 | met on the schematic |

    pd_pulse tt width=0.05n: pd_peak=0.93339, en_b_peak=0.00036958, byp_peak=0.00069702, byp_q_end=4.6721e-09, vbias_start=0.70341, vbias_low=0.70341, supply=1.8, vbias_dip_mv=0.0046, dip_unbypassed_mv=0.0046
    pd_pulse tt width=0.1n: pd_peak=1.3866, en_b_peak=0.11709, byp_peak=0.92802, byp_q_end=4.6721e-09, vbias_start=0.70341, vbias_low=0.70337, supply=1.8, vbias_dip_mv=0.0397, dip_unbypassed_mv=0.0397
    pd_pulse tt width=0.15n: pd_peak=1.6356, en_b_peak=0.22711, byp_peak=1.8002, byp_q_end=1.8, vbias_start=0.70341, vbias_low=0.6986, supply=1.8, vbias_dip_mv=4.8119, dip_unbypassed_mv=0
    pd_pulse tt width=0.2n: pd_peak=1.7921, en_b_peak=0.31913, byp_peak=1.8025, byp_q_end=1.8, vbias_start=0.70341, vbias_low=0.69124, supply=1.8, vbias_dip_mv=12.166, dip_unbypassed_mv=0
    pd_pulse tt width=0.3n: pd_peak=1.8527, en_b_peak=0.46795, byp_peak=1.8029, byp_q_end=1.8, vbias_start=0.70341, vbias_low=0.68655, supply=1.8, vbias_dip_mv=16.859, dip_unbypassed_mv=0
    pd_pulse tt width=0.5n: pd_peak=1.8568, en_b_peak=0.73251, byp_peak=1.8031, byp_q_end=1.8, vbias_start=0.70341, vbias_low=0.68353, supply=1.8, vbias_dip_mv=19.883, dip_unbypassed_mv=0
    pd_pulse ss_cold width=0.05n: pd_peak=0.46908, en_b_peak=0.0001633, byp_peak=0.00020767, byp_q_end=2.8468e-09, vbias_start=0.79535, vbias_low=0.79535, supply=1.62, vbias_dip_mv=0.0004, dip_unbypassed_mv=0.0004
    pd_pulse ss_cold width=0.1n: pd_peak=0.82242, en_b_peak=0.00029381, byp_peak=0.00029368, byp_q_end=2.8468e-09, vbias_start=0.79535, vbias_low=0.79535, supply=1.62, vbias_dip_mv=0.0006, dip_unbypassed_mv=0.0006
    pd_pulse ss_cold width=0.15n: pd_peak=1.1, en_b_peak=0.0010887, byp_peak=0.0022681, byp_q_end=2.8468e-09, vbias_start=0.79535, vbias_low=0.79534, supply=1.62, vbias_dip_mv=0.0091, dip_unbypassed_mv=0.0091
    pd_pulse ss_cold width=0.2n: pd_peak=1.3049, en_b_peak=0.11269, byp_peak=1.2181, byp_q_end=2.8469e-09, vbias_start=0.79535, vbias_low=0.7953, supply=1.62, vbias_dip_mv=0.0465, dip_unbypassed_mv=0.0465
    pd_pulse ss_cold width=0.3n: pd_peak=1.5781, en_b_peak=0.21568, byp_peak=1.621, byp_q_end=1.62, vbias_start=0.79535, vbias_low=0.79389, supply=1.62, vbias_dip_mv=1.4586, dip_unbypassed_mv=0
    pd_pulse ss_cold width=0.5n: pd_peak=1.6758, en_b_peak=0.36534, byp_peak=1.621, byp_q_end=1.62, vbias_start=0.79535, vbias_low=0.79128, supply=1.62, vbias_dip_mv=4.0653, dip_unbypassed_mv=0
    pd_pulse ff_hot width=0.05n: pd_peak=1.1573, en_b_peak=0.0078025, byp_peak=0.016703, byp_q_end=9.7329e-08, vbias_start=0.60215, vbias_low=0.60212, supply=1.98, vbias_dip_mv=0.0223, dip_unbypassed_mv=0.0223
    pd_pulse ff_hot width=0.1n: pd_peak=1.6213, en_b_peak=0.18608, byp_peak=1.98, byp_q_end=1.98, vbias_start=0.60215, vbias_low=0.60212, supply=1.98, vbias_dip_mv=0.0289, dip_unbypassed_mv=0
    pd_pulse ff_hot width=0.15n: pd_peak=1.9068, en_b_peak=0.30923, byp_peak=1.9817, byp_q_end=1.98, vbias_start=0.60215, vbias_low=0.58624, supply=1.98, vbias_dip_mv=15.903, dip_unbypassed_mv=0
    pd_pulse ff_hot width=0.2n: pd_peak=2.0066, en_b_peak=0.41436, byp_peak=1.9841, byp_q_end=1.98, vbias_start=0.60215, vbias_low=0.57574, supply=1.98, vbias_dip_mv=26.404, dip_unbypassed_mv=0
    pd_pulse ff_hot width=0.3n: pd_peak=2.0315, en_b_peak=0.59341, byp_peak=1.9841, byp_q_end=1.98, vbias_start=0.60215, vbias_low=0.57084, supply=1.98, vbias_dip_mv=31.308, dip_unbypassed_mv=0
    pd_pulse ff_hot width=0.5n: pd_peak=2.0326, en_b_peak=0.91746, byp_peak=1.9846, byp_q_end=1.98, vbias_start=0.60215, vbias_low=0.56536, supply=1.98, vbias_dip_mv=36.782, dip_unbypassed_mv=0

## package

No table: see the command's status above.


## mode_change

No table: see the command's status above.


