# Siewake

Siewake is a duty-cycled 2.4 GHz low-noise amplifier, hard IP for the receiver of a SKY130 radio. A cascode stage with inductive source degeneration is matched to 50 ohm by a shunt MIM capacitor C_F from the input device's gate to ground, after "The Analysis of Input Power Matching for CMOS RF Low Noise Amplifier Design" (Choi, Oh, Jhon and Shin), Section II, Case B. C_F divides the stage's input resistance g_m*L_s/C_gs by about (1 + C_F/C_gs)^2, so a practical source coil gives the match. A two-step bank of switched MIM units adds C_F in high-gain mode, so the match holds when the bias drops in low-power mode. A current mirror with a bypassed Rf/Cf filter biases the stage, a source follower drives the 50 ohm load, and a small clocked sequencer wakes the amplifier from power-down in under 500 ns.

## Block diagram

```
             vdd                                  vdd              vddb
              |                                    |                 |
rfin --Cb--Lg-+--gate--+                      Ld || Ct || Rd          |
   (50 ohm)   |        |                           |                 |
           cf_bank    M1 ==== M2 (cascode) ----- drain ---------- lna_buffer ---- rfout (50 ohm)
         (mode, mode_b)|       |                                     |
                      Ls      vcas                                (en_b)
                       |
                      vss
iref --> bias_mirror (ratio by mode_b, Rf/Cf low-pass, bypass by byp) --vbias--Rb--> gate
                     (cascode bias) --vcas--> M2 gate, buffer sink cascode
clk, pd, hg --> lna_ctrl (en, en_b, byp, mode, mode_b) --> stage, bank, mirror, buffer
```

| Block | File | Contents |
|---|---|---|
| lna_stage | ip/lna_stage.spice | M1 (144 x 2.5 um nfet_01v8_lvt with dummies), cascode M2, fixed C_F, DC block Cb, Rb with its bypass, cascode-gate decoupling |
| cf_bank | ip/cf_bank.spice | two 50 fF MIM units, each switched to ground by an nfet whose drain is pulled to the inverted select when off |
| bias_mirror | ip/bias_mirror.spice | iref switch, wide-swing reference of M1's fingers with low-power units in one common-centroid row, cascode bias vcas, Rf/Cf filter and its bypass, power-down clamps |
| lna_buffer | ip/lna_buffer.spice | nfet source follower on vddb with a pfet header, cascoded current sink from the mirror, 4.5 pF output coupling |
| lna_ctrl | rtl/lna_ctrl.sv | wake-up and mode sequencer, synthesised by `make ctrl` to sky130_fd_sc_hd cells in build/ctrl/lna_ctrl.spice |
| siewake | ip/siewake.spice | top level: blocks, lumped coils (Q = 10 at 2.44 GHz), tank MIM and damping resistor, wire-load estimates, source route inductance |

## Ports

| Port | Direction | Function |
|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC-blocked inside |
| rfout | output | buffer output, AC-coupled, into a 50 ohm load |
| iref | input | 50 uA reference current (40 to 60 uA accepted) sunk into the mirror at about 0.6 to 0.8 V, opened in power-down |
| pd | input | power-down, high is off, asynchronous |
| hg | input | mode, high is high-gain, low is low-power |
| clk | input | 32 MHz reference clock of the sequencer |
| vdd | supply | stage, mirror, bank and logic, 1.62 to 1.98 V |
| vddb | supply | buffer alone, so that power can exclude it |
| vss | ground | one ground for RF, analog and logic |

## Results

Every figure below comes from the transistor netlists (schematic) with estimated wire loads. No block is drawn or extracted yet. The figures were printed by `signoff run signoff/siewake.toml` in the clean CI run (`.ci/run`) of commit 4a8eb52 on 2026-12-24, at the typical corner and the four extremes of process, supply and temperature. The worst corner is named beside its figure.

| Figure | Specification | tt | Worst of five corners |
|---|---|---|---|
| S21 at 2.44 GHz, high-gain | at least 10 dB | 15.61 dB | 13.35 dB (ss_hot) |
| S21, high-gain, 8 mismatch samples a corner | at least 10 dB | | 13.08 dB (ss_hot) |
| NF at 2.44 GHz, high-gain | at most 4.5 dB | 2.64 dB | 3.69 dB (ss_hot) |
| Worst S11, 2.40 to 2.48 GHz, high-gain | at most -8 dB | -23.5 dB | -12.7 dB (ff_cold) |
| Least mu, 0.1 to 10 GHz, high-gain | at least 1 | 1.012 | 1.006 (ff_cold) |
| S21 at 2.44 GHz, low-power | at least 5 dB | 10.85 dB | 6.35 dB (ss_hot) |
| Worst S11, 2.40 to 2.48 GHz, low-power | at most -8 dB | -25.7 dB | -11.8 dB (ff_cold) |
| Least mu, 0.1 to 10 GHz, low-power | at least 1 | 1.026 | 1.010 (ff_cold) |
| Power, high-gain, buffer excluded | at most 10 mW at tt | 6.89 mW | |
| Power, low-power, buffer excluded (stretch) | at most 3 mW at tt | 2.46 mW | |
| Power-down current, clock running, worse mode | at most 1 uA | 0.006 uA | 0.160 uA (ff_hot) |
| Wake-up to within 1 dB, high-gain | at most 500 ns | 128 ns | 241 ns (ss_cold) |
| Wake-up to within 1 dB, low-power | at most 500 ns | 135 ns | 248 ns (ss_cold) |
| Tone gain of the whole circuit, high-gain, transient | at least 10 dB | 15.52 dB | 13.16 dB (ss_hot) |

The power-down current leaves out the junction leakage of the sequencer's standard cells, whose kit netlists carry no junction areas. The kit's Liberty at ff, 100 C, 1.95 V puts those 33 cells at 0.26 uA (the mean of its leakage states), so the total stays near 0.42 uA. The model's agreement and IIP3, the sequencer's own bench and flow, and the layouts are not built yet and stand in signoff/pending.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below. Each builds a Python environment in build/venv, synthesises the sequencer and draws the core first.

    make tt      # the main job: every bench at the typical corner, on the extracted core
    make test    # the tests: measurement code and the sequencer's sequences

`make signoff` runs the top configuration at every corner, and `.ci/run` is CI itself, which runs every configuration in signoff/. `make layout` draws the core into build/layout/, `make plots` renders doc/layout/, and `make crossings` runs the crossings of the specification's ranges outside CI and writes results/crossings.md.

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. It runs the benches at every corner and holds each figure to the specification, and for each drawn block it runs DRC, LVS and extraction. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45, Yosys with read_slang built in, and Icarus Verilog.
- Magic, Netgen and KLayout, which `signoff` uses for DRC, LVS and extraction, and which `make layout` and `make plots` use for the kit's device generators and the pictures.
- The sky130A kit under `$PDK_ROOT`.
- python3 with venv. numpy, scipy, scikit-rf, gdstk and pytest come from PyPI. Every package that the specification names is served here.

## Where things are

| Folder | Contents |
|---|---|
| ip/ | hand-written SPICE subcircuits, one block a file, the top level, and the wire-estimate settings of each configuration (ip/wires/) |
| layout/ | the gdstk script of the drawn core (one file a block) and its renderer |
| rtl/ | the sequencer in SystemVerilog, its Yosys script and the netlister to SPICE |
| benches/ | ngspice decks of the benches, their shared fixture, post scripts, and the configuration of the crossings |
| siewake/ | measurement code: S-parameters, mu, noise figure, envelope settling |
| sizing/ | gm/ID tables of nfet_01v8 and nfet_01v8_lvt at tt, and their generator |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| results/ | records made outside CI, each with the command that made it |
| tests/ | tests, planted faults and test inputs |
| doc/ | architecture, design review, design failures and the layout pictures |
