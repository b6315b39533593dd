* mode_change: mode change while awake, shared by mode_lp_hg and mode_hg_lp
* The including deck sets hg_from, the mode before the edge, and mode_level,
* the mode after it.

.include benches/transient_common.spice

* hg edge at 490 ns
* The wake-up releases byp at 413 ns, at the 14th gated-clock edge, which
* counts the short edge that the clock gate passes as pd falls while clk is
* high. Without that edge the release comes one cycle later, at 444 ns, and
* 490 ns still follows it. It also lies midway between two rising clock edges,
* so the synchroniser takes hg without a race. The edge sets byp at once, the
* new mode's release comes at the 17th gated edge after it (1005 ns), and the
* run ends about 250 ns after that, so that the final 150 ns follow the
* release step.
.param hg_edge=490n
Vhg hg_in 0 dc {mode_level} pwl(0 {hg_from} {hg_edge} {hg_from} {hg_edge+0.1n} {mode_level})

.control
save v(rfout) v(hg) v(xdut.byp) v(xdut.vbias) v(xdut.vbn) v(xdut.vcas)
tran 10p 1250n 0 10p
wrdata mode.dat v(rfout) v(hg)
wrdata bias.dat v(xdut.byp) v(xdut.vbias) v(xdut.vbn) v(xdut.vcas)

* final level: AC gain at the new mode's settled awake operating point
* on Sparse 1.3, where Newton keeps the nodesets (see wake_common)
option sparse
save v(rfout) v(xdut.byp)
op
wrdata op.dat v(xdut.byp)
ac lin 1 2.44G 2.44G
wrdata final.dat v(rfout)
.endc
