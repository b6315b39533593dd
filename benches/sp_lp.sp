sp_lp: S-parameters, stability and noise, low-power mode
.param mode_level=0
.include benches/sp_common.spice
.include benches/nodesets_lp.spice
.end
