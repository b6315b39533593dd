pins: input capacitance of the logic pins, as charge over swing
.param mode_level={vdd}
.include benches/fixture.spice
.include ip/siewake.spice

* supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vref vref 0 {vdd}
Xiref iref vref 0 bench_iref

* pins driven one at a time through 100 ohm, 0.2 ns edges
* pd rises at 10 ns and falls at 30 ns, hg at 50 and 70 ns, clk at 90 and 110 ns.
.param edge=0.2n
Vpd pd_in 0 dc 0 pwl(0 0 10n 0 {10n+edge} {vdd} 30n {vdd} {30n+edge} 0)
Vhg hg_in 0 dc {vdd} pwl(0 {vdd} 50n {vdd} {50n+edge} 0 70n 0 {70n+edge} {vdd})
Vclk clk_in 0 dc 0 pwl(0 0 90n 0 {90n+edge} {vdd} 110n {vdd} {110n+edge} 0)
Rpd pd_in pd 100 noisy=0
Rhg hg_in hg 100 noisy=0
Rclk clk_in clk 100 noisy=0

* RF ports in 50 ohm
Rs rfin 0 50
Rl rfout 0 50

Xdut rfin rfout iref pd hg clk vdd vddb 0 0 siewake

.include benches/nodesets.spice
.include benches/nodesets_hg.spice

.control
save i(vpd) i(vhg) i(vclk) v(pd)
tran 2p 130n
* charge drawn from each driver over 5 ns from its edge
meas tran q_pd_rise integ i(vpd) from=10n to=15n
meas tran q_pd_fall integ i(vpd) from=30n to=35n
meas tran q_hg_fall integ i(vhg) from=50n to=55n
meas tran q_hg_rise integ i(vhg) from=70n to=75n
meas tran q_clk_rise integ i(vclk) from=90n to=95n
meas tran q_clk_fall integ i(vclk) from=110n to=115n
meas tran swing find v(pd) at=25n
let cin_pd_ff = 1e15 * (abs(q_pd_rise) + abs(q_pd_fall)) / (2 * swing)
let cin_hg_ff = 1e15 * (abs(q_hg_rise) + abs(q_hg_fall)) / (2 * swing)
let cin_clk_ff = 1e15 * (abs(q_clk_rise) + abs(q_clk_fall)) / (2 * swing)
echo "cin_pd_ff = $&cin_pd_ff"
echo "cin_hg_ff = $&cin_hg_ff"
echo "cin_clk_ff = $&cin_clk_ff"
.endc
.end
