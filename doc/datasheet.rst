Siewake datasheet
=================

Siewake is a duty-cycled low-noise amplifier for the 2.40 to 2.48 GHz band,
hard IP for the receiver of a SKY130 radio. It takes a 50 ohm antenna or
filter at rfin and drives a 50 ohm load at rfout with about 16 dB of gain in
high-gain mode and 11 dB in low-power mode, with a noise figure near 2.8 dB.
It wakes from power-down in under 500 ns at every corner, so the radio can
keep it off between packets, and in power-down it draws well under 1 uA with
the clock running.

The input stage is a cascode with inductive source degeneration, matched by a
MIM capacitor C_F from the input device's gate to ground, after "The Analysis
of Input Power Matching for CMOS RF Low Noise Amplifier Design" (Choi, Oh,
Jhon and Shin), Section II, Case B. C_F divides the stage's input resistance
by about (1 + C_F/C_gs)^2, so a practical 1.3 nH source coil gives the match.
A two-unit bank adds C_F in high-gain mode, so the match holds in both modes.
The Architecture page describes the blocks.

Every figure below names its source and the run that made it. *Extracted*
means the whole amplifier with lna_stage, cf_bank and bias_mirror simulated
from their extracted layouts (capacitance only) and the buffer, the sequencer
and the bench drivers from SPICE. *Schematic* means every block from SPICE
with estimated wiring. *Model* means siewake/model.py with parameters from the
model bench's own block runs at the same corner. The plots in doc/plots and
results/records.md are written by ``make records`` (benches/records.sh and
benches/records.py), run here from commit ee000a6.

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
     - From a 50 ohm source, DC-blocked inside (3.1 pF)
     - matched to 50 ohm, see S11
   * - rfout
     - RF output
     - Source follower through 4.5 pF, into a 50 ohm load
     - steps at wake-up, see below
   * - iref
     - current input
     - 50 uA sunk into the mirror at 0.6 to 0.8 V, 40 to 60 uA accepted,
       opened in power-down
     -
   * - pd
     - logic input
     - power-down, high is off, asynchronous
     - 16.2 fF
   * - hg
     - logic input
     - mode, high is high-gain
     - 4.9 fF
   * - clk
     - logic input
     - 32 MHz sequencer clock, may run in power-down
     - 1.1 fF
   * - vdd
     - supply
     - stage, mirror, bank and sequencer, 1.62 to 1.98 V
     -
   * - vddb
     - supply
     - buffer alone, same range as vdd
     -
   * - vss
     - ground
     - one ground for RF, analog and logic
     -

The pin capacitances are charge over swing with 0.2 ns edges through 100 ohm,
at tt, from benches/pins.sp in ``make records``.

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
       bypass is released 12.5 to 14 clock periods after the pd edge (391
       to 438 ns at 32 MHz), at the fourteenth gated clock edge: two
       synchroniser cycles and a count of twelve. The tone is within 1 dB of
       its final level well before that.
   * - High-gain
     - pd low, hg high
     - Both bank units on, full mirror ratio.
   * - Low-power
     - pd low, hg low
     - Bank off, a smaller mirror ratio, 2.2 mW against 5.6 mW at tt.

An hg edge while awake switches the bank and the mirror ratio at once and
bypasses the bias filter again for twelve cycles, from the third clock edge
after it. A pd pulse that moves the bias sets byp and restarts the count.
In the pd pulse runs of ``make records`` (0.05 to 0.5 ns at tt, ss_cold and
ff_hot) every pulse that left byp released moved vbias by less than 0.07 mV.

Sequencing figures
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - Source and run
   * - Wake-up, pd edge to tone within 1 dB, high-gain
     - 159 ns
     - 252 ns
     - extracted, CI run of ee000a6
   * - Wake-up, low-power
     - 159 ns
     - 235 ns
     - extracted, CI run of ee000a6
   * - Wake-up, model of the bias RC, bypass and release
     - 142 ns
     - 308 ns
     - model, ``make records``
   * - Mode change while awake, hg edge to tone within 1 dB, low-power to
       high-gain / high-gain to low-power
     - 136 / 141 ns
     - 186 / 206 ns
     - extracted, ``make records``
   * - rfout step at the pd edge (peak of the one-period mean, into 50 ohm)
     - 355 mV
     - 276 mV
     - extracted, CI run of ee000a6

The output step at wake-up comes from the buffer's header and bias turning on.
It lasts about 1 ns. A receiver that follows Siewake should be blind for the
wake-up time anyway.

.. image:: plots/wakeup.png
   :alt: envelope of the -40 dBm tone's gain after the pd edge, tt

Electrical characteristics
--------------------------

Every figure in this table comes from the clean CI run (``.ci/run``) of
commit ee000a6 on 2026-12-24, at the typical corner (tt, 1.8 V, 27 C) and the
four extremes (ss and ff transistors at 1.62 and 1.98 V, -40 and 85 C, with
the resistors and capacitors at their slow and fast ends). Iref is 50 uA and
the tone or port frequency 2.44 GHz unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 20 20

   * - Figure
     - Specification
     - tt
     - Worst of five
     - Source
   * - S21, high-gain
     - at least 10 dB
     - 16.25 dB
     - 13.85 dB (ss_hot)
     - extracted
   * - S21, high-gain, 8 mismatch samples a corner
     - at least 10 dB
     -
     - 13.10 dB (ss_hot)
     - extracted
   * - NF, high-gain, from .noise
     - at most 4.5 dB
     - 2.84 dB
     - 3.87 dB (ss_hot)
     - extracted
   * - Worst S11 over 2.40 to 2.48 GHz, high-gain
     - at most -8 dB
     - -21.6 dB
     - -16.2 dB (ss_hot)
     - extracted
   * - S21, low-power
     - at least 5 dB
     - 11.49 dB
     - 8.69 dB (ss_hot)
     - extracted
   * - Worst S11 over 2.40 to 2.48 GHz, low-power
     - at most -8 dB
     - -19.6 dB
     - -17.9 dB (ss_hot)
     - extracted
   * - Least stability factor mu, 0.1 to 10 GHz, either mode
     - at least 1
     - 1.013
     - 1.009 (ff_cold)
     - extracted
   * - S21, high-gain, iref 40 or 60 uA (ss_hot and ff_cold)
     - at least 10 dB
     -
     - 13.02 dB (ss_hot, 40 uA)
     - extracted
   * - S21, low-power, iref 40 or 60 uA (ss_hot and ff_cold)
     - at least 5 dB
     -
     - 6.77 dB (ss_hot, 40 uA)
     - extracted
   * - Power, high-gain, buffer excluded
     - at most 10 mW at tt
     - 5.58 mW
     -
     - extracted, transient
   * - Power, low-power, buffer excluded
     - at most 3 mW at tt (stretch)
     - 2.21 mW
     -
     - extracted, transient
   * - Buffer current on vddb, high-gain
     -
     - 5.38 mA
     - 5.74 mA (ss_cold)
     - extracted, transient
   * - Supply current in power-down, clock running, buffer and iref included
     - at most 1 uA
     - 0.006 uA
     - 0.016 uA (ff_hot)
     - extracted, transient
   * - Wake-up, pd edge to tone within 1 dB, high-gain
     - at most 500 ns
     - 159 ns
     - 252 ns (ss_cold)
     - extracted, transient
   * - Wake-up, low-power
     - at most 500 ns
     - 159 ns
     - 235 ns (ss_cold)
     - extracted, transient
   * - rfout step at the pd edge, one-period mean, into 50 ohm
     -
     - 355 mV
     - 428 mV (ff_cold)
     - extracted, transient
   * - Model S21 against transistor S21, worse mode
     - at most 1.0 dB
     - 0.14 dB
     - 0.24 dB (ss_cold)
     - model against extracted

The power-down current leaves out the junction leakage of the sequencer's
cells, whose kit netlists carry no junction areas. The kit's Liberty at ff,
100 C, 1.95 V puts the 33 cells and the three clock buffers that the flow adds
at 0.28 uA.

The same CI run simulated every block from its schematic, with the drawn
diffusion-length stress that the extraction leaves out: high-gain S21 at
least 14.44 dB, NF at most 3.63 dB, S11 at most -15.1 dB, and low-power S21
at least 9.50 dB and S11 at most -17.4 dB over the five corners.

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
     - Worst of five
     - Source and run
   * - IIP3, high-gain (stretch: at least -12 dBm)
     - -5.4 dBm
     - -5.8 dBm (ss_cold)
     - model, CI run of ee000a6
   * - IIP3, high-gain, M1 alone / follower alone
     - +1.2 / -4.4 dBm
     -
     - model, ``make records``
   * - Input 1 dB compression, high-gain
     - -17.8 dBm
     - -18.5 dBm (tt, 1.98 V, -40 C)
     - model, ``make records``
   * - IIP3, high-gain, tones of -30 dBm at 2.44 and 2.45 GHz
     - -6.8 dBm
     -
     - extracted, two-tone transient, ``make records``
   * - IIP3, high-gain, tones of -25 dBm
     - -7.7 dBm
     -
     - extracted, two-tone transient, ``make records``

The model's IIP3 adds the two parts' third-order products in phase and reads
1.4 dB above the two-tone run at -30 dBm. Its compression is the follower's
sink current running out (5.4 mA into 50 ohm) before M1 compresses, and the
worst case lies at a supply and temperature edge rather than at one of the
five corners.

Frequency response and match
----------------------------

.. image:: plots/sparameters.png
   :alt: S21, S11 and NF against frequency at tt in both modes, model and extracted

The plot shows the model (dashed) and the extracted amplifier's S-parameter
run (solid) at tt, and the extracted NF at 2.44 GHz as a point. The model's
NF reads 0.2 to 0.3 dB above the transistors.

.. image:: plots/cf_sweep.png
   :alt: worst in-band S11 against C_F in both modes at three corners

C_F here is everything from the gate to ground but C_gs: the fixed 50 fF unit,
the bank, M1's C_gd with its Miller share and the wiring. The points mark the
amplifier as built. High-gain mode holds -10 dB over about 300 fF of C_F at
tt, which the bank's 100 fF and the MIM spread sit well inside.

Area
----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Block
     - Area
     - Source
   * - lna_stage
     - 4887 um2
     - drawn, CI run of ee000a6
   * - cf_bank
     - 1067 um2
     - drawn, CI run of ee000a6
   * - bias_mirror
     - 3395 um2
     - drawn, CI run of ee000a6
   * - drawn core (the three blocks)
     - 9349 um2
     - sum of the above
   * - lna_ctrl
     - 1766 um2 die
     - flow at 25% utilisation, CI run of ee000a6

Each drawn block passes DRC in KLayout and Magic and LVS in Netgen, and its
own configuration simulates the amplifier with that block extracted. The
coils, the tank and the buffer are not drawn, and no top-level layout joins
the blocks. doc/layout/ has a picture of each drawn block.

Limitations
-----------

- The extraction gives capacitance only. M1's gate resistance (about
  3.7 ohm by hand) is not simulated and would add about 0.13 dB of NF at
  ss_hot.
- The extraction writes no diffusion-length stress, so the extracted runs
  leave it out. The schematic runs above carry it.
- Mismatch moves M1's current by about 10% (one sigma). S21 is held with
  mismatch at every corner.
- The coils are lumped models with a Q of 10. The design needs Lg 8.5 nH,
  Ls 1.3 nH with 0.2 nH of route, and Ld 2 nH.
- The buffer is a schematic, and its output step at wake-up (up to 428 mV for
  about 1 ns) reaches the next stage.
- The model's NF reads 0.2 to 0.3 dB above the transistors, and its IIP3
  1.4 dB above the two-tone run.
