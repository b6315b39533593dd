psrr: supply to rfout, vdd and vddb, high-gain mode
.param mode_level={vdd}

.include benches/fixture.spice
.include ip/siewake.spice

* supplies, each with an AC source that one run at a time drives
Vdd vdd 0 dc {vdd} ac 0
Vddb vddb 0 dc {vdd} ac 0
Vbench vbench 0 {vdd}
Vref vref 0 {vdd}

* awake, clock held low
Vpd pd_in 0 0
Vhg hg_in 0 {mode_level}
Vclk clk_in 0 0
Xdrive_pd pd_in pd vbench 0 bench_drive
Xdrive_hg hg_in hg vbench 0 bench_drive
Xdrive_clk clk_in clk vbench 0 bench_drive
Xiref iref vref 0 bench_iref

* ports, 50 ohm, input driven by an EMF of 1 for the signal gain
Vs s 0 dc 0 ac 0
Rs s rfin 50
Rl rfout 0 50

Xpackage vdd vdd_ip vss_ip vssb_ip bench_package
Xdut rfin rfout iref pd hg clk vdd_ip vddb vss_ip vssb_ip siewake

.include benches/nodesets.spice
.include benches/nodesets_hg.spice

.control
save v(rfout) v(xdut.byp)
op
let byp_v = v(xdut.byp)
echo "byp_v = $&byp_v"
* A set byp register shorts the filters, so every figure below would be wrong.
if byp_v > 0.15
  echo "byp is set at the operating point"
  quit 1
end

* signal gain, rfin EMF to rfout
alter vs acmag=1
ac lin 1 2.44G 2.44G
let s21_db = db(2*v(rfout))
echo "s21_db = $&s21_db"
alter vs acmag=0

* vdd to rfout
alter vdd acmag=1
ac lin 1 1Meg 1Meg
let vdd_1m_db = db(v(rfout))
echo "vdd_1m_db = $&vdd_1m_db"
ac lin 1 2.44G 2.44G
let vdd_rf_db = db(v(rfout))
echo "vdd_rf_db = $&vdd_rf_db"
alter vdd acmag=0

* vddb to rfout
alter vddb acmag=1
ac lin 1 1Meg 1Meg
let vddb_1m_db = db(v(rfout))
echo "vddb_1m_db = $&vddb_1m_db"
ac lin 1 2.44G 2.44G
let vddb_rf_db = db(v(rfout))
echo "vddb_rf_db = $&vddb_rf_db"
.endc
.end
