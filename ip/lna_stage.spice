* lna_stage: cascode stage with inductive degeneration and the fixed part of C_F

.subckt lna_stage rfin lgin gate source drain vbias en_b byp vdd vss

* DC block Cb, 2 x 1.5 pF
* Bottom plates on rfin, where the 50 ohm source swamps their substrate load.
* Its 22 ohm of reactance is absorbed into Lg.
XCb1 lgin rfin sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
XCb2 lgin rfin sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2

* fixed C_F, about 100 fF
* Sets Re(Zin) near 50 ohm in low-power mode; cf_bank adds the rest in high-gain mode.
XCf gate vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* M1, 144 x 2.5 um lvt at minimum length
* 4 mA gives gm/ID near 15 (ID/W 11 uA/um) and f_T near 35 GHz; Cgs about 230 fF.
* Short fingers keep the gate resistance low, and the mirror's units are pairs
* of the same finger.
* Diffusions 0.29 um wide, 72 drain and 73 source strips, full perimeters.
XM1 mid gate source vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.15 nf=144
+ ad=52.2 as=52.925 pd=401.76 ps=407.34

* M2 cascode, half of M1's width
* Its gate sits at vdd, so M1 keeps about 1 V of Vds at 1.8 V.
XM2 drain vcas mid vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=29 as=30.45 pd=211.6 ps=222.18

* gate bias resistor Rb, about 15 kohm
* Large against the gate's few hundred ohms, so its noise stays under 0.1 dB.
XRb vbias gate vss sky130_fd_pr__res_high_po_0p35 l=14.1

* Rb bypass, weak on purpose
* At least 4 kohm when on (4.7 kohm at ff, -40 C; 10 kohm at tt): it loads the
* gate by under 0.2 dB while byp is high, so the release of byp is no step in
* the output level.
XMrb vbias byp gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode gate: switch from vdd, decoupling, clamp
XMcas vcas en_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XCcas1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XCcas2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XMclamp vcas en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends lna_stage
