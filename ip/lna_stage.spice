* lna_stage: cascode stage with inductive degeneration and the fixed part of C_F

.subckt lna_stage rfin lgin gate source drain vbias vcas byp vss

* DC block Cb, 2 x 1.5 pF
* Bottom plates on rfin, where the 50 ohm source swamps their substrate load.
* Its 22 ohm of reactance is absorbed into Lg.
XCb1 lgin rfin sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCb2 lgin rfin sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* fixed C_F, about 20 fF
* Sets Re(Zin) near 50 ohm in low-power mode; cf_bank adds the rest in high-gain mode.
* The drawn gate comb and the met1 ring beside it already put about 70 fF from
* the gate to vss, so this unit is small. It is centred on the RC extraction.
XCf gate vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

* M1, 144 x 2.5 um lvt at minimum length, four rows of 36 fingers
* About 3.2 mA gives gm/ID near 16 (ID/W 9 uA/um); Cgs about 230 fF.
* Every finger is contacted at both ends, and the mirror's units are pairs
* of the same finger. Each row has two dummies at each end and inner strips of
* 0.33 um, 18 drain and 19 source strips; the two outer source strips are
* shared with a dummy.
XM1a mid gate source vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=36
+ ad=14.85 as=14.85 pd=101.88 ps=101.88 sa=1.27 sb=1.27 sd=0.33
XM1b mid gate source vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=36
+ ad=14.85 as=14.85 pd=101.88 ps=101.88 sa=1.27 sb=1.27 sd=0.33
XM1c mid gate source vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=36
+ ad=14.85 as=14.85 pd=101.88 ps=101.88 sa=1.27 sb=1.27 sd=0.33
XM1d mid gate source vss sky130_fd_pr__nfet_01v8_lvt w=90 l=0.15 nf=36
+ ad=14.85 as=14.85 pd=101.88 ps=101.88 sa=1.27 sb=1.27 sd=0.33

* M1's inner dummies, one at each end of each row
* Gate and outer strip sit on vss, so the only source junction that a dummy
* carries is its half of the shared strip.
XM1a_dummy source vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.825 as=0.825 pd=5.66 ps=5.66
XM1b_dummy source vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.825 as=0.825 pd=5.66 ps=5.66
XM1c_dummy source vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.825 as=0.825 pd=5.66 ps=5.66
XM1d_dummy source vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.825 as=0.825 pd=5.66 ps=5.66

* M2 cascode, half of M1's width
* Its gate comes from the mirror's cascode bias, so M1's Vds follows the
* mirror's reference unit instead of the supply.
XM2 drain vcas mid vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=33 as=34.65 pd=213.2 ps=223.86

* gate bias resistor Rb, about 15 kohm
* Large against the gate's few hundred ohms, so its noise stays under 0.1 dB.
XRb vbias gate vss sky130_fd_pr__res_high_po_0p35 l=14.1

* Rb bypass, weak on purpose
* At least 4 kohm when on (4.7 kohm at ff, -40 C; 10 kohm at tt): it loads the
* gate by under 0.2 dB while byp is high, so the release of byp is no step in
* the output level.
XMrb vbias byp gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4
+ ad=0.13 as=0.13 pd=1.46 ps=1.46

* cascode gate decoupling, 2 pF
XCcas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCcas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends lna_stage
