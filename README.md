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
| lna_ctrl | rtl/lna_ctrl.sv | wake-up and mode sequencer, synthesised by `make ctrl` to 33 sky130_fd_sc_hd cells, with kit buffers on en and en_b placed by name |
| siewake | ip/siewake.spice | top level: blocks, lumped coils (Q = 10 at 2.44 GHz), tank MIM and damping resistor, wire-load estimates, source route inductance |

## Ports

| Port | Direction | Function | Input capacitance |
|---|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC-blocked inside | matched to 50 ohm |
| rfout | output | buffer output, AC-coupled, into a 50 ohm load | |
| iref | input | 50 uA reference current (40 to 60 uA accepted) sunk into the mirror at about 0.6 to 0.8 V, opened in power-down | |
| pd | input | power-down, high is off, asynchronous | 16.2 fF |
| hg | input | mode, high is high-gain, low is low-power | 4.9 fF |
| clk | input | 32 MHz reference clock of the sequencer | 1.1 fF |
| vdd | supply | stage, mirror, bank and logic, 1.62 to 1.98 V | |
| vddb | supply | buffer alone, so that power can exclude it | |
| vss | ground | one ground for RF, analog and logic | |

The pin capacitances are charge over swing at tt (benches/pins.sp, run by `make records`). doc/datasheet.rst is the IP's datasheet, with the sequencing, every figure's source and run, the areas and the main curves.

## Results

The figures below were printed by the clean CI run (`.ci/run`, 997 s) of commit ee000a6 on 2026-12-24, at the typical corner and the four extremes of process, supply and temperature. The extracted columns come from `signoff run signoff/siewake.toml`, in which lna_stage, cf_bank and bias_mirror are simulated from their extracted layouts (capacitance only) and lna_buffer, the sequencer and the bench drivers from SPICE, with the estimated routes between blocks and to the coils. The schematic column comes from the same CI run's `signoff sim ... --schematic`, in which every block is a schematic with estimated wire loads and the drawn sa, sb and sd, which the extraction leaves out. The worst corner is named beside its figure.

| Figure | Specification | tt, extracted | Worst of five, extracted | Worst of five, schematic |
|---|---|---|---|---|
| S21 at 2.44 GHz, high-gain | at least 10 dB | 16.26 dB | 13.86 dB (ss_hot) | 14.44 dB (ss_hot) |
| S21, high-gain, 8 mismatch samples a corner | at least 10 dB | | 13.10 dB (ss_hot) | |
| NF at 2.44 GHz, high-gain | at most 4.5 dB | 2.83 dB | 3.87 dB (ss_hot) | 3.62 dB (ss_hot) |
| Worst S11, 2.40 to 2.48 GHz, high-gain | at most -8 dB | -21.6 dB | -16.2 dB (ss_hot) | -15.1 dB (ff_cold) |
| Least mu, 0.1 to 10 GHz, high-gain | at least 1 | 1.013 | 1.009 (ff_cold) | 1.009 (ff_cold) |
| S21 at 2.44 GHz, low-power | at least 5 dB | 11.49 dB | 8.69 dB (ss_hot) | 9.50 dB (ss_hot) |
| Worst S11, 2.40 to 2.48 GHz, low-power | at most -8 dB | -19.6 dB | -17.9 dB (ss_hot) | -17.4 dB (ff_cold) |
| Least mu, 0.1 to 10 GHz, low-power | at least 1 | 1.023 | 1.015 (ff_cold) | 1.016 (ff_cold) |
| Power, high-gain, buffer excluded | at most 10 mW at tt | 5.58 mW | | |
| Power, low-power, buffer excluded (stretch) | at most 3 mW at tt | 2.21 mW | | |
| Power-down current, clock running, worse mode | at most 1 uA | 0.006 uA | 0.016 uA (ff_hot) | |
| Wake-up to within 1 dB, high-gain | at most 500 ns | 159 ns | 251 ns (ss_cold) | |
| Wake-up to within 1 dB, low-power | at most 500 ns | 159 ns | 235 ns (ss_cold) | |
| Tone gain of the whole circuit, high-gain, transient | at least 10 dB | 16.17 dB | 13.69 dB (ss_hot) | |
| M1's current, high-gain (own row: within 20% of tt) | | 3.05 mA | 2.92 to 3.29 mA | |
| Buffer sink current, high-gain (own row: within 20% of tt) | | 5.38 mA | 5.12 to 5.74 mA | |
| Model S21 against transistor S21, worse mode | at most 1.0 dB | 0.14 dB | 0.24 dB (ss_cold) | |
| IIP3, high-gain, model (stretch) | at least -12 dBm | -5.4 dBm | -5.8 dBm (ss_cold) | |
| rfout step at the pd edge (no row) | | 355 mV | 428 mV (ff_cold) | |

At both ends of the accepted reference current (40 and 60 uA) at ss_hot and ff_cold, the extracted core gives high-gain S21 of at least 13.02 dB, NF of at most 4.13 dB and S11 of at most -14.9 dB, and low-power S21 of at least 6.77 dB and S11 of at most -16.7 dB (all at ss_hot with 40 uA).

Each drawn block also has its own configuration, which runs DRC (KLayout and Magic), LVS (Magic and Netgen) and extraction on that block and simulates its row with the other blocks from their schematics. All three ended SIGNOFF PASS in the same CI run.

| Block | Area | Row, with the block extracted | tt | Worst of five |
|---|---|---|---|---|
| lna_stage | 4887 um2 | NF at 2.44 GHz, high-gain, at most 4.5 dB | 2.90 dB | 3.99 dB (ss_hot) |
| cf_bank | 1067 um2 | worst S11, high-gain, at most -8 dB | -28.4 dB | -15.2 dB (ff_cold) |
| bias_mirror | 3395 um2 | S21 at 2.44 GHz, low-power, at least 5 dB | 12.68 dB | 10.10 dB (ff_hot) |

The sequencer's own rows were met in the same run: its self-checking testbench ran with no failed check and its reset test left no output unknown, and the flow routed it with no violation, 28.69 ns of setup slack and 0.214 ns of hold slack at the slow and fast corners with a 5% derate, on a 1766 um2 die. Both planted faults that target them were caught: the source coil typed as 3.1 nH fails the model's agreement, and the count released one state early fails the logic bench.

The three blocks add up to 9349 um2. doc/layout/ has a picture of each. The crossings of the specification's ranges (slow transistors at 1.98 V, fast ones at 1.62 V, passives against transistors) and the wake-up with 40 uA of iref at ss_cold were run outside CI by `make crossings`, and results/crossings.md holds them. Every row was met there.

Known limits of these figures:

- The extraction gives no diffusion-length stress (sa, sb, sd), so the extracted runs see M1 and the mirror's units without it. The schematic column carries it.
- M1's gate resistance is not simulated, because the extraction is capacitance only. Worked by hand from the drawn straps, spines, vias and contacts it is about 3.7 ohm, and a schematic run at ss_hot with that resistor added raised NF by 0.13 dB.
- Mismatch moves M1's current by about 10% (sigma 0.31 mA in 24 samples at tt, schematic), more than the corners do. S21 with mismatch is held at every corner.
- The power-down current leaves out the junction leakage of the sequencer's standard cells, whose kit netlists carry no junction areas, and the three clock buffers that the flow adds. The kit's Liberty at ff, 100 C, 1.95 V puts the 33 cells and the three buffers at 0.28 uA, so the total stays under about 0.3 uA.
- The model's IIP3 reads about 1.4 dB above a two-tone transistor run at tt (-5.4 against -6.8 dBm with -30 dBm tones), and its NF 0.2 to 0.3 dB above the transistors'. results/records.md holds both.

signoff/pending still holds the two items where the extraction itself falls short and the planted bank-select fault that the current design no longer shows as a failure. The long records outside CI (`make records`) are in results/records.md, and doc/datasheet.rst states every figure with its source.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below. Each builds a Python environment in build/venv, synthesises the sequencer and draws the core first.

    make tt      # the main job: every bench at the typical corner, on the extracted core
    make test    # the tests: measurement code and the model's equations

`make signoff` runs the top configuration at every corner, and `.ci/run` is CI itself, which runs every configuration in signoff/. `make layout` draws the core into build/layout/, `make plots` renders doc/layout/, `make crossings` runs the crossings of the specification's ranges outside CI and writes results/crossings.md, and `make records` runs the long records outside CI and writes results/records.md and the datasheet's plots in doc/plots/.

The sequencer's own testbench and reset test run in Icarus as the sign-off's logic bench (`signoff sim signoff/siewake.toml logic`), and its flow as the flow bench. The flow places and routes build/ctrl/lna_ctrl.v, the Yosys netlist of `make ctrl`, and every transistor-level transient simulates the same netlist written as SPICE (build/ctrl/lna_ctrl.spice). Clock-tree synthesis adds three clkbuf_2 on gclk after the clock gate, which the transients leave out.

The project needs these tools on the machine:

- `signoff`, the project's sign-off command. It runs the benches at every corner and holds each figure to the specification, and for each drawn block it runs DRC, LVS and extraction. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45, Yosys with read_slang built in, and Icarus Verilog.
- OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME`, for the sequencer's flow.
- Magic, Netgen and KLayout, which `signoff` uses for DRC, LVS and extraction, and which `make layout` and `make plots` use for the kit's device generators and the pictures.
- The sky130A kit under `$PDK_ROOT`.
- python3 with venv. numpy, scipy, scikit-rf, gdstk, matplotlib and pytest come from PyPI. Every package that the specification names is served here.

## Where things are

| Folder | Contents |
|---|---|
| ip/ | hand-written SPICE subcircuits, one block a file, the top level, and the wire-estimate settings of each configuration (ip/wires/) |
| layout/ | the gdstk script of the drawn core (one file a block) and its renderer |
| rtl/ | the sequencer in SystemVerilog, its Yosys script and the netlister to SPICE |
| benches/ | ngspice decks of the benches, their shared fixture, post scripts, the model and logic benches, and the configurations run outside CI (crossings, records, mode change) |
| siewake/ | the model of the amplifier, the model bench's block runs, and the measurement code: S-parameters, mu, noise figure, envelope settling, two-tone IM3 |
| flow/ | the sequencer's stock OpenROAD flow: configuration, constraints and the bench script |
| sizing/ | gm/ID tables of nfet_01v8 and nfet_01v8_lvt at tt, and their generator |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| results/ | records made outside CI, each with the command that made it |
| tests/ | tests, planted faults and test inputs |
| doc/ | datasheet, architecture, design review, design failures, the layout pictures and the datasheet's plots |
