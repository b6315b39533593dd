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
@@COMMIT@@. The plots in doc/plots and results/records.md are written by
``make records`` (benches/records.sh and benches/records.py), run here from
commit @@RECORDS_COMMIT@@, whose circuits are those of the CI run.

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
     - power-down, high is off, asynchronous
     - @@PIN_pd@@
   * - hg
     - logic input
     - mode, high is high-gain, followed with no clock
     - @@PIN_hg@@
   * - clk
     - logic input
     - 32 MHz sequencer clock, may run in power-down
     - @@PIN_clk@@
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
at tt, from benches/pins.sp in ``make records``. vss and vssb must reach the
board through separate bond wires. On one wire the buffer's return current
feeds the output back into the input, which raised S21 by 0.96 dB at ff_cold
with 0.5 nH in a schematic run.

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
       clamped and the buffer's header is off.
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
     - @@WAKE_HG@@
     - extracted, CI run
   * - Wake-up, low-power
     - @@WAKE_LP@@
     - extracted, CI run
   * - Wake-up, model of the bias RC, bypass and release
     - @@WAKE_MODEL@@
     -
     - model, CI run
   * - hg edge one cycle after the release to tone within 1 dB, both ways
     - @@HG_EDGE@@
     - extracted, CI run
   * - Wake-up with 1 nH on vdd and 0.5 nH on each ground, high-gain
     - @@WAKE_PKG@@
     - extracted, ``make records``

The output steps at wake-up, when the buffer's header and bias turn on, for
about 1 ns. A receiver that follows Siewake should be blind for the wake-up
time anyway.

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
.. results end

The power-down current leaves out the junction leakage of the sequencer's
cells, whose kit netlists carry no junction areas, and the clock buffers that
the flow adds.

@@SCHEMATIC@@

Input match
-----------

The input's real part at 2.44 GHz is made of three parts. The paper's eq. (6)
gives g_m*L_s/C_gs divided by (1 + C_F/C_gs)^2. Lg's own loss at Q = 10 adds
11.5 ohm, and the rest comes mostly from M1's gate-to-source coupling in the
drawn stage, which the paper's network leaves out. The model bench prints the
three parts at every corner.

@@REAL_PART@@

C_F here is everything from the gate to ground but C_gs: the fixed unit of
about 20 fF, the bank, M1's C_gd with its Miller share and the wiring.

.. image:: plots/cf_sweep.png
   :alt: worst in-band S11 against C_F in both modes at three corners

Supply rejection
----------------

@@PSRR@@

Linearity
---------

The model gives IIP3 from M1's gm, gm2 and gm3 together with the follower's
own third order, which sets most of it. The follower's part comes from two
50 mV tones at its input in the model bench.

@@LINEARITY@@

Frequency response
------------------

.. image:: plots/sparameters.png
   :alt: S21, S11 and NF against frequency at tt in both modes, model and extracted

The plot shows the model (dashed) and the extracted amplifier's S-parameter
run (solid) at tt, and the extracted NF at 2.44 GHz as a point.

Area
----

@@AREA@@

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
