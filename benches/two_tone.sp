two_tone: two tones 10 MHz apart at 2.44 GHz, high-gain mode, for IIP3 on the transistors
.param mode_level={vdd}
.param level=-30
.param tone_dbm={level}
.param emf={sqrt(8 * 50 * pow(10, (tone_dbm - 30) / 10))}
.include benches/fixture.spice
.include ip/siewake.spice

* supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vbench vbench 0 {vdd}
Vref vref 0 {vdd}
Xiref iref vref 0 bench_iref

* awake and released, clock held low
Vpd pd_in 0 0
Vhg hg_in 0 {mode_level}
Vclk clk_in 0 0
Xdrive_pd pd_in pd vbench 0 bench_drive
Xdrive_hg hg_in hg vbench 0 bench_drive
Xdrive_clk clk_in clk vbench 0 bench_drive

* two tones of `level` dBm each, available from 50 ohm
Vtone1 s1 0 dc 0 sin(0 {emf} 2.44G)
Vtone2 s s1 dc 0 sin(0 {emf} 2.45G)
Rs s rfin 50
Rl rfout 0 50

Xdut rfin rfout iref pd hg clk vdd vddb 0 0 siewake

.include benches/nodesets.spice
.include benches/nodesets_hg.spice

* The tones' common period is 100 ns. The first 100 ns let the coupling
* capacitors and the bias settle, and the last 200 ns are analysed.
.control
save v(rfout) v(s1) v(xdut.byp)
op
wrdata op.dat v(xdut.byp)
tran 4p 300n 0 4p
linearize v(rfout) v(s1)
wrdata tones.dat v(rfout) v(s1)
.endc
.end
