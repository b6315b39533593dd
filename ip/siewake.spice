* siewake: top level with lumped coils, tank and estimated wire loads

.include ip/lna_stage.spice
.include ip/cf_bank.spice
.include ip/bias_mirror.spice
.include ip/lna_buffer.spice
.include build/ctrl/lna_ctrl.spice

* coils, Q = 10 at 2.44 GHz
.param f_design=2.44e9
.param lg=7.5n ls=1.3n ld=2n
.param l_source_route=0.2n
.param coil_q=10 two_pi=6.283185307

.subckt siewake rfin rfout iref pd hg clk vdd vddb vss vssb

* blocks
Xstage rfin lgin gate source drain vbias vcas byp vss lna_stage
Xbank gate mode vss cf_bank
Xmirror iref vbias vbn vcas en en_b byp mode_b vdd vss bias_mirror
Xbuffer drain rfout vbn vcas en_b vdd vddb vss vssb lna_buffer
Xctrl clk pd hg en en_b byp mode mode_b vdd vss lna_ctrl

* gate coil Lg
* Resonates the gate capacitance with Cb near 2.44 GHz in high-gain mode.
* Of the input's 50 ohm, eq. (6) of the reference gives only about 21 ohm at
* tt in high-gain mode. This coil's loss adds 11.5 ohm, and M1's
* gate-to-source coupling in the drawn stage most of the remaining 17 ohm.
Lg lgin lg_mid {lg}
Rlg lg_mid gate {two_pi*f_design*lg/coil_q}

* source coil Ls
* Sets g_m*Ls/C_gs near 300 ohm, which C_F divides down to the match, together
* with the route's inductance below. That divided term is only part of the
* real part, as the gate coil's note says.
Ls source_pad ls_mid {ls}
Rls ls_mid vss {two_pi*f_design*ls/coil_q}

* load coil Ld
Ld vdd ld_mid {ld}
Rld ld_mid drain {two_pi*f_design*ld/coil_q}

* tank capacitor, about 1.8 pF with the buffer's input
* Bottom plate on vdd, which lna_buffer's decoupling holds at AC ground.
XCt drain vdd sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85

* tank damping, about 400 ohm
* Lowers the loaded Q to about 6, so the 11.5% MIM spread detunes the tank by
* under 1 dB, and holds S21 near 17 dB, where the follower stays linear.
XRd drain vdd vss sky130_fd_pr__res_high_po_5p73 l=5.77

* wiring inside the blocks
* Port nets of each block, and the MIM bottom plates that face the substrate
* (2% of the MIM), which the kit's MIM model leaves out.
Cw_rfin rfin vss {wire_stage*65f}
* The gate's share follows the drawn lna_stage, whose extraction puts about
* 127 fF on the gate (68 fF to vss, 32 to the source, 24 to mid).
Cw_gate gate vss {wire_stage*125f + wire_bank*8f}
Cw_source source vss {wire_stage*15f}
Cw_drain drain vss {wire_stage*15f}
Cw_vcas_bias vbias vss {wire_mirror*10f + wire_stage*5f}
Cw_vbn vbn vss {wire_mirror*15f}
Cw_buffer_out rfout vss {wire_buffer*20f}
Cw_buffer_in drain vss {wire_buffer*10f}

* wiring between blocks and to the coils, kept in every extracted run
* The gate route joins Lg, lna_stage and cf_bank; no drawn block holds it.
Cr_gate gate vss 25f
Cr_lgin lgin vss 15f
Cr_source source vss 15f
Cr_drain drain vss 30f
* vdd's route from the pin to the tank and the decoupling
Cr_tank vdd vss 35f
Cr_vbn vbn vss 20f
Cr_vcas vcas vss 20f

* source route, M1's source to Ls and the coil's return
* No extraction gives inductance, so this estimate stays in every run.
Lr_source source source_pad {l_source_route}
.ends siewake
