# Crossings of the specification's ranges

Made by `make crossings` on 2026-12-24, on the extracted core: lna_stage, cf_bank and
bias_mirror from their layouts, the buffer, the sequencer and the bench drivers from SPICE,
which is why signoff calls each row met on the schematic.

## Each block's shortest bench at the crossings

`signoff sim benches/crossings.toml sp_hg sp_lp supply --samples 0`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| s21_hg | at least 10 | 13.639 | dB | ff_low_hot | 13.639 | 16.637 | met on the schematic |
| nf_hg | at most 4.5 | 3.6818 | dB | ss_high_hot | 2.0554 | 3.6818 | met on the schematic |
| s11_hg | at most -8 | -18.481 | dB | ss_high_hot | -27.216 | -18.481 | met on the schematic |
| stability_hg | at least 1 | 1.0093 |  | ff_low_cold | 1.0093 | 1.017 | met on the schematic |
| s21_lp | at least 5 | 8.8194 | dB | ff_low_hot | 8.8194 | 12.719 | met on the schematic |
| s11_lp | at most -8 | -18.279 | dB | ss_high_hot | -24.572 | -18.279 | met on the schematic |
| stability_lp | at least 1 | 1.0159 |  | ff_low_cold | 1.0159 | 1.0306 | met on the schematic |
| ipd | at most 1 | 0.012943 | uA | ff_low_hot | 0.0005615 | 0.012943 | met on the schematic |

## Wake-up with 40 uA of iref at ss_cold

`signoff sim signoff/siewake.toml wake_hg wake_lp --corner ss_cold --at iref_bench=40u --samples 0`

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| power-down edge to an output tone within 1 dB of its final level, high-gain mode | at most 500 | 301.56 | ns | ss_cold iref_bench=40u | 301.56 | 301.56 | met on the schematic |
| power-down edge to an output tone within 1 dB of its final level, low-power mode | at most 500 | 303.75 | ns | ss_cold iref_bench=40u | 303.75 | 303.75 | met on the schematic |
| tone gain of the whole circuit after wake-up in high-gain mode, from the transient | at least 10 | 14.316 | dB | ss_cold iref_bench=40u | 14.316 | 14.316 | met on the schematic |
| tone gain of the whole circuit after wake-up in high-gain mode, from the transient | at least 10 | 14.316 | dB | ss_cold iref_bench=40u | 14.316 | 14.316 | met on the schematic |
| last 150 ns of the wake transient against the AC level at the settled awake operating point, high-gain mode | at least -0.5, at most 0.5 | -0.2645 | dB | ss_cold iref_bench=40u | -0.2645 | -0.2645 | met on the schematic |
| last 150 ns of the wake transient against the AC level at the settled awake operating point, low-power mode | at least -0.5, at most 0.5 | -0.3003 | dB | ss_cold iref_bench=40u | -0.3003 | -0.3003 | met on the schematic |
