* wake_common: wake-up bench body, shared by wake_hg and wake_lp

.include benches/fixture.spice
.include ip/siewake.spice

* supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vbench vbench 0 {vdd}
Vref vref 0 {vdd}

* pd falls at 20 ns; the clock runs throughout
* DC values are the awake state, for the AC run that gives the final level.
Vpd pd_in 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vhg hg_in 0 {mode_level}
Vclk clk_in 0 dc 0 pulse(0 {vdd} 5n 1n 1n 14.62n 31.25n)
Xdrive_pd pd_in pd vbench 0 bench_drive
Xdrive_hg hg_in hg vbench 0 bench_drive
Xdrive_clk clk_in clk vbench 0 bench_drive
Xiref iref vref 0 bench_iref

* -40 dBm tone from a 50 ohm source, 50 ohm load
Vs s 0 dc 0 ac 1 sin(0 6.3246m 2.44G)
Rs s rfin 50
Rl rfout 0 50

Xdut rfin rfout iref pd hg clk vdd vddb 0 siewake

* byp register released for the AC run; the transient starts in power-down,
* where pd sets the register whatever this hint says
.nodeset v(xdut.xctrl.byp_q)=0
.nodeset v(xdut.xctrl.xbyp_q.a_1032_413#)=0
.nodeset v(xdut.xctrl.xbyp_q.a_1602_47#)=1.6
.nodeset v(xdut.xctrl.xbyp_q.a_1182_261#)=1.6
* the same latch where the kit cells come extracted, whose names lose the '#'
.nodeset v(xdut.xctrl.xbyp_q.a_1032_413)=0
.nodeset v(xdut.xctrl.xbyp_q.a_1602_47)=1.6
.nodeset v(xdut.xctrl.xbyp_q.a_1182_261)=1.6

* KLU gives the same waveform as the default solver and saves about a sixth
* of the run. It stays out of the AC benches because it breaks .noise.
.options klu

* bank switch drains and bias nodes near their awake values
* A closed bank switch holds its drain at exactly 0 V with nothing else on it
* in DC, and Newton then fails at ff, -40 C. The gmin stepping that follows
* drops the nodesets above and can leave the register set.
.nodeset v(xdut.xbank.n1)={vdd-mode_level} v(xdut.xbank.n2)={vdd-mode_level}
.nodeset v(xdut.vbn)=0.7 v(xdut.vbias)=0.7 v(xdut.gate)=0.7 v(iref)=0.75
.nodeset v(xdut.drain)={vdd} v(xdut.vcas)=1.05 v(xdut.xstage.mid)=0.3 v(xdut.xmirror.ref)=0.3
.nodeset v(xdut.xbuffer.supply)={vdd} v(xdut.xbuffer.source)=0.85 v(xdut.xbuffer.sink)=0.3

.control
save v(rfout) v(pd)
tran 10p 650n 0 10p
wrdata wake.dat v(rfout) v(pd)

* final level: AC gain at the settled awake operating point
save v(rfout) v(xdut.byp)
op
wrdata op.dat v(xdut.byp)
ac lin 1 2.44G 2.44G
wrdata final.dat v(rfout)
.endc
