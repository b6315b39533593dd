Siewake datasheet
=================

Siewake is a duty-cycled low-noise amplifier for the 2.40 to 2.48 GHz band,
hard IP for the receiver of a SKY130 radio. It takes a 50 ohm antenna or
filter at rfin and drives a 50 ohm load at rfout with about 16 dB of gain in
high-gain mode and 11 dB in low-power mode, with a noise figure near 2.8 dB at
the typical corner. It wakes from power-down in under 500 ns at every corner,
so the radio can keep it off between packets, and in power-down it draws well
under 1 uA with the clock running.

The input stage is a cascode with inductive source degeneration, matched by a
MIM capacitor C_F from the input device's gate to ground, after "The Analysis
of Input Power Matching for CMOS RF Low Noise Amplifier Design" (Choi, Oh,
Jhon and Shin), Section II, Case B. A two-unit bank adds C_F in high-gain mode,
so the match holds in both modes. The buffer has its own supply and ground
pins. The Architecture page describes the blocks.

Every figure below names its source and the run that made it. *Extracted*
means the whole amplifier with lna_stage, cf_bank, bias_mirror and lna_buffer
simulated from their extracted layouts (capacitance only) and the sequencer
and the bench drivers from SPICE. *RC-extracted* means a block's own
configuration, with that block extracted with its resistance. *Model* means
siewake/model.py with parameters from the model bench's own block runs at the
same corner. The CI run is ``.ci/run`` on a clean clone of commit
a0b92bb. The plots in doc/plots and results/records.md are written by
``make records`` (benches/records.sh and benches/records.py), run on
commit 3a2ab24, whose circuit differs from the CI run's only in the drawing
of the buffer's decoupling (three rows of 20 um fingers in place of twelve
rows of 5 um, with the same gate area). results/records.md lists each of its
commands with its exit status; those marked as not run in that record
(among them the transients with the package) have no figures here.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 10 50 30

   * - Port
     - Type
     - Function
     - Load
   * - rfin
     - RF input
     - From a 50 ohm source, DC-blocked inside (3 pF)
     - matched to 50 ohm, see S11
   * - rfout
     - RF output
     - Source follower through 4.4 pF, into a 50 ohm load
     - steps at wake-up, see below
   * - iref
     - current input
     - 50 uA sunk into the mirror at 0.6 to 0.8 V, 40 to 60 uA accepted,
       opened in power-down
     -
   * - pd
     - logic input
     - power-down, high is off, asynchronous; hold high while the supplies
       ramp
     - 20.3 fF
   * - hg
     - logic input
     - mode, high is high-gain, followed with no clock
     - 7.8 fF
   * - clk
     - logic input
     - 32 MHz sequencer clock, may run in power-down
     - 1.1 fF
   * - vdd
     - supply
     - stage, mirror, bank, decoupling and sequencer, 1.62 to 1.98 V
     -
   * - vddb
     - supply
     - buffer alone, same range as vdd, at most 0.2 V above vdd
     -
   * - vss
     - ground
     - stage, bank, mirror, decoupling and sequencer
     -
   * - vssb
     - ground
     - buffer alone, bonded on its own
     -

The pin capacitances are charge over swing with 0.2 ns edges through 100 ohm,
at tt, from benches/pins.sp (``signoff sim benches/records.toml pins --corner
tt --samples 0`` on commit 3a2ab24, the pins run of ``make records``). They
leave out the layout parasitics of the sequencer's standard cells, whose kit
netlists the bench simulates, so each logic pin loads more on silicon. vss and vssb must reach the
board through separate bond wires. On one wire the buffer's return current
feeds the output back into the input, which raised S21 by 0.96 dB at ff_cold
with 0.5 nH (``signoff sim signoff/siewake.toml sp_hg --corner ff_cold
--schematic -D wires=schematic`` on commit 33cdfb3, before vssb existed).

Operating modes
---------------

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Mode
     - Pins
     - Behaviour
   * - Power-down
     - pd high
     - The clock stops at one and2_1, iref is opened, the bias nodes are
       clamped and the buffer's header is off. Hold pd high until vdd has
       settled. The wake-up time holds from a pd edge. With pd low through
       the ramp, the bias settles through its filter over microseconds.
   * - Wake-up
     - pd falls
     - The bias filter is bypassed while iref charges the bias net. The
       bypass is released 12.5 to 13.5 clock periods after the pd edge (391
       to 422 ns at 32 MHz, from the logic bench), at the fourteenth gated
       clock edge: two synchroniser cycles and a count of twelve. The tone is
       within 1 dB of its final level well before that.
   * - High-gain
     - pd low, hg high
     - Both bank units on, full mirror ratio.
   * - Low-power
     - pd low, hg low
     - Bank off, a third of the mirror ratio.

An hg edge while awake switches the bank and the mirror ratio at once, with no
clock, and sets the bypass of the bias filters at once as well. The bypass is
released twelve cycles after the synchronised hg catches up. A pd pulse that
moves the bias sets byp and restarts the count.

Sequencing figures
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - tt
     - Worst, where
     - Source and run
   * - Wake-up, pd edge to tone within 1 dB, high-gain
     - 160 ns
     - 252 ns (ss_cold)
     - extracted, CI run
   * - Wake-up, low-power
     - 161 ns
     - 233 ns (ss_cold)
     - extracted, CI run
   * - Wake-up, model of the bias RC, bypass and release
     - 143 ns
     - 308 ns (ss_cold)
     - model, CI run
   * - hg edge one cycle after the release to tone within 1 dB, both ways
     - 61 ns
     - 111 ns (ss_cold, low-power to high-gain)
     - extracted, CI run

The output steps at wake-up, when the buffer's header and bias turn on, for
about 1 ns: into 50 ohm the step's peak, averaged over one period of the
tone, is 360.9 mV at tt and 280.0 (ss_cold) to 437.9 mV (ff_cold) over the
corners, in either mode (glitch_mv of wake_hg and wake_lp, extracted, CI run).
A receiver that follows Siewake should be blind for the wake-up time anyway.

.. image:: plots/wakeup.png
   :alt: envelope of the -40 dBm tone's gain after the pd edge, tt

Electrical characteristics
--------------------------

The table is written by doc/tables.py from the values of the CI run, at the
typical corner (tt, 1.8 V, 27 C) and the four extremes (ss and ff transistors
at 1.62 and 1.98 V, -40 and 85 C, with the resistors and capacitors at their
slow and fast ends). The worst value names its corner, and a range is given
where neither end is worse. Iref is 50 uA and the tone or port frequency
2.44 GHz unless the row says otherwise. The package rows put 1 nH in series
with vdd and 0.5 nH with each of vss and vssb. vddb has no package
inductance in any run. The rows of the blocks' own configurations come last.

.. results start
..
   Generated by doc/tables.py from the values of the clean CI run of commit a0b92bb.

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - tt
     - Worst, where
   * - S21 at 2.44 GHz, high-gain
     - at least 10 dB
     - 16.16 dB
     - 13.57 dB (ss_hot)
   * - S21, high-gain, 8 mismatch samples a corner
     - at least 10 dB
     - 15.76 dB
     - 13.19 dB (ss_hot sample 8)
   * - NF at 2.44 GHz, high-gain
     - at most 4.5 dB
     - 2.68 dB
     - 3.65 dB (ss_hot)
   * - Worst S11, 2.40 to 2.48 GHz, high-gain
     - at most -8 dB
     - -20.2 dB
     - -12.8 dB (ff_cold)
   * - Least mu, 0.1 to 10 GHz, high-gain
     - at least 1
     - 1.015
     - 1.010 (ff_cold)
   * - S21 at 2.44 GHz, low-power
     - at least 5 dB
     - 10.77 dB
     - 7.44 dB (ss_hot)
   * - Worst S11, 2.40 to 2.48 GHz, low-power
     - at most -8 dB
     - -23.1 dB
     - -16.7 dB (ff_cold)
   * - Least mu, 0.1 to 10 GHz, low-power
     - at least 1
     - 1.029
     - 1.018 (ff_cold)
   * - Power, high-gain, buffer excluded
     - at most 10 mW at tt
     - 5.76 mW
     - 
   * - Power, low-power, buffer excluded (stretch)
     - at most 3 mW at tt
     - 2.24 mW
     - 
   * - Power-down current, clock running, worse mode
     - at most 1 uA
     - 0.017 uA
     - 0.017 uA (tt)
   * - Wake-up to within 1 dB, high-gain
     - at most 500 ns
     - 163 ns
     - 254 ns (ss_cold)
   * - Wake-up to within 1 dB, low-power
     - at most 500 ns
     - 165 ns
     - 237 ns (ss_hot)
   * - Tone gain of the whole circuit, high-gain, transient
     - at least 10 dB
     - 16.07 dB
     - 13.41 dB (ss_hot)
   * - Model S21 against transistor S21, worse mode
     - at most 1.0 dB
     - 0.02 dB
     - 0.18 dB (ss_hot)
   * - IIP3, high-gain, model (stretch)
     - at least -12 dBm
     - -6.5 dBm
     - -6.7 dBm (ss_cold)
   * - Worst S11, high-gain, against the plan's budget
     - own row: at most -10 dB
     - -20.2 dB
     - -12.8 dB (ff_cold)
   * - Worst S11, low-power, against the plan's budget
     - own row: at most -10 dB
     - -23.1 dB
     - -16.7 dB (ff_cold)
   * - NF, high-gain, iref 40 and 60 uA, ss_hot and ff_cold
     - own row: at most 4.5 dB
     - 
     - 3.94 dB (ss_hot iref_bench=40u)
   * - S21, low-power, iref 40 and 60 uA, ss_hot and ff_cold
     - own row: at least 5 dB
     - 
     - 5.30 dB (ss_hot iref_bench=40u)
   * - S21, high-gain, 1 nH on vdd and 0.5 nH on each ground
     - own row: at least 10 dB
     - 15.77 dB
     - 13.20 dB (ss_hot l_pkg_vdd=1n l_pkg_vss=0.5n)
   * - NF, high-gain, with the package
     - own row: at most 4.5 dB
     - 2.77 dB
     - 3.77 dB (ss_hot l_pkg_vdd=1n l_pkg_vss=0.5n)
   * - Worst S11, high-gain, with the package
     - own row: at most -8 dB
     - -22.2 dB
     - -20.1 dB (ff_cold l_pkg_vdd=1n l_pkg_vss=0.5n)
   * - Least mu, 1 to 10 GHz, high-gain, with the package
     - own row: at least 1.2
     - 1.520
     - 1.401 (ff_cold l_pkg_vdd=1n l_pkg_vss=0.5n)
   * - S21 with the package against the ideal supply, high-gain
     - own row: within 0.5 dB
     - -0.40 dB
     - -0.44 to 0.14 dB
   * - S21, low-power, with the package
     - own row: at least 5 dB
     - 10.55 dB
     - 7.22 dB (ss_hot l_pkg_vdd=1n l_pkg_vss=0.5n)
   * - Worst S11, low-power, with the package
     - own row: at most -8 dB
     - -20.2 dB
     - -18.2 dB (ff_hot l_pkg_vdd=1n l_pkg_vss=0.5n)
   * - Least mu, 1 to 10 GHz, low-power, with the package
     - own row: at least 1.2
     - 1.643
     - 1.470 (ss_hot l_pkg_vdd=1n l_pkg_vss=0.5n)
   * - S21 with the package against the ideal supply, low-power
     - own row: within 0.5 dB
     - -0.21 dB
     - -0.30 to 0.24 dB
   * - hg edge one cycle after the release, to within 1 dB, both ways
     - own row: at most 250 ns
     - 61 ns
     - 111 ns (ss_cold hg_rising=1)
   * - M1's current, high-gain
     - own row: 2.45 to 3.67 mA
     - 3.15 mA
     - 3.04 to 3.37 mA
   * - Buffer sink current, high-gain
     - own row: 4.31 to 6.47 mA
     - 4.76 mA
     - 4.64 to 4.96 mA
   * - Model reflection coefficient against the transistors', worse mode
     - own row: at most 0.05
     - 0.002
     - 0.005 (ff_hot)

.. list-table::
   :header-rows: 1

   * - Figure
     - Specification
     - tt
     - Worst, where
   * - lna_stage, RC-extracted: NF, high-gain
     - at most 4.5 dB
     - 3.07 dB
     - 4.14 dB (ss_hot)
   * - lna_stage, RC-extracted: NF, high-gain, against the plan's budget
     - own row: at most 4.2 dB
     - 3.07 dB
     - 4.14 dB (ss_hot)
   * - lna_stage, RC-extracted: NF, high-gain, iref 40 uA
     - own row: at most 4.5 dB
     - 3.28 dB
     - 4.44 dB (ss_hot iref_bench=40u)
   * - lna_stage, RC-extracted: worst S11, high-gain
     - own row: at most -10 dB
     - -21.4 dB
     - -12.9 dB (ff_cold)
   * - lna_stage, RC-extracted: worst S11, low-power
     - own row: at most -10 dB
     - -22.3 dB
     - -16.2 dB (ff_cold)
   * - lna_stage, RC-extracted: S21, low-power
     - own row: at least 5 dB
     - 10.64 dB
     - 7.31 dB (ss_hot)
   * - cf_bank, RC-extracted: worst S11, high-gain
     - at most -8 dB
     - -15.5 dB
     - -10.8 dB (ff_cold)
   * - cf_bank, RC-extracted: NF, high-gain, against the plan's budget
     - own row: at most 4.2 dB
     - 2.56 dB
     - 3.44 dB (ss_hot)
   * - cf_bank, RC-extracted: NF, high-gain, iref 40 uA
     - own row: at most 4.5 dB
     - 2.73 dB
     - 3.65 dB (ss_hot iref_bench=40u)
   * - bias_mirror, extracted: S21, low-power
     - at least 5 dB
     - 12.45 dB
     - 9.86 dB (ff_hot)
   * - lna_buffer, extracted: S21, high-gain
     - at least 10 dB
     - 16.60 dB
     - 14.05 dB (ss_hot)

.. results end

The power-down current leaves out the junction leakage of the sequencer's
cells, whose kit netlists carry no junction areas, and the clock buffers that
the flow adds. It is the mean supply current over 1 us windows 3 to 5 us
after each change in power-down (its entry, then hg falling), with the clock
running. At about 0.01 uA the windows of one run differ by up to 0.017 uA
(supply bench, CI run of a0b92bb, extracted core), so the order of the
corners means nothing.

The same CI run also simulated sp_hg, sp_lp and supply with every block from
its schematic, which carries the drawn diffusion-length stress that the
extraction leaves out. High-gain S21 was at least 14.62 dB, NF at most
3.39 dB and S11 at most -10.7 dB, low-power S21 at least 9.62 dB and S11 at
most -12.9 dB, M1's current 3.42 to 3.52 mA and the sink's 5.19 to 5.36 mA.
With the package, S21 moved by -0.21 to 0.41 dB against the ideal supply in
high-gain mode and by -0.12 to 0.45 dB in low-power mode, inside the
project's 0.5 dB row, with the least margin at ff_cold; every row held.

Input match
-----------

The input's real part at 2.44 GHz is made of three parts. The paper's eq. (6)
gives g_m*L_s/C_gs divided by (1 + C_F/C_gs)^2. Lg's own loss at Q = 10 adds
11.5 ohm, and the rest comes mostly from M1's gate-to-source coupling in the
drawn stage, which the paper's network leaves out. The model bench prints the
three parts at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Re(Zin), high-gain / low-power
     - eq. (6)
     - Lg's loss
     - rest
   * - tt
     - 49.6 / 46.7 ohm
     - 20.8 / 12.2 ohm
     - 11.5 / 11.5 ohm
     - 17.3 / 23.0 ohm
   * - ss_cold
     - 48.7 / 50.5 ohm
     - 23.2 / 13.6 ohm
     - 11.5 / 11.5 ohm
     - 14.1 / 25.3 ohm
   * - ss_hot
     - 47.3 / 45.1 ohm
     - 18.0 / 10.4 ohm
     - 11.5 / 11.5 ohm
     - 17.8 / 23.3 ohm
   * - ff_cold
     - 47.1 / 47.6 ohm
     - 28.8 / 17.0 ohm
     - 11.5 / 11.5 ohm
     - 6.8 / 19.1 ohm
   * - ff_hot
     - 47.0 / 43.4 ohm
     - 21.5 / 12.6 ohm
     - 11.5 / 11.5 ohm
     - 14.0 / 19.4 ohm

The figures are the model's at 2.44 GHz, from the model bench of the CI run.
The model's reflection coefficient agrees with the transistors' within the
model_reflection row in the table above.

C_F here is everything from the gate to ground but C_gs: the fixed unit of
about 20 fF, the bank, M1's C_gd with its Miller share and the wiring.

.. image:: plots/cf_sweep.png
   :alt: worst in-band S11 against C_F in both modes at three corners

Supply rejection
----------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Supply to rfout, high-gain, tt
     - 1 MHz
     - 2.44 GHz
   * - vdd
     - -57.8 dB
     - -3.4 dB
   * - vddb
     - -81.3 dB
     - -18.5 dB

The figures are the gain from a small signal on the supply pin to rfout into
50 ohm, with the supply driven from an ideal source and no package, from
``signoff sim signoff/siewake.toml psrr --corner tt`` (benches/psrr.sp) on
commit ff029e0, whose circuit differs from the CI run's only in the drawing of the buffer's decoupling. At 2.44 GHz the tank, which returns to vdd, passes a vdd ripple
to the output nearly whole, so vdd must be as clean as the signal path at RF.
The on-chip decoupling holds vdd against the tank's own current, not against
a noisy supply.

Linearity
---------

The model gives IIP3 from M1's gm, gm2 and gm3 together with the follower's
own third order, which sets most of it. The follower's part comes from two
50 mV tones at its input in the model bench.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Figure
     - tt
     - Worst, where
     - Source and run
   * - IIP3, high-gain (stretch: at least -12 dBm)
     - -6.5 dBm
     - -6.7 dBm (ss_cold)
     - model, CI run
   * - IIP3, high-gain, M1 alone / follower alone
     - +2.1 / -5.9 dBm
     -
     - model, CI run
   * - Input 1 dB compression, high-gain
     - -18.6 dBm
     - -18.6 dBm (tt)
     - model, CI run
   * - IIP3, high-gain, tones of -30 dBm at 2.44 and 2.45 GHz
     - -8.1 dBm
     -
     - extracted, two-tone transient, ``make records`` at 3a2ab24

The model's IIP3 adds the two parts' third-order products in phase. Its
compression is the follower's sink current running out before M1
compresses. The two-tone run on the transistors reads -8.1 dBm with tones
of -30 dBm and -9.3 dBm with tones of -25 dBm, 1.6 dB below the model at
tt; M1's own share has not been measured on the transistors.

Frequency response
------------------

.. image:: plots/sparameters.png
   :alt: S21, S11 and NF against frequency at tt in both modes, model and extracted

The plot shows the model (dashed) and the extracted amplifier's S-parameter
run (solid) at tt, and the extracted NF at 2.44 GHz as a point.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Block
     - Area
     - Source
   * - lna_stage
     - 5059 um2
     - drawn, CI run
   * - cf_bank
     - 1057 um2
     - drawn, CI run
   * - bias_mirror
     - 4956 um2
     - drawn, CI run
   * - lna_buffer, with the supply decoupling
     - 11741 um2
     - drawn, CI run
   * - drawn blocks
     - 22813 um2
     - sum of the above
   * - lna_ctrl
     - 2101 um2 die
     - flow at 25% utilisation, CI run

Each drawn block passes DRC in KLayout and Magic, LVS in Netgen and Magic's
antenna check, and its own configuration simulates the amplifier with that
block extracted. The density rules were not run, because the sign-off runs
them only on cells marked as finished tiles. The coils and the tank are not
drawn, and no top-level layout joins the blocks. doc/layout/ has a picture of
each drawn block.

Limitations
-----------

- The whole-circuit runs extract capacitance only. The blocks' own
  configurations add the resistance of lna_stage and cf_bank, which costs
  about 0.46 dB of NF at ss_hot, and the noise rows there hold with it.
- The extraction writes no diffusion-length stress, so the extracted runs
  leave it out. The schematic runs carry it.
- Mismatch moves M1's current by about 10% (one sigma). S21 is held with
  mismatch at every corner.
- The coils are lumped models with a Q of 10. The design needs Lg 7.5 nH,
  Ls 1.3 nH with 0.2 nH of route, and Ld 2 nH.
- vddb had no package inductance in any run, and has no decoupling to vssb
  inside the IP. A bond wire on vddb needs that decoupling first: in a lumped
  copy of the buffer, 1 nH on vddb took mu below 1 near 5 GHz. The
  substrate between vss and vssb is not modelled.
- In power-down the header's gate sits at vdd, so vddb above vdd makes it
  leak: 60 nA with vddb 0.18 V above vdd at ff, 85 C, and 1.9 uA with it
  0.36 V above (single-device runs of the header).
- Every route between blocks is an estimate until the macro's floor plan.
