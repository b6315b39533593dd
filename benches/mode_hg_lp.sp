mode_hg_lp: mode change while awake, high-gain to low-power
.param hg_from={vdd} mode_level=0
.include benches/mode_change_common.spice
.include benches/nodesets_lp.spice
.end
