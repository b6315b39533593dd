* wake_common: wake-up bench body, shared by wake_hg and wake_lp

.include benches/transient_common.spice

* mode held from the start
Vhg hg_in 0 {mode_level}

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
