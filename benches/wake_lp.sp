wake_lp: wake-up and tone gain of the whole circuit, low-power mode
.param mode_level=0
.include benches/wake_common.spice
.include benches/nodesets_lp.spice
.end
