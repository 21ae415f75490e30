# READ
read_liberty {liberty}
read_verilog {verilog}
link_design {design}
read_spef {spef}
foreach script [list {tcl}] {{
    source $script
}}

# DRIVER ARCS
report_units
set_input_transition {slew} [get_ports {port}]
report_dcalc -from [get_pins {driver_input}] -to [get_pins {driver}] -{analysis} -digits 8
