* sp_common: S-parameter and noise bench body, shared by sp_hg and sp_lp

.include benches/fixture.spice
.include ip/siewake.spice

* supplies
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vbench vbench 0 {vdd}
Vref vref 0 {vdd}

* awake, mode set, clock held low
Vpd pd_in 0 0
Vhg hg_in 0 {mode_level}
Vclk clk_in 0 0
Xdrive_pd pd_in pd vbench 0 bench_drive
Xdrive_hg hg_in hg vbench 0 bench_drive
Xdrive_clk clk_in clk vbench 0 bench_drive
Xiref iref vref 0 bench_iref

* ports, noiseless 50 ohm
Vs1 s1 0 dc 0 ac 1
Rs1 s1 rfin 50 noisy=0
Vs2 s2 0 dc 0 ac 0
Rs2 s2 rfout 50 noisy=0

Xpackage vdd vdd_ip vss_ip vssb_ip bench_package
Xdut rfin rfout iref pd hg clk vdd_ip vddb vss_ip vssb_ip siewake

.include benches/nodesets.spice

.control
save v(rfin) v(rfout) v(xdut.byp)
op
wrdata op.dat v(xdut.byp)

* port 1 driven
ac dec 40 100Meg 10G
wrdata wide_a.dat v(rfin) v(rfout)
ac lin 17 2.40G 2.48G
wrdata band_a.dat v(rfin) v(rfout)

* port 2 driven
alter vs1 acmag=0
alter vs2 acmag=1
ac dec 40 100Meg 10G
wrdata wide_b.dat v(rfin) v(rfout)
ac lin 17 2.40G 2.48G
wrdata band_b.dat v(rfin) v(rfout)

* noise at 2.44 GHz, EMF of port 1 as input
alter vs1 acmag=1
alter vs2 acmag=0
save onoise_spectrum inoise_spectrum
noise v(rfout) vs1 lin 1 2.44G 2.44G
wrdata noise.dat onoise_spectrum inoise_spectrum

* the same point with the package shorted
* Run whatever the package, so that the shift reads 0 dB without one.
alterparam l_pkg_vdd=0
alterparam l_pkg_vss=0
reset
op
wrdata op_ideal.dat v(xdut.byp)
ac lin 1 2.44G 2.44G
wrdata ideal.dat v(rfin) v(rfout)
.endc
