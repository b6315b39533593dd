* wake_common: wake-up bench body, shared by wake_hg and wake_lp

.include benches/transient_common.spice

* mode held from the start
Vhg hg_in 0 {mode_level}

.control
save v(rfout) v(pd)
tran 10p 650n 0 10p
wrdata wake.dat v(rfout) v(pd)

* final level: AC gain at the settled awake operating point
* The op runs on Sparse 1.3, as in hg_edge. With KLU, Newton failed at
* ss_cold, and the gmin stepping that followed dropped the nodesets and left
* byp set.
option sparse
save v(rfout) v(xdut.byp)
op
wrdata op.dat v(xdut.byp)
ac lin 1 2.44G 2.44G
wrdata final.dat v(rfout)
.endc
