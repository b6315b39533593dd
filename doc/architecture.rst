Architecture
============

Siewake is a duty-cycled 2.4 GHz LNA for the receiver of a SKY130 radio. A
cascode common-source stage with inductive source degeneration is matched to
50 ohm by a shunt MIM capacitor C_F from the gate of the input device to ground
(the technique of "The Analysis of Input Power Matching for CMOS RF Low Noise
Amplifier Design", Section II, Case B). A parallel LC tank, damped by a
resistor, loads the cascode, and a source follower drives the 50 ohm load. A
small clocked sequencer wakes the stage from power-down by shorting the bias
filters while the bias settles.

This page is the plan as built. It differs from the reviewed plan where the
circuits showed a better choice, and each difference is marked *changed*. The
currents, times and lags quoted here are from schematic runs of single benches
made while the blocks were sized. The figures that CI prints are in the README.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 15 55 15

   * - Block
     - Contents
     - Drawn
   * - lna_stage
     - M1 (nfet_01v8_lvt, 144 fingers of 2.5 um, L = 0.15 um), cascode M2
       (nfet_01v8, 40 fingers of 5 um), fixed C_F (100 fF), DC block Cb
       (3 pF), Rb (15 kohm res_high_po) with a bypass switch of at least
       4 kohm, cascode-gate pfet switch from vdd with 2 pF of decoupling and a
       clamp to vss
     - yes
   * - cf_bank
     - two 50 fF cap_mim_m3_1 units, each switched to ground by a 10 um
       nfet_01v8 on ``mode``, its drain pulled to ``mode_b`` through 100 kohm
       when off
     - yes
   * - bias_mirror
     - iref switch (nfet_01v8 W/L = 80), reference diode of one unit, three
       more units switched in by ``mode_b``, Rf (330 kohm) and Cf (3 pF) with
       a 10 um bypass switch on ``byp``, clamps of the diode node and vbias on
       ``en_b``. A unit is two of M1's fingers.
     - yes
   * - lna_buffer
     - nfet_01v8 follower (200 um) on vddb through a pfet header (300 um,
       L = 0.25 um) opened by ``en_b``, sink of 80 mirror units on the
       unfiltered diode node, 4.5 pF output coupling, clamp of the follower's
       source on ``en_b`` (*changed*: the clamp is added)
     - no
   * - lna_ctrl
     - sequencer in SystemVerilog, synthesised to 33 sky130_fd_sc_hd cells,
       simulated at transistor level in every transient
     - flow only
   * - siewake
     - the blocks, the lumped coils (Lg 8.5 nH, Ls 1.5 nH, Ld 2 nH, each with
       a series resistor for Q = 10 at 2.44 GHz), the tank MIM (1.8 pF), a
       400 ohm res_high_po across the tank (*changed*), and wire estimates
     - no

The lumped coils, the tank and its resistor sit in the top level, outside the
drawn core. Wire estimates sit in the top level too. Each one is either wiring
inside a block, scaled by that block's parameter (``wire_stage``,
``wire_bank``, ``wire_mirror``) and zeroed once the block is drawn, or a route
between blocks and to the coils, which stays in every extracted run
(*changed*: the reviewed plan scaled all of them). MIM bottom plates that face
the substrate get 2% of the MIM as an estimate on the port that they sit on.

Operation
---------

In power-down, ``en`` is low and ``byp`` is high. The iref switch is open, the
diode node, vbias and the cascode gate are clamped to vss, and the follower's
header is open. The clock enters through one sky130_fd_sc_hd__and2_1,
instantiated by name with clk on A and the inverted pd on B.

When pd falls, ``en`` rises at once and ``byp`` stays high, so iref charges the
diode node, Cf, the gate and Cb with Rf and Rb shorted. ``byp`` is pd ORed with
the register ``byp_q``. Two flip-flops synchronise the release and a count of
twelve gated-clock cycles then clears ``byp_q``, about 400 to 470 ns after pd
falls (*changed*: the plan counted eight). The gate side of the bias path
(Cb, C_gs and C_F, about 3.9 pF) charges through Rb and its bypass, which is at
least 4 kohm at ff, -40 C and so about 20 kohm at ss, -40 C. After eight
cycles the gate still lagged the diode node by 9 mV there, and that rest then
settled through Rf with Cf and the gate side, about 2.7 us. Every pd pulse and every hg edge restarts the count. An hg edge reaches
``byp_q`` through a three-flop synchroniser, so ``byp`` rises about three clock
cycles after the edge, while ``mode`` and ``mode_b`` follow hg at once. With
no clock the IP still wakes and amplifies, with Rf and Rb left shorted.

The mirror's ratio follows the mode. In high-gain mode the diode is one unit
and M1 carries 3.85 mA at tt. In low-power mode four units share iref and M1
carries 1.37 mA. M1's drain sits about 0.2 V above the diode, so
channel-length modulation adds 25 to 35% to the finger ratio and makes M1's
current follow the supply. The buffer's sink mirrors the same node, so its
current follows the mode too (4.85 mA and 1.6 mA at tt).

The bank adds 100 fF to C_F in high-gain mode. In low-power mode C_gs falls
with the current as well as g_m, so with Lg fixed both modes match near 50 ohm
at tt (worst in-band S11 below -23 dB in both).

Nothing is self-biased. The mirror and the follower's sink take their bias
from iref, so there is no start-up to show, and the stability factor mu over
0.1 to 10 GHz in both modes stands for the stage's stability. Its least value
lies at 0.1 GHz, where both ports are almost lossless and mu is about
1/abs(S22).

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Quantity
     - Budget
     - Specification
   * - Stage current, high-gain
     - 4.0 mA at tt
     - power at most 10 mW, buffer excluded
   * - Stage current, low-power
     - 1.2 to 1.5 mA at tt
     - stretch: at most 3 mW
   * - Buffer current on vddb
     - 5 mA, reported, not counted
     -
   * - S21 at tt
     - about 16 dB high-gain, about 10 dB low-power
     - at least 10 dB and 5 dB
   * - Worst in-band S11
     - -10 dB at every corner, held as the project's own rows
     - at most -8 dB
   * - Tank
     - Ld 2 nH (307 ohm at Q = 10) in parallel with 400 ohm, loaded Q about
       5.7. The MIM spread with its edge term (-11.6 to +12.2%) moves the
       centre by -4.7 to +5.5% and costs up to 1.4 dB at 2.44 GHz
     -
   * - Power-down current at ff_hot
     - under 0.6 uA
     - at most 1 uA
   * - Wake-up
     - bias charge by iref about 130 ns, gate through the Rb bypass, release
       after 14 cycles with a step of 1.6 mV on vbias at ss, -40 C; about
       180 ns at tt and 250 to 300 ns at ss_cold
     - at most 500 ns

Benches
-------

The benches follow the reviewed plan. The 50 ohm source and load are noiseless
in the noise runs, and NF is 1 + S_out/(abs(H)^2 4 k T0 50) with T0 = 290 K.
The AC benches set the byp register's slave latch released by .nodeset and
refuse a run where byp is not low. The supply bench wakes in low-power mode,
switches to high-gain, enters power-down with the clock running, and reads the
current 20 us after the edge in both modes. Each wake bench runs a -40 dBm
tone for 650 ns at a 10 ps step, so its last 150 ns begin 480 ns after the pd
edge, just inside the wake-up limit. Its final level comes from an AC run at the
settled awake operating point with byp released (*changed*), and the gap
between that level and the transient's last 150 ns is held to 0.5 dB by the
project's own rows.
