pd_pulse: a short pd pulse while awake must set byp whenever it moves en_b
.param mode_level={vdd}
.param width=0.2n
.include benches/fixture.spice
.include ip/siewake.spice

* supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vbench vbench 0 {vdd}
Vref vref 0 {vdd}
Xiref iref vref 0 bench_iref

* awake and released, clock held low, one pd pulse at 5 ns
* The kit buffer that drives pd shapes the pulse; width is taken at the
* source, with 50 ps edges.
Vpd pd_in 0 dc 0 pwl(0 0 5n 0 {5n+50p} {vdd} {5n+50p+width} {vdd} {5n+100p+width} 0)
Vhg hg_in 0 {mode_level}
Vclk clk_in 0 0
Xdrive_pd pd_in pd vbench 0 bench_drive
Xdrive_hg hg_in hg vbench 0 bench_drive
Xdrive_clk clk_in clk vbench 0 bench_drive

Rs rfin 0 50
Rl rfout 0 50
Xdut rfin rfout iref pd hg clk vdd vddb 0 0 siewake

.include benches/nodesets.spice
.include benches/nodesets_hg.spice

.control
save v(pd) v(vdd) v(xdut.en_b) v(xdut.byp) v(xdut.xctrl.byp_q) v(xdut.vbias)
tran 2p 20n
meas tran pd_peak max v(pd)
meas tran en_b_peak max v(xdut.en_b)
meas tran byp_peak max v(xdut.byp)
meas tran byp_q_end find v(xdut.xctrl.byp_q) at=20n
meas tran vbias_start find v(xdut.vbias) at=4n
meas tran vbias_low min v(xdut.vbias) from=5n to=20n
meas tran supply find v(vdd) at=1n
let vbias_dip_mv = 1000 * (vbias_start - vbias_low)
* the dip that the pulse leaves with byp_q still released
let dip_unbypassed_mv = vbias_dip_mv * (byp_q_end lt supply / 2)
echo "vbias_dip_mv = $&vbias_dip_mv"
echo "dip_unbypassed_mv = $&dip_unbypassed_mv"
.endc
.end
