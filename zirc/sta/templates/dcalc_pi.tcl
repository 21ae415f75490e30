# READ
read_liberty {liberty}
read_verilog {verilog}
link_design {design}
read_spef {spef}

# DRIVER ARCS
report_units
set_input_transition {slew} [get_ports {port}]
report_dcalc -from [get_pins {driver_input}] -to [get_pins {driver}] -max -digits 8
