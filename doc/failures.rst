Design failures
===============

Each failure met while the circuits and benches were built, with its cause and
the fix. The figures are from the schematic runs, one bench at one corner, in
which each failure was seen, unless a note names a CI run.

Mirror and stage in different model bins
   The first mirror used single-finger 5 um diode units against M1 drawn as
   one 80-finger device. At ff, -40 C M1 carried 10.2 mA, about 2.5 times its
   tt current. At tt and equal bias, a finger of the 80-finger device carried
   1.21 times the current of a single-finger device of the same width, while a
   two-finger device matched it to all printed digits. The diode, the
   low-power units and the buffer's sink are now two-finger units of M1's own
   2.5 um finger.

M1 current set from an ideal reference
   A first tuning harness fed iref from an ideal source and read 4.2 mA in M1.
   In the supply bench, with the bench's pfet mirror, M1 carried 3.3 mA and the
   high-gain power came to 6.0 mW. The harness differed from the bench, and
   Ls's series resistance (2.3 ohm) also takes about 10% off M1's current. M1
   went from 120 to 144 fingers, and the currents are now read from the
   benches only.

Channel-length modulation in the mirror
   M1's drain sits about 0.2 V above the diode's, and at L = 0.15 um that
   adds 25 to 35% to the finger ratio. A 144-finger M1 first gave 4.9 mA
   against a 4 mA budget, before the bin fix. The ratio is now chosen from the
   simulated current. The same effect makes M1's current follow the supply,
   which is the main spread over the corners.

Weak Rb bypass switch
   The first Rb bypass (w = 0.42 um, l = 2 um) measured 43 kohm at tt, far
   above the 4 kohm floor, so it hardly shortened the gate's time constant.
   It is now 0.4 um long: 4.7 kohm at ff, -40 C and 10 kohm at tt.

Slow tail after the bypass release
   At ss, -40 C the wake transient's last 150 ns sat 0.76 dB below the settled
   AC level, and the output crept up over microseconds. The gate side of the
   bias path (Cb, C_gs and C_F, about 3.9 pF) charges through Rb and its
   bypass, which must stay at least 4 kohm at ff, -40 C and is about 20 kohm at
   ss, -40 C. A 2 um Rf bypass added its own drop to the charging current. At
   release the gate still lagged the diode node by 17 mV, and that rest
   settled through Rf with Cf and the gate side, about 2.7 us. The Rf bypass
   is now 10 um and the sequencer counts twelve cycles instead of eight, which
   leaves a lag of 1.3 mV in a tone-free run at that corner.

Wake transient aborted at a clock edge
   With a 10 ps step the wake run stopped at 51.875 ns with "timestep too
   small" on the clock source. The clock's 14.625 ns high time put its
   breakpoints half-way between 10 ps steps. The high time is now 14.62 ns, so
   every clock breakpoint lies on the 10 ps grid.

Supply transient too slow
   The supply bench first asked for a 0.2 ns print step over 37.2 us. ngspice
   caps its internal step at the print step, so the run took over 10 minutes at
   one corner. A 5 ns print step lets the clock's own breakpoints set the step,
   and the run takes about 4 minutes.

Noise run saved nothing
   After a ``save`` list for the AC runs, the .noise analysis kept no vectors.
   The deck now saves onoise_spectrum and inoise_spectrum before the noise run.

byp register not held released in the AC benches
   A .nodeset on the register's output alone left byp high, because the DC
   solution settles the flip-flop's slave latch on its own internal nodes. The
   nodeset now sets the slave latch of sky130_fd_sc_hd__dfstp_1 (a_1032_413#
   low, its inverted copies high) as well, and the post scripts refuse a run
   where byp is not low.

pi undefined in plain ngspice
   The coils' series resistors used pi, which ngspice knows only in some
   compatibility modes. The top level now defines 2 pi as a parameter.

Operating point by gmin stepping
   In one mismatch sample at ss, -40 C the AC bench found byp set, and the
   post script refused the run. Newton had failed on the first try, and the
   gmin stepping that followed dropped the .nodeset of the byp register. A
   closed C_F bank switch holds its drain at exactly 0 V with nothing else on
   it in DC, which stalls Newton at ff, -40 C. The benches now seed the bank
   switches' drains and the bias nodes as well, which cleared that sample and
   every fast-cold run at the nominal corners. Eleven runs with mismatch still
   need gmin stepping and come out released. A run that comes out set is
   refused, never judged.

CI over its 30-minute aim
   A clean CI run took 1899 s. Ten wake runs on eight cores put two of them in
   series on one core, and with eight runs sharing the machine an 800 ns wake
   run took 15 to 18 minutes. About 70% of each step goes into the device
   models, mostly the sequencer's cells, and a 10 ps step leaves no room for
   fewer steps. The wake runs now end at 650 ns, which keeps the last 150 ns
   window inside the wake-up limit, and the wake and supply benches use the KLU
   solver, which gave the same waveform to 10 pV in a 60 ns run and took 17%
   less time. The next clean CI run took 1305 s.

CI over its time limit with the buffer drawn
   The clean CI run of commit 3a2ab24 took 6737 s, and the landing run of
   commit 01318d1 did not finish within CI's 7200 s. Nearly all of it was
   transient work on the extracted core. Each wake run took 23 to 30 minutes,
   each hg_edge and supply run about 24, and the model's two-tone run of the
   follower 10 minutes a corner, in the rows and again in the model's planted
   fault. A profile of 40 ns of wake_hg at tt spent 73% of its time loading
   devices, and 240 of the core's roughly 1300 extracted transistors were the
   buffer's decoupling fingers. Each wake run is 650 ns at a 10 ps step, and
   the supply run waited 20 us in power-down twice with the clock running. The
   fixes are device bypass in every transient (about a third less time), the
   decoupling drawn as 60 fingers of 20 um in place of 240 of 5 um with the
   same gate area, and power-down current read 3 to 5 us after each change
   (0.0170 against 0.0168 uA at ff, 85 C, with the same slope). With bypass,
   single runs moved the high-gain wake-up at tt from 160.2 to 162.9 ns, the
   low-power wake-up at ss_cold from 233.3 to 232.4 ns and the hg edge at
   ss_hot from 108.7 to 109.9 ns, and the end-of-run levels by at most 0.012
   dB. The follower's tones now run over one beat period at 8 ps (IP3 0.03 dB
   away at tt). The drawn blocks, the stand-in and the antenna check run on
   two cores beside the whole amplifier. A 20 ps step was tried and dropped.
   wake_hg at tt stopped with "timestep too small" at the clock edge at 98.75
   ns, which lies half-way between 20 ps steps, with the package coils or 0 V
   sources in their place and with Gear integration alike. At 15 ps the
   end-of-run level moved by 0.06 dB.
   The first clean run with these fixes (commit e9165b9) took 3263 s and
   met every row, but .ci/run then stopped on its own exit status, which was
   set only when a sign-off failed. It now starts at 0, and the clean run of
   commit a0b92bb took 2963 s and ended with exit 0. That is still about
   twice the half-hour aim. siewake's rows take 2568 s of it. By the file
   times of its run folders each wake run took 11 to 14 minutes and each of
   the ten hg_edge runs about 7, with six runs at a time.

Reference switch out of drive in the wide-swing mirror
   The first wide-swing mirror kept the nfet_01v8 reference switch (W/L = 80,
   L = 0.5 um). At ss, -40 C its source sat at vbn (0.77 V) with only 0.85 V
   of gate drive, and it held iref to 39.5 uA, with the pin at 1.43 V and the
   bench source out of saturation. The old mirror passed 48.7 uA there with
   the pin at 1.01 V, so it had been short by 2.6% already. The switch is now
   nfet_01v8_lvt of the same size, which passes 48.6 uA with the pin at
   0.80 V. Power-down current at ff, 85 C stayed at 0.015 uA.

Cascode bias too low
   The first cascode bias was a w = 1, l = 1 um diode fed through 45 kohm.
   It set vcas to 0.93 to 0.98 V, which left the reference unit 0.13 to
   0.27 V and M1 0.10 to 0.27 V of Vds, and at ss, -40 C the reference unit
   left saturation. A 3 um long diode sets vcas to 1.07 to 1.23 V, and the
   reference unit's drain to 0.23 to 0.45 V.

Nodeset stopped ngspice on the extracted core
   A .nodeset whose value is an expression ({vdd}) on a net that the netlist
   does not have stops ngspice with a syntax error, where a plain number only
   warns. In the configurations of kind analog the kit cells come extracted,
   and their inner nets lose the '#' of the kit's netlist names, and an
   unlabelled inner net of a drawn block gets a name from its position. The
   sequencer's latch nodesets now give plain numbers under both spellings,
   and every inner net that a bench names is labelled in the layout.
   The same failure came back when every register of the released sequencer
   got a hint and the registers that hold the mode took {mode_level}: every
   run of the block configurations stopped. Those hints now come from
   benches/nodesets_hg.spice or benches/nodesets_lp.spice, with plain levels
   under both spellings, and only hg_edge, which runs on the kit's own cell
   netlists alone, keeps braces.

Guard ring corners of the kit's MOS generator
   With met1 asked on all four sides of its guard ring (viagl, viagr, viagt
   and viagb at 100), Magic's nfet generator drew met1 slivers under 0.14 um
   and mcons 0.17 um apart at the ring's corners, 8 errors in each DRC deck.
   The rows now ask met1 on the bottom side only and reach the top side's li
   from their own strips.

MIM clearance in cf_bank
   The first cf_bank joined the two units' bottom plates by a met3 bridge
   across a 1 um gap and landed via stacks beside the plates. Magic asks
   1.34 um from capm to any other met3 (capm.11, 24 errors) and KLayout
   1.2 um (capm.2b_a). The second unit is now mirrored, so that the two
   bottom-plate contacts face each other, and they are joined on met4. Every
   via stack to a top plate sits 1.5 um from capm.

A top-plate feed across the bottom-plate contact
   In the first cf_bank, the met4 feed that brought n2 into the second unit's
   top plate crossed that unit's bottom-plate contact strip, so LVS found n2
   shorted to the gate. The feeds now enter each top plate from above and
   below, away from the contact strips.

Gate route detuned the match
   The first extracted lna_stage carried about 78 fF on the gate (37 fF to
   vss, 23 fF to the source, 15 fF to mid) against the schematic's 10 fF
   estimate inside the block. With the whole core extracted, worst in-band
   S11 went from -17.8 to -12.7 dB in high-gain mode and NF from 3.59 to
   4.08 dB at ss_hot, and low-power S11 at ss_hot to -13.2 dB. Most of the
   NF came from the detuned match, not from noise of the wiring. The fixed
   C_F was cut from 100 to 50 fF (a 4.85 um unit, as in the bank), which
   brought the extracted core to -16.7 dB and 3.84 dB at ss_hot. A first
   cut of the gate routing itself, with met1 on the rows' shared ring sides
   beside the gate straps, carried 108 fF and gave 4.41 dB there.

Slow cascode bias at wake-up
   With the whole core extracted, low-power wake-up at ss, 85 C took 348 ns
   (high-gain 322 ns), against 217 ns on the schematic at ss, -40 C. vcas
   carries about 4 pF (its 2 pF decoupling, M2's gate, the sink cascode's
   1 pF filter and the extraction's share) and came up through 45 kohm: 0.44 V
   at 100 ns and within 0.1 V of its final 1.09 V only after 300 ns. Until
   then M2 and the reference cascode carry nothing, vbn overshot to 0.93 V,
   and at release vbias was still 6 mV above vbn, so the tone stayed 0.38 dB
   above its settled level. The feed is now 15 kohm and the diode W/L = 1/1.3,
   which gives vcas 1.04 to 1.21 V over the corners, and that case wakes in
   229 ns with the last 150 ns 0.21 dB below the settled level.

Model's gate taken as reciprocal
   The first model used M1's C_gs for the coupling from source to gate as well
   as from gate to source. At tt it read S11 of -10.2 dB at 2.44 GHz where the
   transistors read -25.5 dB. Driving the stage's source moves the mid node
   through the channel, so M1's C_gd carries current too, and the gate saw
   421 fF from the source against 200 fF from the gate side. The model now
   takes each of the stage's y-parameters from its own AC run, and the same
   case reads -35.6 dB against -25.5 dB, both deep in the notch.

Cascode gate held ideally in the model's stage run
   The model bench first held vcas with a voltage source, which shorts the
   2 pF decoupling that really holds M2's gate at RF (33 ohm at 2.44 GHz).
   Low-power S21 read 0.64 dB above the transistors at tt. vcas is now fed
   through 100 kohm, so the block's own decoupling holds it, and the error is
   0.02 dB.

All of the gate's conductance counted as noise
   The model first charged 4kT times the whole real part of the gate's
   admittance (0.39 mS at tt, high-gain) as thermal noise, and read NF 0.45 dB
   above the transistors. Most of that conductance comes from C_gd against the
   moving mid node and is not a resistor. Only Rb (from a 100 kHz run) and the
   bank's switches are noisy now, and the model reads 0.21 dB high at tt.

IIP3 of M1 alone
   The model's first IIP3 came from M1's gm, gm2 and gm3 alone, +1.2 dBm at tt.
   Two 50 mV tones at the follower's input give the follower an IIP3 of its own,
   which referred to the input is -4.4 dBm at tt, so the follower sets the
   amplifier's IIP3 (-5.4 dBm with both). The model bench now runs the follower
   with two tones and adds both parts.

Wake-up taken as an RC from the start
   The model's first wake-up used the bypassed filter's time constant alone
   (1.5 kohm and 4 pF, 6 ns) and gave 20 ns at tt, against 159 ns from the
   transient. iref charges the whole bias net (about 4 pF with the mirror's and
   the sink's gates) at 12 to 15 mV/ns until the diode takes over, and M1's
   gate then follows through Rb and its weak bypass while it also charges Cb
   (3 pF). The model now steps through both, and reads 142 ns at tt.

en driven at its limit
   The flow timed en, which drives the reference switch (about 0.2 pF), from a
   buf_2 that Yosys put on the output. At the slow corner it sat exactly at the
   cell's capacitance and slew limits (0.199 pF, 1.5 ns), and the flow could
   not resize it because the outputs are kept. A buf_4 is now placed by name.

Reset at time zero in Icarus
   With pd high from its declaration alone, Icarus saw no event on pd at time
   zero, so the registers never ran their reset branch and byp stayed X after
   the wake. The reset test assigns pd in an initial block, which the
   asynchronous reset sees, and says that it does not cover the declaration
   case.

M1's gate resistance over its budget
   The plan budgets at most 1 ohm from the gate pin to M1's fingers. Three
   drawings of lna_stage, each finger contacted at both ends through a poly
   bar and strapped in met2, read 2.96, 2.92 and 2.71 ohm from the RC
   extraction. The poly bar and the finger's own poly between its two ends
   set most of it, and a wider bar moves the gate route's capacitance to vss,
   which the match then needs back. The 2.71 ohm drawing stands, and the noise
   rows of lna_stage and cf_bank, which see it, are met.

Source metal over its budget
   The plan budgets 0.45 ohm from M1's sources to the Ls pin. Two drawings read
   0.60 and 0.54 ohm (a met4 plate over nine met3 columns). The 0.54 ohm stands,
   and each mirror unit carries 39 ohm, 72 times it, so that M1's current stays
   put.

NF added by resistance over its budget
   The plan budgets 0.2 dB of NF at ss_hot for the stage's resistance. lna_stage's
   own configuration read 4.14 dB with RC extraction against 3.68 dB with
   capacitance only, same layout (``signoff sim signoff/lna_stage.toml sp_hg
   --corner ss_hot``, with and without ``-D parasitics=c``), so resistance adds
   0.46 dB, mostly in the gate and the body ties. The rows that hold NF with
   resistance (4.2 dB, and 4.5 dB with 40 uA) are met. A wider M1 (176
   fingers) lowered the gate's share but gave 4.75 dB and S11 of -10.4 dB at
   ss_hot, because C_gs outgrew the match, and was dropped.

One source resistor for the reference unit
   A single 39 ohm resistor under the reference unit matched M1's source drop
   in high-gain mode, but in low-power mode three units share iref and the
   same drop needs 13 ohm, so M1's current moved with the mode. Each unit now
   has its own 39 ohm and its own diffusion island, which holds in both modes.

Bank drain kick at a mode change
   The open bank switch's drain was pulled to the inverted select, so a mode
   change stepped both drains by the supply and kicked the gate by 36 mV
   through the unit capacitors, which the bias then recovered through Rb.
   The drains are now pulled to vss in both states.

Decoupling ringing with the package
   The first decoupling, about 24 pF straight from vdd to vss, rang with
   1.5 nH of package near 0.8 GHz, and the bounce on M1's source gave the
   input a negative real part (mu below -1). A series resistor damps it. At
   1.5 and 1 ohm mu fell below -1 again in a schematic run at ff_cold.

One ground pin for the core and the buffer
   With 0.5 nH on the one vss pin, high-gain S21 at ff_cold rose by 0.96 dB
   against an ideal ground, against a 0.5 dB row. The follower takes its RF
   current from vddb, and the share that its output node's junctions and
   plates return to the substrate went back to the board through the same
   bond wire as M1's source, so the output fed the input. A larger
   decoupling (four times), a smaller damping resistor and feeding the tank
   through the resistor each left 0.65 to 0.98 dB or made mu negative, and
   returning Ls to the decoupling's bottom plate made mu -1.3 at 0.94 GHz
   (schematic runs at ff_cold). The buffer now returns to its own pin vssb,
   which its own 0.5 nH joins to the board, and the shift at ff_cold fell to
   0.0 dB on the extracted core.

nfet decoupling on the buffer's substrate
   With the buffer on vssb, the decoupling's nfets sat on the buffer's
   substrate, and their channels' depletion capacitance, several pF, tied
   vss to vssb again. S21 then fell by 1.53 dB with the package at ff_cold.
   The decoupling is now pfets in their own n-well on the decoupling node,
   with their gates on vss, and vss touches no tap in lna_buffer.

Damping resistor against the package shift
   At 3 ohm the shift with the package read -0.46 dB at ss_hot and 0.0 dB at
   ff_cold on the extracted core, at 2 ohm -0.56 dB at ss_hot and at 6 ohm
   -0.20 dB. 4.5 ohm gives -0.33 dB at ss_hot and +0.20 dB at ff_cold in
   high-gain mode, and -0.19 and +0.30 dB in low-power mode.


hg_edge's final operating point at ss_hot
   The AC run that gives hg_edge its settled level found byp set at ss_hot.
   Newton failed under KLU, and the gmin stepping that followed dropped the
   nodesets of the released sequencer. Every register of the released state
   now has a hint, the bench resets before its final operating point so that
   it starts afresh from them, and that operating point runs on the Sparse
   solver, where Newton keeps them.

hg_edge's first operating point with device bypass
   In the clean CI runs of commits 7567929 and eb1eda9, the first with
   device bypass in the transients, one hg_edge run gave no value each
   (low-power to high-gain at tt, and the other way at ff_cold). In both the
   transient's first operating point failed dynamic gmin stepping, and the
   true gmin stepping that followed ended on a false solution: an operating
   point alone of the tt deck read pd, hg and clk at 0.85 V with their
   drivers' inputs at 0 V, byp at 0.88 V and M1's gate at 2 mV. Without
   bypass the same deck needs the same true gmin stepping and ends on the
   right point (pins at 0 V, gate at 0.641 V). An .ic on byp, tried first,
   mended the tt run and not the ff_cold one, and hints that agree with the
   .ic lines until the transient ends did not stop the gmin stepping. hg_edge
   now runs without bypass. With this deck (signoff sim, no mismatch, about
   four runs on the machine) the two runs read 60.67 ns and -0.091 dB (tt,
   to high-gain) and 26.77 ns and -0.130 dB (ff_cold, to low-power), the
   figures of the clean CI run of commit 3a2ab24, and took 11.1 and 10.5
   minutes. The wake and supply benches keep
   bypass: in both CI runs their first operating points needed at most
   dynamic gmin stepping, and their post scripts check the sequencer's state.

Wake bench's final operating point at ss_cold
   In a clean CI run the wake_hg bench at ss_cold found byp set at the awake
   operating point that gives its final level, so its three rows gave no
   value. The op after the transient ran on KLU, Newton failed, and the gmin
   stepping that followed dropped the nodesets, as hg_edge's had at ss_hot.
   The wake and mode-change benches now run that op on the Sparse solver.

Package shift on the schematics at ff_cold
   In the clean CI run of commit 4e7b142 the schematic stand-in read a
   low-power S21 shift of 0.513 dB with the package at ff_cold, over the
   0.5 dB row, where the extracted core read 0.30 dB. The schematics' wire
   estimates differ from the extraction, and the 4.5 ohm damping resistor
   was centred on extracted single runs. A smaller resistor moves the fast
   corners down and the slow ones further negative (3 ohm gave -0.46 dB at
   ss_hot, high-gain, extracted), so the fix must be checked at both ends.
   A first try at 4 ohm, in single runs on a copy of commit ce2c600 with the
   resistor's width changed, read 0.46 dB for low-power at ff_cold and
   0.42 dB for high-gain at ff_cold on the schematics, -0.37 dB for
   high-gain at ss_hot and -0.44 dB at ss_cold on the extracted core, and
   0.43 dB for low-power at ff_hot on the schematics. The two ends were then
   high-gain at ss_cold on the extracted core and low-power at ff_cold on
   the schematics, and 3.9 ohm (20.4 um wide) centres them: -0.451 dB and
   +0.453 dB in single runs (sp_hg and sp_lp, one corner each, no
   mismatch). The margin is thin at both ends, 0.05 dB: from 3 to 4.5 ohm
   the resistor moved high-gain ss_hot up by 0.13 dB and ff_cold by
   0.20 dB on the extracted core, so it shifts the spread rather than
   narrowing it, and the spread itself, about 0.9 dB across corners and
   netlists, has a cause not yet found. The clean CI run of commit 3a2ab24
   met both rows on both netlists: -0.45 to 0.13 dB (high-gain) and
   -0.31 to 0.24 dB (low-power) on the extracted core, -0.21 to 0.41 dB and
   -0.12 to 0.45 dB on the schematics.

sp_hg at ss_cold with a 60 uA reference, extracted core
   Not fixed. In the single extracted run of sp_hg at ss_cold made for the
   damping resistor (signoff sim, --corner ss_cold, no mismatch), the variant
   with iref_bench=60u found byp set at its operating point, and sp_post.py
   stopped on it (byp at 1.62 V, not released), at 4 ohm and at 3.9 ohm
   alike. The op ran on Sparse and went through dynamic gmin stepping, which
   lost the sequencer's nodesets, as the wake and hg_edge benches' final
   operating points had. No row runs that variant (the reference rows run at
   ss_hot and ff_cold), so CI does not meet it; a designer who runs every
   variant at ss_cold does, and gets no figures for it.
