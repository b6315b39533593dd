# Long records

Made by `make records` on 2026-12-24 from commit ee000a6,
with lna_stage, cf_bank and bias_mirror extracted from their layouts and the buffer, the
sequencer and the bench drivers from SPICE. Each command's exit status is given; signoff
exits 1 when a row of its configuration is missed.

## Commands

- `signoff sim -j 2 benches/records.toml model --samples 0 --out build/records/model`: exit 0
- `signoff sim -j 2 benches/records.toml two_tone --corner tt --at level=-30,-25 --samples 0 --out build/records/two_tone`: exit 0
- `signoff sim -j 2 benches/records.toml sp_hg sp_lp wake_hg --corner tt --samples 0 --out build/records/tt`: exit 0
- `signoff sim -j 2 benches/records.toml pins --corner tt --samples 0 --out build/records/pins`: exit 0
- `signoff sim -j 2 benches/records.toml pd_pulse --corner tt,ss_cold,ff_hot --at width=0.05n,0.1n,0.15n,0.2n,0.3n,0.5n --samples 0 --out build/records/pd_pulse`: exit 0
- `signoff sim -j 2 benches/mode_change.toml mode_lp_hg mode_hg_lp --samples 0 --out build/records/mode_change`: exit 0

## The model at the corners and at the supply and temperature edges

S21 from the model and from the transistors (the model bench's own AC run), in both modes;
the error is the worse of the two. S11, NF, IIP3, compression and wake-up are the model's.

| Corner | S21 hg model / transistor (dB) | S21 lp model / transistor (dB) | Error (dB) | S11 hg / lp at 2.44 GHz, model (dB) | NF hg / lp, model (dB) | IIP3 (dBm) | P1dB (dBm) | Wake-up, model (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | 16.39 / 16.25 | 11.51 / 11.49 | 0.14 | -35.6 / -29.7 | 3.04 / 4.11 | -5.4 | -17.8 | 142 |
| ss_cold | 15.40 / 15.17 | 11.51 / 11.33 | 0.24 | -26.0 / -26.0 | 2.48 / 3.23 | -5.8 | -16.2 | 308 |
| ss_hot | 14.07 / 13.85 | 8.77 / 8.69 | 0.21 | -19.5 / -22.3 | 4.05 / 5.47 | -5.2 | -15.3 | 245 |
| ff_cold | 15.96 / 16.05 | 12.14 / 12.30 | 0.16 | -16.4 / -22.1 | 2.13 / 2.83 | -5.2 | -17.7 | 83 |
| ff_hot | 14.18 / 14.23 | 9.37 / 9.51 | 0.14 | -24.7 / -45.8 | 3.61 / 4.89 | -4.1 | -16.0 | 89 |
| tt_low_cold | 16.81 / 16.65 | 12.75 / 12.70 | 0.16 | -28.2 / -27.5 | 2.29 / 3.03 | -6.2 | -18.3 | 218 |
| tt_low_hot | 15.30 / 15.15 | 9.98 / 9.94 | 0.15 | -27.7 / -25.3 | 3.81 / 5.17 | -5.8 | -17.1 | 174 |
| tt_high_cold | 17.49 / 17.35 | 13.30 / 13.28 | 0.14 | -23.0 / -26.5 | 2.21 / 2.94 | -5.4 | -18.5 | 115 |
| tt_high_hot | 15.98 / 15.85 | 10.48 / 10.48 | 0.13 | -36.0 / -26.7 | 3.69 / 5.04 | -5.1 | -17.3 | 122 |

## C_F against the input match

The model with capacitance added to or taken from the gate, at three corners. C_F here is
everything from the gate to ground but C_gs: the fixed unit and the bank, M1's C_gd with its
Miller share, and the wiring.

| Corner | Mode | C_F as built (fF) | Worst in-band S11 as built (dB) | C_F range for -10 dB (fF) |
|---|---|---|---|---|
| tt | hg | 582 | -25.8 | 447 to 747 |
| tt | lp | 479 | -23.2 | 329 to 629 |
| ss_hot | hg | 590 | -17.0 | 440 to 695 |
| ss_hot | lp | 478 | -18.8 | 328 to 598 |
| ff_cold | hg | 545 | -14.6 | 480 to 755 |
| ff_cold | lp | 463 | -19.2 | 353 to 668 |

## Two tones on the transistors at tt

Tones at 2.44 and 2.45 GHz, high-gain mode, from the last 200 ns of a 300 ns transient.

| Tone level (dBm) | Gain (dB) | IM3 below the tones (dBc) | IIP3 (dBm) |
|---|---|---|---|
| -25 | 15.83 | 34.6 | -7.7 |
| -30 | 16.13 | 46.4 | -6.8 |

## pins

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|

    pins tt: q_pd_rise=-2.9241e-14, q_pd_fall=2.9051e-14, q_hg_fall=8.7259e-15, q_hg_rise=-8.7733e-15, q_clk_rise=-1.9635e-15, q_clk_fall=1.9636e-15, swing=1.8, cin_pd_ff=16.192, cin_hg_ff=4.8609, cin_clk_ff=1.0909

## pd_pulse

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pulse_sets_byp | at most 1 | 0.0651 | mV | ss_cold width=0.2n | 0 | 0.0651 | met on the schematic |

    pd_pulse tt width=0.05n: pd_peak=1.1153, en_b_peak=0.0011159, byp_peak=0.00416, byp_q_end=4.6722e-09, vbias_start=0.70111, vbias_low=0.7011, supply=1.8, vbias_dip_mv=0.015, dip_unbypassed_mv=0.015
    pd_pulse tt width=0.1n: pd_peak=1.5732, en_b_peak=0.16259, byp_peak=1.6443, byp_q_end=4.6721e-09, vbias_start=0.70111, vbias_low=0.70106, supply=1.8, vbias_dip_mv=0.051, dip_unbypassed_mv=0.051
    pd_pulse tt width=0.15n: pd_peak=1.7672, en_b_peak=0.26927, byp_peak=1.8003, byp_q_end=1.8, vbias_start=0.70111, vbias_low=0.6936, supply=1.8, vbias_dip_mv=7.5105, dip_unbypassed_mv=0
    pd_pulse tt width=0.2n: pd_peak=1.8443, en_b_peak=0.36227, byp_peak=1.803, byp_q_end=1.8, vbias_start=0.70111, vbias_low=0.68716, supply=1.8, vbias_dip_mv=13.951, dip_unbypassed_mv=0
    pd_pulse tt width=0.3n: pd_peak=1.8651, en_b_peak=0.51303, byp_peak=1.803, byp_q_end=1.8, vbias_start=0.70111, vbias_low=0.68305, supply=1.8, vbias_dip_mv=18.063, dip_unbypassed_mv=0
    pd_pulse tt width=0.5n: pd_peak=1.8656, en_b_peak=0.81127, byp_peak=1.8032, byp_q_end=1.8, vbias_start=0.70111, vbias_low=0.67989, supply=1.8, vbias_dip_mv=21.223, dip_unbypassed_mv=0
    pd_pulse ss_cold width=0.05n: pd_peak=0.57245, en_b_peak=0.00022251, byp_peak=0.00033816, byp_q_end=2.8468e-09, vbias_start=0.79282, vbias_low=0.79281, supply=1.62, vbias_dip_mv=0.0007, dip_unbypassed_mv=0.0007
    pd_pulse ss_cold width=0.1n: pd_peak=0.98764, en_b_peak=0.00066113, byp_peak=0.001079, byp_q_end=2.8468e-09, vbias_start=0.79282, vbias_low=0.79281, supply=1.62, vbias_dip_mv=0.0036, dip_unbypassed_mv=0.0036
    pd_pulse ss_cold width=0.15n: pd_peak=1.283, en_b_peak=0.095626, byp_peak=0.62774, byp_q_end=2.8468e-09, vbias_start=0.79282, vbias_low=0.79277, supply=1.62, vbias_dip_mv=0.0494, dip_unbypassed_mv=0.0494
    pd_pulse ss_cold width=0.2n: pd_peak=1.4557, en_b_peak=0.14639, byp_peak=1.5468, byp_q_end=2.8468e-09, vbias_start=0.79282, vbias_low=0.79275, supply=1.62, vbias_dip_mv=0.0651, dip_unbypassed_mv=0.0651
    pd_pulse ss_cold width=0.3n: pd_peak=1.657, en_b_peak=0.2508, byp_peak=1.6211, byp_q_end=1.62, vbias_start=0.79282, vbias_low=0.79017, supply=1.62, vbias_dip_mv=2.6454, dip_unbypassed_mv=0
    pd_pulse ss_cold width=0.5n: pd_peak=1.6884, en_b_peak=0.41327, byp_peak=1.6212, byp_q_end=1.62, vbias_start=0.79282, vbias_low=0.78795, supply=1.62, vbias_dip_mv=4.8691, dip_unbypassed_mv=0
    pd_pulse ff_hot width=0.05n: pd_peak=1.3864, en_b_peak=0.065399, byp_peak=0.51186, byp_q_end=9.7329e-08, vbias_start=0.60003, vbias_low=0.6, supply=1.98, vbias_dip_mv=0.0339, dip_unbypassed_mv=0.0339
    pd_pulse ff_hot width=0.1n: pd_peak=1.8289, en_b_peak=0.23281, byp_peak=1.98, byp_q_end=1.98, vbias_start=0.60003, vbias_low=0.59802, supply=1.98, vbias_dip_mv=2.0128, dip_unbypassed_mv=0
    pd_pulse ff_hot width=0.15n: pd_peak=1.9968, en_b_peak=0.3552, byp_peak=1.983, byp_q_end=1.98, vbias_start=0.60003, vbias_low=0.58026, supply=1.98, vbias_dip_mv=19.774, dip_unbypassed_mv=0
    pd_pulse ff_hot width=0.2n: pd_peak=2.0345, en_b_peak=0.46197, byp_peak=1.9844, byp_q_end=1.98, vbias_start=0.60003, vbias_low=0.57137, supply=1.98, vbias_dip_mv=28.658, dip_unbypassed_mv=0
    pd_pulse ff_hot width=0.3n: pd_peak=2.0402, en_b_peak=0.64771, byp_peak=1.9844, byp_q_end=1.98, vbias_start=0.60003, vbias_low=0.56701, supply=1.98, vbias_dip_mv=33.025, dip_unbypassed_mv=0
    pd_pulse ff_hot width=0.5n: pd_peak=2.0405, en_b_peak=0.99541, byp_peak=1.9849, byp_q_end=1.98, vbias_start=0.60003, vbias_low=0.5599, supply=1.98, vbias_dip_mv=40.128, dip_unbypassed_mv=0

## mode_change

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| hg edge to an output tone within 1 dB of the high-gain level, low-power to high-gain while awake | at most 500 | 185.51 | ns | ss_cold | 135.55 | 185.51 | met on the schematic |
| hg edge to an output tone within 1 dB of the low-power level, high-gain to low-power while awake | at most 500 | 205.9 | ns | ss_cold | 141.16 | 205.9 | met on the schematic |
| last 150 ns of the transient against the AC level at the high-gain awake operating point | at least -0.5, at most 0.5 | -0.1537 | dB | ss_cold | -0.1537 | -0.0875 | met on the schematic |
| last 150 ns of the transient against the AC level at the low-power awake operating point | at least -0.5, at most 0.5 | -0.187 | dB | ss_cold | -0.187 | -0.1724 | met on the schematic |

    mode_lp_hg tt: settle_ns=135.55, gain_db=16.166, final_db=16.253, gap_db=-0.0875, drift_db=0.0003, byp_set_ns=78.7, byp_release_ns=453.74
    mode_lp_hg ss_cold: settle_ns=185.51, gain_db=15.012, final_db=15.166, gap_db=-0.1537, drift_db=0.0067, byp_set_ns=79.32, byp_release_ns=454.33
    mode_hg_lp tt: settle_ns=141.16, gain_db=11.323, final_db=11.495, gap_db=-0.1724, drift_db=0.003, byp_set_ns=78.68, byp_release_ns=453.72
    mode_hg_lp ss_cold: settle_ns=205.9, gain_db=11.145, final_db=11.332, gap_db=-0.187, drift_db=0.0052, byp_set_ns=79.26, byp_release_ns=454.27

