* lna_buffer: source follower into 50 ohm, off in power-down, with the IP's supply decoupling

.subckt lna_buffer in out vbn vcas en_b vdd vddb vss vssb

* The buffer returns to its own ground pin. Its RF current comes from vddb,
* and the share that the output node's junctions and plates return to the
* substrate would otherwise flow through the same bond wire as M1's source.
* With one vss pin and 0.5 nH on it, high-gain S21 rose by 0.96 dB at
* ff_cold against an ideal ground.

* supply header, 90 mV at 5 mA
* Not at minimum length: at ff, 85 C a 0.15 um pfet leaks microamps with the
* full supply across it, where 0.25 um leaks under 1 nA.
XMheader supply en_b vddb vddb sky130_fd_pr__pfet_01v8 w=300 l=0.25 nf=60
+ ad=43.5 as=44.95 pd=317.4 ps=327.98

* follower, 200 um
* gm/ID near 10 at 5 mA. About -6 dB into 50 ohm and 180 fF of input at tt.
XMfollower supply follower_gate source vssb sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40
+ ad=33 as=34.65 pd=213.2 ps=223.86

* follower gate resistor, 20 ohm
* With bond wires on vdd and vss the tank node looks inductive at 10 GHz, and
* the follower's output then nears a lossless reflection (mu 1.11 there). The
* resistor damps it for about 0.2 dB of S21 and 0.1 dB of NF, since it loads
* the tank through the follower's input capacitance.
XRgate in follower_gate sky130_fd_pr__res_generic_po w=4 l=1.65

* power-down clamp of the follower's source
* With the sink and the header off, the source and the output capacitor would
* otherwise discharge through the sink's leakage for tens of microseconds.
XMclamp source en_b vssb vssb sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output coupling, 4 x 1.1 pF
* Bottom plates on the follower's side, where their substrate load matters least.
XCout1 out source sky130_fd_pr__cap_mim_m3_1 w=23.65 l=23.65
XCout2 out source sky130_fd_pr__cap_mim_m3_1 w=23.65 l=23.65
XCout3 out source sky130_fd_pr__cap_mim_m3_1 w=23.65 l=23.65
XCout4 out source sky130_fd_pr__cap_mim_m3_1 w=23.65 l=23.65

* sink cascode, 60 x 5 um
* On the mirror's vcas, so the sink's own Vds matches the reference unit's
* and its current no longer follows the supply. About 0.35 V of headroom is
* left under the follower's source at ss, -40 C.
XMsink_cascode source cascode_gate sink vssb sky130_fd_pr__nfet_01v8 w=300 l=0.15 nf=60
+ ad=49.5 as=51.15 pd=319.8 ps=330.46

* the cascode's gate through 10 kohm and 1 pF
* The cascode's drain is the output node, and its Cgd would otherwise put the
* output swing on vcas and so on M2's gate.
XRcascode vcas cascode_gate vssb sky130_fd_pr__res_high_po_0p35 l=10.5
XCcascode cascode_gate vssb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* sink, 100 mirror units, 200 fingers in five rows of 40
* 5 mA in high-gain mode, a third of that in low-power mode. Each row has two
* dummies at each end, as M1's rows do, and sa, sb and sd are the drawn ones.
XMsink1 sink vbn vssb vssb sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40
+ ad=16.5 as=17.325 pd=113.2 ps=118.86 sa=1.27 sb=1.27 sd=0.33
XMsink2 sink vbn vssb vssb sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40
+ ad=16.5 as=17.325 pd=113.2 ps=118.86 sa=1.27 sb=1.27 sd=0.33
XMsink3 sink vbn vssb vssb sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40
+ ad=16.5 as=17.325 pd=113.2 ps=118.86 sa=1.27 sb=1.27 sd=0.33
XMsink4 sink vbn vssb vssb sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40
+ ad=16.5 as=17.325 pd=113.2 ps=118.86 sa=1.27 sb=1.27 sd=0.33
XMsink5 sink vbn vssb vssb sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=40
+ ad=16.5 as=17.325 pd=113.2 ps=118.86 sa=1.27 sb=1.27 sd=0.33

* supply decoupling, vdd to vss, 23.6 pF at tt
* The tank returns to vdd, so vdd must be an AC ground inside the IP. Three
* rows of pfet gate, each 20 fingers of 20 x 2 um, sit under six MIM units,
* all behind a 3.9 ohm damping resistor. Without it the decoupling and 1.5 nH
* of package ring near 0.8 GHz, and the bounce on M1's source gives the input
* a negative real part (mu below -1). The resistor's real part also moves S21
* with the package, down at the slow corners and up at the fast ones; 3.9 ohm
* centres the two ends, -0.45 dB (high-gain, ss_cold, extracted) and +0.45 dB
* (low-power, ff_cold, schematic) in single runs. Width 20.4 um for 3.9 ohm
* at 1.65 um long. The pfets sit in their own n-well on the decoupling node
* with their gates on vss, so vss touches no substrate tap in this block. An
* nfet decoupling on the buffer's substrate put its channel's depletion
* capacitance, several pF, from vss to vssb. The kit's models carry no gate
* tunnelling (igcmod = 0), so no run shows the gates' leakage.
XRdamp vdd decoupling sky130_fd_pr__res_generic_po w=20.4 l=1.65
XMdec1 decoupling vss decoupling decoupling sky130_fd_pr__pfet_01v8 w=400 l=2 nf=20
+ ad=58 as=63.8 pd=405.8 ps=446.38
XMdec2 decoupling vss decoupling decoupling sky130_fd_pr__pfet_01v8 w=400 l=2 nf=20
+ ad=58 as=63.8 pd=405.8 ps=446.38
XMdec3 decoupling vss decoupling decoupling sky130_fd_pr__pfet_01v8 w=400 l=2 nf=20
+ ad=58 as=63.8 pd=405.8 ps=446.38
XCdec1 decoupling vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCdec2 decoupling vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCdec3 decoupling vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCdec4 decoupling vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCdec5 decoupling vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XCdec6 decoupling vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
.ends lna_buffer
