wake_hg: wake-up and tone gain of the whole circuit, high-gain mode
.param mode_level={vdd}
.include benches/wake_common.spice
.include benches/nodesets_hg.spice
.end
