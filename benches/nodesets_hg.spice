* nodesets_hg: the mode registers' awake state in high-gain mode
* Included beside benches/nodesets.spice. Literal levels, because a value in
* braces on a node that the netlist lacks stops ngspice, and the kit cells
* come with the '#' in their internal names or, extracted, without it.

.nodeset v(xdut.xctrl.xhg_sync_0.a_1108_47#)=1.6
.nodeset v(xdut.xctrl.xhg_sync_0.a_1283_21#)=0
.nodeset v(xdut.xctrl.xhg_sync_1.a_1108_47#)=1.6
.nodeset v(xdut.xctrl.xhg_sync_1.a_1283_21#)=0
.nodeset v(xdut.xctrl.xmode_held.a_1108_47#)=1.6
.nodeset v(xdut.xctrl.xmode_held.a_1283_21#)=0
.nodeset v(xdut.xctrl.xhg_sync_0.a_1108_47)=1.6
.nodeset v(xdut.xctrl.xhg_sync_0.a_1283_21)=0
.nodeset v(xdut.xctrl.xhg_sync_1.a_1108_47)=1.6
.nodeset v(xdut.xctrl.xhg_sync_1.a_1283_21)=0
.nodeset v(xdut.xctrl.xmode_held.a_1108_47)=1.6
.nodeset v(xdut.xctrl.xmode_held.a_1283_21)=0
