supply: power in both modes and power-down current with the clock running

.include benches/fixture.spice
.include ip/siewake.spice

* supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vbench vbench 0 {vdd}
Vref vref 0 {vdd}

* sequence
* Starts in power-down so that the sequencer's registers are defined.
* 0.2 us wake in low-power mode, 1.7 us high-gain, 3.2 us power-down with hg high,
* 8.2 us hg low while still in power-down. Power-down current is read from 3 us
* after each change. At ff, 85 C it read 0.0170 uA there against 0.0168 uA after
* 20 us, with the same slope of -0.03 nA/us, so the longer wait bought nothing.
Vpd pd_in 0 pwl(0 {vdd} 0.2u {vdd} 0.2001u 0 3.2u 0 3.2001u {vdd})
Vhg hg_in 0 pwl(0 0 1.7u 0 1.7001u {vdd} 8.2u {vdd} 8.2001u 0)
Vclk clk_in 0 pulse(0 {vdd} 5n 1n 1n 14.62n 31.25n)
Xdrive_pd pd_in pd vbench 0 bench_drive
Xdrive_hg hg_in hg vbench 0 bench_drive
Xdrive_clk clk_in clk vbench 0 bench_drive

* reference, metered at the pin
Xiref iref_src vref 0 bench_iref
Viref iref_src iref 0

* ports
Rs rfin 0 50
Rl rfout 0 50

Xpackage vdd vdd_ip vss_ip vssb_ip bench_package
Xdut rfin rfout iref pd hg clk vdd_ip vddb vss_ip vssb_ip siewake

* KLU prints the same figures as the default solver at every corner, faster
.options klu bypass=1

.control
save i(vdd) i(vddb) i(viref) v(iref) v(vdd) l.xdut.lr_source#branch
tran 5n 13.2u

* awake, buffer excluded, reference input included
let p_ip = -i(vdd)*v(vdd) + i(viref)*v(iref)
meas tran p_lp avg p_ip from=1.2u to=1.7u
meas tran p_hg avg p_ip from=2.7u to=3.2u

* stage and buffer sink currents, high-gain
* M1's current is read in the source route, so that it needs no device name
* and holds on the extracted core. The follower's supply current is the sink's.
meas tran i_stage avg l.xdut.lr_source#branch from=2.7u to=3.2u
meas tran i_sink avg i(vddb) from=2.7u to=3.2u

* power-down, buffer and reference input included
let i_pd = -i(vdd) - i(vddb) + i(viref)
meas tran ipd_hg_first avg i_pd from=6.2u to=7.2u
meas tran ipd_hg_last avg i_pd from=7.2u to=8.2u
meas tran ipd_lp_first avg i_pd from=11.2u to=12.2u
meas tran ipd_lp_last avg i_pd from=12.2u to=13.2u

let ipd_hg = (ipd_hg_first + ipd_hg_last)/2
let ipd_lp = (ipd_lp_first + ipd_lp_last)/2
let slope_hg = (ipd_hg_last - ipd_hg_first)/1u
let slope_lp = (ipd_lp_last - ipd_lp_first)/1u
if ipd_hg > ipd_lp
  let ipd = ipd_hg
  let slope = slope_hg
else
  let ipd = ipd_lp
  let slope = slope_lp
end
let ipd_ua = ipd*1e6
let ipd_hg_ua = ipd_hg*1e6
let ipd_lp_ua = ipd_lp*1e6
let ipd_slope_na_per_us = slope*1e9*1e-6
let power_hg_mw = p_hg*1e3
let power_lp_mw = p_lp*1e3
let stage_ma = i_stage*1e3
let sink_ma = -i_sink*1e3
echo "power_hg_mw = $&power_hg_mw"
echo "power_lp_mw = $&power_lp_mw"
echo "stage_ma = $&stage_ma"
echo "sink_ma = $&sink_ma"
echo "ipd_ua = $&ipd_ua"
echo "ipd_hg_ua = $&ipd_hg_ua"
echo "ipd_lp_ua = $&ipd_lp_ua"
echo "ipd_slope_na_per_us = $&ipd_slope_na_per_us"
.endc
.end
