* cf_bank: switched part of C_F, on in high-gain mode

.subckt cf_bank gate sel vss

* two identical 50 fF units
* Bottom plates on the gate net, so their substrate load is one more piece of
* C_F and sits on a port, where the level above estimates it.
XC1 n1 gate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2 n2 gate sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* unit switches, 22.5 um in six fingers, one row with two dummies at each end
* About 28 ohm on at 1.8 V and tt, a Q near 45 against the unit's 1.3 kohm,
* so that the bank and its wiring cost at most 0.15 dB of NF at ss, 85 C.
* Short fingers keep the strips' own resistance small beside it.
XM1 n1 sel vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 nf=6
+ ad=3.7125 as=4.95 pd=24.48 ps=32.64 sa=1.27 sb=4.15 sd=0.33
XM2 n2 sel vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 nf=6
+ ad=3.7125 as=4.95 pd=24.48 ps=32.64 sa=4.15 sb=1.27 sd=0.33

* off-state drain pull-down, 4 x 25 um, about 100 kohm
* The open switch's drain sits at 0 V in both states, so closing the switch
* steps no charge into the gate. A tone would need a 0.6 V swing at the gate
* before the drain junction or the channel starts to conduct.
XR1a n1 r1a vss sky130_fd_pr__res_high_po_0p35 l=25
XR1b r1a r1b vss sky130_fd_pr__res_high_po_0p35 l=25
XR1c r1b r1c vss sky130_fd_pr__res_high_po_0p35 l=25
XR1d r1c vss vss sky130_fd_pr__res_high_po_0p35 l=25
XR2a n2 r2a vss sky130_fd_pr__res_high_po_0p35 l=25
XR2b r2a r2b vss sky130_fd_pr__res_high_po_0p35 l=25
XR2c r2b r2c vss sky130_fd_pr__res_high_po_0p35 l=25
XR2d r2c vss vss sky130_fd_pr__res_high_po_0p35 l=25
.ends cf_bank
