sp_hg: S-parameters, stability and noise, high-gain mode
.param mode_level={vdd}
.include benches/sp_common.spice
.include benches/nodesets_hg.spice
.end
