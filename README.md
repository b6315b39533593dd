# Siewake

Siewake is a duty-cycled 2.4 GHz low-noise amplifier, hard IP for the receiver of a SKY130 radio. A cascode stage with inductive source degeneration is matched to 50 ohm by a shunt MIM capacitor C_F from the input device's gate to ground, after "The Analysis of Input Power Matching for CMOS RF Low Noise Amplifier Design" (Choi, Oh, Jhon and Shin), Section II, Case B. C_F divides the stage's input resistance g_m*L_s/C_gs by about (1 + C_F/C_gs)^2, so a practical source coil gives the match. A two-step bank of switched MIM units adds C_F in high-gain mode, so the match holds when the bias drops in low-power mode. A current mirror with a bypassed Rf/Cf filter biases the stage, a source follower on its own supply and ground drives the 50 ohm load, and a small clocked sequencer wakes the amplifier from power-down in under 500 ns.

## Block diagram

```
             vdd                                  vdd              vddb
              |                                    |                 |
rfin --Cb--Lg-+--gate--+                      Ld || Ct || Rd          |
   (50 ohm)   |        |                           |                 |
           cf_bank    M1 ==== M2 (cascode) ----- drain ---------- lna_buffer ---- rfout (50 ohm)
           (mode)      |       |                                  |       |
                      Ls      vcas                              vssb   vdd-vss decoupling
                       |
                      vss
iref --> bias_mirror (ratio by mode_b, Rf/Cf low-pass, bypass by byp) --vbias--Rb--> gate
                     (cascode bias) --vcas--> M2 gate, buffer sink cascode
clk, pd, hg --> lna_ctrl (en, en_b, byp, mode, mode_b) --> stage, bank, mirror, buffer
```

| Block | File | Contents | Drawn, area in the CI run of a0b92bb |
|---|---|---|---|
| lna_stage | ip/lna_stage.spice | M1 (144 x 2.5 um nfet_01v8_lvt in four rows with dummies, every finger contacted at both ends), cascode M2, fixed C_F of about 20 fF, DC block Cb, Rb with its bypass, cascode-gate decoupling | 5059 um2 |
| cf_bank | ip/cf_bank.spice | two 50 fF MIM units, each switched to vss by a 22.5 um nfet whose drain is pulled to vss when off | 1057 um2 |
| bias_mirror | ip/bias_mirror.spice | iref switch, wide-swing reference of M1's fingers with two low-power units, each unit on its own island with its own 39 ohm source resistor, cascode bias vcas, Rf/Cf filter and its bypass, power-down clamps | 4956 um2 |
| lna_buffer | ip/lna_buffer.spice | nfet source follower on vddb with a pfet header, cascoded sink of 100 mirror units, 4.4 pF output coupling, all on vssb; the IP's vdd-to-vss decoupling (23.6 pF behind 3.9 ohm) | 11741 um2 |
| lna_ctrl | rtl/lna_ctrl.sv | wake-up and mode sequencer, synthesised by `make ctrl` to 38 sky130_fd_sc_hd cells (13 flip-flops), with kit buffers on en and en_b placed by name | flow only, 2101 um2 die |
| siewake | ip/siewake.spice | top level: blocks, lumped coils (Lg 7.5 nH, Ls 1.3 nH, Ld 2 nH, Q = 10 at 2.44 GHz), tank MIM and damping resistor, route estimates, source route inductance | no |

## Ports

| Port | Direction | Function | Input capacitance |
|---|---|---|---|
| rfin | input | RF input from a 50 ohm source, DC-blocked inside | matched to 50 ohm |
| rfout | output | buffer output, AC-coupled, into a 50 ohm load | |
| iref | input | 50 uA reference current (40 to 60 uA accepted) sunk into the mirror at about 0.6 to 0.8 V, opened in power-down | |
| pd | input | power-down, high is off, asynchronous; hold high while the supplies ramp | 20.3 fF |
| hg | input | mode, high is high-gain, low is low-power, followed with no clock | 7.8 fF |
| clk | input | 32 MHz reference clock of the sequencer | 1.1 fF |
| vdd | supply | stage, mirror, bank, decoupling and logic, 1.62 to 1.98 V | |
| vddb | supply | buffer alone, so that power can exclude it | |
| vss | ground | stage, bank, mirror, decoupling and logic | |
| vssb | ground | buffer alone, bonded on its own so that the output's return current stays off the input's ground | |

The pin capacitances are charge over swing at tt, from benches/pins.sp (`signoff sim benches/records.toml pins --corner tt --samples 0` on commit 3a2ab24, the pins run of `make records`). They leave out the layout parasitics of the sequencer's standard cells, whose kit netlists the bench simulates, so each logic pin loads more on silicon. doc/datasheet.rst is the IP's datasheet, with the sequencing, every figure's source and run, the areas and the main curves, and doc/architecture.rst describes the design.

## Results

The tables below are written by doc/tables.py from the values of the clean CI run (`.ci/run` with an empty HOME) of commit a0b92bb, copied into results/ci/. They give the typical corner and the worst of the four extremes of process, supply and temperature, with its corner. The first table is `signoff run signoff/siewake.toml`, in which lna_stage, cf_bank, bias_mirror and lna_buffer are simulated from their extracted layouts (capacitance only) and the sequencer and the bench drivers from SPICE, with the estimated routes between blocks and to the coils. The second holds the rows of each drawn block's own configuration, which runs DRC (KLayout and Magic), LVS (Magic and Netgen) and extraction on that block and simulates the amplifier with that block extracted and the others from their schematics. lna_stage and cf_bank are extracted there with their resistance. Rows marked as own rows are the project's, with limits from the plan.

<!-- results start -->
<!-- Generated by doc/tables.py from the values of the clean CI run of commit a0b92bb. -->

| Figure | Specification | tt | Worst, where |
|---|---|---|---|
| S21 at 2.44 GHz, high-gain | at least 10 dB | 16.16 dB | 13.57 dB (ss_hot) |
| S21, high-gain, 8 mismatch samples a corner | at least 10 dB | 15.76 dB | 13.19 dB (ss_hot sample 8) |
| NF at 2.44 GHz, high-gain | at most 4.5 dB | 2.68 dB | 3.65 dB (ss_hot) |
| Worst S11, 2.40 to 2.48 GHz, high-gain | at most -8 dB | -20.2 dB | -12.8 dB (ff_cold) |
| Least mu, 0.1 to 10 GHz, high-gain | at least 1 | 1.015 | 1.010 (ff_cold) |
| S21 at 2.44 GHz, low-power | at least 5 dB | 10.77 dB | 7.44 dB (ss_hot) |
| Worst S11, 2.40 to 2.48 GHz, low-power | at most -8 dB | -23.1 dB | -16.7 dB (ff_cold) |
| Least mu, 0.1 to 10 GHz, low-power | at least 1 | 1.029 | 1.018 (ff_cold) |
| Power, high-gain, buffer excluded | at most 10 mW at tt | 5.76 mW |  |
| Power, low-power, buffer excluded (stretch) | at most 3 mW at tt | 2.24 mW |  |
| Power-down current, clock running, worse mode | at most 1 uA | 0.017 uA | 0.017 uA (tt) |
| Wake-up to within 1 dB, high-gain | at most 500 ns | 163 ns | 254 ns (ss_cold) |
| Wake-up to within 1 dB, low-power | at most 500 ns | 165 ns | 237 ns (ss_hot) |
| Tone gain of the whole circuit, high-gain, transient | at least 10 dB | 16.07 dB | 13.41 dB (ss_hot) |
| Model S21 against transistor S21, worse mode | at most 1.0 dB | 0.02 dB | 0.18 dB (ss_hot) |
| IIP3, high-gain, model (stretch) | at least -12 dBm | -6.5 dBm | -6.7 dBm (ss_cold) |
| Worst S11, high-gain, against the plan's budget | own row: at most -10 dB | -20.2 dB | -12.8 dB (ff_cold) |
| Worst S11, low-power, against the plan's budget | own row: at most -10 dB | -23.1 dB | -16.7 dB (ff_cold) |
| NF, high-gain, iref 40 and 60 uA, ss_hot and ff_cold | own row: at most 4.5 dB |  | 3.94 dB (ss_hot iref_bench=40u) |
| S21, low-power, iref 40 and 60 uA, ss_hot and ff_cold | own row: at least 5 dB |  | 5.30 dB (ss_hot iref_bench=40u) |
| S21, high-gain, 1 nH on vdd and 0.5 nH on each ground | own row: at least 10 dB | 15.77 dB | 13.20 dB (ss_hot l_pkg_vdd=1n l_pkg_vss=0.5n) |
| NF, high-gain, with the package | own row: at most 4.5 dB | 2.77 dB | 3.77 dB (ss_hot l_pkg_vdd=1n l_pkg_vss=0.5n) |
| Worst S11, high-gain, with the package | own row: at most -8 dB | -22.2 dB | -20.1 dB (ff_cold l_pkg_vdd=1n l_pkg_vss=0.5n) |
| Least mu, 1 to 10 GHz, high-gain, with the package | own row: at least 1.2 | 1.520 | 1.401 (ff_cold l_pkg_vdd=1n l_pkg_vss=0.5n) |
| S21 with the package against the ideal supply, high-gain | own row: within 0.5 dB | -0.40 dB | -0.44 to 0.14 dB |
| S21, low-power, with the package | own row: at least 5 dB | 10.55 dB | 7.22 dB (ss_hot l_pkg_vdd=1n l_pkg_vss=0.5n) |
| Worst S11, low-power, with the package | own row: at most -8 dB | -20.2 dB | -18.2 dB (ff_hot l_pkg_vdd=1n l_pkg_vss=0.5n) |
| Least mu, 1 to 10 GHz, low-power, with the package | own row: at least 1.2 | 1.643 | 1.470 (ss_hot l_pkg_vdd=1n l_pkg_vss=0.5n) |
| S21 with the package against the ideal supply, low-power | own row: within 0.5 dB | -0.21 dB | -0.30 to 0.24 dB |
| hg edge one cycle after the release, to within 1 dB, both ways | own row: at most 250 ns | 61 ns | 111 ns (ss_cold hg_rising=1) |
| M1's current, high-gain | own row: 2.45 to 3.67 mA | 3.15 mA | 3.04 to 3.37 mA |
| Buffer sink current, high-gain | own row: 4.31 to 6.47 mA | 4.76 mA | 4.64 to 4.96 mA |
| Model reflection coefficient against the transistors', worse mode | own row: at most 0.05 | 0.002 | 0.005 (ff_hot) |

| Figure | Specification | tt | Worst, where |
|---|---|---|---|
| lna_stage, RC-extracted: NF, high-gain | at most 4.5 dB | 3.07 dB | 4.14 dB (ss_hot) |
| lna_stage, RC-extracted: NF, high-gain, against the plan's budget | own row: at most 4.2 dB | 3.07 dB | 4.14 dB (ss_hot) |
| lna_stage, RC-extracted: NF, high-gain, iref 40 uA | own row: at most 4.5 dB | 3.28 dB | 4.44 dB (ss_hot iref_bench=40u) |
| lna_stage, RC-extracted: worst S11, high-gain | own row: at most -10 dB | -21.4 dB | -12.9 dB (ff_cold) |
| lna_stage, RC-extracted: worst S11, low-power | own row: at most -10 dB | -22.3 dB | -16.2 dB (ff_cold) |
| lna_stage, RC-extracted: S21, low-power | own row: at least 5 dB | 10.64 dB | 7.31 dB (ss_hot) |
| cf_bank, RC-extracted: worst S11, high-gain | at most -8 dB | -15.5 dB | -10.8 dB (ff_cold) |
| cf_bank, RC-extracted: NF, high-gain, against the plan's budget | own row: at most 4.2 dB | 2.56 dB | 3.44 dB (ss_hot) |
| cf_bank, RC-extracted: NF, high-gain, iref 40 uA | own row: at most 4.5 dB | 2.73 dB | 3.65 dB (ss_hot iref_bench=40u) |
| bias_mirror, extracted: S21, low-power | at least 5 dB | 12.45 dB | 9.86 dB (ff_hot) |
| lna_buffer, extracted: S21, high-gain | at least 10 dB | 16.60 dB | 14.05 dB (ss_hot) |

<!-- results end -->

In that run lna_stage, cf_bank, bias_mirror and lna_buffer ended SIGNOFF PASS, and every one of siewake's 48 rows was met. siewake ended SIGNOFF OPEN with only the planted bank-select fault open, which stands in signoff/pending as a listed miss: the design no longer shows it as a failure. The other two planted faults were caught: the source coil typed as 3.1 nH fails the model's agreement, and the count released one state early fails the logic bench. The sequencer's flow routed it with no violation, 28.83 ns of setup slack and 0.185 ns of hold slack at the slow and fast corners with a 5% derate, on a 2101 um2 die, with no slew, capacitance or fanout violation.

The same CI run then simulated sp_hg, sp_lp and supply with every block from its schematic, which carries the drawn diffusion-length stress that the extraction leaves out, and every row held there; the package shift, the row with the least margin, read -0.21 to 0.41 dB in high-gain mode and -0.12 to 0.45 dB in low-power mode (own row: within 0.5 dB). Magic's antenna check found no violation in the four drawn blocks. The run ended with exit 0 after 2963 s, over the half-hour that CI should take here: siewake's rows took 2568 s and its planted faults 364 s, with the drawn blocks, the stand-in and the antenna check beside them on two cores. The sign-off's DRC leaves antenna rules out, and its density rules run only on cells marked as finished tiles, so density was not checked.

The four drawn blocks add up to 22813 um2. doc/layout/ has a picture of each. The crossings of the specification's ranges in results/crossings.md were run by `make crossings` before the buffer was drawn. results/records.md and doc/plots/ come from `make records` on the circuit of commit 3a2ab24, which differs from the CI run's only in the drawing of the buffer's decoupling (three rows of 20 um fingers in place of twelve rows of 5 um, with the same gate area); that record lists every command with its exit status, and those that it marks as not run (among them the transients with the package) were left out for time.

Known limits of these figures:

- The whole-circuit runs extract capacitance only. Resistance adds 0.46 dB of NF to lna_stage at ss_hot (RC against capacitance-only extraction of the same layout), more than the plan's 0.2 dB, and the blocks' own noise rows, which carry it, are met.
- The extraction gives no diffusion-length stress (sa, sb, sd). The schematic runs carry it.
- Mismatch moves M1's current by about 10% (one sigma), more than the corners do. S21 with mismatch is held at every corner.
- S21 with the package moves by up to 0.45 dB against the ideal supply (CI run of a0b92bb), down at the slow corners on the extracted core (-0.44 dB at ss_cold) and up at the fast corners on the schematics (0.45 dB at ff_cold), so the 0.5 dB row has about 0.05 dB of margin at both ends; the 3.9 ohm damping resistor centres the two, and moves both ends the same way, so it does not narrow the spread, whose cause has not been found (doc/failures.rst).
- The package rows put 1 nH on vdd and 0.5 nH on each of vss and vssb. vddb has no package wire in any run and no decoupling to vssb inside the IP, and must stay within 0.2 V above vdd in power-down.
- The power-down current leaves out the junction leakage of the sequencer's standard cells, whose kit netlists carry no junction areas, and the clock buffers that the flow adds. It is the mean over 1 us windows with the clock running, which in the CI run of a0b92bb differ by up to 0.017 uA within one run, so the order of the corners (tt above ff_hot) means nothing against the 1 uA row (doc/datasheet.rst).

signoff/pending lists what stays open, with its reasons, and doc/datasheet.rst states every figure with its source.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below. Each builds a Python environment in build/venv, synthesises the sequencer and draws the core first.

    make tt      # the main job: every bench at the typical corner, on the extracted core
    make test    # the tests: measurement code and the model's equations

`make signoff` runs the top configuration at every corner, and `.ci/run` is CI itself, which runs every configuration in signoff/, the schematic stand-in for diffusion-length stress and `make antenna`. `make layout` draws the four blocks into build/layout/, `make plots` renders doc/layout/, `make antenna` runs Magic's antenna check on every drawn block, `make crossings` runs the crossings of the specification's ranges outside CI and writes results/crossings.md, and `make records` runs the long records outside CI and writes results/records.md and the datasheet's plots in doc/plots/ (`benches/records.sh NAME...` runs some of its commands again, into the same record of the same circuit). `doc/tables.py --take CLONE` copies the values of a CI run in a clone into results/ci/ and writes the results tables of this page and the datasheet from them.

The sequencer's own testbench and reset test run in Icarus as the sign-off's logic bench (`signoff sim signoff/siewake.toml logic`), and its flow as the flow bench. The flow places and routes build/ctrl/lna_ctrl.v, the Yosys netlist of `make ctrl`, and every transistor-level transient simulates the same netlist written as SPICE (build/ctrl/lna_ctrl.spice). Clock-tree synthesis adds clock buffers on gclk after the clock gate, which the transients leave out.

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
| layout/ | the gdstk scripts of the drawn blocks (one file a block), the antenna check and the renderer |
| rtl/ | the sequencer in SystemVerilog, its Yosys script and the netlister to SPICE |
| benches/ | ngspice decks of the benches, their shared fixture, post scripts, the model and logic benches, and the configurations run outside CI (crossings, records, mode change) |
| siewake/ | the model of the amplifier, the model bench's block runs, and the measurement code: S-parameters, mu, noise figure, envelope settling, two-tone IM3 |
| flow/ | the sequencer's stock OpenROAD flow: configuration, constraints and the bench script |
| sizing/ | gm/ID tables of nfet_01v8 and nfet_01v8_lvt at tt, and their generator |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| results/ | records made outside CI, each with the command that made it, and the values of the CI run that the results tables quote (results/ci/) |
| tests/ | tests, planted faults and test inputs |
| doc/ | datasheet, architecture, design review, design failures, the layout pictures, the datasheet's plots and the results tables' writer |
