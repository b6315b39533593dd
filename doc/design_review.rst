Design review
=============

The plan was reviewed before any circuit existed, by readers who had only the
specification and the plan. They worked cases by hand and with the kit's model
and Liberty files, and ran no simulation. A second reading of the plan added two
cases (S1 and S2), which were then run on the circuits. Once the circuits
changed the plan, the plan as built (the Architecture page) went to one more
reader with only the specification. That reader simulated a copy of the
amplifier of its own making with the kit's devices, not the project's netlists,
and its findings are P1 to P5. The table keeps each finding with its failing
case, its severity, the fix and what covers it now. The project's figures in
the fix and coverage columns are from the schematic. Figures of the
specification's rows come from the clean CI run of commit 4a8eb52, and device
figures, such as a switch's resistance or a bias current, from single-bench
runs made while the blocks were sized.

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
       100 C, 1.95 V sums the sequencer's 33 cells to 0.26 uA, which the
       1 uA limit still holds with the 0.16 uA that the bench reads at
       ff_hot.
   * - R2
     - The configuration of kind models simulates whatever netlist it names, so
       an open via in a drawn block would still pass every RF row.
     - high
     - Each drawn block gets a kind-analog configuration and its layout key.
     - Not built yet: lands with the layout. The three layouts stand in the
       pending list.
   * - R3
     - The follower's gate sits at vdd through Ld, so after power-down entry it
       keeps charging its output, 0.31 uA at 1 us at 85 C.
     - medium
     - lna_buffer has a pfet header on vddb opened by en_b and a clamp on the
       follower's source. The supply bench reads ipd 20 us after the edge and
       prints the slope over the window.
     - supply bench at every corner (ipd_ua, ipd_slope_na_per_us).
   * - R4
     - A 0.35 ns pd pulse clamps the bias without setting byp, and an hg edge
       just before release leaves a step that settles through Rf*Cf.
     - medium
     - byp is the OR of pd and the register ``byp_q``, and every pd pulse and
       every hg edge restarts the count.
     - tests/test_ctrl.py runs the RTL in Icarus through both sequences. The
       logic's self-checking bench is not built yet (pending).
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
     - sp_hg. The model's clipping and the IIP3 row land with the model
       (pending).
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
     - Not built yet: the extracted runs come with the layout (pending).
   * - P1
     - The plan did not say what the reference does in power-down. An ideal
       47.5 uA source into the open iref switch at ff, 85 C drove its drain to
       54 V, and with the source tied to vdd ipd would read 47.5 uA.
     - medium
     - None needed in the IP. The benches feed iref from a pfet mirror on its
       own supply, so in power-down its output rises to that supply and the
       current stops. The supply bench counts the current into the pin in
       ipd.
     - supply bench at every corner (ipd, 0.16 uA at ff_hot).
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
     - The model must include the follower's gm, gmb and the limit of its
       sink current.
     - Not built yet: the model and the row iip3_hg are pending.
   * - P5
     - A stand-in with 29 cells and the tone took 64 s of CPU for 200 ns, so
       ten 800 ns wake runs cost at least 43 CPU minutes.
     - medium
     - The corners run in parallel. Ten wake runs on eight cores put two of
       them in series, and with 800 ns runs the clean CI run took 1899 s. The
       wake runs are now 650 ns long and use KLU, as does the supply bench,
       and the next clean CI run took 1305 s. CI prints its time.
     - CI's log.

