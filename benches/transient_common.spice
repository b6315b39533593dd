* transient_common: the amplifier in its transient bench, shared by the wake-up and mode-change benches
* The including deck sets mode_level, the mode of the awake operating point, and
* adds its own hg source (node hg_in) and .control block.

.include benches/fixture.spice
.include ip/siewake.spice

* supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vbench vbench 0 {vdd}
Vref vref 0 {vdd}

* pd falls at 20 ns; the clock runs throughout
* DC values are the awake state, for the AC run that gives the final level.
Vpd pd_in 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vclk clk_in 0 dc 0 pulse(0 {vdd} 5n 1n 1n 14.62n 31.25n)
Xdrive_pd pd_in pd vbench 0 bench_drive
Xdrive_hg hg_in hg vbench 0 bench_drive
Xdrive_clk clk_in clk vbench 0 bench_drive
Xiref iref vref 0 bench_iref

* -40 dBm tone from a 50 ohm source, 50 ohm load
Vs s 0 dc 0 ac 1 sin(0 6.3246m 2.44G)
Rs s rfin 50
Rl rfout 0 50

Xpackage vdd vdd_ip vss_ip vssb_ip bench_package
Xdut rfin rfout iref pd hg clk vdd_ip vddb vss_ip vssb_ip siewake

* KLU gives the same waveform as the default solver and saves about a sixth
* of the run. It stays out of the AC benches because it breaks .noise.
* Device bypass, which skips a transistor whose terminals have not moved,
* saves another third. At tt it moved the high-gain wake-up by 2.6 ns and
* the end-of-run level by 0.005 dB.
.options klu bypass=1

.include benches/nodesets.spice
