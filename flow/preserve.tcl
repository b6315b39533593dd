# Kept cells, output drivers and the clock input, on the netlist as read

# Power pins
# The flow's global connections skip dont-touch cells, so their supplies are
# connected here first, with the names of the kit's power grid.
add_global_connection -net VDD -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -pin_pattern {^(VGND|VNB)$} -ground
global_connect

# Kept cells and clk
set_dont_touch [get_cells {pd_inverter bypass_or clear_gate en_driver en_b_driver clock_gate}]
set_dont_touch [get_nets clk]

# Outputs and their drivers
foreach port [get_ports -filter "direction == output"] {
    set net [get_nets [get_name $port]]
    set_dont_touch $net
    set_dont_touch [get_cells -of_objects [get_pins -of_objects $net -filter "direction == output"]]
}
