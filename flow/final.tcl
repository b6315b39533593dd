# Routed lna_ctrl at one corner: the clock input, then derated slack

read_liberty $env(CORNER_LIB)
read_db $env(FINAL_ODB)

# Clock input
# clk must reach clock_gate/A and nothing else, so that no cell switches
# with pd high.
set clock_net [[[ord::get_db_block] findBTerm clk] getNet]
set clock_pins {}
foreach iterm [$clock_net getITerms] {
    lappend clock_pins "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
}
if { $clock_pins != {clock_gate/A} || [llength [$clock_net getBTerms]] != 1 } {
    puts stderr "clk reaches [llength [$clock_net getBTerms]] ports and pins {$clock_pins}, not clock_gate/A alone"
    exit 1
}

# Kept cells
foreach {name master} {
    pd_inverter sky130_fd_sc_hd__clkinv_4
    bypass_or sky130_fd_sc_hd__or3_2
    clear_gate sky130_fd_sc_hd__nor2_2
    en_driver sky130_fd_sc_hd__buf_4
    en_b_driver sky130_fd_sc_hd__buf_8
    clock_gate sky130_fd_sc_hd__and2_1
} {
    set inst [[ord::get_db_block] findInst $name]
    if { $inst == "NULL" || [[$inst getMaster] getName] != $master } {
        puts stderr "$name is missing or no longer a $master"
        exit 1
    }
}

# Supplies
# Dont-touch cells are skipped by the flow's global connections, so a missed
# supply pin would otherwise pass unseen.
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        if { [[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] == "NULL" } {
            puts stderr "[$inst getName]/[[$iterm getMTerm] getName] has no supply"
            exit 1
        }
    }
}

# Derated timing
# The SPEF is read after the SDC, because a load set later is not seen
# until the parasitics are read again.
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $env(FINAL_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "slack setup [worst_slack -max]"
puts "slack hold [worst_slack -min]"

# Design rule violations
# The counts take the limits of the Liberty and of the SDC together.
puts "violations slew [sta::max_slew_violation_count]"
puts "violations capacitance [sta::max_capacitance_violation_count]"
puts "violations fanout [sta::max_fanout_violation_count]"
