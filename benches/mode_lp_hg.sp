mode_lp_hg: mode change while awake, low-power to high-gain
.param hg_from=0 mode_level={vdd}
.include benches/mode_change_common.spice
.include benches/nodesets_hg.spice
.end
