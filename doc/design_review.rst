Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the
specification and the plan. They worked cases by hand and with the kit's model
and Liberty files, and ran no simulation. A second reading of the plan added two
cases (S1 and S2), which were then run on the circuits. Once the circuits
changed the plan, the plan as built (the Architecture page) went to one more
reader with only the specification. That reader simulated a copy of the
amplifier of its own making with the kit's devices, not the project's netlists,
and its findings are P1 to P5. The landed circuit was then read and run by
single benches at the corners and at the crossings of the specification's
ranges (L1 to L4 are its repairs to the analog blocks, L5 and L6 to the
sequencer's drive and the wake-up bench, and one more case covers a mode change
while awake). The repairs changed
the bias, and the changed plan went to another reader with only the
specification and the plan, who again built a copy of its own (Q1 to Q5).
The sequencer's drivers and the model changed the plan once more, and a fresh
reader with only the specification and the plan worked its cases by hand and
with the kit's Liberty and single-device runs (T1 to T6).
The drawn core was then run from a clean clone and read side by side for its
layout and extraction, its circuit off the nominal bench, and its model, logic
and documents (D1 to D13). The plan for the next work was reviewed by a reader
who had no part in it, with a lumped phasor model of the tank and supply
(G1 to G5; G1, G3 and G5 belong to the gain steps and are not built yet).
The repairs of D1 to D13 gave the buffer its own ground and moved the supply
decoupling, and the plan as built went to one more fresh reader with only the
specification and the plan, who built lumped copies of the buffer, the package
and the bias from the plan's sizes and ran them with the kit's devices
(V1 to V7).

The table keeps each finding with its failing case, its severity, the fix and
what covers it now. The failing cases are as each reader found them. The
project's figures in the fix column are from the schematic unless they say
extracted, and device figures, such as a switch's resistance or a bias
current, come from single-bench runs made while the blocks were sized. The
README gives the rows' figures and the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot with pd high and the clock running, an unnamed clock gate
       (dlclkp_1 0.51 uA, a clkbuf_4 ahead of it 1.24 uA, a gate with clk on an
       inverting pin 0.17 to 0.31 uA) plus flip-flop leakage reaches 1.02 to
       1.36 uA against 1 uA.
     - high
     - clk enters through one sky130_fd_sc_hd__and2_1 instantiated by name
       (``clock_gate``), clk on A and the inverted pd on B, nothing ahead of it.
     - supply bench at every corner (row ipd), clock running through
       power-down. The kit's standard-cell SPICE has no junction areas, so the
       bench leaves out the cells' junction leakage. The kit's Liberty at ff,
       100 C, 1.95 V sums the sequencer's 33 cells and the flow's three clock
       buffers to 0.28 uA, which the 1 uA limit still holds with the
       0.016 uA that the bench reads at ff_hot on the extracted core (clean
       CI run of commit ee000a6).
   * - R2
     - The configuration of kind models simulates whatever netlist it names, so
       an open via in a drawn block would still pass every RF row.
     - high
     - Each drawn block gets a kind-analog configuration and its layout key.
     - signoff/lna_stage.toml, signoff/cf_bank.toml and
       signoff/bias_mirror.toml (DRC, LVS, extraction and one row each at
       every corner), and the layout keys in signoff/siewake.toml, so every
       row there runs on the extracted core. A drain strip's missing via in
       cf_bank (tests/faults/bank_drain_via_missing.patch) fails LVS.
   * - R3
     - The follower's gate sits at vdd through Ld, so after power-down entry it
       keeps charging its output, 0.31 uA at 1 us at 85 C.
     - medium
     - lna_buffer has a pfet header on vddb opened by en_b and a clamp on the
       follower's source. The supply bench reads ipd 3 to 5 us after the edge and
       prints the slope over the window.
     - supply bench at every corner (ipd_ua, ipd_slope_na_per_us).
   * - R4
     - A 0.35 ns pd pulse clamps the bias without setting byp, and an hg edge
       just before release leaves a step that settles through Rf*Cf.
     - medium
     - byp is the OR of pd and the register ``byp_q``, and every pd pulse and
       every hg edge restarts the count.
     - The logic bench (tests/cases/lna_ctrl_tb.sv against its own reference
       model, pulses down to 10 ps and hg edges at every cycle of the count)
       and, at transistor level, benches/pd_pulse.sp in ``make records``.
   * - R5
     - One wake run with both modes takes about 15 min a corner, and CI about
       40 min.
     - medium
     - One wake bench a mode, 650 ns at a 10 ps step, final level and drift
       printed, no fault aimed at the wake rows.
     - CI's log prints its time.
   * - R6
     - An instance temperature on the source makes ngspice count noise at
       317 K, so a true 3.2 dB reads 3.00 or 3.39 dB.
     - medium
     - Noiseless source and load, NF = 1 + S_out/(abs(H)^2 4 k T0 50) with
       T0 = 290 K.
     - tests/test_measure.py: a matched pad of loss 2 at 85 C reads 3.49 dB
       through ngspice and the same code.
   * - R7
     - An AC run sees no clock edge, so the byp register takes any state, and
       with byp high S21 moves by about 0.2 dB.
     - low
     - sp_hg, sp_lp and the wake benches' final-level run set the register's
       latch released by .nodeset. The post scripts refuse a run where byp is
       not low.
     - sp_hg, sp_lp, wake_hg, wake_lp at every corner, and
       tests/test_measure.py, where a byp level above a tenth of the supply
       must fail.
   * - R8
     - A 1 kohm Rb bypass in series with Cf costs 1.1 dB while closed, so the
       tone first comes within 1 dB at release.
     - low
     - The bypass switch is at least 4 kohm (4.7 kohm at ff, -40 C).
     - wake_hg and wake_lp at every corner.
   * - R9
     - C_F raises M1's share of the noise factor by (1 + C_F/C_gs)^2, which the
       budget left out.
     - low
     - Budget with the k^2 factor, adding noise factors.
     - sp_hg at every corner (row nf_hg, worst at ss_hot).
   * - R10
     - The 11.5% MIM spread moves the high-gain resonance from 2.33 to
       2.64 GHz, so S11 budgeted on the real part alone is wrong at the band
       edges.
     - low
     - S11 is taken over the whole band with each corner's reactance.
     - sp_hg and sp_lp at every corner (rows s11_hg and s11_lp).
   * - R11
     - Ld of 4 nH gives about 27.6 dB of S21, which overdrives the follower.
     - low
     - Ld of 2 nH with a 400 ohm res_high_po across the tank holds S21 near
       16 dB at tt. The buffer runs 5 mA on vddb.
     - sp_hg. The model bench prints IIP3 with the follower's third order
       and compression with the sink's limit (row iip3_hg).
   * - S1
     - At ss_cold the wake bench took its final level in the last 150 ns
       while the 1 us filter was still settling, so a slow wake-up could pass.
     - medium
     - The wake benches take the final level from an AC run at the settled
       awake operating point, with byp released, and measure the 1 dB band
       from it. A run whose envelope never enters the band fails.
     - wake_hg and wake_lp at every corner; the gap between the transient's
       last 150 ns and that level is held by the rows wake_gap_hg and
       wake_gap_lp.
   * - S2
     - Wire estimates sat on the drawn blocks' ports and would vanish from the
       extracted runs, with them the gate route between Lg, lna_stage and
       cf_bank (40 fF moves a low-power corner from -8.1 to -6.7 dB).
     - medium
     - ip/siewake.spice splits each estimate into wiring inside a block
       (scaled by that block's parameter, zero once drawn) and routes between
       blocks and to the coils, which stay in every run.
     - Every run of signoff/siewake.toml, with the three blocks extracted
       and their inner estimates at zero (ip/wires/core_drawn.spice), keeps
       the routes. Each block's own configuration keeps the other blocks'
       inner estimates too.
   * - P1
     - The plan did not say what the reference does in power-down. An ideal
       47.5 uA source into the open iref switch at ff, 85 C drove its drain to
       54 V, and with the source tied to vdd ipd would read 47.5 uA.
     - medium
     - None needed in the IP. The benches feed iref from a pfet mirror on its
       own supply, so in power-down its output rises to that supply and the
       current stops. The supply bench counts the current into the pin in
       ipd.
     - supply bench at every corner (ipd, 0.015 uA at ff_hot, extracted core).
   * - P2
     - The MIM spread with its edge term (-11.6 to +12.2%) moves the tank by
       -4.7 to +5.5% and costs up to 1.4 dB at 2.44 GHz, over the 1 dB that
       the plan budgeted. Low-power S21 at ss_hot is then within 1 dB of its
       limit.
     - low
     - Budget corrected to 1.4 dB. Low-power S21 at ss_hot is the tightest row
       and stays printed at every corner.
     - sp_lp at every corner (row s21_lp, 6.35 dB at ss_hot).
   * - P3
     - M1's current spreads from about 2.7 mA at ss_cold to 6 to 7 mA at
       ff_cold, so the match moves most at ff, -40 C, where the reader's copy
       broke the -10 dB budget rows (-9.6 and -9.1 dB).
     - low
     - On the project's circuits ff_cold gives -12.7 dB (high-gain) and
       -11.8 dB (low-power). A reference that tracks the supply less is left
       to the closing of the corners.
     - sp_hg and sp_lp at every corner (rows s11_budget_hg and s11_budget_lp).
   * - P4
     - In a two-tone run of the reader's copy the follower sets IIP3 (about
       -12 dBm at the output, -4 dBm at the tank), so a model of M1 alone
       would read about 8 dB too high.
     - low
     - The model bench runs the follower alone with two tones at its input
       and adds its third order to M1's. At tt the follower's part is
       -4.4 dBm and M1's +1.2 dBm, for -5.4 dBm in all (``make records``).
       Compression takes the sink current's limit.
     - The model bench at every corner (row iip3_hg), and the transistor
       two-tone run at tt in ``make records``. On the drawn circuit of
       commit 3a2ab24 the model reads -6.5 dBm at tt and the two-tone run on
       the extracted core -8.1 dBm with tones of -30 dBm, 1.6 dB lower.
   * - P5
     - A stand-in with 29 cells and the tone took 64 s of CPU for 200 ns, so
       ten 800 ns wake runs cost at least 43 CPU minutes.
     - medium
     - The corners run in parallel. Ten wake runs on eight cores put two of
       them in series, and with 800 ns runs the clean CI run took 1899 s. The
       wake runs are now 650 ns long and use KLU, as does the supply bench,
       and the next clean CI run took 1305 s. CI prints its time.
     - CI's log.

   * - L1
     - M1's bias followed the supply. For one 50 uA reference, M1 carried
       2.94 mA at ss_cold and 5.85 mA at ff_cold (3.85 mA at tt), and the
       buffer's sink 3.7 to 7.8 mA. The diode sat at Vds = Vgs, M1 at vdd
       less M2's Vgs, and drain-induced barrier lowering at L = 0.15 um did
       the rest.
     - high
     - A wide-swing cascode mirror: the reference unit sits under a cascode
       on the same vcas as M2, and the sink under one of its own. In the
       clean CI run of commit 0cc15fe (extracted core), M1 carries 2.92 to
       3.29 mA and the sink 5.12 to 5.74 mA over the five corners.
     - supply bench at every corner, rows stage_current and sink_current
       (within 20% of 3.05 and 5.39 mA, the extracted core's typical
       values).
   * - L2
     - No netlist gave sa, sb or sd, so diffusion-length stress was in no
       run. With edge values, M1 rose from 3.85 to 5.16 mA at tt and
       low-power S11 at ff_cold to -9.97 dB.
     - high
     - Two dummies at each end of M1's rows, of the mirror's row and of the
       bank's switch row, the drawn sa, sb and sd in the schematics, and the
       ratio set from runs with them (M1 3.24 mA at tt in the schematic's
       operating point).
     - The schematic runs carry the drawn values. Magic's extraction gives no
       sa, sb or sd, so the extracted runs model no stress. That stands in
       the pending list as a 'tool:' row, and CI runs sp_hg and sp_lp on the
       schematics with the drawn values at every corner as the stand-in.
   * - L3
     - Low-power S21 at ss_hot held only down to -14% of reference current
       (6.36 dB at 50 uA, 4.52 dB at 40 uA).
     - medium
     - The IP accepts 50 uA within 20%. The low-power ratio is now 3 units
       against 4, and the mirror no longer loses current at the slow corner.
       At ss_hot and 40 uA, low-power S21 reads 6.77 dB on the extracted
       core and 7.66 dB on the schematic (clean CI run of commit 0cc15fe).
     - rows s21_hg_iref, nf_hg_iref, s11_hg_iref, s21_lp_iref and
       s11_lp_iref at 40 and 60 uA, ss_hot and ff_cold.
   * - L4
     - No run carried the inductance of the route from M1's source to Ls
       and the coil's return. 0.2 nH moved low-power S11 at ff_cold from
       -11.78 to -10.48 dB.
     - medium
     - 0.2 nH in the routes between blocks (``l_source_route``), kept in
       every run, and Ls cut from 1.5 to 1.3 nH. In the clean CI run of
       commit 0cc15fe worst S11 is -16.2 dB (high-gain) and -17.9 dB
       (low-power) on the extracted core, and -15.1 and -17.4 dB on the
       schematic.
     - sp_hg and sp_lp at every corner (rows s11_hg, s11_lp and the -10 dB
       budget rows).
   * - L5
     - The pd pin drove en_b, about 1 pF of analog gates (the buffer's 300 um
       header, the vcas feed switch and three clamps), through a buf_2 that
       synthesis inserted, and en, the reference switch of about 0.2 pF,
       through another buf_2 at its capacitance limit at the slow corner.
     - medium
     - en_b comes from a buf_8 and en from a buf_4, both placed by name in
       the RTL and kept by the flow. The pd pin sees 20.3 fF, hg 7.8 fF and
       clk 1.1 fF at tt (charge over swing). Pulses at the pd pin of 0.05 to
       0.5 ns at tt, ss_cold and ff_hot either leave vbias within 0.05 mV or
       set byp (both from ``make records`` at 3a2ab24).
     - The flow's check of the kept cells, benches/pins.sp and
       benches/pd_pulse.sp in ``make records``, and the wake and supply
       benches, which run the new netlist.
   * - L6
     - rfout steps by about 270 mV into 50 ohm at the pd edge, and no bench
       printed it.
     - low
     - The wake benches print the step as glitch_mv, the peak of rfout
       averaged over one period of the tone. The faster en_b edge of L5 made
       it 354.5 mV at tt, high-gain and low-power alike (``make records`` at
       ee000a6); on the drawn buffer the CI run of commit 3a2ab24 read
       360.9 mV at tt and 280.0 to 437.9 mV over the corners. The datasheet
       states it. It lasts about 1 ns.
     - wake_hg and wake_lp at every corner print glitch_mv, with no row.
   * - Mode change
     - No bench toggled hg while awake.
     - low
     - benches/mode_lp_hg.sp and mode_hg_lp.sp wake the amplifier, toggle hg at
       490 ns and time the tone's entry into 1 dB of the new mode's AC level.
       The sequencer set byp 79 ns after the edge, and the tone settled in
       136 to 206 ns at tt and ss_cold, both ways (``make records`` at
       ee000a6, before byp was set from the moment the mode changes, D7).
       The record of commit 3a2ab24 left them out for time.
     - ``make records`` (rows at most 500 ns and the final gap within
       0.5 dB in benches/mode_change.toml), outside CI.
   * - Q1
     - The changed plan went to one more reader with only the specification
       and the plan, who built a copy of the amplifier with the kit's devices.
       With the weak diode at W/L = 1, as the plan then said, M1 kept only
       0.13 V of Vds at ss, -40 C, 1.62 V and left saturation at ss, 85 C
       with 60 uA of iref, which cost 1.5 dB of S21 against a higher vcas.
     - medium
     - The circuit's diode is now W = 1 um, L = 1.3 um on a 15 kohm feed
       (see Q4), and the plan says so. M1 keeps at least 68 mV above Vdsat,
       the sink 39 mV and the reference cascode 37 mV over the five corners
       and 40 to 60 uA (operating points of the schematic). The margins
       still trade against each other with vdd, because the feed is a
       resistor; a feed from a copy of iref would end that and is not
       built.
     - sp_hg and sp_lp at every corner and at both ends of iref.
   * - Q2
     - The reference unit is two 2.5 um fingers, so mismatch alone moves M1's
       current by about 10% (the reader's 24 samples at tt: sigma 8.3%, one
       sample at +21.6%), past the 20% band that the plan gave the corners.
     - medium
     - No change to the circuit. The rows on M1's and the sink's current hold
       the corners without mismatch, and S21 with mismatch is its own row at
       every corner. The project's own 24 samples at tt (schematic) gave
       3.30 mA with a sigma of 0.31 mA, and the plan states it.
     - s21_hg_mismatch (8 samples at each corner).
   * - Q3
     - The buffer's sink cascode shared vcas with M2. Its drain is the output
       node, so its Cgd put the output swing on M2's gate: S12 of -47 dB
       against -57 dB with a separate gate, and up to 4.3 dB on S11 at
       ff, -40 C in the reader's copy.
     - low
     - The sink cascode takes vcas through 10 kohm and 1 pF.
     - sp_hg and sp_lp at every corner.
   * - Q4
     - The plan said vcas comes up in a few tens of nanoseconds. 45 kohm on
       2 pF gives about 100 ns, and until then M2 and the reference cascode
       carry nothing, so vcas sets the wake-up at the slow corner. The
       reader's copy still woke in 205 ns (50 uA) and 243 to 262 ns (40 uA)
       at ss, -40 C.
     - low
     - The extracted core showed it at ss_hot, where low-power wake-up took
       348 ns and vcas came within 0.1 V of its value only after 300 ns
       (45 kohm onto about 4 pF). The feed is now 15 kohm with a W/L = 1/1.3
       diode, which brought that case to 229 ns in a run of the low-power
       wake bench at ss_hot on the extracted core, and the clean CI run of
       commit 0cc15fe gives at most 251 ns over the five corners. The plan's budget is
       corrected, and the wake benches at ss_cold with 40 uA of iref are
       recorded outside CI with the crossings.
     - wake_hg and wake_lp at every corner; results/crossings.md.
   * - Q5
     - The plan left open whether the MIM bottom-plate estimates of a drawn
       block go with it (60 fF counted twice on the gate moves S11 at
       ss, 85 C from -15.5 to -12.1 dB), whether routes between drawn blocks
       are counted twice, and what lna_buffer, which stays a schematic,
       carries.
     - low
     - The bottom-plate estimates are part of each block's inner wiring and
       go to zero with it, since the extraction gives the plates' substrate
       capacitance. Blocks are extracted one by one, so no route is counted
       twice. lna_buffer has estimates on its input and output in the top
       level.
     - sp_hg and sp_lp on the extracted core at every corner.
   * - T1
     - If the model held the tank at its design values, the MIM and
       res_high_po spread of the slow and fast corners would cost the tank
       1.0 to 1.6 dB (by hand) and break the 1.0 dB agreement.
     - medium
     - No change. The model bench already runs the tank's MIM and resistor at
       each corner's resistor and capacitor section and uses their values.
       Only the sizes are design values. The plan now says so.
     - Row model_agreement at every corner: 0.14 to 0.24 dB on the extracted
       core, and 0.13 to 0.16 dB at the supply and temperature edges
       (``make records``).
   * - T2
     - The plan listed C_gd with its Miller share as gate shunt beside M1's
       y-parameters, so it would count C_gd twice (82 to 195 fF, by hand
       -0.6 to -1.5 dB of S21).
     - medium
     - No change to the model, which takes C_gd once, inside the stage's
       measured gate admittance. The plan's wording was wrong and is fixed.
     - Row model_agreement, and the model's S21 and S11 against frequency at
       tt in the datasheet.
   * - T3
     - en_b's rising edge from the buf_8 into 1 pF takes 2.4 to 3.3 ns at the
       slow corners in the kit's Liberty, beyond its 1.5 ns tables.
     - medium
     - No change. Only the falling edge (under 0.9 ns) wakes the amplifier,
       and the rising one starts power-down. The flow's SDC puts 1 pF on en_b
       and keeps the buf_8, and the transients simulate the edge at
       transistor level.
     - The supply and wake benches at every corner.
   * - T4
     - The transients simulate the netlist before clock-tree synthesis, which
       adds three clkbuf_2 on gclk (about 0.4 ns and 11 nW each at ff, 100 C).
     - medium
     - Not fixed. The registers reload their reset values at the short edge
       of the pd fall, so the extra delay moves no decision, and 3 x 11 nW is
       about 20 nA against 1 uA. The README names the netlist that the
       transients simulate.
     - The logic bench with the reset race, the flow's hold slack at the
       fast corner, and row ipd.
   * - T5
     - The plan gave the release as 406 to 438 ns in one place and 400 to
       470 ns in another. With clk high at the pd edge the fourteenth gated
       edge comes 12.5 to 13 periods later.
     - low
     - The plan gives 391 to 438 ns in both places. A high hg at wake-up is
       not taken for an edge, because the edge detector loads the
       synchroniser until the release is through.
     - The logic bench checks the edge at which byp falls for both clock
       phases at the pd edge and both hg levels, and the wake benches run
       with clk high at the pd edge.
   * - T6
     - A pd pulse shorter than the flops' minimum reset pulse (0.30 ns at tt,
       0.55 ns at ss, -40 C in the kit's Liberty) can leave the count in any
       state.
     - low
     - No change. While byp_q is set the count runs through all sixteen
       states, so any state releases, at most sixteen cycles late. Such a
       pulse moves en_b by about 0.3 V at most.
     - benches/pd_pulse.sp at tt, ss_cold and ff_hot in ``make records``.
   * - D1
     - An RC extraction of lna_stage put ss_hot NF at 4.52 dB against 3.87 dB
       signed off (4.78 dB with 40 uA). Body ties +0.22 dB (64 to 79 ohm from
       each M1 row to vss), gate +0.17 dB (about 5 ohm), source +0.09 dB, mid
       +0.05 dB. The source metal cut M1's current by 4%.
     - high
     - Ring strapped in met1 on every side (4.7 ohm on average from a row to
       a vss pin), vss pins beside M1's source and C_F, every finger contacted
       at both ends (gate 2.71 ohm, over the 1 ohm budget after three
       drawings), source metal 0.54 ohm (budget 0.45 ohm), 39 ohm under each
       mirror unit, Lg re-centred to 7.5 nH on the RC netlist. In lna_stage's
       own configuration at ss_hot, NF reads 4.14 dB with RC extraction and
       3.68 dB with capacitance only, same layout (``signoff sim
       signoff/lna_stage.toml sp_hg --corner ss_hot``, with and without ``-D
       parasitics=c``), so resistance adds 0.46 dB against the plan's 0.2 dB.
       doc/failures.rst keeps the attempts.
     - signoff/lna_stage.toml and signoff/cf_bank.toml with parasitics = "rc":
       rows nf_hg_budget (4.2 dB) and nf_hg_iref_low (4.5 dB at 40 uA) at
       every corner, and the locked rows, in CI.
   * - D2
     - The all-source dummy carried as = 75.5 um2 and ps = 520 um, the whole
       source net, while every finger carried its share (143 um2 against 75.5
       drawn). Without it, ss_hot S11 moved from -16.2 to -15.4 dB.
     - medium
     - Every dummy's outer strip and gate on vss, with the inner dummies in
       the schematic. Summed per net from the extracted netlists, AD plus AS
       of M1's source is 62.70 um2 and PD plus PS 430.2 um, equal to the
       schematic, and mid, drain, the mirror's ref and vbn, the bank's drains
       and the buffer's source, sink and supply agree within 0.2 um2
       (extracted netlists of ``signoff sim signoff/siewake.toml sp_hg
       --corner ff_cold``, read by a short script that is not committed).
     - LVS of every drawn block in CI. The per-net sum is not a CI check.
   * - D3
     - The w = 10 um bank switch had 75 ohm on at 1.8 V, not the 40 ohm of its
       comment, Q 10.5 at ss_hot (0.18 dB of NF), and 22 fF off extracted.
     - medium
     - 22.5 um in six 3.75 um fingers, about 28 ohm at tt, a Q near 45 against
       the unit, comment corrected. C_F was re-centred on the RC netlist.
     - cf_bank's own configuration with RC extraction, rows nf_hg_budget and
       nf_hg_iref_low at every corner and the locked S11 row, in CI.
   * - D4
     - The stress stand-in left out the supply bench, where the stage and sink
       currents are judged, and the MIM row gave net-pair totals.
     - medium
     - The row gives the MIM artefacts measured per MIM (124 fF across Cb,
       82 fF across the cascode decoupling, 2 fF on C_F and each bank unit,
       125 fF across the mirror's Cf), and the stand-in runs sp_hg, sp_lp and
       supply on the schematics.
     - .ci/run's ``signoff sim ... sp_hg sp_lp supply --schematic`` at every
       corner, and the two 'tool:' rows of signoff/pending.
   * - D5
     - The analog DRC leaves antenna rules aside and density runs only on
       cells marked as finished tiles, and neither was stated.
     - medium
     - A 'tool:' row for antennas, and Magic's antennacheck of every drawn
       block, flattened, stands in (no violation in any of the four). The
       README says that density rules were not run.
     - ``make antenna`` in CI, which fails on any violation or on a run that
       does not finish (tests/test_antenna.py covers its reading).
   * - D6
     - Nothing decoupled vdd at RF. S21 rose by 1.2 dB for each nH on vdd, and
       vdd to rfout read -3.0 dB at 2.44 GHz at tt.
     - medium
     - 23.6 pF of decoupling from vdd to vss in lna_buffer behind 3.9 ohm,
       benches with l_pkg_vdd and l_pkg_vss, and supply rejection in the
       datasheet. With one vss pin the package then raised S21 by 0.96 dB at
       ff_cold, through the buffer's substrate current on the shared bond
       wire, so the buffer got its own ground pin vssb and the decoupling
       became pfets in their own n-well. With 4.5 ohm the schematic stand-in of
       the CI run of 4e7b142 read 0.513 dB in low-power mode at ff_cold; at 3.9 ohm single
       runs read -0.45 dB (high-gain, ss_cold, extracted) and +0.45 dB
       (low-power, ff_cold, schematic), the two ends of the spread, and
       the clean CI run of commit 3a2ab24 met both shift rows on both.
     - Rows s21_hg_package to s21_shift_lp_package at every corner in CI;
       psrr bench (no row) for the datasheet; package transients in ``make
       records``, which were not run on this circuit.
   * - D7
     - An hg edge 6 ns after the release switched the bank and the mirror at
       once, byp returned 86 ns later, the bank's drains kicked the gate by
       36 mV, and the output was still 3.8 dB off 500 ns after pd.
     - medium
     - Every hg edge sets byp at once through a mode-change gate, with no
       clock, and clears the count until the synchronised hg catches up. The
       bank's drains are pulled to vss in both states, so a mode change steps
       no charge into the gate.
     - hg_edge bench, rows hg_edge_settle (250 ns) and hg_edge_gap at every
       corner, both directions; the logic bench over every phase of the
       count, just after the release, and with no clock; in CI.
   * - D8
     - mu_min always fell at 0.1 GHz, where both ports face the DC blocks, so
       1.009 said nothing about margin.
     - low
     - sp_post.py prints mu_min_rf, the least mu from 1 to 10 GHz, beside the
       locked row's figure.
     - Rows stability_rf_hg_package and stability_rf_lp_package (at least 1.2
       with the package) at every corner, in CI.
   * - D9
     - Eleven of twelve small mutants of the model passed every test: every
       IIP3 test set gm2 = 0, the NF test used lossless coils at 27 C, and
       compression had no test.
     - medium
     - Tests of the gm2 terms against a closed form, of coil noise at finite Q
       and at a temperature other than 27 C, and of compression.
     - tests/test_model.py in ``make test``, in CI.
   * - D10
     - The model's S11 was never compared with the transistors', yet the C_F
       window rested on it (-35.6 against -25.5 dB at tt, high-gain).
     - medium
     - The model solves the drain node with the gate and source, and an own
       row holds its reflection coefficient at 2.44 GHz within 0.05 of the
       transistors' in both modes.
     - Row model_reflection at every corner, in CI.
   * - D11
     - The paper's term gave about 23 ohm of the 51 ohm real part at tt, and
       eq. (7) as printed differed from the expansion of eq. (5) beyond what
       a 6% test tolerance could see.
     - low
     - The real-part budget (the paper's term, the rest of the gate-source
       coupling, Lg's loss) is in the datasheet and the coil comments, and
       eq. (7) is tested against the form derived from eq. (5).
     - tests/test_model.py; the datasheet's table from the model bench.
   * - D12
     - The README and the datasheet rounded one run's figures differently,
       the release window read 391 to 438 ns where the logic gives 391 to
       422 ns, and a P1dB worst case came from a crossing.
     - low
     - One results table, written into both documents by doc/tables.py from
       one named CI run's values.csv, release window from the logic, and no
       worst case taken from outside the five corners.
     - tests/test_tables.py in ``make test``; the tables' note names the run.
   * - D13
     - Every route between blocks is an estimate with no floor plan.
     - low
     - Not fixed yet. The macro's floor plan will give the routes.
     - None yet.
   * - G2
     - From the landed figures, 4.0 dB at 50 uA and 4.3 dB at 40 uA with
       resistance were out of reach.
     - high
     - Per-net targets, rows of 4.2 dB at 50 uA and 4.5 dB at 40 uA in the
       block's own configuration, M1's current and Lg named as levers. Lg went
       to 7.5 nH, and M1's current stayed.
     - lna_stage and cf_bank configurations, rows nf_hg_budget and
       nf_hg_iref_low, in CI.
   * - G4
     - The new transients would have taken CI from 17 to 45 or 90 minutes.
     - medium
     - hg_edge starts awake with the count set near release and lasts about
       400 ns, and the package runs on the AC benches in CI and on the
       transients in ``make records``.
     - The CI run's time, printed at its end.
   * - V1
     - vddb has no package wire in the benches and no decoupling to vssb. In
       the reader's lumped copy at ff, -40 C with 1 nH on vdd and 0.5 nH on
       each ground, mu from 1 to 10 GHz was 1.16 with vddb ideal, and 0.23 at
       5.3 GHz with 1 nH on vddb, where S21 rose by 1.4 dB. 10 pF behind
       4.5 ohm from vddb to vssb brought S21 back within 0.07 dB but left mu
       at 0.81 near 7 GHz.
     - high
     - Not fixed. The package rows cover vdd and the two grounds, as the
       plan's budget asks, and the datasheet and the architecture say that
       vddb needs its own decoupling and damping before it can take a bond
       wire. It goes with the macro's package and floor plan.
     - None yet; the limitation is stated in the datasheet.
   * - V2
     - The header's gate comes from en_b on vdd while its source sits on
       vddb. A 300 um header at ff, 85 C with vddb at 1.98 V leaked 60 nA
       with vdd at 1.80 V, 0.47 uA at 1.70 V and 1.9 uA at 1.62 V (the
       reader's single-device deck).
     - medium
     - The datasheet requires vddb to stay within 0.2 V above vdd.
     - Row ipd holds vdd and vddb equal at every corner; the split supply is
       not run.
   * - V3
     - The longest transients had no CPU budget: the reader's lean wake deck
       took 4.8 ms a step, which puts the wake and hg_edge runs near an hour
       on one core for one configuration.
     - low
     - No change. The benches use KLU and the transients are cut to their
       windows, and CI prints its own time, which the README quotes.
     - The clean CI run's time.
   * - V4
     - Ls's Q resistor (1.99 ohm) also sits in M1's DC path, which the 39 ohm
       in each mirror unit does not copy. The reader's deck gave M1 3.51 mA
       without it and 3.15 mA with it at tt.
     - low
     - No change. A real coil's DC resistance is below its loss at
       2.44 GHz, so M1's current can rise by up to 10% with a real coil. The
       stage-current rows hold 20% on the lumped model, and the datasheet's
       power has room for it.
     - Rows stage_current and power_hg at every corner, on the lumped model.
   * - V5
     - hg_edge ends before byp is released after the mode change (500 to
       531 ns after the edge), so the release that follows is not in the run.
     - low
     - No change in CI. The release after a mode change is the count's own
       release, which the wake benches hold through their gap rows, and the
       mode-change runs of ``make records`` put the hg edge at 490 ns and run
       to 1250 ns, through the release.
     - Rows wake_gap_hg and wake_gap_lp in CI; benches/mode_change.toml in
       ``make records``.
   * - V6
     - The plan named the mu row with the package from 1 to 10 GHz only, which
       misses the decoupling's resonance near 0.85 GHz.
     - low
     - The package rows already hold mu at 1 from 0.1 to 10 GHz as well, and
       the plan now says so.
     - Rows stability_hg_package and stability_lp_package at every corner.
   * - V7
     - The plan gave the sink as 200 mirror units, which would carry about
       8.7 mA, against the 4.76 mA that the supply bench reads.
     - low
     - The sink is 200 fingers, 100 units of two, and the plan and the
       netlist's comment now say so.
     - Row sink_current at every corner.
