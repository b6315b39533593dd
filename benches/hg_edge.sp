hg_edge: mode change in the clock cycle after the bypass releases
* hg_rising = 1 goes from low-power to high-gain mode, 0 the other way.
.param hg_rising=1
.param hg_from={vdd*(1-hg_rising)} mode_level={vdd*hg_rising}
.include benches/fixture.spice
.include ip/siewake.spice

* supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vbench vbench 0 {vdd}
Vref vref 0 {vdd}

* awake throughout, clock rising at 5.5 ns and every 31.25 ns after
* The hg edge comes 6 ns after the second rising edge, one cycle after the
* release, so that a synchronised restart would wait longest.
.param hg_edge=42.75n
Vpd pd_in 0 0
Vclk clk_in 0 dc 0 pulse(0 {vdd} 5n 1n 1n 14.62n 31.25n)
Vhg hg_in 0 dc {mode_level} pwl(0 {hg_from} {hg_edge} {hg_from} {hg_edge+0.1n} {mode_level})
Xdrive_pd pd_in pd vbench 0 bench_drive
Xdrive_hg hg_in hg vbench 0 bench_drive
Xdrive_clk clk_in clk vbench 0 bench_drive
Xiref iref vref 0 bench_iref

* -40 dBm tone from a 50 ohm source, 50 ohm load
Vs s 0 dc 0 ac 1 sin(0 6.3246m 2.44G)
Rs s rfin 50
Rl rfout 0 50

Xdut rfin rfout iref pd hg clk vdd vddb 0 0 siewake

* No device bypass here. The transient's first operating point needs true
* gmin stepping at tt and ff_cold, and with bypass it then stopped on a false
* solution, with pd, hg and clk near 0.85 V and M1 off.
.options klu

* awake operating point of the new mode, for the final AC run
* The mode registers' hints follow hg_rising, so they take braces, which
* stop ngspice on a missing node: this bench runs only where the kit cells
* keep the '#' in their internal names.
.include benches/nodesets.spice
.nodeset v(xdut.xctrl.xhg_sync_0.a_1108_47#)={mode_level}
.nodeset v(xdut.xctrl.xhg_sync_0.a_1283_21#)={vdd-mode_level}
.nodeset v(xdut.xctrl.xhg_sync_1.a_1108_47#)={mode_level}
.nodeset v(xdut.xctrl.xhg_sync_1.a_1283_21#)={vdd-mode_level}
.nodeset v(xdut.xctrl.xmode_held.a_1108_47#)={mode_level}
.nodeset v(xdut.xctrl.xmode_held.a_1283_21#)={vdd-mode_level}

* sequencer one gated edge before the release, in the old mode
* The transient starts with the restart and wake synchronisers through, armed,
* the count at 11, byp_q set, and hg_sync and mode_held at the old mode. These
* are .ic lines, because the final op must find byp_q released through the
* nodesets above, and .ic binds the transient alone. Q of dfrtp is node a_1108_47 and its
* inverse a_1283_21, and Q of dfstp is a_1032_413, with a_1602_47 and
* a_1182_261 inverse. An .ic on a missing node with a value in braces stops
* ngspice, so only the kit's own cell names are given, and the post script
* refuses a run whose release does not come at the first gated edge.
.ic v(xdut.xctrl.byp_q)={vdd}
.ic v(xdut.xctrl.xrelease_sync_0.a_1108_47#)={vdd}
.ic v(xdut.xctrl.xrelease_sync_0.a_1283_21#)=0
.ic v(xdut.xctrl.xrelease_sync_1.a_1108_47#)={vdd}
.ic v(xdut.xctrl.xrelease_sync_1.a_1283_21#)=0
.ic v(xdut.xctrl.xarmed.a_1108_47#)={vdd}
.ic v(xdut.xctrl.xarmed.a_1283_21#)=0
.ic v(xdut.xctrl.xhg_sync_0.a_1108_47#)={hg_from}
.ic v(xdut.xctrl.xhg_sync_0.a_1283_21#)={vdd-hg_from}
.ic v(xdut.xctrl.xhg_sync_1.a_1108_47#)={hg_from}
.ic v(xdut.xctrl.xhg_sync_1.a_1283_21#)={vdd-hg_from}
.ic v(xdut.xctrl.xmode_held.a_1108_47#)={hg_from}
.ic v(xdut.xctrl.xmode_held.a_1283_21#)={vdd-hg_from}
.ic v(xdut.xctrl.xrestart_sync_0.a_1108_47#)={vdd}
.ic v(xdut.xctrl.xrestart_sync_0.a_1283_21#)=0
.ic v(xdut.xctrl.xrestart_sync_1.a_1108_47#)={vdd}
.ic v(xdut.xctrl.xrestart_sync_1.a_1283_21#)=0
.ic v(xdut.xctrl.xcount_0.a_1108_47#)={vdd}
.ic v(xdut.xctrl.xcount_0.a_1283_21#)=0
.ic v(xdut.xctrl.xcount_1.a_1108_47#)={vdd}
.ic v(xdut.xctrl.xcount_1.a_1283_21#)=0
.ic v(xdut.xctrl.xcount_2.a_1108_47#)=0
.ic v(xdut.xctrl.xcount_2.a_1283_21#)={vdd}
.ic v(xdut.xctrl.xcount_3.a_1108_47#)={vdd}
.ic v(xdut.xctrl.xcount_3.a_1283_21#)=0
.ic v(xdut.xctrl.xbyp_q.a_1032_413#)={vdd}
.ic v(xdut.xctrl.xbyp_q.a_1602_47#)=0
.ic v(xdut.xctrl.xbyp_q.a_1182_261#)=0
* bank switch drains at the old mode
.ic v(xdut.xbank.n1)={vdd-hg_from}
.ic v(xdut.xbank.n2)={vdd-hg_from}

.control
save v(rfout) v(hg) v(xdut.byp) v(xdut.gate) l.xdut.lr_source#branch
tran 10p 400n 0 10p
wrdata edge.dat v(rfout) v(hg)
wrdata gate.dat v(xdut.byp) v(xdut.gate) l.xdut.lr_source#branch

* final level: AC gain at the new mode's settled awake operating point
* The op runs on Sparse 1.3, not KLU. With KLU, Newton failed at ss_hot and
* the gmin stepping that followed dropped the nodesets, which left the mode
* detector armed and byp_q set.
option sparse
save v(rfout) v(xdut.byp)
op
wrdata op.dat v(xdut.byp)
ac lin 1 2.44G 2.44G
wrdata final.dat v(rfout)
.endc
.end
