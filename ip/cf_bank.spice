* cf_bank: switched part of C_F, on in high-gain mode

.subckt cf_bank gate sel sel_b vss

* two identical 50 fF units
* Bottom plates on the gate net, so their substrate load is one more piece of
* C_F and sits on a port, where the level above estimates it.
XC1 n1 gate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2 n2 gate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* unit switches, 10 um
* About 40 ohm on at 1.8 V, a Q above 30 against the unit's 1.3 kohm.
* Off, each leaves about 10 fF in series with its unit.
XM1 n1 sel vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XM2 n2 sel vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* off-state drain pull-up, about 100 kohm
* The open switch's drain floats otherwise. Pulled to sel_b, it sits at vdd when
* the switch is off, so the junction stays reverse biased under a large tone,
* and at 0 V when the switch is on, so it carries no current.
XR1 n1 sel_b vss sky130_fd_pr__res_high_po_0p35 l=100
XR2 n2 sel_b vss sky130_fd_pr__res_high_po_0p35 l=100
.ends cf_bank
