* fixture: bench drivers and reference current, outside the IP

* logic input driver
* A kit buffer on the bench supply gives the pin a real edge and source impedance.
.subckt bench_drive in out vbench vss
Xbuf in vss vss vbench vbench out sky130_fd_sc_hd__buf_2
.ends bench_drive

* reference current source
* A pfet mirror on its own supply gives iref a real compliance, and its current
* stops when the IP opens its iref switch. The IP accepts 50 uA +-20%.
.param iref_bench=50u
.subckt bench_iref out vsup vss
Iset diode vss {iref_bench}
XMdiode diode diode vsup vsup sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
XMout out diode vsup vsup sky130_fd_pr__pfet_01v8 w=10 l=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends bench_iref

* package
* Bond wires on the IP's vdd, vss and vssb pins, none unless a run sets them.
* Each ground pin has its own wire of l_pkg_vss. vddb stays ideal. Bench
* supplies, drivers and both 50 ohm ports return to the bench ground outside
* the package.
.param l_pkg_vdd=0 l_pkg_vss=0
.subckt bench_package vdd vdd_ip vss_ip vssb_ip
Lvdd vdd vdd_ip {l_pkg_vdd}
Lvss vss_ip 0 {l_pkg_vss}
Lvssb vssb_ip 0 {l_pkg_vss}
.ends bench_package
