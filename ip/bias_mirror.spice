* bias_mirror: reference diode, mode ratio, Rf/Cf filter and power-down clamps

.subckt bias_mirror iref vbias vbn en en_b byp mode_b vss

* reference switch
* W/L of 80, because at ss, -40 C and 1.62 V its source sits at the diode
* voltage and leaves it under 0.9 V of drive. It drops 30 mV there. The 0.5 um
* length keeps its leakage at ff, 85 C near 0.2 nA with iref floating high.
XMref iref en vbn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* reference diode, one unit
* A unit is two of M1's 2.5 um fingers, so the model treats both alike. The kit
* shifts Vt with total width only for single-finger devices.
* M1's drain sits about 0.2 V above the diode, which adds about 25% to the
* 72:1 finger ratio, and Ls's 2.3 ohm takes about 10% off: 4 mA at tt.
XMd vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16

* low-power units and their switch
* Three more units give a ratio of 18, about 1.4 mA in M1. M1's Vds is higher
* in this mode, because M2's Vgs falls with the current.
XMmode extra mode_b vbn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16
XMe1 extra vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16
XMe2 extra vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16
XMe3 extra vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.725 as=1.45 pd=5.58 ps=11.16

* filter Rf, 3 x 110 kohm, with Cf about 1 us
XRf1 vbn filter1 vss sky130_fd_pr__res_high_po_0p35 l=109.4
XRf2 filter1 filter2 vss sky130_fd_pr__res_high_po_0p35 l=109.4
XRf3 filter2 vbias vss sky130_fd_pr__res_high_po_0p35 l=109.4

* filter Cf, 3 pF, bottom plate on vss
XCf vbias vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* Rf bypass, 10 um lvt
* lvt, since its source sits at the diode voltage. Strong, because it carries
* the gate side's charging current through Rb: at 2 um, vbias still lagged the
* diode node by 5 mV at release at ss, -40 C, and the rest then settled through
* Rf with Cf and Cb, over microseconds.
XMbyp vbn byp vbias vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=10.58 ps=21.16

* power-down clamps
XMclamp vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclamp_bias vbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_mirror
