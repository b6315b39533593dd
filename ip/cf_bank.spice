* cf_bank: switched part of C_F, on in high-gain mode

.subckt cf_bank gate sel sel_b vss

* two identical 50 fF units
* Bottom plates on the gate net, so their substrate load is one more piece of
* C_F and sits on a port, where the level above estimates it.
XC1 n1 gate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2 n2 gate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* unit switches, 10 um, one row with two dummies at each end
* About 40 ohm on at 1.8 V, a Q above 30 against the unit's 1.3 kohm.
* Off, each leaves about 10 fF in series with its unit.
XM1 n1 sel vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.65 as=3.3 pd=10.66 ps=21.32 sa=1.27 sb=2.23 sd=0.33
XM2 n2 sel vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.65 as=3.3 pd=10.66 ps=21.32 sa=2.23 sb=1.27 sd=0.33

* off-state drain pull-up, 4 x 25 um, about 100 kohm
* The open switch's drain floats otherwise. Pulled to sel_b, it sits at vdd when
* the switch is off, so the junction stays reverse biased under a large tone,
* and at 0 V when the switch is on, so it carries no current.
XR1a n1 r1a vss sky130_fd_pr__res_high_po_0p35 l=25
XR1b r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=25
XR1c r1b r1c vss sky130_fd_pr__res_high_po_0p35 l=25
XR1d r1c sel_b vss sky130_fd_pr__res_high_po_0p35 l=25
XR2a n2 r2a vss sky130_fd_pr__res_high_po_0p35 l=25
XR2b r2a r2b vss sky130_fd_pr__res_high_po_0p35 l=25
XR2c r2b r2c vss sky130_fd_pr__res_high_po_0p35 l=25
XR2d r2c sel_b vss sky130_fd_pr__res_high_po_0p35 l=25
.ends cf_bank
