* lna_buffer: source follower into 50 ohm, off in power-down

.subckt lna_buffer in out vbn vcas en_b vddb vss

* supply header, 90 mV at 5 mA
* Not at minimum length: at ff, 85 C a 0.15 um pfet leaks microamps with the
* full supply across it, where 0.25 um leaks under 1 nA.
XMheader supply en_b vddb vddb sky130_fd_pr__pfet_01v8 w=300 l=0.25 nf=60
+ ad=43.5 as=44.95 pd=317.4 ps=327.98

* follower, 200 um
* gm/ID near 10 at 5 mA. About -6 dB into 50 ohm and 180 fF of input at tt.
XMfollower supply in source vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=29 as=30.45 pd=211.6 ps=222.18

* power-down clamp of the follower's source
* With the sink and the header off, the source and the output capacitor would
* otherwise discharge through the sink's leakage for tens of microseconds.
XMclamp source en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output coupling, 4.5 pF
* Bottom plate on the follower's side, where its substrate load matters least.
XCout out source sky130_fd_pr__cap_mim_m3_1 w=47.3 l=47.3

* sink cascode, 60 x 5 um
* On the mirror's vcas, so the sink's own Vds matches the reference unit's
* and its current no longer follows the supply. About 0.35 V of headroom is
* left under the follower's source at ss, -40 C.
XMsink_cascode source cascode_gate sink vss sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=49.5 as=51.15 pd=319.8 ps=335.46

* the cascode's gate through 10 kohm and 1 pF
* The cascode's drain is the output node, and its Cgd would otherwise put the
* output swing on vcas and so on M2's gate.
XRcascode vcas cascode_gate vss sky130_fd_pr__res_high_po_0p35 l=10.5
XCcascode cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* sink, 100 mirror units in one device
* 5 mA in high-gain mode, a third of that in low-power mode. The buffer is not
* drawn: sa, sb and sd are those of an array with two dummies at each end,
* as M1 is drawn.
XMsink sink vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=500 l=0.15 nf=200
+ ad=82.5 as=83.325 pd=566 ps=572.6 sa=1.27 sb=1.27 sd=0.33
.ends lna_buffer
