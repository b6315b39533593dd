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
     - M1 (nfet_01v8_lvt, 144 fingers of 2.5 um, L = 0.15 um, two dummies at
       each end of every row), cascode M2 (nfet_01v8, 40 fingers of 5 um),
       fixed C_F (50 fF, *changed*), DC block Cb (3 pF), Rb (15 kohm res_high_po) with a
       bypass switch of at least 4 kohm, 2 pF of decoupling on the cascode
       gate (*changed*: the cascode gate comes from the mirror)
     - yes
   * - cf_bank
     - two 50 fF cap_mim_m3_1 units, each switched to ground by a 10 um
       nfet_01v8 on ``mode``, its drain pulled to ``mode_b`` through 100 kohm
       when off. The two switches share one finger row with two dummies at
       each end.
     - yes
   * - bias_mirror
     - iref switch (nfet_01v8_lvt W/L = 80), wide-swing reference: a cascode
       (two of M2's fingers) on ``vcas`` over the reference unit, two more
       units switched in by ``mode_b``, all three units in one row with a
       common centroid and two dummies at each end. Cascode bias ``vcas``
       from a weak diode fed through 15 kohm and a pfet switch from vdd. Rf
       (330 kohm) and Cf (3 pF) with a 10 um bypass switch on ``byp``, clamps
       of vbn, vbias and vcas on ``en_b``. A unit is two of M1's fingers.
       (*changed*: the reference was a plain diode)
     - yes
   * - lna_buffer
     - nfet_01v8 follower (200 um) on vddb through a pfet header (300 um,
       L = 0.25 um) opened by ``en_b``, sink of 100 mirror units on the
       unfiltered vbn under a cascode on ``vcas``, 4.5 pF output coupling,
       clamp of the follower's source on ``en_b`` (*changed*: the clamp and
       the sink's cascode are added)
     - no
   * - lna_ctrl
     - sequencer in SystemVerilog, synthesised to 33 sky130_fd_sc_hd cells,
       simulated at transistor level in every transient. en_b comes from a
       buf_8 and en from a buf_4, both placed by name (*changed*: synthesis
       had put a buf_2 on each)
     - flow only
   * - siewake
     - the blocks, the lumped coils (Lg 8.5 nH, Ls 1.3 nH, Ld 2 nH, each with
       a series resistor for Q = 10 at 2.44 GHz), the tank MIM (1.8 pF), a
       400 ohm res_high_po across the tank (*changed*), wire estimates, and
       0.2 nH for the route from M1's source to Ls and the coil's return
       (*changed*)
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

In power-down, ``en`` is low and ``byp`` is high. The iref switch is open,
vbn, vbias and the cascode gate ``vcas`` are clamped to vss, the cascode bias
is cut from vdd by its pfet switch, and the follower's header is open. The
clock enters through one sky130_fd_sc_hd__and2_1, instantiated by name with
clk on A and the inverted pd on B.

When pd falls, ``en`` rises at once and ``byp`` stays high, so iref charges
vbn, Cf, the gate and Cb with Rf and Rb shorted. ``vcas`` comes up through its
15 kohm feed onto about 4 pF (its decoupling, M2's gate and the sink
cascode's filter), and until it does neither the reference cascode nor M2
conducts. vbn overshoots meanwhile, because iref has nowhere to go, and the
bias then settles from above. With a 45 kohm feed ``vcas`` took 300 ns to
come within 0.1 V of its value at ss, 85 C, which set the wake-up there
(*changed*). ``byp`` is pd ORed with
the register ``byp_q``. Two flip-flops synchronise the release and a count of
twelve gated-clock cycles then clears ``byp_q``, 391 to 438 ns after pd
falls (*changed*: the plan counted eight). The gate side of the bias path
(Cb, C_gs and C_F, about 3.9 pF) charges through Rb and its bypass, which is at
least 4 kohm at ff, -40 C and so about 20 kohm at ss, -40 C. After eight
cycles the gate still lagged vbn by 9 mV there, and that rest then settled
through Rf with Cf and the gate side, about 2.7 us. Every pd pulse and every
hg edge restarts the count. An hg edge reaches ``byp_q`` through a three-flop
synchroniser, so ``byp`` rises about three clock cycles after the edge, while
``mode`` and ``mode_b`` follow hg at once. With no clock the IP still wakes
and amplifies, with Rf and Rb left shorted.

The mirror is a wide-swing cascode mirror (*changed*). iref enters vbn, which
drives the gates of the reference unit and of M1 (through Rf and Rb) and the
buffer's sink. A cascode of two of M2's fingers, on the same ``vcas`` as M2,
sits over the reference unit, so the unit's drain and M1's drain are both one
cascode Vgs below ``vcas`` and move together with the supply and the corner.
The plain diode of the first design sat at Vds = Vgs while M1 sat at vdd less
M2's Vgs, and drain-induced barrier lowering at L = 0.15 um turned that into
a 2:1 spread of M1's current (2.9 mA at ss_cold to 5.9 mA at ff_cold). The
buffer's sink has its own cascode on ``vcas`` for the same reason. ``vcas`` is
the Vgs of a weak diode (nfet_01v8, W = 1 um, L = 1.3 um) fed from vdd
through 15 kohm, which leaves the reference unit, M1 and the sink 0.2 to
0.45 V of Vds over the corners. Its exact value does not set the ratio,
because the three see it alike, but it moves with vdd (1.04 to 1.21 V), so
the margins trade against each other. Over the five corners and 40 to 60 uA
of iref, M1 keeps at least 68 mV above its Vdsat, the sink 39 mV (both at
ss with 60 uA) and the reference cascode 37 mV (ff_hot with 40 uA). The sink's cascode
takes vcas through 10 kohm and 1 pF, because its drain is the output node and
its Cgd would otherwise put the output swing on M2's gate.

The mirror's ratio follows the mode. In high-gain mode the reference is one
unit, and in low-power mode three units share iref. From operating points of
the whole amplifier on the schematics, which carry the drawn stress values,
M1 carries 3.24 mA at tt and 3.21 to 3.36 mA over the five corners in
high-gain mode, and 1.29 to 1.38 mA in low-power mode, and the buffer's sink
4.90 to 5.03 mA and 1.87 to 1.96 mA. On the extracted core, which has no
stress values, the clean CI run of commit 0cc15fe printed M1 at 3.05 mA at
tt and 2.92 to 3.29 mA, and the sink at 5.12 to 5.74 mA, in high-gain mode.

The reference array puts the reference unit between the two low-power units
in one row of ten fingers with two dummies at each end, and M1's rows carry
two dummies at each end too. The kit's nfets model diffusion-length stress
only from sa, sb and sd, which the schematics give as drawn, and the units'
outer fingers still sit nearer a diffusion end than most of M1's fingers. The
ratio is set from runs with those values.

The IP accepts iref of 50 uA within 20%. M1 and the sink scale with it, and
the rows are held at both ends of that range at ss_hot and ff_cold.

Mismatch moves M1's current more than the corners do. The reference unit is
two 2.5 um fingers, and 24 samples at tt (operating points, schematic) gave
M1 a mean of 3.30 mA with a sigma of 0.31 mA (9.5%), 2.58 to 3.92 mA. S21 with mismatch is a row of its own at
every corner, and the rows on M1's and the sink's current hold the corners
without mismatch.

The bank adds 100 fF to C_F in high-gain mode. In low-power mode C_gs falls
with the current as well as g_m, so with Lg fixed both modes match near 50 ohm.
The drawn gate route (M1's gate straps and spines, C_F's plate and the bank's
plates) carries about 80 fF to vss, the source and mid, about 40 fF more than
the schematic's estimate, and it moved the match to lower frequencies. The
fixed C_F was cut from 100 to 50 fF for it, which centres the extracted core
with worst in-band S11 of -16.2 dB in high-gain mode and -17.9 dB in
low-power mode, both at ss_hot, in the clean CI run of commit 0cc15fe.

Nothing is self-biased. The mirror and the follower's sink take their bias
from iref, so there is no start-up to show, and the stability factor mu over
0.1 to 10 GHz in both modes stands for the stage's stability. Its least value
lies at 0.1 GHz, where both ports are almost lossless and mu is about
1/abs(S22).

Sequencer
---------

pd high stops the clock at one and2_1 and resets every register, so ``en`` is
low, ``en_b`` high and ``byp`` high. When pd falls, en and en_b follow at once
through their buffers, the release passes a two-flop synchroniser, and byp
falls at the fourteenth gated-clock edge. The and2_1 passes a short edge when
pd falls while clk is high, and the count takes it as its first. With a 50%
duty clock byp therefore falls 12.5 to 14 clock periods (391 to 438 ns at
32 MHz) after the pd edge, the short end when clk is high at the edge. The
registers reload their reset values at that short edge, and only the
synchronisers' first stages sample anything new, so the race is harmless.
A pd pulse shorter than the flops' minimum reset pulse (0.3 ns at tt in the
kit's Liberty) can leave the count in any state, but while ``byp_q`` is set
the count runs through all sixteen states, so the release still comes, at
most sixteen cycles late. An hg edge moves
``mode`` at once and sets byp at the third gated edge after it for another
twelve cycles, and a pd pulse of any width that reaches the pd inverter sets it
too. byp is the OR of pd and the register, so it rises with pd before the
register is set.

en_b drives about 1 pF (the buffer's header, the vcas feed switch and four
clamps), so a buf_8 drives it and the pd pin sees three cell inputs, about
16 fF. Its falling edge, which wakes the amplifier, takes under 0.9 ns at
every corner in the kit's Liberty. Its rising edge takes up to 3.3 ns at
ss, -40 C, beyond the 1.5 ns that the Liberty tables cover, which matters
only as power-down starts, and the transients simulate it at transistor
level. A pd pulse shorter than the buffers can pass moves en_b by less than
0.2 V. At tt, ss_cold and ff_hot a pulse that moved vbias by more than 0.07 mV
had set byp.

Model
-----

siewake/model.py gives S21, S11 and NF at any frequency, IIP3, compression
and the wake-up time of one corner and mode. The gate and source nodes are
solved with the stage's y-parameters, measured with its drain held, the
source branch, the bank and the wiring on the gate, and the input ladder,
which reduce to eq. (1) and (5) of the reference when the parasitics vanish.
M1's C_gd and its Miller share through the cascode sit inside the stage's
measured gate admittance and are counted there alone. In the reference's
terms, C_F is the gate's admittance less C_gs, plus the bank and the wiring. The drain sees the tank, the stage's
output admittance and the follower's input, and the follower's measured gain
carries the tank voltage to the load. IIP3 adds M1's third order, with its
second order returning through the source branch, to the follower's, and
compression is the earlier of M1's and the sink current's limit. The coils and
the sizes of the tank's MIM and resistor are the design's values held in the
model, the tank's capacitance and resistance come from an AC run of those two
kit devices at the corner, and the rest comes from
the model bench's own runs of the blocks at the same corner (the stage's DC
sweep and y-parameters, the bank in its mode, the follower's gain, noise and
two-tone response, the bias net's admittance), so a netlist that no longer
matches the design shows as a gap between the model and the transistors.

The sequencer's flow places and routes build/ctrl/lna_ctrl.v, the netlist
whose transistor-level subcircuit every transient simulates. Clock-tree
synthesis adds three clkbuf_2 on gclk after the and2_1, which the transients
leave out. They delay gclk by about 0.4 ns, which the race at the pd edge
tolerates because the registers reload their reset values there, and the kit's
Liberty puts their leakage at 11 nW each at ff, 100 C.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Quantity
     - Budget
     - Specification
   * - Stage current, high-gain
     - 3.05 mA at tt on the extracted core, within 20% of it at every corner
     - power at most 10 mW, buffer excluded
   * - Stage current, low-power
     - 1.3 to 1.4 mA
     - stretch: at most 3 mW
   * - Buffer current on vddb
     - 5 mA, reported, not counted
     -
   * - S21 at tt
     - about 16 dB high-gain, about 11 dB low-power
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
     - vcas through its 15 kohm feed, with the bias charge by iref
       alongside, then the gate through the Rb bypass,
       release after 14 cycles with a step of 1.6 mV on vbias at ss, -40 C;
       about 160 ns at tt and 250 ns at ss_cold on the extracted core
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

The supply bench also prints M1's current (read in the source route, so it
needs no device name) and the buffer's sink current in high-gain mode, and the
project's own rows hold both within 20% of their typical values. The bench
reference is a parameter (``iref_bench``), and the S-parameter rows that the
reference moves are run again at 40 and 60 uA at ss_hot and ff_cold.

Drawn core
----------

lna_stage, cf_bank and bias_mirror are drawn by layout/draw.py with gdstk.
The kit's device generators in Magic draw each device cell, and the script
places, matches and wires them. Each drawn block has a configuration of kind
analog that runs the whole amplifier's bench with that block extracted and the
others from their schematics, and the top configuration runs every row with
all three extracted. Extraction gives capacitance only. lna_stage takes
4887 um2, with M1 in four rows of 36 fingers and M2 stacked on them, the Cb
pair on one side and the cascode decoupling on the other. cf_bank takes
1067 um2 and bias_mirror 3395 um2, most of it Cf's four units and Rf's eight
segments (areas from signoff's figures).

The wire estimates in ip/siewake.spice come in two groups. Wiring inside a
block is scaled by that block's parameter, which a configuration sets to 0
once its block is extracted (ip/wires/ holds one file for each case). Routes
between blocks and to the coils stay in every run, and so does the source
route's 0.2 nH, which no extraction gives. The blocks are extracted one by
one, so no route between them is counted twice. The MIM bottom-plate
estimates belong to the wiring inside the blocks and go with it, because the
extraction gives the plates' own substrate capacitance. lna_buffer stays a
schematic and keeps its estimates on its input and output.
