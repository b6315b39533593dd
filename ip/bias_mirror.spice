* bias_mirror: wide-swing reference, mode ratio, Rf/Cf filter, cascode bias and power-down clamps

.subckt bias_mirror iref vbias vbn vcas en en_b byp mode_b vdd vss

* reference switch, lvt, W/L of 80
* At ss, -40 C and 1.62 V its source sits at vbn (0.78 V) with 0.85 V of
* drive, where an nfet_01v8 of this size held iref to 39.5 uA. The lvt drops
* about 15 mV there. The 0.5 um length keeps its leakage low with iref
* floating high in power-down (0.015 uA in all at ff, 85 C).
XMref iref en vbn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* reference cascode, two of M2's 5 um fingers
* The reference unit's gate takes the top of this stack and its drain sits
* under a cascode on vcas, as M1 sits under M2. Both drains then move
* together with the supply, and the ratio no longer does.
XMcr vbn vcas ref vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.65 as=3.1 pd=10.66 ps=21.24

* mirror units, each two of M1's 2.5 um fingers on its own island
* Order: low-power unit, reference unit, low-power unit. Two dummies at each
* end of every island give each unit M1's own sa, sb and sd.
XMd ref vbn ref_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.825 as=0.825 pd=5.66 ps=5.66 sa=1.27 sb=1.27 sd=0.33
XMd_dummy ref_source vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.825 as=0.825 pd=5.66 ps=5.66

* reference unit's source resistor, 39 ohm
* M1 has about 0.54 ohm of source metal to its source pin, which is 39 ohm
* for a unit of 1/72 of its width, so vbn rises by M1's own drop. Wide, so
* that the 29 contacts of each head add only about 5 ohm at tt.
XRd ref_source vss sky130_fd_pr__res_generic_po w=10 l=8.05

* low-power units, their resistors and their switch
* Two more units set the ratio in low-power mode to a third of high-gain.
* Each has its own 39 ohm, so that the drop per unit holds in both modes.
XMmode extra mode_b ref vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.65 as=3.1 pd=10.66 ps=21.24
XMe1 extra vbn low1_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.825 as=0.825 pd=5.66 ps=5.66 sa=1.27 sb=1.27 sd=0.33
XMe1_dummy low1_source vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.825 as=0.825 pd=5.66 ps=5.66
XRe1 low1_source vss sky130_fd_pr__res_generic_po w=10 l=8.05
XMe2 extra vbn low2_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.825 as=0.825 pd=5.66 ps=5.66 sa=1.27 sb=1.27 sd=0.33
XMe2_dummy low2_source vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2
+ ad=0.825 as=0.825 pd=5.66 ps=5.66
XRe2 low2_source vss sky130_fd_pr__res_generic_po w=10 l=8.05

* cascode bias: a weak diode fed from vdd through 15 kohm
* vcas leaves the reference unit, M1 and the buffer's sink 0.2 to 0.45 V of
* Vds. The exact value does not set the ratio, because all three see it
* alike. The feed is 15 kohm, not more, because vcas carries about 4 pF
* (its decoupling, M2's gate and the sink cascode's filter) and neither M2
* nor the reference conducts before it is up: through 45 kohm that took
* 300 ns at ss, 85 C, and through 15 kohm about 150 ns.
XMcas_switch vcas_feed en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
+ ad=0.31 as=0.31 pd=2.62 ps=2.62
XRcas vcas_feed vcas vss sky130_fd_pr__res_high_po_0p35 l=15
XMcd vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.3
+ ad=0.31 as=0.31 pd=2.62 ps=2.62

* filter Rf, 330 kohm in eight segments, with Cf about 1 us
* The kit's generator draws lengths on a 10 nm grid, so half the segments are
* 10 nm longer than the rest, which keeps the 328.2 um in all.
XRf1 vbn filter1 vss sky130_fd_pr__res_high_po_0p35 l=41.03
XRf2 filter1 filter2 vss sky130_fd_pr__res_high_po_0p35 l=41.03
XRf3 filter2 filter3 vss sky130_fd_pr__res_high_po_0p35 l=41.03
XRf4 filter3 filter4 vss sky130_fd_pr__res_high_po_0p35 l=41.03
XRf5 filter4 filter5 vss sky130_fd_pr__res_high_po_0p35 l=41.02
XRf6 filter5 filter6 vss sky130_fd_pr__res_high_po_0p35 l=41.02
XRf7 filter6 filter7 vss sky130_fd_pr__res_high_po_0p35 l=41.02
XRf8 filter7 vbias vss sky130_fd_pr__res_high_po_0p35 l=41.02

* filter Cf, 3 pF in four units, bottom plates on vss
* A MIM side may not exceed 30 um.
XCf1 vbias vss sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
XCf2 vbias vss sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
XCf3 vbias vss sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3
XCf4 vbias vss sky130_fd_pr__cap_mim_m3_1 w=19.3 l=19.3

* Rf bypass, 10 um lvt
* lvt, since its source sits at vbn. Strong, because it carries
* the gate side's charging current through Rb: at 2 um, vbias still lagged
* vbn by 5 mV at release at ss, -40 C, and the rest then settled through
* Rf with Cf and Cb, over microseconds.
XMbyp vbn byp vbias vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
+ ad=1.65 as=3.1 pd=10.66 ps=21.24

* power-down clamps
XMclamp vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.31 as=0.31 pd=2.62 ps=2.62
XMclamp_bias vbias en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.31 as=0.31 pd=2.62 ps=2.62
XMclamp_cas vcas en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.31 as=0.31 pd=2.62 ps=2.62
.ends bias_mirror
