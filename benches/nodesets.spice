* nodesets: the awake operating point, for every bench of the whole amplifier
* The including deck sets mode_level.

* byp register released
* An AC run sees no clock edge, so the DC solution would pick the register's
* state at random. A transient that starts in power-down has pd set the
* register whatever this hint says.
.nodeset v(xdut.xctrl.byp_q)=0
.nodeset v(xdut.xctrl.xbyp_q.a_1032_413#)=0
.nodeset v(xdut.xctrl.xbyp_q.a_1602_47#)=1.6
.nodeset v(xdut.xctrl.xbyp_q.a_1182_261#)=1.6
* the same latch where the kit cells come extracted, whose names lose the '#'
.nodeset v(xdut.xctrl.xbyp_q.a_1032_413)=0
.nodeset v(xdut.xctrl.xbyp_q.a_1602_47)=1.6
.nodeset v(xdut.xctrl.xbyp_q.a_1182_261)=1.6

* the other registers of the released state
* With armed low, mode_held's state cannot clear the count or set byp_q, and
* an AC run has no clock edge that would arm it. Without hints on every
* register, Newton failed under KLU at ss_hot, and the gmin stepping that
* followed dropped the nodesets. The count holds 12 once released. An
* unknown node with a value in braces stops ngspice in either naming, so the
* registers that hold the mode take literal levels from nodesets_hg.spice or
* nodesets_lp.spice, which the deck includes beside this file.
.nodeset v(xdut.xctrl.armed)=0
.nodeset v(xdut.xctrl.xarmed.a_1108_47#)=0
.nodeset v(xdut.xctrl.xarmed.a_1283_21#)=1.6
.nodeset v(xdut.xctrl.xrelease_sync_0.a_1108_47#)=1.6
.nodeset v(xdut.xctrl.xrelease_sync_0.a_1283_21#)=0
.nodeset v(xdut.xctrl.xrelease_sync_1.a_1108_47#)=1.6
.nodeset v(xdut.xctrl.xrelease_sync_1.a_1283_21#)=0
.nodeset v(xdut.xctrl.xrestart_sync_0.a_1108_47#)=1.6
.nodeset v(xdut.xctrl.xrestart_sync_0.a_1283_21#)=0
.nodeset v(xdut.xctrl.xrestart_sync_1.a_1108_47#)=1.6
.nodeset v(xdut.xctrl.xrestart_sync_1.a_1283_21#)=0
.nodeset v(xdut.xctrl.xcount_0.a_1108_47#)=0
.nodeset v(xdut.xctrl.xcount_0.a_1283_21#)=1.6
.nodeset v(xdut.xctrl.xcount_1.a_1108_47#)=0
.nodeset v(xdut.xctrl.xcount_1.a_1283_21#)=1.6
.nodeset v(xdut.xctrl.xcount_2.a_1108_47#)=1.6
.nodeset v(xdut.xctrl.xcount_2.a_1283_21#)=0
.nodeset v(xdut.xctrl.xcount_3.a_1108_47#)=1.6
.nodeset v(xdut.xctrl.xcount_3.a_1283_21#)=0
* the same where the kit cells come extracted
.nodeset v(xdut.xctrl.xarmed.a_1108_47)=0
.nodeset v(xdut.xctrl.xarmed.a_1283_21)=1.6
.nodeset v(xdut.xctrl.xrelease_sync_0.a_1108_47)=1.6
.nodeset v(xdut.xctrl.xrelease_sync_0.a_1283_21)=0
.nodeset v(xdut.xctrl.xrelease_sync_1.a_1108_47)=1.6
.nodeset v(xdut.xctrl.xrelease_sync_1.a_1283_21)=0
.nodeset v(xdut.xctrl.xrestart_sync_0.a_1108_47)=1.6
.nodeset v(xdut.xctrl.xrestart_sync_0.a_1283_21)=0
.nodeset v(xdut.xctrl.xrestart_sync_1.a_1108_47)=1.6
.nodeset v(xdut.xctrl.xrestart_sync_1.a_1283_21)=0
.nodeset v(xdut.xctrl.xcount_0.a_1108_47)=0
.nodeset v(xdut.xctrl.xcount_0.a_1283_21)=1.6
.nodeset v(xdut.xctrl.xcount_1.a_1108_47)=0
.nodeset v(xdut.xctrl.xcount_1.a_1283_21)=1.6
.nodeset v(xdut.xctrl.xcount_2.a_1108_47)=1.6
.nodeset v(xdut.xctrl.xcount_2.a_1283_21)=0
.nodeset v(xdut.xctrl.xcount_3.a_1108_47)=1.6
.nodeset v(xdut.xctrl.xcount_3.a_1283_21)=0

* bank switch drains and bias nodes near their awake values
* A bank drain sits at exactly 0 V in either mode with nothing else on it in
* DC, and Newton then failed at ff, -40 C without a hint. The gmin stepping
* that follows drops the nodesets above and can leave the register set.
.nodeset v(xdut.xbank.n1)=0 v(xdut.xbank.n2)=0
.nodeset v(xdut.vbn)=0.7 v(xdut.vbias)=0.7 v(xdut.gate)=0.7 v(iref)=0.75
.nodeset v(xdut.drain)={vdd} v(xdut.vcas)=1.05 v(xdut.xstage.mid)=0.3 v(xdut.xmirror.ref)=0.3
.nodeset v(xdut.xbuffer.supply)={vdd} v(xdut.xbuffer.source)=0.85 v(xdut.xbuffer.sink)=0.3
