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
currents, times and resistances quoted here come from single benches run at one
corner while the blocks were drawn, and each names its corner. The figures that
CI prints are in the README and the datasheet.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 15 60 10

   * - Block
     - Contents
     - Drawn
   * - lna_stage
     - M1 (nfet_01v8_lvt, 144 fingers of 2.5 um, L = 0.15 um, four rows of
       36 with two dummies at each end, every finger contacted at both ends),
       cascode M2 (nfet_01v8, 40 fingers of 5 um), fixed C_F (about 20 fF),
       DC block Cb (3 pF), Rb (15 kohm res_high_po) with a bypass switch of at
       least 4 kohm, 2 pF on the cascode gate. Two vss pins, one beside M1's
       source and one beside C_F.
     - yes
   * - cf_bank
     - two 50 fF cap_mim_m3_1 units, each switched to vss by a 22.5 um
       nfet_01v8 in six fingers on ``mode`` (about 28 ohm at tt), its drain
       pulled to vss through 100 kohm when off (*changed*: the pull went to
       the inverted select)
     - yes
   * - bias_mirror
     - iref switch (nfet_01v8_lvt, W/L = 80), wide-swing reference: a cascode
       (two of M2's fingers) on ``vcas`` over the reference unit, two more
       units switched in by ``mode_b``. A unit is two of M1's fingers on its
       own diffusion island with two dummies at each end, and returns to vss
       through its own 39 ohm (*changed*). Cascode bias ``vcas`` from a weak
       diode fed through 15 kohm and a pfet switch from vdd. Rf (330 kohm) and
       Cf (3 pF) with a 10 um bypass switch on ``byp``, clamps of vbn, vbias
       and vcas on ``en_b``.
     - yes
   * - lna_buffer
     - nfet_01v8 follower (200 um) behind a 20 ohm gate resistor, on vddb
       through a pfet header (300 um, L = 0.25 um) opened by ``en_b``, sink of
       100 mirror units (200 fingers in five rows of 40) on the unfiltered vbn under a
       cascode on ``vcas``, 4.4 pF output coupling, clamp of the follower's
       source on ``en_b``, all on their own ground pin ``vssb``. The IP's
       supply decoupling, 23.6 pF from vdd to vss behind 3.9 ohm, sits in
       the same block (*changed*: the buffer is drawn, and carries the
       decoupling and its own ground).
     - yes
   * - lna_ctrl
     - sequencer in SystemVerilog, synthesised to 38 sky130_fd_sc_hd cells
       (13 flip-flops) and simulated at transistor level in every transient.
       en_b comes from a buf_8 and en from a buf_4, both placed by name.
     - flow only
   * - siewake
     - the blocks, the lumped coils (Lg 7.5 nH, Ls 1.3 nH, Ld 2 nH, each with
       a series resistor for Q = 10 at 2.44 GHz), the tank MIM (1.8 pF), a
       400 ohm res_high_po across the tank, route estimates, and 0.2 nH for
       the route from M1's source to Ls and the coil's return
     - no

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - rfin
     - input
     - RF input from a 50 ohm source, DC-blocked inside
   * - rfout
     - output
     - buffer output, AC-coupled, into a 50 ohm load
   * - iref
     - input
     - 50 uA reference sunk into the mirror (40 to 60 uA accepted), opened in
       power-down
   * - pd
     - input
     - power-down, high is off, asynchronous
   * - hg
     - input
     - mode, high is high-gain, low is low-power, no clock needed
   * - clk
     - input
     - 32 MHz sequencer clock, may run in power-down
   * - vdd
     - supply
     - stage, mirror, bank, decoupling and sequencer, 1.62 to 1.98 V
   * - vddb
     - supply
     - the buffer alone, so that power can leave it out
   * - vss
     - ground
     - the core, the decoupling and the sequencer
   * - vssb
     - ground
     - the buffer alone (*changed*: one vss served both), bonded on its own

The lumped coils, the tank and its resistor sit in the top level, outside the
drawn blocks. Route estimates sit in the top level too. Each one is either
wiring inside a block, scaled by that block's parameter and zeroed once the
block is drawn, or a route between blocks and to the coils, which stays in
every extracted run. MIM bottom plates that face the substrate get 2% of the
MIM as an estimate on the port that they sit on.

Operation
---------

In power-down, ``en`` is low and ``byp`` is high. The iref switch is open,
vbn, vbias and ``vcas`` are clamped to vss, the cascode feed is cut from vdd,
and the follower's header is open. The clock enters through one
sky130_fd_sc_hd__and2_1, instantiated by name with clk on A and the inverted pd
on B.

When pd falls, ``en`` rises at once and ``byp`` stays high, so iref charges
vbn, Cf, the gate and Cb with Rf and Rb shorted. ``vcas`` comes up through its
15 kohm feed onto about 4 pF, and until it does neither the reference cascode
nor M2 conducts. vbn overshoots meanwhile, because iref has nowhere to go, and
the bias then settles from above. ``byp`` is the OR of pd, the register
``byp_q`` and a mode-change flag. Two flip-flops synchronise the release, and a
count of twelve gated-clock cycles then clears ``byp_q``. The and2_1 passes a
short edge when pd falls while clk is high, and the count takes it as its
first, so byp falls 12.5 to 13.5 clock periods after the pd edge, 391 to
422 ns at 32 MHz, in the logic bench.

The mode follows hg with no clock: ``mode`` and ``mode_b`` switch the bank and
the mirror ratio at once. The sequencer keeps the mode that it has seen
through a two-flop synchroniser (``mode_held``), and whenever hg differs from
it a gate sets byp at once and holds the count at zero (*changed*: byp came
back only after the synchroniser, 86 ns after the edge). In the hg_edge runs
byp rises 0.22 to 0.59 ns after the hg edge. Once the synchronised hg
catches up, the count runs its twelve cycles again, so byp falls 500 to 531 ns
after an hg edge that comes one cycle after a release. With no clock the mode
still follows hg, with the filters left shorted. The bank's open switches
hold their drains at vss in both states, so a mode change steps no charge
into the gate.

The mirror is a wide-swing cascode mirror. iref enters vbn, which drives the
gates of the reference unit and of M1 (through Rf and Rb) and the buffer's
sink. A cascode of two of M2's fingers, on the same ``vcas`` as M2, sits over
the reference unit, so the unit's drain and M1's drain are both one cascode
Vgs below ``vcas`` and move together with the supply and the corner. The
buffer's sink has its own cascode on ``vcas`` for the same reason, and takes
it through 10 kohm and 1 pF, because its drain is the output node. ``vcas`` is
the Vgs of a weak diode (nfet_01v8, W = 1 um, L = 1.3 um), which leaves the
reference unit, M1 and the sink 0.2 to 0.45 V of Vds over the corners.

The mirror's ratio follows the mode. In high-gain mode the reference is one
unit, and in low-power mode three units share iref. M1's sources reach the Ls
pin through 0.54 ohm of metal, and each unit returns through 39 ohm, 72 times
that, so vbn rises by M1's own drop in both modes. In the supply bench at tt on
the extracted core M1 carries 3.15 mA and the buffer's sink 4.76 mA in
high-gain mode, and the project's rows hold both within 20% of their typical
values at every corner. The IP accepts iref of 50 uA within 20%, and the rows
that the reference moves most are held at both ends of that range at ss_hot
and ff_cold.

Mismatch moves M1's current more than the corners do, about 10% (one sigma)
at tt, so S21 with mismatch is a row of its own at every corner.

The bank adds 100 fF to C_F in high-gain mode. In low-power mode C_gs falls
with the current as well as g_m, so with Lg fixed both modes match near 50 ohm.
The drawn gate comb and the met1 ring beside it already put about 70 fF from
the gate to vss, so the fixed C_F is a 2.9 um unit of about 20 fF, and Lg was
re-centred to 7.5 nH on the RC extraction (*changed*: 8.5 nH with a 50 fF
unit on the capacitance-only extraction). The input's real part at tt is made
of three parts in high-gain mode, about 21 ohm from the paper's term
g_m*L_s/C_gs divided by (1 + C_F/C_gs)^2, 11.5 ohm from Lg's loss and about
17 ohm from the rest, mostly M1's gate-to-source coupling in the layout. The
datasheet gives this budget from the model at every corner.

Nothing is self-biased. The mirror and the follower's sink take their bias
from iref, so there is no start-up to show. The stability factor mu is held
from 0.1 to 10 GHz in both modes. Its least value lies at 0.1 GHz, where both
ports face the DC blocks and mu is about 1/abs(S22), so the least value from 1
to 10 GHz is printed as well and held at 1.2 with the package.

Resistance of the drawn core
----------------------------

The whole-circuit configuration extracts capacitance only. lna_stage and
cf_bank are signed off in their own configurations with RC extraction, which
hold high-gain NF at 4.2 dB with 50 uA and at the specification's 4.5 dB with
40 uA at every corner, and the match at the plan's -10 dB. The stage is drawn
for low resistance: every M1 finger contacted at both ends through a poly bar
strapped in met2, the body ring strapped in met1 on every side with met1 vss
bars to the pins, the sources on a met4 plate over nine met3 columns, and every
dummy's diffusion and gate on vss, so that no dummy carries the source net's
junction. The RC extraction of lna_stage gives these per-net figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Net
     - Drawn
     - Plan's budget
   * - Body ties, each M1 row to a vss pin
     - 4.7 ohm on average
     - at most 5 ohm
   * - M1's gate
     - 2.71 ohm
     - at most 1 ohm, missed after three drawings
   * - Source metal from M1 to the Ls pin
     - 0.54 ohm
     - at most 0.45 ohm, missed after two drawings
   * - Mid node, M1's drain to the cascode
     - 1.53 ohm
     - budgeted once the cascode moves
   * - Bank switch, on
     - about 28 ohm at tt
     - at most 0.15 dB of NF at ss_hot

Against capacitance-only extraction of the same layout, resistance adds
0.46 dB of NF at ss_hot, over the plan's 0.2 dB. The rows that carry it are met
with M1's current unchanged. doc/failures.rst keeps the attempts.

Supply and package
------------------

The tank returns to vdd, so vdd must be an AC ground inside the IP. lna_buffer
carries 23.6 pF from vdd to vss, three rows of pfet gate (20 fingers of
20 x 2 um each) under six MIM units, behind a 3.9 ohm damping resistor.
Without the resistor the decoupling and 1.5 nH of package ring near 0.8 GHz
and mu falls below -1. The resistor's real
part also moves S21 with the package, and 3.9 ohm centres that shift between
the slow corners on the extracted core and the fast corners on the
schematics. The pfets sit in their own n-well on the
decoupling node with their gates on vss, so vss touches no substrate tap in
lna_buffer.

The buffer returns to its own pin vssb. Its RF current comes from vddb, and
the share that the output node returns to the substrate would otherwise flow
to the board through the same bond wire as M1's source and feed the output
back to the input. With one vss pin and 0.5 nH on it, high-gain S21 rose by
0.96 dB at ff_cold. In the chip the substrate still joins vss and vssb
through its own resistance, which no run models.

The AC benches take a package as parameters: l_pkg_vdd in series with vdd and
l_pkg_vss in series with each of vss and vssb, 0 by default. vddb has none.
The package rows run sp_hg and sp_lp at every corner with 1 nH and 0.5 nH,
hold every limit of the specification there, hold S21 within 0.5 dB of the
same run with the package shorted, hold mu at 1 from 0.1 to 10 GHz, which
covers the decoupling's resonance near 0.85 GHz, and hold mu from 1 to 10 GHz
at 1.2. The wake and supply transients with the package run in ``make
records``.

The follower's header takes its gate from en_b, which lives on vdd, while its
source sits on vddb. In power-down vddb must therefore stay within 0.2 V above
vdd, or the header leaks: a single-device run of the header at ff, 85 C with
vddb at 1.98 V gave 60 nA with vdd at 1.80 V and 1.9 uA with vdd at 1.62 V.
vddb has no decoupling to vssb and no package inductance in the benches. With
1 nH on vddb a lumped copy of the buffer lost its stability margin near
5 GHz, so a package wire on vddb needs that decoupling first.

Sequencer
---------

pd high stops the clock at one and2_1 and resets every register, so ``en`` is
low, ``en_b`` high and ``byp`` high. When pd falls, en and en_b follow at once
through their buffers, the release passes a two-flop synchroniser, and byp
falls at the fourteenth gated-clock edge. The registers reload their reset
values at the short edge that the and2_1 can pass, and only the synchronisers'
first stages sample anything new, so that race is harmless. A pd pulse shorter
than the flops' minimum reset pulse (0.3 ns at tt in the kit's Liberty) can
leave the count in any state, but while ``byp_q`` is set the count runs
through all sixteen states, so the release still comes, at most sixteen cycles
late.

en_b drives about 1 pF (the buffer's header, the vcas feed switch and four
clamps), so a buf_8 drives it and the pd pin sees a few cell inputs. Its
falling edge, which wakes the amplifier, takes under 0.9 ns at every corner in
the kit's Liberty.

The flow places and routes build/ctrl/lna_ctrl.v, the netlist whose
transistor-level subcircuit every transient simulates, and counts slew,
capacitance and fanout violations as figures. Clock-tree synthesis adds
clock buffers after the and2_1, which the transients leave out.

Model
-----

siewake/model.py gives S21, S11 and NF at any frequency, IIP3, compression
and the wake-up time of one corner and mode. The gate, source and drain nodes
are solved together with the stage's y-parameters, measured with the tank in
place, so M1's C_gd carries the drain's swing back to the gate. The source
branch, the bank and the wiring sit on the gate, and the input ladder on
rfin, which reduce to eq. (1) and (5) of the reference when the parasitics
vanish. IIP3 adds M1's third order, with its second order returning through
the source branch, to the follower's, and compression is the earlier of M1's
and the sink current's limit. The coils and the tank's device sizes are the
design's values held in the model, and the rest comes from the model bench's
own runs of the blocks at the same corner, so a netlist that no longer matches
the design shows as a gap between the model and the transistors. Two rows hold
that gap: S21 within 1 dB and the reflection coefficient at 2.44 GHz within
0.05, in both modes at every corner.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 35 35 30

   * - Quantity
     - Budget
     - Specification
   * - Stage current, high-gain
     - about 3.1 mA at tt on the extracted core, within 20% at every corner
     - power at most 10 mW, buffer excluded
   * - Stage current, low-power
     - 1.3 to 1.4 mA
     - stretch: at most 3 mW
   * - Buffer current on vddb
     - about 5 mA, reported, not counted
     -
   * - Worst in-band S11
     - -10 dB at every corner, held as the project's own rows
     - at most -8 dB
   * - NF, ss_hot, RC-extracted stage and bank
     - at most 4.2 dB, and 4.5 dB with a 40 uA reference
     - at most 4.5 dB
   * - Tank
     - Ld 2 nH (307 ohm at Q = 10) in parallel with 400 ohm, loaded Q about
       5.7
     -
   * - Package, 1 nH on vdd, 0.5 nH on each ground
     - every AC limit met, S21 within 0.5 dB of the ideal supply, mu from 1
       to 10 GHz at least 1.2
     -
   * - Power-down current at ff_hot
     - under 0.6 uA
     - at most 1 uA
   * - Wake-up
     - about 160 ns at tt and 250 ns at ss_cold on the extracted core
     - at most 500 ns
   * - hg edge one cycle after the release, to within 1 dB
     - at most 250 ns at every corner
     -

Benches
-------

The 50 ohm source and load are noiseless in the noise runs, and NF is
1 + S_out/(abs(H)^2 4 k T0 50) with T0 = 290 K. The AC benches set the
released sequencer's registers by .nodeset and refuse a run where byp is not
low. The supply bench wakes in low-power mode, switches to high-gain, enters
power-down with the clock running, and reads the current 3 to 5 us after the edge
in both modes. It also prints M1's current (read in the source route) and the
sink's. Each wake bench runs a -40 dBm tone for 650 ns at a 10 ps step, and
its final level comes from an AC run at the settled awake operating point,
which the project's rows hold within 0.5 dB of the transient's last 150 ns.

hg_edge starts awake with the count set one gated edge before the release by
.ic, toggles hg one clock cycle after byp releases, in both directions, and
reads the time from the hg edge to a -40 dBm tone within 1 dB of the new
mode's level, in about 400 ns. The logic bench moves hg at every phase of the
count, just after the release, with both edges inside one cycle and with no
clock.

Drawn blocks
------------

lna_stage, cf_bank, bias_mirror and lna_buffer are drawn by layout/ with
gdstk, one script a block. The kit's device generators in Magic draw each
device cell, and the scripts place, match and wire them. Each drawn block has
a configuration of kind analog that runs DRC, LVS and extraction and the whole
amplifier's bench with that block extracted and the others from their
schematics, and the top configuration runs every row with all four extracted.
Magic's antennacheck of every block runs in CI beside them, because the
sign-off's DRC leaves antennas out.

The blocks are extracted one by one, so no route between them is counted
twice. Routes between blocks and to the coils stay in every run, and so does
the source route's 0.2 nH, which no extraction gives.
