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
